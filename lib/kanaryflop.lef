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
        RECT 4.285 1.000 4.655 1.330 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 4.110 4.175 4.440 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.000 3.695 1.330 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 4.110 3.215 4.440 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.110 0.815 4.440 ;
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
      RECT 0.625 1.000 0.815 1.330 ;
      RECT 1.585 1.000 1.775 1.330 ;
      RECT 2.545 1.000 2.735 1.330 ;
      RECT 0.875 2.045 1.045 3.395 ;
      RECT 2.795 1.520 2.965 3.395 ;
      RECT 4.715 2.045 4.885 3.395 ;
      RECT 0.395 1.520 0.565 3.920 ;
      RECT 1.105 4.110 1.295 4.440 ;
      RECT 2.065 4.110 2.255 4.440 ;
      RECT 0.395 4.800 0.565 5.140 ;
      POLYGON 0.875 4.810 0.875 5.355 0.000 5.355 0.000 5.525 5.060 5.525 5.060 5.355 1.045 5.355 1.045 4.810 ;
    LAYER met1 ;
      POLYGON 2.495 0.750 2.495 0.980 2.525 0.980 2.525 1.120 2.495 1.120 2.495 1.350 2.785 1.350 2.785 1.120 2.755 1.120 2.755 0.980 4.445 0.980 4.445 1.120 4.415 1.120 4.415 1.350 4.705 1.350 4.705 1.120 4.675 1.120 4.675 0.980 4.705 0.980 4.705 0.750 ;
      POLYGON 0.335 0.380 0.335 0.610 0.365 0.610 0.365 0.750 0.095 0.750 0.095 0.980 0.125 0.980 0.125 1.120 0.095 1.120 0.095 1.350 0.125 1.350 0.125 1.490 0.095 1.490 0.095 1.720 0.625 1.720 0.625 1.490 0.355 1.490 0.355 1.350 0.385 1.350 0.385 1.120 0.355 1.120 0.355 0.980 0.625 0.980 0.625 0.750 0.595 0.750 0.595 0.610 0.625 0.610 0.625 0.380 ;
      POLYGON 2.015 0.380 2.015 0.610 2.045 0.610 2.045 0.750 1.055 0.750 1.055 0.980 1.085 0.980 1.085 1.120 0.575 1.120 0.575 1.350 1.345 1.350 1.345 1.120 1.315 1.120 1.315 0.980 2.045 0.980 2.045 1.120 2.015 1.120 2.015 1.350 2.045 1.350 2.045 1.490 2.015 1.490 2.015 1.720 3.025 1.720 3.025 1.490 2.275 1.490 2.275 1.350 2.305 1.350 2.305 1.120 2.275 1.120 2.275 0.980 2.305 0.980 2.305 0.750 2.275 0.750 2.275 0.610 4.465 0.610 4.465 0.380 ;
      POLYGON 1.535 1.120 1.535 1.350 1.565 1.350 1.565 1.490 1.535 1.490 1.535 1.720 1.565 1.720 1.565 1.860 1.535 1.860 1.535 2.090 3.745 2.090 3.745 1.860 3.715 1.860 3.715 1.720 3.745 1.720 3.745 1.490 3.715 1.490 3.715 1.350 3.745 1.350 3.745 1.120 3.455 1.120 3.455 1.350 3.485 1.350 3.485 1.490 3.455 1.490 3.455 1.720 3.485 1.720 3.485 1.860 1.795 1.860 1.795 1.720 1.825 1.720 1.825 1.490 1.795 1.490 1.795 1.350 1.825 1.350 1.825 1.120 ;
      POLYGON 2.495 3.720 2.495 3.950 2.525 3.950 2.525 4.090 2.015 4.090 2.015 4.320 2.785 4.320 2.785 4.090 2.755 4.090 2.755 3.950 3.965 3.950 3.965 4.090 3.935 4.090 3.935 4.320 4.225 4.320 4.225 4.090 4.195 4.090 4.195 3.950 4.225 3.950 4.225 3.720 ;
      POLYGON 1.055 4.090 1.055 4.320 1.565 4.320 1.565 4.460 1.535 4.460 1.535 4.690 3.265 4.690 3.265 4.460 3.235 4.460 3.235 4.320 3.265 4.320 3.265 4.090 2.975 4.090 2.975 4.320 3.005 4.320 3.005 4.460 1.795 4.460 1.795 4.320 1.825 4.320 1.825 4.090 ;
      POLYGON 0.335 3.720 0.335 3.950 0.365 3.950 0.365 4.090 0.335 4.090 0.335 4.320 0.365 4.320 0.365 4.460 0.335 4.460 0.335 4.690 0.365 4.690 0.365 4.830 0.335 4.830 0.335 5.060 0.625 5.060 0.625 4.830 0.595 4.830 0.595 4.690 0.625 4.690 0.625 4.460 0.595 4.460 0.595 4.320 0.865 4.320 0.865 4.090 0.595 4.090 0.595 3.950 0.625 3.950 0.625 3.720 ;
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
        RECT 4.745 4.110 5.135 4.440 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.000 4.655 1.330 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 4.110 4.175 4.440 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.000 3.695 1.330 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 4.110 0.815 4.440 ;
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
      RECT 0.625 1.000 0.815 1.330 ;
      RECT 1.585 1.000 1.775 1.330 ;
      RECT 2.545 1.000 2.735 1.330 ;
      RECT 0.395 2.045 0.565 3.395 ;
      RECT 1.355 2.045 1.525 3.395 ;
      RECT 5.195 2.045 5.365 3.395 ;
      RECT 3.275 1.890 3.445 3.550 ;
      RECT 0.875 1.520 1.045 3.920 ;
      RECT 1.105 4.110 1.295 4.440 ;
      RECT 2.065 4.110 2.255 4.440 ;
      RECT 3.025 4.110 3.215 4.440 ;
      RECT 0.875 4.800 1.045 5.140 ;
      POLYGON 0.395 4.810 0.395 5.355 0.000 5.355 0.000 5.525 5.980 5.525 5.980 5.355 1.525 5.355 1.525 4.810 1.355 4.810 1.355 5.355 0.565 5.355 0.565 4.810 ;
    LAYER met1 ;
      POLYGON 2.015 0.750 2.015 0.980 2.045 0.980 2.045 1.120 1.535 1.120 1.535 1.350 2.305 1.350 2.305 1.120 2.275 1.120 2.275 0.980 3.245 0.980 3.245 1.120 3.215 1.120 3.215 1.350 3.745 1.350 3.745 1.120 3.475 1.120 3.475 0.980 3.505 0.980 3.505 0.750 ;
      POLYGON 0.815 0.380 0.815 0.610 0.845 0.610 0.845 0.750 0.815 0.750 0.815 0.980 1.085 0.980 1.085 1.120 1.055 1.120 1.055 1.350 1.085 1.350 1.085 1.490 0.815 1.490 0.815 1.720 1.345 1.720 1.345 1.490 1.315 1.490 1.315 1.350 1.345 1.350 1.345 1.120 1.315 1.120 1.315 0.980 1.345 0.980 1.345 0.750 1.075 0.750 1.075 0.610 1.105 0.610 1.105 0.380 ;
      POLYGON 2.495 1.120 2.495 1.350 2.525 1.350 2.525 1.490 2.495 1.490 2.495 1.720 4.705 1.720 4.705 1.490 4.675 1.490 4.675 1.350 4.705 1.350 4.705 1.120 4.415 1.120 4.415 1.350 4.445 1.350 4.445 1.490 2.755 1.490 2.755 1.350 2.785 1.350 2.785 1.120 ;
      POLYGON 3.695 0.380 3.695 0.610 4.685 0.610 4.685 0.750 4.655 0.750 4.655 0.980 4.925 0.980 4.925 1.120 4.895 1.120 4.895 1.350 4.925 1.350 4.925 1.490 4.895 1.490 4.895 1.720 4.925 1.720 4.925 1.860 0.595 1.860 0.595 1.720 0.625 1.720 0.625 1.490 0.595 1.490 0.595 1.350 0.865 1.350 0.865 1.120 0.335 1.120 0.335 1.350 0.365 1.350 0.365 1.490 0.335 1.490 0.335 1.720 0.365 1.720 0.365 1.860 0.335 1.860 0.335 2.090 5.185 2.090 5.185 1.860 5.155 1.860 5.155 1.720 5.185 1.720 5.185 1.490 5.155 1.490 5.155 1.350 5.185 1.350 5.185 1.120 5.155 1.120 5.155 0.980 5.185 0.980 5.185 0.750 4.915 0.750 4.915 0.610 4.945 0.610 4.945 0.380 ;
      POLYGON 1.295 3.350 1.295 3.580 1.325 3.580 1.325 3.720 1.295 3.720 1.295 3.950 1.325 3.950 1.325 4.090 1.055 4.090 1.055 4.320 1.585 4.320 1.585 4.090 1.555 4.090 1.555 3.950 1.585 3.950 1.585 3.720 1.555 3.720 1.555 3.580 3.505 3.580 3.505 3.350 ;
      POLYGON 2.495 3.720 2.495 3.950 2.525 3.950 2.525 4.090 2.015 4.090 2.015 4.320 2.785 4.320 2.785 4.090 2.755 4.090 2.755 3.950 3.965 3.950 3.965 4.090 3.935 4.090 3.935 4.320 4.225 4.320 4.225 4.090 4.195 4.090 4.195 3.950 4.225 3.950 4.225 3.720 ;
      POLYGON 0.575 3.720 0.575 3.950 0.605 3.950 0.605 4.090 0.575 4.090 0.575 4.320 0.605 4.320 0.605 4.460 0.575 4.460 0.575 4.690 0.845 4.690 0.845 4.830 0.815 4.830 0.815 5.060 1.105 5.060 1.105 4.830 1.075 4.830 1.075 4.690 1.105 4.690 1.105 4.460 0.835 4.460 0.835 4.320 0.865 4.320 0.865 4.090 0.835 4.090 0.835 3.950 1.105 3.950 1.105 3.720 ;
      POLYGON 2.975 4.090 2.975 4.320 3.005 4.320 3.005 4.460 2.975 4.460 2.975 4.690 3.005 4.690 3.005 4.830 2.975 4.830 2.975 5.060 5.185 5.060 5.185 4.830 5.155 4.830 5.155 4.690 5.185 4.690 5.185 4.460 5.155 4.460 5.155 4.320 5.185 4.320 5.185 4.090 4.895 4.090 4.895 4.320 4.925 4.320 4.925 4.460 4.895 4.460 4.895 4.690 4.925 4.690 4.925 4.830 3.235 4.830 3.235 4.690 3.265 4.690 3.265 4.460 3.235 4.460 3.235 4.320 3.265 4.320 3.265 4.090 ;
  END
END kanaryflop__or4_2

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
        RECT 0.605 1.000 0.935 1.330 ;
    END
  END CLR_B
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.225 1.000 1.695 1.330 ;
    END
  END E
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.185 4.110 2.615 4.440 ;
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
      RECT 0.995 0.375 1.165 0.715 ;
      RECT 1.715 0.375 1.885 0.715 ;
      RECT 2.435 0.375 2.605 0.715 ;
      RECT 2.185 1.000 2.375 1.330 ;
      RECT 2.665 1.000 2.855 1.330 ;
      RECT 3.145 1.000 3.335 1.330 ;
      RECT 0.395 1.520 0.565 2.220 ;
      RECT 2.435 1.550 2.605 2.220 ;
      RECT 3.395 1.550 3.565 2.805 ;
      RECT 0.995 1.550 1.165 3.885 ;
      RECT 0.745 4.110 0.935 4.440 ;
      RECT 1.225 4.110 1.415 4.440 ;
      RECT 0.395 3.215 0.565 5.140 ;
      RECT 1.715 3.215 1.885 5.140 ;
      POLYGON 0.995 4.810 0.995 5.355 0.000 5.355 0.000 5.525 4.140 5.525 4.140 5.355 1.165 5.355 1.165 4.810 ;
    LAYER met1 ;
      POLYGON 0.695 0.380 0.695 0.610 0.680 0.610 0.680 0.995 1.000 0.995 1.000 0.610 1.225 0.610 1.225 0.380 ;
      POLYGON 2.375 0.380 2.375 0.610 3.560 0.610 3.560 0.995 3.880 0.995 3.880 0.610 3.865 0.610 3.865 0.380 ;
      RECT 1.160 1.105 1.480 1.365 ;
      POLYGON 2.600 1.105 2.600 1.120 2.135 1.120 2.135 1.350 2.600 1.350 2.600 1.365 2.920 1.365 2.920 1.105 ;
      POLYGON 1.655 0.380 1.655 0.610 1.685 0.610 1.685 0.750 1.655 0.750 1.655 0.980 1.685 0.980 1.685 1.120 1.655 1.120 1.655 1.350 1.685 1.350 1.685 1.490 1.655 1.490 1.655 1.720 1.685 1.720 1.685 1.860 0.640 1.860 0.640 1.475 0.320 1.475 0.320 1.860 0.335 1.860 0.335 2.090 2.665 2.090 2.665 1.860 1.915 1.860 1.915 1.720 1.945 1.720 1.945 1.490 1.915 1.490 1.915 1.350 1.945 1.350 1.945 1.120 1.915 1.120 1.915 0.980 1.945 0.980 1.945 0.750 1.915 0.750 1.915 0.610 1.945 0.610 1.945 0.380 ;
      POLYGON 3.095 1.120 3.095 1.350 3.125 1.350 3.125 1.490 3.095 1.490 3.095 1.720 3.020 1.720 3.020 1.845 2.840 1.845 2.840 2.105 3.160 2.105 3.160 2.090 3.385 2.090 3.385 1.860 3.355 1.860 3.355 1.720 3.385 1.720 3.385 1.490 3.355 1.490 3.355 1.350 3.385 1.350 3.385 1.120 ;
      POLYGON 0.320 3.335 0.320 3.720 0.335 3.720 0.335 3.950 0.725 3.950 0.725 4.090 0.695 4.090 0.695 4.320 1.465 4.320 1.465 4.090 0.955 4.090 0.955 3.950 0.985 3.950 0.985 3.720 0.640 3.720 0.640 3.335 ;
      RECT 1.655 4.090 2.425 4.320 ;
      POLYGON 3.320 3.335 3.320 3.350 2.615 3.350 2.615 3.580 2.645 3.580 2.645 3.720 2.615 3.720 2.615 3.950 2.645 3.950 2.645 4.090 2.615 4.090 2.615 4.320 2.645 4.320 2.645 4.460 0.335 4.460 0.335 4.690 2.905 4.690 2.905 4.460 2.875 4.460 2.875 4.320 2.905 4.320 2.905 4.090 2.875 4.090 2.875 3.950 2.905 3.950 2.905 3.720 2.875 3.720 2.875 3.580 3.320 3.580 3.320 3.595 3.640 3.595 3.640 3.335 ;
  END
END kanaryflop__errlatch_1
END LIBRARY
