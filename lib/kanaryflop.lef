VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE kanaryflop_dh
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END kanaryflop_dh

MACRO kanaryflop__or4_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__or4_1 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.000 4.645 1.330 ;
      LAYER met1 ;
        POLYGON 2.495 0.750 2.495 1.350 2.785 1.350 2.785 0.980 4.415 0.980 4.415 1.350 4.705 1.350 4.705 0.750 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 4.110 4.165 4.440 ;
      LAYER met1 ;
        POLYGON 2.495 3.690 2.495 3.920 2.525 3.920 2.525 4.090 2.015 4.090 2.015 4.320 2.785 4.320 2.785 4.090 2.755 4.090 2.755 3.920 3.965 3.920 3.965 4.090 3.935 4.090 3.935 4.320 4.225 4.320 4.225 4.090 4.195 4.090 4.195 3.920 4.225 3.920 4.225 3.690 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.000 3.685 1.330 ;
      LAYER met1 ;
        POLYGON 1.535 1.120 1.535 1.350 1.565 1.350 1.565 1.520 1.535 1.520 1.535 2.120 3.745 2.120 3.745 1.520 3.715 1.520 3.715 1.350 3.745 1.350 3.745 1.120 3.455 1.120 3.455 1.350 3.485 1.350 3.485 1.520 3.455 1.520 3.455 1.890 1.825 1.890 1.825 1.520 1.795 1.520 1.795 1.350 1.825 1.350 1.825 1.120 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 4.110 3.205 4.440 ;
      LAYER met1 ;
        POLYGON 1.055 4.090 1.055 4.320 1.535 4.320 1.535 4.690 3.265 4.690 3.265 4.090 2.975 4.090 2.975 4.460 1.825 4.460 1.825 4.090 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.110 0.805 4.440 ;
      LAYER met1 ;
        POLYGON 0.335 0.380 0.335 0.750 0.095 0.750 0.095 1.350 0.125 1.350 0.125 1.520 0.095 1.520 0.095 1.750 0.625 1.750 0.625 1.520 0.355 1.520 0.355 1.350 0.385 1.350 0.385 0.980 0.625 0.980 0.625 0.380 ;
        POLYGON 0.335 3.690 0.335 3.920 0.365 3.920 0.365 4.090 0.335 4.090 0.335 5.060 0.625 5.060 0.625 4.320 0.865 4.320 0.865 4.090 0.595 4.090 0.595 3.920 0.625 3.920 0.625 3.690 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.060 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 -0.085 0.000 0.085 0.875 0.085 0.875 0.630 1.045 0.630 1.045 0.085 2.795 0.085 2.795 0.630 2.965 0.630 2.965 0.085 3.755 0.085 3.755 0.630 3.925 0.630 3.925 0.085 4.715 0.085 4.715 0.630 4.885 0.630 4.885 0.085 5.060 0.085 5.060 -0.085 ;
      RECT 0.395 0.300 0.565 0.640 ;
      RECT 3.275 0.300 3.445 0.640 ;
      RECT 4.235 0.300 4.405 0.640 ;
      RECT 0.635 1.000 0.805 1.330 ;
      RECT 1.595 1.000 1.765 1.330 ;
      RECT 2.555 1.000 2.725 1.330 ;
      RECT 0.875 2.045 1.045 3.395 ;
      RECT 2.795 1.550 2.965 3.395 ;
      RECT 4.715 2.045 4.885 3.395 ;
      RECT 0.395 1.550 0.565 3.890 ;
      RECT 1.115 4.110 1.285 4.440 ;
      RECT 2.075 4.110 2.245 4.440 ;
      RECT 0.395 4.800 0.565 5.140 ;
      POLYGON 0.875 4.810 0.875 5.355 0.000 5.355 0.000 5.525 5.060 5.525 5.060 5.355 1.045 5.355 1.045 4.810 ;
    LAYER met1 ;
      POLYGON 2.015 0.380 2.015 0.750 1.055 0.750 1.055 1.120 0.575 1.120 0.575 1.350 1.345 1.350 1.345 0.980 2.015 0.980 2.015 1.350 2.045 1.350 2.045 1.520 2.015 1.520 2.015 1.750 3.025 1.750 3.025 1.520 2.275 1.520 2.275 1.350 2.305 1.350 2.305 0.610 4.465 0.610 4.465 0.380 ;
  END
END kanaryflop__or4_1

MACRO kanaryflop__or4_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__or4_2 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 4.110 5.125 4.440 ;
      LAYER met1 ;
        POLYGON 2.975 4.090 2.975 5.060 5.185 5.060 5.185 4.090 4.895 4.090 4.895 4.830 3.265 4.830 3.265 4.090 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.000 4.645 1.330 ;
      LAYER met1 ;
        POLYGON 2.495 0.750 2.495 1.350 2.785 1.350 2.785 0.980 3.935 0.980 3.935 1.350 4.705 1.350 4.705 1.120 4.225 1.120 4.225 0.750 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 4.110 4.165 4.440 ;
      LAYER met1 ;
        POLYGON 2.495 3.690 2.495 3.920 2.525 3.920 2.525 4.090 2.015 4.090 2.015 4.320 2.785 4.320 2.785 4.090 2.755 4.090 2.755 3.920 3.965 3.920 3.965 4.090 3.935 4.090 3.935 4.320 4.225 4.320 4.225 4.090 4.195 4.090 4.195 3.920 4.225 3.920 4.225 3.690 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.000 3.685 1.330 ;
      LAYER met1 ;
        POLYGON 1.535 1.120 1.535 1.350 2.045 1.350 2.045 1.520 2.015 1.520 2.015 1.750 3.505 1.750 3.505 1.520 3.475 1.520 3.475 1.350 3.745 1.350 3.745 1.120 3.215 1.120 3.215 1.350 3.245 1.350 3.245 1.520 2.275 1.520 2.275 1.350 2.305 1.350 2.305 1.120 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.110 0.805 4.440 ;
      LAYER met1 ;
        POLYGON 0.815 0.380 0.815 0.980 1.055 0.980 1.055 1.350 1.085 1.350 1.085 1.520 0.815 1.520 0.815 1.750 1.345 1.750 1.345 1.520 1.315 1.520 1.315 1.350 1.345 1.350 1.345 0.750 1.105 0.750 1.105 0.380 ;
        POLYGON 0.575 3.690 0.575 3.920 0.605 3.920 0.605 4.090 0.575 4.090 0.575 4.690 0.815 4.690 0.815 5.060 1.105 5.060 1.105 4.460 0.865 4.460 0.865 4.090 0.835 4.090 0.835 3.920 1.105 3.920 1.105 3.690 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
        RECT 0.000 5.200 5.980 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 -0.085 0.000 0.085 0.395 0.085 0.395 0.630 0.565 0.630 0.565 0.085 1.355 0.085 1.355 0.630 1.525 0.630 1.525 0.085 3.275 0.085 3.275 0.630 3.445 0.630 3.445 0.085 4.235 0.085 4.235 0.630 4.405 0.630 4.405 0.085 5.195 0.085 5.195 0.630 5.365 0.630 5.365 0.085 5.980 0.085 5.980 -0.085 ;
      RECT 0.875 0.300 1.045 0.640 ;
      RECT 3.755 0.300 3.925 0.640 ;
      RECT 4.715 0.300 4.885 0.640 ;
      RECT 0.635 1.000 0.805 1.330 ;
      RECT 1.595 1.000 1.765 1.330 ;
      RECT 2.555 1.000 2.725 1.330 ;
      RECT 0.395 2.045 0.565 3.395 ;
      RECT 1.355 2.045 1.525 3.395 ;
      RECT 5.195 2.045 5.365 3.395 ;
      RECT 3.275 1.920 3.445 3.520 ;
      RECT 0.875 1.550 1.045 3.890 ;
      RECT 1.115 4.110 1.285 4.440 ;
      RECT 2.075 4.110 2.245 4.440 ;
      RECT 3.035 4.110 3.205 4.440 ;
      RECT 0.875 4.800 1.045 5.140 ;
      POLYGON 0.395 4.810 0.395 5.355 0.000 5.355 0.000 5.525 5.980 5.525 5.980 5.355 1.525 5.355 1.525 4.810 1.355 4.810 1.355 5.355 0.565 5.355 0.565 4.810 ;
    LAYER met1 ;
      POLYGON 3.695 0.380 3.695 0.610 4.655 0.610 4.655 0.980 4.895 0.980 4.895 1.350 4.925 1.350 4.925 1.520 4.895 1.520 4.895 1.890 0.625 1.890 0.625 1.520 0.595 1.520 0.595 1.350 0.865 1.350 0.865 1.120 0.335 1.120 0.335 1.350 0.365 1.350 0.365 1.520 0.335 1.520 0.335 2.120 5.185 2.120 5.185 1.520 5.155 1.520 5.155 1.350 5.185 1.350 5.185 0.750 4.945 0.750 4.945 0.380 ;
      POLYGON 1.295 3.320 1.295 3.920 1.325 3.920 1.325 4.090 1.055 4.090 1.055 4.320 1.585 4.320 1.585 4.090 1.555 4.090 1.555 3.920 1.585 3.920 1.585 3.550 3.505 3.550 3.505 3.320 ;
  END
END kanaryflop__or4_2

MACRO kanaryflop__razor_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__razor_1 ;
  SIZE 13.800 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.090 1.000 4.455 1.330 ;
      LAYER met1 ;
        POLYGON 0.690 1.120 0.690 1.350 0.720 1.350 0.720 1.505 0.675 1.505 0.675 1.765 0.995 1.765 0.995 1.505 0.950 1.505 0.950 1.350 0.980 1.350 0.980 1.120 ;
        POLYGON 4.030 1.120 4.030 1.350 4.060 1.350 4.060 1.520 4.030 1.520 4.030 1.750 4.015 1.750 4.015 2.135 4.335 2.135 4.335 1.750 4.320 1.750 4.320 1.520 4.290 1.520 4.290 1.350 4.320 1.350 4.320 1.120 ;
      LAYER met2 ;
        POLYGON 2.435 0.795 2.435 1.565 0.995 1.565 0.995 1.505 0.675 1.505 0.675 1.765 0.995 1.765 0.995 1.705 2.575 1.705 2.575 0.935 5.065 0.935 5.065 1.935 4.335 1.935 4.335 1.875 4.015 1.875 4.015 2.135 4.335 2.135 4.335 2.075 5.205 2.075 5.205 0.795 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.420 4.110 2.615 4.440 ;
      LAYER met1 ;
        POLYGON 1.650 4.090 1.650 4.690 2.150 4.690 2.150 4.705 2.665 4.705 2.665 4.320 2.650 4.320 2.650 4.090 2.360 4.090 2.360 4.320 2.345 4.320 2.345 4.445 2.150 4.445 2.150 4.460 1.940 4.460 1.940 4.090 ;
        POLYGON 7.850 4.090 7.850 4.460 7.640 4.460 7.640 4.445 7.125 4.445 7.125 4.705 7.640 4.705 7.640 4.690 8.850 4.690 8.850 4.090 8.560 4.090 8.560 4.460 8.140 4.460 8.140 4.090 ;
      LAYER met2 ;
        POLYGON 2.345 4.445 2.345 4.705 2.665 4.705 2.665 4.645 3.155 4.645 3.155 5.015 7.355 5.015 7.355 4.705 7.445 4.705 7.445 4.445 7.125 4.445 7.125 4.705 7.215 4.705 7.215 4.875 3.295 4.875 3.295 4.505 2.665 4.505 2.665 4.445 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.910 1.000 8.135 1.330 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.150 1.000 13.655 1.330 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
        RECT 0.000 5.200 13.800 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 -0.085 0.000 0.085 0.990 0.085 0.990 0.630 1.160 0.630 1.160 0.085 3.140 0.085 3.140 0.630 3.310 0.630 3.310 0.085 6.960 0.085 6.960 0.630 7.130 0.630 7.130 0.085 9.935 0.085 9.935 0.630 10.105 0.630 10.105 0.085 12.085 0.085 12.085 0.630 12.255 0.630 12.255 0.085 13.800 0.085 13.800 -0.085 ;
      RECT 8.860 0.300 9.030 0.640 ;
      RECT 11.010 0.300 11.180 0.640 ;
      RECT 0.750 1.000 0.920 1.330 ;
      RECT 1.230 1.000 1.400 1.330 ;
      RECT 1.710 1.000 1.880 1.330 ;
      RECT 2.420 1.000 2.590 1.330 ;
      RECT 2.900 1.000 3.070 1.330 ;
      RECT 3.380 1.000 3.550 1.330 ;
      RECT 5.050 1.000 5.220 1.330 ;
      RECT 5.530 1.000 5.700 1.330 ;
      RECT 6.240 1.000 6.410 1.330 ;
      RECT 6.720 1.000 6.890 1.330 ;
      RECT 7.200 1.000 7.370 1.330 ;
      RECT 9.100 1.000 9.270 1.330 ;
      RECT 9.580 1.000 9.750 1.330 ;
      RECT 10.290 1.000 10.460 1.330 ;
      RECT 10.770 1.000 10.940 1.330 ;
      RECT 12.440 1.000 12.610 1.330 ;
      RECT 0.395 0.300 0.565 2.220 ;
      RECT 2.065 0.300 2.235 2.220 ;
      RECT 3.735 0.300 3.905 2.220 ;
      RECT 5.885 0.300 6.055 2.220 ;
      POLYGON 7.555 0.300 7.555 2.220 7.725 2.220 7.725 1.330 7.910 1.330 7.910 1.000 7.725 1.000 7.725 0.300 ;
      RECT 8.860 1.550 9.030 2.220 ;
      RECT 9.935 1.550 10.105 2.220 ;
      RECT 10.530 1.550 10.700 2.220 ;
      RECT 11.010 1.550 11.180 2.220 ;
      POLYGON 12.795 0.300 12.795 2.220 12.965 2.220 12.965 1.330 13.150 1.330 13.150 1.000 12.965 1.000 12.965 0.300 ;
      RECT 6.960 1.550 7.130 2.805 ;
      RECT 12.085 1.550 12.255 2.805 ;
      RECT 0.990 1.550 1.160 3.885 ;
      RECT 3.140 1.550 3.310 3.885 ;
      RECT 4.810 1.550 4.980 3.885 ;
      RECT 9.340 1.550 9.510 3.885 ;
      RECT 13.390 2.635 13.560 3.885 ;
      RECT 0.750 4.110 0.920 4.440 ;
      RECT 1.230 4.110 1.400 4.440 ;
      RECT 1.710 4.110 1.880 4.440 ;
      RECT 2.900 4.110 3.070 4.440 ;
      RECT 3.380 4.110 3.550 4.440 ;
      RECT 5.050 4.110 5.220 4.440 ;
      RECT 5.530 4.110 5.700 4.440 ;
      RECT 6.240 4.110 6.410 4.440 ;
      RECT 6.720 4.110 7.370 4.440 ;
      RECT 7.910 4.110 8.080 4.440 ;
      RECT 8.620 4.110 8.790 4.440 ;
      RECT 9.100 4.110 9.270 4.440 ;
      RECT 9.580 4.110 9.750 4.440 ;
      RECT 11.250 4.110 11.420 4.440 ;
      RECT 11.730 4.110 11.900 4.440 ;
      RECT 12.440 4.110 12.610 4.440 ;
      RECT 13.150 4.110 13.320 4.440 ;
      RECT 0.395 3.215 0.565 5.140 ;
      RECT 2.065 3.215 2.235 5.140 ;
      RECT 3.735 3.215 3.905 5.140 ;
      RECT 5.885 3.215 6.055 5.140 ;
      RECT 8.265 3.215 8.435 5.140 ;
      RECT 9.935 3.215 10.105 5.140 ;
      RECT 12.085 3.215 12.255 5.140 ;
      POLYGON 0.990 4.810 0.990 5.355 0.000 5.355 0.000 5.525 13.800 5.525 13.800 5.355 11.180 5.355 11.180 4.810 11.010 4.810 11.010 5.355 9.510 5.355 9.510 4.810 9.340 4.810 9.340 5.355 7.130 5.355 7.130 4.810 6.960 4.810 6.960 5.355 3.310 5.355 3.310 4.810 3.140 4.810 3.140 5.355 1.160 5.355 1.160 4.810 ;
    LAYER met1 ;
      POLYGON 7.850 0.380 7.850 0.610 7.835 0.610 7.835 0.995 8.155 0.995 8.155 0.610 9.090 0.610 9.090 0.380 ;
      POLYGON 1.635 0.735 1.635 1.120 1.650 1.120 1.650 1.350 1.940 1.350 1.940 1.120 1.955 1.120 1.955 0.995 2.150 0.995 2.150 0.980 2.360 0.980 2.360 1.350 2.650 1.350 2.650 0.750 2.150 0.750 2.150 0.735 ;
      POLYGON 3.675 0.380 3.675 0.610 5.230 0.610 5.230 0.980 5.470 0.980 5.470 1.350 5.760 1.350 5.760 0.980 5.970 0.980 5.970 0.995 6.165 0.995 6.165 1.120 6.180 1.120 6.180 1.350 6.470 1.350 6.470 1.120 6.485 1.120 6.485 0.735 5.970 0.735 5.970 0.750 5.520 0.750 5.520 0.380 ;
      POLYGON 10.215 0.735 10.215 1.120 10.230 1.120 10.230 1.350 10.520 1.350 10.520 1.120 10.535 1.120 10.535 0.735 ;
      RECT 2.825 1.105 3.145 1.365 ;
      POLYGON 4.495 1.105 4.495 1.365 4.895 1.365 4.895 1.350 5.280 1.350 5.280 1.120 4.895 1.120 4.895 1.105 ;
      RECT 6.645 1.105 6.965 1.365 ;
      POLYGON 8.560 0.750 8.560 0.980 8.545 0.980 8.545 1.365 8.865 1.365 8.865 0.980 9.520 0.980 9.520 1.350 9.810 1.350 9.810 0.750 ;
      RECT 10.695 1.105 11.015 1.365 ;
      RECT 10.935 1.505 11.255 1.765 ;
      POLYGON 9.860 1.505 9.860 1.890 8.800 1.890 8.800 2.120 10.165 2.120 10.165 1.890 10.180 1.890 10.180 1.505 ;
      POLYGON 0.095 0.380 0.095 1.350 0.125 1.350 0.125 1.520 0.095 1.520 0.095 1.750 0.080 1.750 0.080 2.135 0.400 2.135 0.400 1.750 0.385 1.750 0.385 1.520 0.355 1.520 0.355 1.350 0.385 1.350 0.385 0.610 1.170 0.610 1.170 1.350 1.460 1.350 1.460 0.380 ;
      POLYGON 3.320 1.120 3.320 1.350 3.350 1.350 3.350 1.520 3.080 1.520 3.080 1.890 2.005 1.890 2.005 2.120 3.225 2.120 3.225 2.135 3.625 2.135 3.625 1.750 3.610 1.750 3.610 1.520 3.580 1.520 3.580 1.350 3.610 1.350 3.610 1.120 ;
      POLYGON 7.140 1.120 7.140 1.350 7.170 1.350 7.170 1.520 7.140 1.520 7.140 1.890 5.970 1.890 5.970 1.875 5.455 1.875 5.455 2.135 5.970 2.135 5.970 2.120 7.430 2.120 7.430 1.750 9.330 1.750 9.330 1.520 9.300 1.520 9.300 1.350 9.330 1.350 9.330 1.120 9.040 1.120 9.040 1.350 9.070 1.350 9.070 1.520 7.400 1.520 7.400 1.350 7.430 1.350 7.430 1.120 ;
      RECT 10.455 1.875 10.775 2.135 ;
      POLYGON 10.950 0.380 10.950 0.610 11.190 0.610 11.190 0.980 11.430 0.980 11.430 1.350 11.460 1.350 11.460 1.520 11.430 1.520 11.430 1.750 11.415 1.750 11.415 2.135 11.735 2.135 11.735 1.750 11.720 1.750 11.720 1.520 11.690 1.520 11.690 1.350 11.720 1.350 11.720 0.980 12.380 0.980 12.380 1.350 12.670 1.350 12.670 0.750 11.480 0.750 11.480 0.380 ;
      POLYGON 4.415 3.305 4.415 3.320 3.675 3.320 3.675 3.550 4.415 3.550 4.415 3.565 4.815 3.565 4.815 3.305 ;
      POLYGON 12.170 3.305 12.170 3.320 12.025 3.320 12.025 3.550 12.170 3.550 12.170 3.565 12.685 3.565 12.685 3.305 ;
      POLYGON 1.395 3.305 1.395 3.690 0.335 3.690 0.335 3.920 1.200 3.920 1.200 4.090 1.170 4.090 1.170 4.320 1.460 4.320 1.460 4.090 1.430 4.090 1.430 3.920 1.700 3.920 1.700 3.690 1.715 3.690 1.715 3.305 ;
      POLYGON 6.165 3.305 6.165 3.690 5.470 3.690 5.470 3.920 5.500 3.920 5.500 4.090 5.470 4.090 5.470 4.320 5.760 4.320 5.760 4.090 5.730 4.090 5.730 3.920 6.210 3.920 6.210 4.090 6.180 4.090 6.180 4.320 6.470 4.320 6.470 4.090 6.440 4.090 6.440 3.920 6.470 3.920 6.470 3.690 6.485 3.690 6.485 3.305 ;
      POLYGON 7.835 3.305 7.835 3.565 8.350 3.565 8.350 3.550 8.560 3.550 8.560 3.920 8.705 3.920 8.705 3.935 9.070 3.935 9.070 4.090 9.040 4.090 9.040 4.320 9.330 4.320 9.330 4.090 9.300 4.090 9.300 3.920 9.330 3.920 9.330 3.690 9.185 3.690 9.185 3.675 8.925 3.675 8.925 3.550 8.850 3.550 8.850 3.320 8.350 3.320 8.350 3.305 ;
      POLYGON 10.695 3.675 10.695 3.935 11.220 3.935 11.220 4.090 11.190 4.090 11.190 4.320 11.480 4.320 11.480 4.090 11.450 4.090 11.450 3.920 11.480 3.920 11.480 3.690 11.095 3.690 11.095 3.675 ;
      RECT 2.825 4.075 3.145 4.335 ;
      POLYGON 4.975 3.305 4.975 3.690 4.990 3.690 4.990 3.920 5.020 3.920 5.020 4.090 4.655 4.090 4.655 4.075 4.255 4.075 4.255 4.335 4.655 4.335 4.655 4.320 5.280 4.320 5.280 4.090 5.250 4.090 5.250 3.920 5.280 3.920 5.280 3.690 5.295 3.690 5.295 3.305 ;
      RECT 6.645 4.075 6.965 4.335 ;
      POLYGON 13.235 4.075 13.235 4.090 13.090 4.090 13.090 4.320 13.235 4.320 13.235 4.335 13.635 4.335 13.635 4.075 ;
      POLYGON 9.505 3.305 9.505 3.565 9.875 3.565 9.875 3.920 10.260 3.920 10.260 4.090 10.230 4.090 10.230 4.320 10.710 4.320 10.710 4.690 12.670 4.690 12.670 4.090 12.380 4.090 12.380 4.460 11.960 4.460 11.960 4.090 11.670 4.090 11.670 4.460 11.000 4.460 11.000 4.090 10.490 4.090 10.490 3.920 10.520 3.920 10.520 3.690 10.165 3.690 10.165 3.320 10.020 3.320 10.020 3.305 ;
      POLYGON 0.690 4.090 0.690 4.320 0.675 4.320 0.675 4.705 0.995 4.705 0.995 4.320 0.980 4.320 0.980 4.090 ;
      POLYGON 2.005 3.690 2.005 3.920 3.350 3.920 3.350 4.090 3.320 4.090 3.320 4.690 3.675 4.690 3.675 5.060 6.115 5.060 6.115 4.830 3.965 4.830 3.965 4.460 3.610 4.460 3.610 4.090 3.580 4.090 3.580 3.920 3.610 3.920 3.610 3.690 ;
      POLYGON 9.520 4.090 9.520 4.460 9.280 4.460 9.280 4.830 8.205 4.830 8.205 5.060 9.570 5.060 9.570 4.690 10.230 4.690 10.230 5.060 12.315 5.060 12.315 4.830 10.520 4.830 10.520 4.460 9.810 4.460 9.810 4.090 ;
    LAYER met2 ;
      POLYGON 6.255 0.425 6.255 0.735 6.165 0.735 6.165 0.995 6.485 0.995 6.485 0.735 6.395 0.735 6.395 0.565 9.595 0.565 9.595 1.305 10.695 1.305 10.695 1.365 11.015 1.365 11.015 1.105 10.695 1.105 10.695 1.165 9.735 1.165 9.735 0.425 ;
      POLYGON 9.860 1.505 9.860 1.765 10.180 1.765 10.180 1.705 10.935 1.705 10.935 1.765 11.255 1.765 11.255 1.505 10.935 1.505 10.935 1.565 10.180 1.565 10.180 1.505 ;
      POLYGON 7.835 0.735 7.835 0.995 8.155 0.995 8.155 0.935 9.115 0.935 9.115 2.075 10.455 2.075 10.455 2.135 10.775 2.135 10.775 2.075 11.415 2.075 11.415 2.135 11.735 2.135 11.735 1.875 11.415 1.875 11.415 1.935 10.775 1.935 10.775 1.875 10.455 1.875 10.455 1.935 9.255 1.935 9.255 0.795 8.155 0.795 8.155 0.735 ;
      POLYGON 3.305 1.875 3.305 2.135 3.395 2.135 3.395 2.440 5.685 2.440 5.685 2.135 5.775 2.135 5.775 1.875 5.455 1.875 5.455 2.135 5.545 2.135 5.545 2.300 3.535 2.300 3.535 2.135 3.625 2.135 3.625 1.875 ;
      POLYGON 1.725 0.425 1.725 0.735 1.635 0.735 1.635 0.995 1.955 0.995 1.955 0.735 1.865 0.735 1.865 0.565 5.545 0.565 5.545 1.305 5.900 1.305 5.900 1.705 6.255 1.705 6.255 3.000 4.585 3.000 4.585 3.305 4.495 3.305 4.495 3.565 4.815 3.565 4.815 3.305 4.725 3.305 4.725 3.140 6.255 3.140 6.255 3.305 6.165 3.305 6.165 3.565 6.485 3.565 6.485 3.305 6.395 3.305 6.395 1.565 6.040 1.565 6.040 1.165 5.685 1.165 5.685 0.425 ;
      POLYGON 8.545 1.105 8.545 1.365 8.635 1.365 8.635 2.440 9.115 2.440 9.115 3.140 9.355 3.140 9.355 3.505 9.425 3.505 9.425 3.565 9.825 3.565 9.825 3.305 9.495 3.305 9.495 3.000 9.255 3.000 9.255 2.300 8.775 2.300 8.775 1.365 8.865 1.365 8.865 1.105 ;
      POLYGON 10.215 0.735 10.215 0.995 10.535 0.995 10.535 0.935 11.745 0.935 11.745 1.705 12.100 1.705 12.100 3.140 12.455 3.140 12.455 3.305 12.365 3.305 12.365 3.565 12.685 3.565 12.685 3.305 12.595 3.305 12.595 3.000 12.240 3.000 12.240 1.565 11.885 1.565 11.885 0.795 10.535 0.795 10.535 0.735 ;
      POLYGON 6.645 1.105 6.645 1.365 6.735 1.365 6.735 3.735 5.685 3.735 5.685 3.365 5.295 3.365 5.295 3.305 4.975 3.305 4.975 3.565 5.295 3.565 5.295 3.505 5.545 3.505 5.545 3.875 6.875 3.875 6.875 3.505 7.835 3.505 7.835 3.565 8.155 3.565 8.155 3.305 7.835 3.305 7.835 3.365 6.875 3.365 6.875 1.365 6.965 1.365 6.965 1.105 ;
      POLYGON 8.785 3.675 8.785 3.935 9.105 3.935 9.105 3.875 10.695 3.875 10.695 3.935 11.015 3.935 11.015 3.675 10.695 3.675 10.695 3.735 9.105 3.735 9.105 3.675 ;
      POLYGON 2.825 1.105 2.825 1.365 2.915 1.365 2.915 1.935 2.435 1.935 2.435 3.365 1.715 3.365 1.715 3.305 1.395 3.305 1.395 3.565 1.715 3.565 1.715 3.505 2.675 3.505 2.675 3.875 4.825 3.875 4.825 4.275 6.645 4.275 6.645 4.335 6.965 4.335 6.965 4.275 13.315 4.275 13.315 4.335 13.635 4.335 13.635 4.075 13.315 4.075 13.315 4.135 6.965 4.135 6.965 4.075 6.645 4.075 6.645 4.135 4.965 4.135 4.965 3.735 2.815 3.735 2.815 3.365 2.575 3.365 2.575 2.075 3.055 2.075 3.055 1.705 4.725 1.705 4.725 1.365 4.815 1.365 4.815 1.105 4.495 1.105 4.495 1.365 4.585 1.365 4.585 1.565 3.055 1.565 3.055 1.365 3.145 1.365 3.145 1.105 ;
      POLYGON 0.080 1.875 0.080 2.135 0.170 2.135 0.170 4.275 0.410 4.275 0.410 4.645 0.480 4.645 0.480 4.705 0.995 4.705 0.995 4.645 1.865 4.645 1.865 4.275 2.825 4.275 2.825 4.335 3.145 4.335 3.145 4.275 4.255 4.275 4.255 4.335 4.575 4.335 4.575 4.075 4.255 4.075 4.255 4.135 3.145 4.135 3.145 4.075 2.825 4.075 2.825 4.135 1.725 4.135 1.725 4.505 0.995 4.505 0.995 4.445 0.550 4.445 0.550 4.135 0.310 4.135 0.310 2.135 0.400 2.135 0.400 1.875 ;
    LAYER via ;
      RECT 1.720 0.790 1.870 0.940 ;
      RECT 6.250 0.790 6.400 0.940 ;
      RECT 7.920 0.790 8.070 0.940 ;
      RECT 10.300 0.790 10.450 0.940 ;
      RECT 2.910 1.160 3.060 1.310 ;
      RECT 4.580 1.160 4.730 1.310 ;
      RECT 6.730 1.160 6.880 1.310 ;
      RECT 8.630 1.160 8.780 1.310 ;
      RECT 10.780 1.160 10.930 1.310 ;
      RECT 0.760 1.560 0.910 1.710 ;
      RECT 9.945 1.560 10.095 1.710 ;
      RECT 11.020 1.560 11.170 1.710 ;
      RECT 0.165 1.930 0.315 2.080 ;
      RECT 3.390 1.930 3.540 2.080 ;
      RECT 4.100 1.930 4.250 2.080 ;
      RECT 5.540 1.930 5.690 2.080 ;
      RECT 10.540 1.930 10.690 2.080 ;
      RECT 11.500 1.930 11.650 2.080 ;
      RECT 1.480 3.360 1.630 3.510 ;
      RECT 4.580 3.360 4.730 3.510 ;
      RECT 5.060 3.360 5.210 3.510 ;
      RECT 6.250 3.360 6.400 3.510 ;
      RECT 7.920 3.360 8.070 3.510 ;
      RECT 9.590 3.360 9.740 3.510 ;
      RECT 12.450 3.360 12.600 3.510 ;
      RECT 8.870 3.730 9.020 3.880 ;
      RECT 10.780 3.730 10.930 3.880 ;
      RECT 2.910 4.130 3.060 4.280 ;
      RECT 4.340 4.130 4.490 4.280 ;
      RECT 6.730 4.130 6.880 4.280 ;
      RECT 13.400 4.130 13.550 4.280 ;
      RECT 0.760 4.500 0.910 4.650 ;
      RECT 2.430 4.500 2.580 4.650 ;
      RECT 7.210 4.500 7.360 4.650 ;
  END
END kanaryflop__razor_1

MACRO kanaryflop__razor_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__razor_2 ;
  SIZE 14.720 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.090 1.000 4.455 1.330 ;
      LAYER met1 ;
        POLYGON 0.675 0.735 0.675 1.120 0.690 1.120 0.690 1.350 0.980 1.350 0.980 1.120 0.995 1.120 0.995 0.735 ;
        POLYGON 4.415 0.735 4.415 0.750 4.030 0.750 4.030 1.350 4.320 1.350 4.320 0.995 4.815 0.995 4.815 0.735 ;
      LAYER met2 ;
        POLYGON 2.915 0.425 2.915 0.795 0.995 0.795 0.995 0.735 0.675 0.735 0.675 0.995 0.995 0.995 0.995 0.935 3.055 0.935 3.055 0.565 4.585 0.565 4.585 0.735 4.495 0.735 4.495 0.995 4.815 0.995 4.815 0.735 4.725 0.735 4.725 0.425 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.420 4.110 2.615 4.440 ;
      LAYER met1 ;
        POLYGON 6.645 3.675 6.645 3.935 7.045 3.935 7.045 3.920 7.880 3.920 7.880 4.090 7.850 4.090 7.850 4.320 8.140 4.320 8.140 4.090 8.110 4.090 8.110 3.920 8.590 3.920 8.590 4.090 8.560 4.090 8.560 4.320 8.850 4.320 8.850 4.090 8.820 4.090 8.820 3.920 8.850 3.920 8.850 3.690 7.045 3.690 7.045 3.675 ;
        POLYGON 1.650 4.090 1.650 4.690 2.150 4.690 2.150 4.705 2.665 4.705 2.665 4.320 2.650 4.320 2.650 4.090 2.360 4.090 2.360 4.320 2.345 4.320 2.345 4.445 2.150 4.445 2.150 4.460 1.940 4.460 1.940 4.090 ;
      LAYER met2 ;
        POLYGON 6.645 3.675 6.645 3.735 6.255 3.735 6.255 4.505 2.665 4.505 2.665 4.445 2.345 4.445 2.345 4.705 2.665 4.705 2.665 4.645 6.395 4.645 6.395 3.875 6.645 3.875 6.645 3.935 6.965 3.935 6.965 3.675 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 1.000 8.790 1.330 ;
      LAYER met1 ;
        POLYGON 8.560 1.120 8.560 1.350 8.590 1.350 8.590 1.520 8.560 1.520 8.560 1.890 7.495 1.890 7.495 2.120 8.850 2.120 8.850 1.520 8.820 1.520 8.820 1.350 8.850 1.350 8.850 1.120 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.110 1.000 14.575 1.330 ;
      LAYER met1 ;
        POLYGON 14.050 1.120 14.050 1.350 14.080 1.350 14.080 1.520 13.215 1.520 13.215 1.750 14.340 1.750 14.340 1.520 14.310 1.520 14.310 1.350 14.340 1.350 14.340 1.120 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.720 0.240 ;
        RECT 0.000 5.200 14.720 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 14.720 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 -0.085 0.000 0.085 0.990 0.085 0.990 0.630 1.160 0.630 1.160 0.085 3.140 0.085 3.140 0.630 3.310 0.630 3.310 0.085 6.960 0.085 6.960 0.630 7.130 0.630 7.130 0.085 8.265 0.085 8.265 0.630 8.435 0.630 8.435 0.085 10.415 0.085 10.415 0.630 10.585 0.630 10.585 0.085 12.680 0.085 12.680 0.630 12.850 0.630 12.850 0.085 13.870 0.085 13.870 0.630 14.040 0.630 14.040 0.085 14.720 0.085 14.720 -0.085 ;
      RECT 9.340 0.300 9.510 0.640 ;
      RECT 11.490 0.300 11.660 0.640 ;
      RECT 0.750 1.000 0.920 1.330 ;
      RECT 1.230 1.000 1.400 1.330 ;
      RECT 1.710 1.000 1.880 1.330 ;
      RECT 2.420 1.000 2.590 1.330 ;
      RECT 2.900 1.000 3.070 1.330 ;
      RECT 3.380 1.000 3.550 1.330 ;
      RECT 5.050 1.000 5.220 1.330 ;
      RECT 5.530 1.000 5.700 1.330 ;
      RECT 6.240 1.000 6.410 1.330 ;
      RECT 6.720 1.000 6.890 1.330 ;
      RECT 7.200 1.000 7.370 1.330 ;
      RECT 7.910 1.000 8.080 1.330 ;
      RECT 9.580 1.000 9.750 1.330 ;
      RECT 10.060 1.000 10.230 1.330 ;
      RECT 10.770 1.000 10.940 1.330 ;
      RECT 11.250 1.000 11.420 1.330 ;
      RECT 12.920 1.000 13.090 1.330 ;
      RECT 13.630 1.000 13.800 1.330 ;
      RECT 0.395 0.300 0.565 2.220 ;
      RECT 2.065 0.300 2.235 2.220 ;
      RECT 3.735 0.300 3.905 2.220 ;
      RECT 5.885 0.300 6.055 2.220 ;
      RECT 7.555 0.300 7.725 2.220 ;
      RECT 9.340 1.550 9.510 2.220 ;
      RECT 10.415 1.550 10.585 2.220 ;
      RECT 11.010 1.550 11.180 2.220 ;
      RECT 11.490 1.550 11.660 2.220 ;
      RECT 13.275 0.300 13.445 2.220 ;
      RECT 6.960 1.550 7.130 2.805 ;
      RECT 8.265 1.550 8.435 2.805 ;
      RECT 9.820 1.550 9.990 2.805 ;
      RECT 12.680 1.550 12.850 2.805 ;
      RECT 13.870 1.550 14.040 2.805 ;
      RECT 0.990 1.550 1.160 3.885 ;
      RECT 3.140 1.550 3.310 3.885 ;
      RECT 4.810 1.550 4.980 3.885 ;
      RECT 9.340 2.635 9.510 3.885 ;
      RECT 11.010 2.635 11.180 3.885 ;
      RECT 13.275 2.635 13.445 3.885 ;
      RECT 0.750 4.110 1.400 4.440 ;
      RECT 1.710 4.110 1.880 4.440 ;
      RECT 2.900 4.110 3.070 4.440 ;
      RECT 3.380 4.110 3.550 4.440 ;
      RECT 5.050 4.110 5.220 4.440 ;
      RECT 5.530 4.110 5.700 4.440 ;
      RECT 6.240 4.110 6.410 4.440 ;
      RECT 6.720 4.110 7.370 4.440 ;
      RECT 7.910 4.110 8.080 4.440 ;
      RECT 8.620 4.110 8.790 4.440 ;
      RECT 9.100 4.110 9.270 4.440 ;
      RECT 11.250 4.110 11.420 4.440 ;
      RECT 11.730 4.110 11.900 4.440 ;
      RECT 12.440 4.110 12.610 4.440 ;
      RECT 12.920 4.110 13.090 4.440 ;
      RECT 0.395 3.215 0.565 5.140 ;
      RECT 2.065 3.215 2.235 5.140 ;
      RECT 3.735 3.215 3.905 5.140 ;
      RECT 5.885 3.215 6.055 5.140 ;
      RECT 8.265 3.215 8.435 5.140 ;
      RECT 10.415 3.215 10.585 5.140 ;
      RECT 12.085 3.215 12.255 5.140 ;
      POLYGON 0.990 4.810 0.990 5.355 0.000 5.355 0.000 5.525 14.720 5.525 14.720 5.355 11.180 5.355 11.180 4.810 11.010 4.810 11.010 5.355 7.130 5.355 7.130 4.810 6.960 4.810 6.960 5.355 3.310 5.355 3.310 4.810 3.140 4.810 3.140 5.355 1.160 5.355 1.160 4.810 ;
    LAYER met1 ;
      POLYGON 9.040 0.380 9.040 0.610 9.025 0.610 9.025 0.995 9.345 0.995 9.345 0.610 9.570 0.610 9.570 0.380 ;
      POLYGON 2.005 0.380 2.005 0.610 3.305 0.610 3.305 1.120 3.320 1.120 3.320 1.350 3.610 1.350 3.610 1.120 3.625 1.120 3.625 0.610 3.610 0.610 3.610 0.380 ;
      POLYGON 5.455 0.735 5.455 1.120 5.470 1.120 5.470 1.350 5.760 1.350 5.760 1.120 5.775 1.120 5.775 0.995 5.970 0.995 5.970 0.980 6.180 0.980 6.180 1.350 6.470 1.350 6.470 0.750 5.970 0.750 5.970 0.735 ;
      POLYGON 9.985 0.735 9.985 1.120 10.000 1.120 10.000 1.350 10.290 1.350 10.290 1.120 10.305 1.120 10.305 0.735 ;
      POLYGON 10.695 0.735 10.695 1.120 10.710 1.120 10.710 1.350 11.000 1.350 11.000 1.120 11.015 1.120 11.015 0.735 ;
      RECT 2.825 1.105 3.145 1.365 ;
      RECT 6.645 1.105 6.965 1.365 ;
      RECT 9.505 1.105 9.825 1.365 ;
      RECT 11.175 1.105 11.495 1.365 ;
      POLYGON 7.640 0.735 7.640 0.750 7.140 0.750 7.140 1.350 7.170 1.350 7.170 1.520 5.825 1.520 5.825 1.750 7.430 1.750 7.430 1.520 7.400 1.520 7.400 1.350 7.430 1.350 7.430 0.980 7.640 0.980 7.640 0.995 7.835 0.995 7.835 1.120 7.850 1.120 7.850 1.350 8.140 1.350 8.140 1.120 8.155 1.120 8.155 0.735 ;
      POLYGON 11.430 0.380 11.430 0.610 11.670 0.610 11.670 1.350 11.700 1.350 11.700 1.520 10.950 1.520 10.950 1.750 11.960 1.750 11.960 1.520 11.930 1.520 11.930 1.350 11.960 1.350 11.960 0.980 12.170 0.980 12.170 0.995 12.860 0.995 12.860 1.350 13.150 1.350 13.150 0.980 13.570 0.980 13.570 1.350 13.860 1.350 13.860 0.750 12.765 0.750 12.765 0.735 12.170 0.735 12.170 0.750 11.960 0.750 11.960 0.380 ;
      POLYGON 4.990 1.120 4.990 1.350 5.020 1.350 5.020 1.505 4.495 1.505 4.495 1.765 4.895 1.765 4.895 1.750 5.280 1.750 5.280 1.520 5.250 1.520 5.250 1.350 5.280 1.350 5.280 1.120 ;
      POLYGON 9.280 1.520 9.280 1.750 10.355 1.750 10.355 2.120 11.720 2.120 11.720 1.890 10.645 1.890 10.645 1.520 ;
      POLYGON 1.170 1.120 1.170 1.350 1.200 1.350 1.200 1.520 1.170 1.520 1.170 1.890 0.480 1.890 0.480 1.875 0.080 1.875 0.080 2.135 0.480 2.135 0.480 2.120 1.460 2.120 1.460 1.520 1.430 1.520 1.430 1.350 1.460 1.350 1.460 1.120 ;
      POLYGON 1.650 1.120 1.650 1.350 1.680 1.350 1.680 1.520 1.650 1.520 1.650 1.750 2.345 1.750 2.345 2.135 2.665 2.135 2.665 1.750 2.650 1.750 2.650 1.520 2.620 1.520 2.620 1.350 2.650 1.350 2.650 1.120 2.360 1.120 2.360 1.350 2.390 1.350 2.390 1.520 1.910 1.520 1.910 1.350 1.940 1.350 1.940 1.120 ;
      POLYGON 3.820 1.875 3.820 1.890 3.675 1.890 3.675 2.120 3.820 2.120 3.820 2.135 4.335 2.135 4.335 1.875 ;
      POLYGON 11.655 3.305 11.655 3.565 12.170 3.565 12.170 3.550 12.315 3.550 12.315 3.320 12.170 3.320 12.170 3.305 ;
      POLYGON 1.635 3.675 1.635 3.935 2.150 3.935 2.150 3.920 2.295 3.920 2.295 3.690 2.150 3.690 2.150 3.675 ;
      POLYGON 9.985 3.675 9.985 3.935 10.500 3.935 10.500 3.920 10.645 3.920 10.645 3.690 10.500 3.690 10.500 3.675 ;
      POLYGON 0.080 3.305 0.080 3.565 0.480 3.565 0.480 3.550 1.075 3.550 1.075 3.565 1.155 3.565 1.155 3.690 1.170 3.690 1.170 3.920 1.200 3.920 1.200 4.090 1.170 4.090 1.170 4.320 1.460 4.320 1.460 4.090 1.430 4.090 1.430 3.920 1.460 3.920 1.460 3.690 1.475 3.690 1.475 3.305 1.075 3.305 1.075 3.320 0.480 3.320 0.480 3.305 ;
      POLYGON 2.825 3.305 2.825 3.690 2.840 3.690 2.840 3.920 2.870 3.920 2.870 4.090 2.840 4.090 2.840 4.320 3.130 4.320 3.130 4.090 3.100 4.090 3.100 3.920 3.130 3.920 3.130 3.690 3.145 3.690 3.145 3.305 ;
      POLYGON 9.025 3.305 9.025 3.690 9.040 3.690 9.040 3.920 9.070 3.920 9.070 4.090 9.040 4.090 9.040 4.320 11.480 4.320 11.480 4.090 9.300 4.090 9.300 3.920 9.330 3.920 9.330 3.690 9.345 3.690 9.345 3.305 ;
      POLYGON 4.735 4.075 4.735 4.335 5.135 4.335 5.135 4.320 5.280 4.320 5.280 4.090 5.135 4.090 5.135 4.075 ;
      RECT 6.645 4.075 6.965 4.335 ;
      POLYGON 3.660 3.305 3.660 3.565 4.175 3.565 4.175 3.550 5.470 3.550 5.470 3.920 5.500 3.920 5.500 4.090 5.470 4.090 5.470 4.690 6.470 4.690 6.470 4.090 6.180 4.090 6.180 4.460 5.760 4.460 5.760 4.090 5.730 4.090 5.730 3.920 5.760 3.920 5.760 3.320 4.175 3.320 4.175 3.305 ;
      POLYGON 11.670 4.090 11.670 4.460 10.355 4.460 10.355 4.690 12.670 4.690 12.670 4.090 12.380 4.090 12.380 4.460 11.960 4.460 11.960 4.090 ;
      POLYGON 0.480 4.445 0.480 4.460 0.335 4.460 0.335 4.690 0.480 4.690 0.480 4.705 0.995 4.705 0.995 4.445 ;
      POLYGON 12.860 4.090 12.860 4.320 12.845 4.320 12.845 4.705 13.165 4.705 13.165 4.320 13.150 4.320 13.150 4.090 ;
      POLYGON 4.255 4.075 4.255 4.460 3.610 4.460 3.610 4.090 3.320 4.090 3.320 4.690 4.270 4.690 4.270 5.060 6.115 5.060 6.115 4.830 4.560 4.830 4.560 4.460 4.575 4.460 4.575 4.075 ;
      RECT 8.205 4.830 12.315 5.060 ;
    LAYER met2 ;
      POLYGON 9.115 0.425 9.115 0.735 9.025 0.735 9.025 0.995 9.345 0.995 9.345 0.735 9.255 0.735 9.255 0.565 12.455 0.565 12.455 0.735 12.365 0.735 12.365 0.995 12.685 0.995 12.685 0.735 12.595 0.735 12.595 0.425 ;
      POLYGON 5.065 0.425 5.065 1.165 4.245 1.165 4.245 0.795 3.625 0.795 3.625 0.735 3.305 0.735 3.305 0.995 3.625 0.995 3.625 0.935 4.105 0.935 4.105 1.305 5.205 1.305 5.205 0.565 7.925 0.565 7.925 0.735 7.835 0.735 7.835 0.995 8.280 0.995 8.280 1.305 9.505 1.305 9.505 1.365 9.825 1.365 9.825 1.105 9.505 1.105 9.505 1.165 8.420 1.165 8.420 0.795 8.350 0.795 8.350 0.735 8.065 0.735 8.065 0.425 ;
      POLYGON 0.080 1.875 0.080 2.135 0.170 2.135 0.170 3.305 0.080 3.305 0.080 3.565 0.400 3.565 0.400 3.305 0.310 3.305 0.310 2.135 0.400 2.135 0.400 1.875 ;
      POLYGON 2.345 1.875 2.345 2.135 2.435 2.135 2.435 2.440 3.750 2.440 3.750 3.305 3.660 3.305 3.660 3.565 3.980 3.565 3.980 3.305 3.890 3.305 3.890 2.300 2.575 2.300 2.575 2.135 2.665 2.135 2.665 1.875 ;
      POLYGON 10.695 0.735 10.695 0.995 11.015 0.995 11.015 0.935 11.745 0.935 11.745 3.305 11.655 3.305 11.655 3.565 11.975 3.565 11.975 3.305 11.885 3.305 11.885 0.795 11.015 0.795 11.015 0.735 ;
      POLYGON 9.985 0.735 9.985 0.995 10.075 0.995 10.075 3.675 9.985 3.675 9.985 3.935 10.305 3.935 10.305 3.675 10.215 3.675 10.215 0.995 10.305 0.995 10.305 0.735 ;
      POLYGON 5.455 0.735 5.455 0.995 5.545 0.995 5.545 1.565 5.065 1.565 5.065 1.935 4.335 1.935 4.335 1.875 4.015 1.875 4.015 2.135 4.335 2.135 4.335 2.075 5.205 2.075 5.205 1.705 5.685 1.705 5.685 0.995 5.775 0.995 5.775 0.935 7.215 0.935 7.215 1.305 7.570 1.305 7.570 1.705 9.595 1.705 9.595 4.275 11.405 4.275 11.405 1.365 11.495 1.365 11.495 1.105 11.175 1.105 11.175 1.365 11.265 1.365 11.265 4.135 9.735 4.135 9.735 1.565 7.710 1.565 7.710 1.165 7.355 1.165 7.355 0.795 5.775 0.795 5.775 0.735 ;
      POLYGON 1.635 3.675 1.635 3.935 1.725 3.935 1.725 4.275 4.255 4.275 4.255 4.335 4.575 4.335 4.575 4.075 4.255 4.075 4.255 4.135 1.865 4.135 1.865 3.935 1.955 3.935 1.955 3.675 ;
      POLYGON 6.645 1.105 6.645 1.365 6.735 1.365 6.735 3.000 5.305 3.000 5.305 3.365 5.065 3.365 5.065 3.735 2.575 3.735 2.575 3.365 1.475 3.365 1.475 3.305 1.155 3.305 1.155 3.565 1.475 3.565 1.475 3.505 2.435 3.505 2.435 3.875 4.825 3.875 4.825 4.075 4.735 4.075 4.735 4.335 5.055 4.335 5.055 4.075 4.965 4.075 4.965 3.875 5.205 3.875 5.205 3.505 5.445 3.505 5.445 3.140 9.115 3.140 9.115 3.305 9.025 3.305 9.025 3.565 9.345 3.565 9.345 3.305 9.255 3.305 9.255 3.000 6.875 3.000 6.875 1.365 6.965 1.365 6.965 1.105 ;
      POLYGON 2.825 1.105 2.825 1.165 0.765 1.165 0.765 4.445 0.675 4.445 0.675 4.705 1.005 4.705 1.005 5.015 6.875 5.015 6.875 4.645 12.845 4.645 12.845 4.705 13.165 4.705 13.165 4.445 12.845 4.445 12.845 4.505 6.875 4.505 6.875 4.335 6.965 4.335 6.965 4.075 6.645 4.075 6.645 4.335 6.735 4.335 6.735 4.875 1.145 4.875 1.145 4.505 1.075 4.505 1.075 4.445 0.905 4.445 0.905 3.140 2.915 3.140 2.915 3.305 2.825 3.305 2.825 3.565 3.145 3.565 3.145 3.305 3.055 3.305 3.055 3.000 0.905 3.000 0.905 1.305 2.825 1.305 2.825 1.365 3.145 1.365 3.145 1.305 3.395 1.305 3.395 1.705 4.495 1.705 4.495 1.765 4.815 1.765 4.815 1.505 4.495 1.505 4.495 1.565 3.535 1.565 3.535 1.165 3.145 1.165 3.145 1.105 ;
    LAYER via ;
      RECT 0.760 0.790 0.910 0.940 ;
      RECT 3.390 0.790 3.540 0.940 ;
      RECT 4.580 0.790 4.730 0.940 ;
      RECT 5.540 0.790 5.690 0.940 ;
      RECT 7.920 0.790 8.070 0.940 ;
      RECT 9.110 0.790 9.260 0.940 ;
      RECT 10.070 0.790 10.220 0.940 ;
      RECT 10.780 0.790 10.930 0.940 ;
      RECT 12.450 0.790 12.600 0.940 ;
      RECT 2.910 1.160 3.060 1.310 ;
      RECT 6.730 1.160 6.880 1.310 ;
      RECT 9.590 1.160 9.740 1.310 ;
      RECT 11.260 1.160 11.410 1.310 ;
      RECT 4.580 1.560 4.730 1.710 ;
      RECT 0.165 1.930 0.315 2.080 ;
      RECT 2.430 1.930 2.580 2.080 ;
      RECT 4.100 1.930 4.250 2.080 ;
      RECT 0.165 3.360 0.315 3.510 ;
      RECT 1.240 3.360 1.390 3.510 ;
      RECT 2.910 3.360 3.060 3.510 ;
      RECT 3.745 3.360 3.895 3.510 ;
      RECT 9.110 3.360 9.260 3.510 ;
      RECT 11.740 3.360 11.890 3.510 ;
      RECT 1.720 3.730 1.870 3.880 ;
      RECT 6.730 3.730 6.880 3.880 ;
      RECT 10.070 3.730 10.220 3.880 ;
      RECT 4.340 4.130 4.490 4.280 ;
      RECT 4.820 4.130 4.970 4.280 ;
      RECT 6.730 4.130 6.880 4.280 ;
      RECT 0.760 4.500 0.910 4.650 ;
      RECT 2.430 4.500 2.580 4.650 ;
      RECT 12.930 4.500 13.080 4.650 ;
  END
END kanaryflop__razor_2

MACRO kanaryflop__errlatch_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__errlatch_1 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.000 0.920 1.330 ;
    END
  END CLR_B
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.230 1.000 1.695 1.330 ;
      LAYER met1 ;
        RECT 1.155 1.105 1.475 1.365 ;
        RECT 3.075 1.105 3.395 1.365 ;
      LAYER met2 ;
        POLYGON 1.155 1.105 1.155 1.365 1.475 1.365 1.475 1.305 3.075 1.305 3.075 1.365 3.395 1.365 3.395 1.105 3.075 1.105 3.075 1.165 1.475 1.165 1.475 1.105 ;
    END
  END E
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.190 4.110 2.615 4.440 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
        RECT 0.000 5.200 4.140 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.635 0.315 2.805 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 0.000 -0.085 0.000 0.085 0.395 0.085 0.395 0.705 0.565 0.705 0.565 0.085 4.140 0.085 4.140 -0.085 ;
      RECT 0.990 0.375 1.160 0.715 ;
      RECT 1.710 0.375 1.880 0.715 ;
      RECT 2.430 0.375 2.600 0.715 ;
      RECT 2.190 1.000 2.840 1.330 ;
      RECT 3.150 1.000 3.320 1.330 ;
      RECT 0.395 1.550 0.565 2.220 ;
      RECT 2.430 1.550 2.600 2.220 ;
      RECT 3.390 1.550 3.560 2.805 ;
      RECT 0.990 1.550 1.160 3.885 ;
      RECT 0.750 4.110 1.400 4.440 ;
      RECT 0.395 3.215 0.565 5.140 ;
      POLYGON 1.710 3.215 1.710 5.140 1.880 5.140 1.880 4.440 2.190 4.440 2.190 4.110 1.880 4.110 1.880 3.215 ;
      POLYGON 0.990 4.810 0.990 5.355 0.000 5.355 0.000 5.525 4.140 5.525 4.140 5.355 1.160 5.355 1.160 4.810 ;
    LAYER met1 ;
      POLYGON 0.690 0.380 0.690 0.610 0.675 0.610 0.675 0.995 0.995 0.995 0.995 0.610 1.220 0.610 1.220 0.380 ;
      POLYGON 2.370 0.380 2.370 0.610 2.295 0.610 2.295 0.735 2.115 0.735 2.115 0.995 2.515 0.995 2.515 0.980 2.660 0.980 2.660 0.380 ;
      POLYGON 1.650 0.380 1.650 1.350 1.680 1.350 1.680 1.520 1.650 1.520 1.650 1.875 1.075 1.875 1.075 1.890 0.335 1.890 0.335 2.120 1.075 2.120 1.075 2.135 1.555 2.135 1.555 2.120 2.660 2.120 2.660 1.890 1.940 1.890 1.940 1.520 1.910 1.520 1.910 1.350 1.940 1.350 1.940 0.380 ;
      POLYGON 2.610 1.120 2.610 1.350 2.640 1.350 2.640 1.520 2.610 1.520 2.610 1.750 2.835 1.750 2.835 2.135 3.155 2.135 3.155 1.750 3.140 1.750 3.140 1.520 2.870 1.520 2.870 1.350 2.900 1.350 2.900 1.120 ;
      POLYGON 2.835 3.305 2.835 3.690 0.335 3.690 0.335 3.920 3.140 3.920 3.140 3.690 3.155 3.690 3.155 3.305 ;
      RECT 1.155 4.075 1.475 4.335 ;
    LAYER met2 ;
      POLYGON 0.675 0.735 0.675 0.995 0.995 0.995 0.995 0.935 2.115 0.935 2.115 0.995 2.435 0.995 2.435 0.735 2.115 0.735 2.115 0.795 0.995 0.795 0.995 0.735 ;
      POLYGON 2.835 1.875 2.835 2.135 2.925 2.135 2.925 3.305 2.835 3.305 2.835 3.565 3.155 3.565 3.155 3.305 3.065 3.305 3.065 2.135 3.155 2.135 3.155 1.875 ;
      POLYGON 1.155 1.875 1.155 2.135 1.245 2.135 1.245 4.075 1.155 4.075 1.155 4.335 1.475 4.335 1.475 4.075 1.385 4.075 1.385 2.135 1.475 2.135 1.475 1.875 ;
    LAYER via ;
      RECT 0.760 0.790 0.910 0.940 ;
      RECT 2.200 0.790 2.350 0.940 ;
      RECT 1.240 1.160 1.390 1.310 ;
      RECT 3.160 1.160 3.310 1.310 ;
      RECT 1.240 1.930 1.390 2.080 ;
      RECT 2.920 1.930 3.070 2.080 ;
      RECT 2.920 3.360 3.070 3.510 ;
      RECT 1.240 4.130 1.390 4.280 ;
  END
END kanaryflop__errlatch_1
END LIBRARY
