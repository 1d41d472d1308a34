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
        POLYGON 0.390 1.025 0.390 1.355 0.560 1.355 0.560 1.275 0.810 1.275 0.810 1.955 1.820 1.955 1.820 1.275 2.140 1.275 2.140 1.355 2.310 1.355 2.310 1.025 2.140 1.025 2.140 1.105 1.650 1.105 1.650 1.785 0.980 1.785 0.980 1.105 0.560 1.105 0.560 1.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.810 4.085 0.810 4.415 0.980 4.415 0.980 4.335 1.230 4.335 1.230 5.015 2.740 5.015 2.740 4.085 2.570 4.085 2.570 4.845 1.400 4.845 1.400 4.165 0.980 4.165 0.980 4.085 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.000 1.025 3.000 1.105 2.570 1.105 2.570 1.275 3.000 1.275 3.000 1.355 3.170 1.355 3.170 1.025 ;
      LAYER met1 ;
        RECT 1.170 1.075 2.800 1.305 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.650 4.085 1.650 4.415 1.820 4.415 1.820 4.335 2.310 4.335 2.310 4.165 1.820 4.165 1.820 4.085 ;
      LAYER met1 ;
        RECT 2.080 4.135 3.230 4.365 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.195 3.000 4.195 5.160 4.365 5.160 4.365 3.315 4.455 3.315 4.455 3.145 4.365 3.145 4.365 3.000 ;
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
      POLYGON 0.000 -0.085 0.000 0.085 1.925 0.085 1.925 0.545 2.095 0.545 2.095 0.085 2.785 0.085 2.785 0.545 2.955 0.545 2.955 0.085 3.705 0.085 3.705 0.545 3.875 0.545 3.875 0.085 5.060 0.085 5.060 -0.085 ;
      POLYGON 2.355 0.280 2.355 0.610 2.525 0.610 2.525 0.595 2.615 0.595 2.615 0.425 2.525 0.425 2.525 0.280 ;
      RECT 1.230 1.025 1.400 1.355 ;
      RECT 1.925 2.170 2.095 2.805 ;
      RECT 0.175 2.635 0.345 3.270 ;
      RECT 3.705 2.635 3.875 3.270 ;
      RECT 4.675 2.635 4.845 3.270 ;
      POLYGON 3.215 0.280 3.215 0.610 3.365 0.610 3.365 1.275 3.980 1.275 3.980 1.770 3.705 1.770 3.705 2.125 3.365 2.125 3.365 3.145 2.095 3.145 2.095 3.000 1.925 3.000 1.925 3.145 1.695 3.145 1.695 2.125 0.345 2.125 0.345 1.770 0.175 1.770 0.175 2.440 0.345 2.440 0.345 2.295 1.525 2.295 1.525 3.315 1.925 3.315 1.925 3.670 2.095 3.670 2.095 3.315 3.535 3.315 3.535 2.295 3.705 2.295 3.705 2.440 3.875 2.440 3.875 1.955 4.150 1.955 4.150 1.275 4.460 1.275 4.460 1.355 4.630 1.355 4.630 1.025 4.460 1.025 4.460 1.105 4.150 1.105 4.150 1.025 3.980 1.025 3.980 1.105 3.535 1.105 3.535 0.425 3.385 0.425 3.385 0.280 ;
      POLYGON 3.430 4.085 3.430 4.165 3.000 4.165 3.000 4.335 3.430 4.335 3.430 4.415 3.600 4.415 3.600 4.085 ;
      POLYGON 3.705 4.895 3.705 5.355 0.000 5.355 0.000 5.525 5.060 5.525 5.060 5.355 4.845 5.355 4.845 4.895 4.675 4.895 4.675 5.355 3.875 5.355 3.875 4.895 ;
    LAYER met1 ;
      RECT 2.385 0.395 3.445 0.625 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 3.215 0.425 3.385 0.595 ;
      RECT 1.230 1.105 1.400 1.275 ;
      RECT 2.570 1.105 2.740 1.275 ;
      RECT 0.175 2.635 0.345 2.805 ;
      RECT 1.925 2.635 2.095 2.805 ;
      RECT 3.705 2.635 3.875 2.805 ;
      RECT 4.675 2.635 4.845 2.805 ;
      RECT 2.140 4.165 2.310 4.335 ;
      RECT 3.000 4.165 3.170 4.335 ;
      RECT 0.145 5.355 0.315 5.525 ;
      RECT 0.605 5.355 0.775 5.525 ;
      RECT 1.065 5.355 1.235 5.525 ;
      RECT 1.525 5.355 1.695 5.525 ;
      RECT 1.985 5.355 2.155 5.525 ;
      RECT 2.445 5.355 2.615 5.525 ;
      RECT 2.905 5.355 3.075 5.525 ;
      RECT 3.365 5.355 3.535 5.525 ;
      RECT 3.825 5.355 3.995 5.525 ;
      RECT 4.285 5.355 4.455 5.525 ;
      RECT 4.745 5.355 4.915 5.525 ;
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
        POLYGON 0.390 1.025 0.390 1.355 0.560 1.355 0.560 1.275 0.810 1.275 0.810 1.955 1.820 1.955 1.820 1.275 2.140 1.275 2.140 1.355 2.310 1.355 2.310 1.025 2.140 1.025 2.140 1.105 1.650 1.105 1.650 1.785 0.980 1.785 0.980 1.105 0.560 1.105 0.560 1.025 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.810 4.085 0.810 4.415 0.980 4.415 0.980 4.335 1.230 4.335 1.230 5.015 2.740 5.015 2.740 4.085 2.570 4.085 2.570 4.845 1.400 4.845 1.400 4.165 0.980 4.165 0.980 4.085 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.000 1.025 3.000 1.105 2.570 1.105 2.570 1.275 3.000 1.275 3.000 1.355 3.170 1.355 3.170 1.025 ;
      LAYER met1 ;
        RECT 1.170 1.075 2.800 1.305 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.650 4.085 1.650 4.415 1.820 4.415 1.820 4.335 2.310 4.335 2.310 4.165 1.820 4.165 1.820 4.085 ;
      LAYER met1 ;
        RECT 2.080 4.135 3.230 4.365 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.195 3.000 4.195 5.160 4.365 5.160 4.365 4.675 5.155 4.675 5.155 5.160 5.325 5.160 5.325 4.505 4.365 4.505 4.365 3.655 5.155 3.655 5.155 3.670 5.325 3.670 5.325 3.000 5.155 3.000 5.155 3.485 4.365 3.485 4.365 3.000 ;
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
      POLYGON 0.000 -0.085 0.000 0.085 1.925 0.085 1.925 0.545 2.095 0.545 2.095 0.085 2.785 0.085 2.785 0.545 2.955 0.545 2.955 0.085 3.705 0.085 3.705 0.545 3.875 0.545 3.875 0.085 5.980 0.085 5.980 -0.085 ;
      POLYGON 2.355 0.280 2.355 0.610 2.525 0.610 2.525 0.595 2.615 0.595 2.615 0.425 2.525 0.425 2.525 0.280 ;
      RECT 1.230 1.025 1.400 1.355 ;
      RECT 1.925 2.170 2.095 2.805 ;
      RECT 0.175 2.635 0.345 3.270 ;
      RECT 3.705 2.635 3.875 3.270 ;
      RECT 4.675 2.635 4.845 3.270 ;
      RECT 5.635 2.635 5.805 3.270 ;
      POLYGON 3.215 0.280 3.215 0.610 3.365 0.610 3.365 1.275 3.980 1.275 3.980 1.770 3.705 1.770 3.705 2.125 3.365 2.125 3.365 3.145 2.095 3.145 2.095 3.000 1.925 3.000 1.925 3.145 1.695 3.145 1.695 2.125 0.345 2.125 0.345 1.770 0.175 1.770 0.175 2.440 0.345 2.440 0.345 2.295 1.525 2.295 1.525 3.315 1.925 3.315 1.925 3.670 2.095 3.670 2.095 3.315 3.535 3.315 3.535 2.295 3.705 2.295 3.705 2.440 3.875 2.440 3.875 1.955 4.150 1.955 4.150 1.275 4.460 1.275 4.460 1.355 4.630 1.355 4.630 1.275 4.940 1.275 4.940 1.355 5.110 1.355 5.110 1.275 5.420 1.275 5.420 1.355 5.590 1.355 5.590 1.025 5.420 1.025 5.420 1.105 5.110 1.105 5.110 1.025 4.940 1.025 4.940 1.105 4.630 1.105 4.630 1.025 4.460 1.025 4.460 1.105 4.150 1.105 4.150 1.025 3.980 1.025 3.980 1.105 3.535 1.105 3.535 0.425 3.385 0.425 3.385 0.280 ;
      POLYGON 3.430 4.085 3.430 4.165 3.000 4.165 3.000 4.335 3.430 4.335 3.430 4.415 3.600 4.415 3.600 4.085 ;
      POLYGON 3.705 4.895 3.705 5.355 0.000 5.355 0.000 5.525 5.980 5.525 5.980 5.355 5.805 5.355 5.805 4.895 5.635 4.895 5.635 5.355 4.845 5.355 4.845 4.895 4.675 4.895 4.675 5.355 3.875 5.355 3.875 4.895 ;
    LAYER met1 ;
      RECT 2.385 0.395 3.445 0.625 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 5.205 -0.085 5.375 0.085 ;
      RECT 5.665 -0.085 5.835 0.085 ;
      RECT 2.445 0.425 2.615 0.595 ;
      RECT 3.215 0.425 3.385 0.595 ;
      RECT 1.230 1.105 1.400 1.275 ;
      RECT 2.570 1.105 2.740 1.275 ;
      RECT 0.175 2.635 0.345 2.805 ;
      RECT 1.925 2.635 2.095 2.805 ;
      RECT 3.705 2.635 3.875 2.805 ;
      RECT 4.675 2.635 4.845 2.805 ;
      RECT 5.635 2.635 5.805 2.805 ;
      RECT 2.140 4.165 2.310 4.335 ;
      RECT 3.000 4.165 3.170 4.335 ;
      RECT 0.145 5.355 0.315 5.525 ;
      RECT 0.605 5.355 0.775 5.525 ;
      RECT 1.065 5.355 1.235 5.525 ;
      RECT 1.525 5.355 1.695 5.525 ;
      RECT 1.985 5.355 2.155 5.525 ;
      RECT 2.445 5.355 2.615 5.525 ;
      RECT 2.905 5.355 3.075 5.525 ;
      RECT 3.365 5.355 3.535 5.525 ;
      RECT 3.825 5.355 3.995 5.525 ;
      RECT 4.285 5.355 4.455 5.525 ;
      RECT 4.745 5.355 4.915 5.525 ;
      RECT 5.205 5.355 5.375 5.525 ;
      RECT 5.665 5.355 5.835 5.525 ;
  END
END kanaryflop__or4_2

MACRO kanaryflop__razor_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__razor_1 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.095 4.165 8.595 4.335 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.445 3.485 2.445 4.165 2.250 4.165 2.250 4.335 2.615 4.335 2.615 3.995 3.250 3.995 3.250 4.165 3.170 4.165 3.170 4.335 3.500 4.335 3.500 4.165 3.420 4.165 3.420 3.825 2.615 3.825 2.615 3.485 ;
    END
  END D
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.390 0.255 8.560 0.595 ;
      LAYER met1 ;
        POLYGON 8.330 0.395 8.330 0.625 8.405 0.625 8.405 1.755 8.330 1.755 8.330 1.985 8.620 1.985 8.620 1.755 8.545 1.755 8.545 0.625 8.620 0.625 8.620 0.395 ;
    END
  END ERR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.395 2.975 7.395 3.655 7.505 3.655 7.505 4.845 7.395 4.845 7.395 5.185 7.565 5.185 7.565 5.015 7.675 5.015 7.675 3.485 7.565 3.485 7.565 2.975 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
        RECT 0.000 5.200 8.740 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.740 2.960 ;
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
      POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 0.545 0.775 0.545 0.775 0.085 2.545 0.085 2.545 0.545 2.715 0.545 2.715 0.085 3.985 0.085 3.985 0.545 4.155 0.545 4.155 0.085 5.015 0.085 5.015 0.545 5.185 0.545 5.185 0.085 7.910 0.085 7.910 0.545 8.080 0.545 8.080 0.085 8.740 0.085 8.740 -0.085 ;
      RECT 4.465 0.255 4.635 0.595 ;
      RECT 2.250 1.105 2.615 1.275 ;
      RECT 3.985 1.105 4.500 1.275 ;
      RECT 6.640 1.105 7.945 1.275 ;
      POLYGON 1.585 0.255 1.585 0.425 1.065 0.425 1.065 0.765 0.390 0.765 0.390 1.955 2.065 1.955 2.065 2.465 2.235 2.465 2.235 1.955 3.205 1.955 3.205 1.785 0.560 1.785 0.560 0.935 1.235 0.935 1.235 0.595 1.695 0.595 1.695 0.585 1.755 0.585 1.755 0.255 ;
      POLYGON 3.555 0.255 3.555 0.425 2.905 0.425 2.905 1.025 2.820 1.025 2.820 1.445 1.050 1.445 1.050 1.275 1.130 1.275 1.130 1.105 0.800 1.105 0.800 1.275 0.880 1.275 0.880 1.615 2.990 1.615 2.990 1.445 3.075 1.445 3.075 0.595 3.555 0.595 3.555 2.465 3.725 2.465 3.725 0.935 4.740 0.935 4.740 1.355 4.910 1.355 4.910 0.765 3.725 0.765 3.725 0.255 ;
      POLYGON 5.565 0.425 5.565 1.105 5.205 1.105 5.205 1.785 4.465 1.785 4.465 2.465 4.635 2.465 4.635 1.955 5.375 1.955 5.375 1.275 6.460 1.275 6.460 1.105 5.735 1.105 5.735 0.425 ;
      POLYGON 5.015 2.125 5.015 2.465 5.185 2.465 5.185 2.305 5.205 2.305 5.205 2.295 5.375 2.295 5.375 2.125 ;
      RECT 5.995 2.125 6.165 2.465 ;
      POLYGON 6.425 0.255 6.425 0.595 7.505 0.595 7.505 0.935 8.175 0.935 8.175 1.445 5.565 1.445 5.565 2.465 5.735 2.465 5.735 1.615 6.425 1.615 6.425 2.465 6.595 2.465 6.595 1.615 8.345 1.615 8.345 0.765 7.675 0.765 7.675 0.425 6.595 0.425 6.595 0.255 ;
      RECT 7.395 2.125 7.565 2.465 ;
      RECT 8.390 1.785 8.560 2.465 ;
      RECT 3.985 2.170 4.155 2.805 ;
      RECT 6.855 2.170 7.025 2.805 ;
      RECT 0.605 2.635 0.775 3.270 ;
      RECT 1.155 2.170 1.325 3.270 ;
      RECT 3.035 2.170 3.205 3.270 ;
      RECT 5.015 2.635 5.185 3.270 ;
      RECT 5.565 2.635 5.735 3.270 ;
      RECT 7.910 2.170 8.080 3.270 ;
      POLYGON 0.175 2.975 0.175 3.485 0.145 3.485 0.145 3.995 0.315 3.995 0.315 3.645 0.345 3.645 0.345 2.975 ;
      POLYGON 8.390 2.975 8.390 3.485 7.965 3.485 7.965 3.995 8.135 3.995 8.135 3.655 8.560 3.655 8.560 2.975 ;
      RECT 1.290 4.165 1.620 4.335 ;
      RECT 4.170 4.165 4.915 4.335 ;
      RECT 6.560 4.165 6.890 4.335 ;
      POLYGON 3.985 2.975 3.985 3.655 5.205 3.655 5.205 3.995 5.780 3.995 5.780 4.415 5.950 4.415 5.950 3.825 5.375 3.825 5.375 3.485 4.155 3.485 4.155 2.975 ;
      POLYGON 1.850 4.085 1.850 4.675 5.375 4.675 5.375 4.335 5.540 4.335 5.540 4.165 5.205 4.165 5.205 4.505 3.995 4.505 3.995 4.165 3.940 4.165 3.940 4.085 3.770 4.085 3.770 4.505 2.020 4.505 2.020 4.085 ;
      POLYGON 0.145 4.505 0.145 5.015 0.175 5.015 0.175 5.185 0.345 5.185 0.345 4.855 0.315 4.855 0.315 4.505 ;
      POLYGON 2.065 2.975 2.065 3.485 0.605 3.485 0.605 4.165 0.310 4.165 0.310 4.335 0.880 4.335 0.880 4.675 1.155 4.675 1.155 5.015 1.585 5.015 1.585 5.185 1.755 5.185 1.755 4.855 1.695 4.855 1.695 4.845 1.325 4.845 1.325 4.505 1.050 4.505 1.050 4.165 0.775 4.165 0.775 3.655 2.155 3.655 2.155 3.645 2.235 3.645 2.235 2.975 ;
      POLYGON 3.555 4.845 3.555 5.185 3.725 5.185 3.725 5.015 4.155 5.015 4.155 4.845 ;
      POLYGON 5.995 2.975 5.995 3.485 5.565 3.485 5.565 3.655 6.125 3.655 6.125 4.845 5.995 4.845 5.995 5.185 6.165 5.185 6.165 5.015 6.295 5.015 6.295 3.995 7.120 3.995 7.120 4.415 7.290 4.415 7.290 3.825 6.295 3.825 6.295 3.485 6.165 3.485 6.165 2.975 ;
      POLYGON 7.965 4.505 7.965 4.675 8.390 4.675 8.390 5.185 8.560 5.185 8.560 4.505 ;
      POLYGON 0.605 4.895 0.605 5.355 0.000 5.355 0.000 5.525 8.740 5.525 8.740 5.355 8.080 5.355 8.080 4.895 7.910 4.895 7.910 5.355 5.735 5.355 5.735 4.895 5.565 4.895 5.565 5.355 4.635 5.355 4.635 4.895 4.465 4.895 4.465 5.355 2.715 5.355 2.715 4.895 2.545 4.895 2.545 5.355 0.775 5.355 0.775 4.895 ;
    LAYER met1 ;
      POLYGON 4.405 0.395 4.405 0.440 2.460 0.440 2.460 1.075 2.385 1.075 2.385 1.305 2.675 1.305 2.675 1.075 2.600 1.075 2.600 0.580 4.405 0.580 4.405 0.625 4.695 0.625 4.695 0.580 5.505 0.580 5.505 0.625 5.795 0.625 5.795 0.395 5.505 0.395 5.505 0.440 4.695 0.440 4.695 0.395 ;
      POLYGON 3.925 1.075 3.925 1.305 4.000 1.305 4.000 1.800 3.265 1.800 3.265 1.755 2.975 1.755 2.975 1.985 3.265 1.985 3.265 1.940 4.140 1.940 4.140 1.305 4.215 1.305 4.215 1.260 6.580 1.260 6.580 1.305 6.870 1.305 6.870 1.075 6.580 1.075 6.580 1.120 4.215 1.120 4.215 1.075 ;
      POLYGON 5.145 2.095 5.145 2.325 5.435 2.325 5.435 2.280 5.935 2.280 5.935 2.325 6.225 2.325 6.225 2.280 7.335 2.280 7.335 2.325 7.625 2.325 7.625 2.095 7.335 2.095 7.335 2.140 6.225 2.140 6.225 2.095 5.935 2.095 5.935 2.140 5.435 2.140 5.435 2.095 ;
      POLYGON 5.505 3.455 5.505 3.500 4.760 3.500 4.760 4.135 4.685 4.135 4.685 4.365 4.975 4.365 4.975 4.135 4.900 4.135 4.900 3.640 5.505 3.640 5.505 3.685 5.795 3.685 5.795 3.455 ;
      POLYGON 0.085 3.795 0.085 4.025 0.160 4.025 0.160 4.475 0.085 4.475 0.085 4.705 0.375 4.705 0.375 4.475 0.300 4.475 0.300 4.320 1.310 4.320 1.310 4.365 1.600 4.365 1.600 4.135 1.310 4.135 1.310 4.180 0.300 4.180 0.300 4.025 0.375 4.025 0.375 3.795 ;
      POLYGON 7.905 3.795 7.905 4.025 7.980 4.025 7.980 4.180 6.870 4.180 6.870 4.135 6.580 4.135 6.580 4.180 5.520 4.180 5.520 4.135 5.230 4.135 5.230 4.365 5.520 4.365 5.520 4.320 6.580 4.320 6.580 4.365 6.870 4.365 6.870 4.320 7.980 4.320 7.980 4.475 7.905 4.475 7.905 4.705 8.195 4.705 8.195 4.475 8.120 4.475 8.120 4.025 8.195 4.025 8.195 3.795 ;
      POLYGON 3.925 3.455 3.925 3.685 4.000 3.685 4.000 4.815 3.925 4.815 3.925 5.045 4.215 5.045 4.215 4.815 4.140 4.815 4.140 3.685 4.215 3.685 4.215 3.455 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 5.205 -0.085 5.375 0.085 ;
      RECT 5.665 -0.085 5.835 0.085 ;
      RECT 6.125 -0.085 6.295 0.085 ;
      RECT 6.585 -0.085 6.755 0.085 ;
      RECT 7.045 -0.085 7.215 0.085 ;
      RECT 7.505 -0.085 7.675 0.085 ;
      RECT 7.965 -0.085 8.135 0.085 ;
      RECT 8.425 -0.085 8.595 0.085 ;
      RECT 4.465 0.425 4.635 0.595 ;
      RECT 5.565 0.425 5.735 0.595 ;
      RECT 8.390 0.425 8.560 0.595 ;
      RECT 2.445 1.105 2.615 1.275 ;
      RECT 3.985 1.105 4.155 1.275 ;
      RECT 6.640 1.105 6.810 1.275 ;
      RECT 3.035 1.785 3.205 1.955 ;
      RECT 8.390 1.785 8.560 1.955 ;
      RECT 5.205 2.125 5.375 2.295 ;
      RECT 5.995 2.125 6.165 2.295 ;
      RECT 7.395 2.125 7.565 2.295 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 1.155 2.635 1.325 2.805 ;
      RECT 3.035 2.635 3.205 2.805 ;
      RECT 3.985 2.635 4.155 2.805 ;
      RECT 5.015 2.635 5.185 2.805 ;
      RECT 5.565 2.635 5.735 2.805 ;
      RECT 6.855 2.635 7.025 2.805 ;
      RECT 7.910 2.635 8.080 2.805 ;
      RECT 3.985 3.485 4.155 3.655 ;
      RECT 5.565 3.485 5.735 3.655 ;
      RECT 0.145 3.825 0.315 3.995 ;
      RECT 7.965 3.825 8.135 3.995 ;
      RECT 1.370 4.165 1.540 4.335 ;
      RECT 4.745 4.165 4.915 4.335 ;
      RECT 5.290 4.165 5.460 4.335 ;
      RECT 6.640 4.165 6.810 4.335 ;
      RECT 0.145 4.505 0.315 4.675 ;
      RECT 7.965 4.505 8.135 4.675 ;
      RECT 3.985 4.845 4.155 5.015 ;
      RECT 0.145 5.355 0.315 5.525 ;
      RECT 0.605 5.355 0.775 5.525 ;
      RECT 1.065 5.355 1.235 5.525 ;
      RECT 1.525 5.355 1.695 5.525 ;
      RECT 1.985 5.355 2.155 5.525 ;
      RECT 2.445 5.355 2.615 5.525 ;
      RECT 2.905 5.355 3.075 5.525 ;
      RECT 3.365 5.355 3.535 5.525 ;
      RECT 3.825 5.355 3.995 5.525 ;
      RECT 4.285 5.355 4.455 5.525 ;
      RECT 4.745 5.355 4.915 5.525 ;
      RECT 5.205 5.355 5.375 5.525 ;
      RECT 5.665 5.355 5.835 5.525 ;
      RECT 6.125 5.355 6.295 5.525 ;
      RECT 6.585 5.355 6.755 5.525 ;
      RECT 7.045 5.355 7.215 5.525 ;
      RECT 7.505 5.355 7.675 5.525 ;
      RECT 7.965 5.355 8.135 5.525 ;
      RECT 8.425 5.355 8.595 5.525 ;
  END
END kanaryflop__razor_1

MACRO kanaryflop__razor_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__razor_2 ;
  SIZE 9.200 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 8.570 4.085 8.570 4.415 8.740 4.415 8.740 4.335 9.055 4.335 9.055 4.165 8.740 4.165 8.740 4.085 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.445 3.825 2.445 4.165 2.250 4.165 2.250 4.335 2.615 4.335 2.615 3.995 3.250 3.995 3.250 4.165 3.170 4.165 3.170 4.335 3.500 4.335 3.500 4.165 3.420 4.165 3.420 3.825 ;
    END
  END D
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 8.305 0.255 8.305 0.595 8.595 0.595 8.595 0.425 8.475 0.425 8.475 0.255 ;
      LAYER met1 ;
        POLYGON 8.365 0.395 8.365 0.625 8.585 0.625 8.585 1.415 8.510 1.415 8.510 1.645 8.800 1.645 8.800 1.415 8.725 1.415 8.725 0.440 8.655 0.440 8.655 0.395 ;
    END
  END ERR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.825 2.975 7.825 3.485 7.505 3.485 7.505 3.655 7.610 3.655 7.610 4.675 7.825 4.675 7.825 5.185 7.995 5.185 7.995 4.505 7.780 4.505 7.780 3.655 7.995 3.655 7.995 2.975 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
        RECT 0.000 5.200 9.200 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.200 2.960 ;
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
      POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 0.545 0.775 0.545 0.775 0.085 2.545 0.085 2.545 0.545 2.715 0.545 2.715 0.085 3.985 0.085 3.985 0.545 4.155 0.545 4.155 0.085 5.015 0.085 5.015 0.545 5.185 0.545 5.185 0.085 7.825 0.085 7.825 0.545 7.995 0.545 7.995 0.085 8.785 0.085 8.785 0.545 8.955 0.545 8.955 0.085 9.200 0.085 9.200 -0.085 ;
      RECT 4.465 0.255 4.635 0.595 ;
      POLYGON 6.425 0.255 6.425 0.595 7.565 0.595 7.565 0.425 6.595 0.425 6.595 0.255 ;
      RECT 2.250 1.105 2.615 1.275 ;
      RECT 3.985 1.105 4.500 1.275 ;
      POLYGON 5.565 0.425 5.565 0.765 5.205 0.765 5.205 1.275 5.375 1.275 5.375 0.935 5.735 0.935 5.735 0.595 5.995 0.595 5.995 0.935 7.395 0.935 7.395 1.275 7.860 1.275 7.860 1.105 7.565 1.105 7.565 0.765 6.165 0.765 6.165 0.425 ;
      POLYGON 3.555 0.255 3.555 0.425 2.905 0.425 2.905 1.025 2.820 1.025 2.820 1.445 1.050 1.445 1.050 1.275 1.130 1.275 1.130 1.105 0.800 1.105 0.800 1.275 0.880 1.275 0.880 1.615 2.990 1.615 2.990 1.445 3.075 1.445 3.075 0.595 3.555 0.595 3.555 2.465 3.725 2.465 3.725 0.935 4.740 0.935 4.740 1.355 4.910 1.355 4.910 0.765 3.725 0.765 3.725 0.255 ;
      POLYGON 5.995 1.105 5.995 1.445 5.205 1.445 5.205 1.785 4.465 1.785 4.465 2.465 4.635 2.465 4.635 1.955 5.375 1.955 5.375 1.615 6.165 1.615 6.165 1.275 6.460 1.275 6.460 1.105 ;
      POLYGON 5.015 2.125 5.015 2.465 5.185 2.465 5.185 2.305 5.205 2.305 5.205 2.295 5.375 2.295 5.375 2.125 ;
      RECT 5.995 2.125 6.165 2.465 ;
      POLYGON 7.965 0.765 7.965 0.935 8.090 0.935 8.090 1.445 7.505 1.445 7.505 1.785 5.565 1.785 5.565 2.465 5.735 2.465 5.735 1.955 6.425 1.955 6.425 2.465 6.595 2.465 6.595 1.955 7.675 1.955 7.675 1.615 8.260 1.615 8.260 1.275 8.820 1.275 8.820 1.105 8.260 1.105 8.260 0.765 ;
      RECT 7.395 2.125 7.565 2.465 ;
      POLYGON 8.570 1.445 8.570 1.785 8.305 1.785 8.305 2.465 8.475 2.465 8.475 1.965 8.570 1.965 8.570 1.955 8.740 1.955 8.740 1.445 ;
      RECT 3.985 2.170 4.155 2.805 ;
      RECT 6.855 2.170 7.025 2.805 ;
      RECT 7.825 2.170 7.995 2.805 ;
      RECT 8.785 2.170 8.955 2.805 ;
      RECT 0.605 2.635 0.775 3.270 ;
      RECT 1.155 2.170 1.325 3.270 ;
      RECT 3.035 2.170 3.205 3.270 ;
      RECT 5.015 2.635 5.185 3.270 ;
      RECT 5.565 2.635 5.735 3.270 ;
      RECT 7.395 2.635 7.565 3.270 ;
      RECT 8.305 2.635 8.475 3.270 ;
      POLYGON 1.585 0.255 1.585 0.425 1.065 0.425 1.065 0.765 0.390 0.765 0.390 1.955 2.065 1.955 2.065 2.465 2.235 2.465 2.235 1.955 2.445 1.955 2.445 3.655 3.725 3.655 3.725 3.145 3.555 3.145 3.555 3.485 2.615 3.485 2.615 1.955 3.205 1.955 3.205 1.785 0.560 1.785 0.560 0.935 1.235 0.935 1.235 0.595 1.695 0.595 1.695 0.585 1.755 0.585 1.755 0.255 ;
      POLYGON 8.785 2.975 8.785 3.485 8.425 3.485 8.425 3.655 8.955 3.655 8.955 2.975 ;
      POLYGON 0.175 2.975 0.175 3.485 0.145 3.485 0.145 3.995 0.315 3.995 0.315 3.645 0.345 3.645 0.345 2.975 ;
      RECT 1.290 4.165 1.620 4.335 ;
      RECT 4.170 4.165 4.915 4.335 ;
      RECT 7.965 4.165 8.340 4.335 ;
      POLYGON 3.985 2.975 3.985 3.655 4.250 3.655 4.250 3.995 4.420 3.995 4.420 3.655 5.205 3.655 5.205 3.995 5.780 3.995 5.780 4.415 5.950 4.415 5.950 3.825 5.375 3.825 5.375 3.485 4.155 3.485 4.155 2.975 ;
      POLYGON 1.850 4.085 1.850 4.675 5.205 4.675 5.205 5.015 5.375 5.015 5.375 4.335 5.540 4.335 5.540 4.165 5.205 4.165 5.205 4.505 3.995 4.505 3.995 4.165 3.940 4.165 3.940 4.085 3.770 4.085 3.770 4.505 2.020 4.505 2.020 4.085 ;
      POLYGON 6.560 4.165 6.560 4.335 6.640 4.335 6.640 5.015 7.215 5.015 7.215 4.845 6.810 4.845 6.810 4.335 6.890 4.335 6.890 4.165 ;
      POLYGON 0.145 4.505 0.145 5.015 0.175 5.015 0.175 5.185 0.345 5.185 0.345 4.855 0.315 4.855 0.315 4.505 ;
      POLYGON 2.065 2.975 2.065 3.485 0.605 3.485 0.605 4.165 0.310 4.165 0.310 4.335 0.880 4.335 0.880 4.675 1.155 4.675 1.155 5.015 1.585 5.015 1.585 5.185 1.755 5.185 1.755 4.855 1.695 4.855 1.695 4.845 1.325 4.845 1.325 4.505 1.050 4.505 1.050 4.165 0.775 4.165 0.775 3.655 2.155 3.655 2.155 3.645 2.235 3.645 2.235 2.975 ;
      POLYGON 3.555 4.845 3.555 5.185 3.725 5.185 3.725 5.015 4.155 5.015 4.155 4.845 ;
      POLYGON 5.995 2.975 5.995 3.655 6.125 3.655 6.125 4.845 5.995 4.845 5.995 5.185 6.165 5.185 6.165 5.015 6.295 5.015 6.295 3.655 7.120 3.655 7.120 4.415 7.290 4.415 7.290 3.485 6.165 3.485 6.165 2.975 ;
      RECT 8.785 4.845 8.955 5.185 ;
      POLYGON 0.605 4.895 0.605 5.355 0.000 5.355 0.000 5.525 9.200 5.525 9.200 5.355 8.475 5.355 8.475 4.895 8.305 4.895 8.305 5.355 7.565 5.355 7.565 4.895 7.395 4.895 7.395 5.355 5.735 5.355 5.735 4.895 5.565 4.895 5.565 5.355 4.635 5.355 4.635 4.895 4.465 4.895 4.465 5.355 2.715 5.355 2.715 4.895 2.545 4.895 2.545 5.355 0.775 5.355 0.775 4.895 ;
    LAYER met1 ;
      POLYGON 7.335 0.395 7.335 0.625 7.625 0.625 7.625 0.580 7.980 0.580 7.980 0.735 7.905 0.735 7.905 0.965 8.195 0.965 8.195 0.735 8.120 0.735 8.120 0.440 7.625 0.440 7.625 0.395 ;
      POLYGON 4.405 0.395 4.405 0.440 2.460 0.440 2.460 1.075 2.385 1.075 2.385 1.305 2.675 1.305 2.675 1.075 2.600 1.075 2.600 0.580 4.405 0.580 4.405 0.625 4.695 0.625 4.695 0.580 6.140 0.580 6.140 1.075 6.065 1.075 6.065 1.305 6.355 1.305 6.355 1.075 6.280 1.075 6.280 0.440 4.695 0.440 4.695 0.395 ;
      POLYGON 3.925 1.075 3.925 1.305 4.000 1.305 4.000 1.800 3.265 1.800 3.265 1.755 2.975 1.755 2.975 1.985 3.265 1.985 3.265 1.940 4.140 1.940 4.140 1.305 4.215 1.305 4.215 1.260 5.145 1.260 5.145 1.305 5.435 1.305 5.435 1.075 5.145 1.075 5.145 1.120 4.215 1.120 4.215 1.075 ;
      POLYGON 5.145 2.095 5.145 2.325 5.435 2.325 5.435 2.280 5.935 2.280 5.935 2.325 6.225 2.325 6.225 2.280 7.335 2.280 7.335 2.325 7.625 2.325 7.625 2.095 7.335 2.095 7.335 2.140 6.225 2.140 6.225 2.095 5.935 2.095 5.935 2.140 5.435 2.140 5.435 2.095 ;
      POLYGON 4.685 4.135 4.685 4.365 4.975 4.365 4.975 4.320 6.065 4.320 6.065 4.365 6.355 4.365 6.355 4.135 6.065 4.135 6.065 4.180 4.975 4.180 4.975 4.135 ;
      POLYGON 3.495 3.115 3.495 3.345 3.785 3.345 3.785 3.300 7.060 3.300 7.060 3.980 7.135 3.980 7.135 4.320 7.905 4.320 7.905 4.365 8.195 4.365 8.195 4.135 7.905 4.135 7.905 4.180 7.275 4.180 7.275 3.840 7.200 3.840 7.200 3.160 3.785 3.160 3.785 3.115 ;
      POLYGON 0.085 3.795 0.085 4.025 0.160 4.025 0.160 4.475 0.085 4.475 0.085 4.705 0.375 4.705 0.375 4.475 0.300 4.475 0.300 4.320 1.310 4.320 1.310 4.365 1.600 4.365 1.600 4.135 1.310 4.135 1.310 4.180 0.300 4.180 0.300 4.025 0.375 4.025 0.375 3.795 ;
      POLYGON 4.190 3.795 4.190 4.025 4.265 4.025 4.265 4.815 3.925 4.815 3.925 5.045 4.215 5.045 4.215 5.000 4.405 5.000 4.405 4.025 4.480 4.025 4.480 3.795 ;
      POLYGON 8.365 3.455 8.365 3.685 8.440 3.685 8.440 4.860 7.275 4.860 7.275 4.815 6.985 4.815 6.985 4.860 5.435 4.860 5.435 4.815 5.145 4.815 5.145 5.045 5.435 5.045 5.435 5.000 6.985 5.000 6.985 5.045 7.275 5.045 7.275 5.000 8.725 5.000 8.725 5.045 9.015 5.045 9.015 4.815 8.725 4.815 8.725 4.860 8.580 4.860 8.580 3.685 8.655 3.685 8.655 3.455 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 5.205 -0.085 5.375 0.085 ;
      RECT 5.665 -0.085 5.835 0.085 ;
      RECT 6.125 -0.085 6.295 0.085 ;
      RECT 6.585 -0.085 6.755 0.085 ;
      RECT 7.045 -0.085 7.215 0.085 ;
      RECT 7.505 -0.085 7.675 0.085 ;
      RECT 7.965 -0.085 8.135 0.085 ;
      RECT 8.425 -0.085 8.595 0.085 ;
      RECT 8.885 -0.085 9.055 0.085 ;
      RECT 4.465 0.425 4.635 0.595 ;
      RECT 7.395 0.425 7.565 0.595 ;
      RECT 8.425 0.425 8.595 0.595 ;
      RECT 7.965 0.765 8.135 0.935 ;
      RECT 2.445 1.105 2.615 1.275 ;
      RECT 3.985 1.105 4.155 1.275 ;
      RECT 5.205 1.105 5.375 1.275 ;
      RECT 6.125 1.105 6.295 1.275 ;
      RECT 8.570 1.445 8.740 1.615 ;
      RECT 3.035 1.785 3.205 1.955 ;
      RECT 5.205 2.125 5.375 2.295 ;
      RECT 5.995 2.125 6.165 2.295 ;
      RECT 7.395 2.125 7.565 2.295 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 1.155 2.635 1.325 2.805 ;
      RECT 3.035 2.635 3.205 2.805 ;
      RECT 3.985 2.635 4.155 2.805 ;
      RECT 5.015 2.635 5.185 2.805 ;
      RECT 5.565 2.635 5.735 2.805 ;
      RECT 6.855 2.635 7.025 2.805 ;
      RECT 7.395 2.635 7.565 2.805 ;
      RECT 7.825 2.635 7.995 2.805 ;
      RECT 8.305 2.635 8.475 2.805 ;
      RECT 8.785 2.635 8.955 2.805 ;
      RECT 3.555 3.145 3.725 3.315 ;
      RECT 8.425 3.485 8.595 3.655 ;
      RECT 0.145 3.825 0.315 3.995 ;
      RECT 4.250 3.825 4.420 3.995 ;
      RECT 1.370 4.165 1.540 4.335 ;
      RECT 4.745 4.165 4.915 4.335 ;
      RECT 6.125 4.165 6.295 4.335 ;
      RECT 7.965 4.165 8.135 4.335 ;
      RECT 0.145 4.505 0.315 4.675 ;
      RECT 3.985 4.845 4.155 5.015 ;
      RECT 5.205 4.845 5.375 5.015 ;
      RECT 7.045 4.845 7.215 5.015 ;
      RECT 8.785 4.845 8.955 5.015 ;
      RECT 0.145 5.355 0.315 5.525 ;
      RECT 0.605 5.355 0.775 5.525 ;
      RECT 1.065 5.355 1.235 5.525 ;
      RECT 1.525 5.355 1.695 5.525 ;
      RECT 1.985 5.355 2.155 5.525 ;
      RECT 2.445 5.355 2.615 5.525 ;
      RECT 2.905 5.355 3.075 5.525 ;
      RECT 3.365 5.355 3.535 5.525 ;
      RECT 3.825 5.355 3.995 5.525 ;
      RECT 4.285 5.355 4.455 5.525 ;
      RECT 4.745 5.355 4.915 5.525 ;
      RECT 5.205 5.355 5.375 5.525 ;
      RECT 5.665 5.355 5.835 5.525 ;
      RECT 6.125 5.355 6.295 5.525 ;
      RECT 6.585 5.355 6.755 5.525 ;
      RECT 7.045 5.355 7.215 5.525 ;
      RECT 7.505 5.355 7.675 5.525 ;
      RECT 7.965 5.355 8.135 5.525 ;
      RECT 8.425 5.355 8.595 5.525 ;
      RECT 8.885 5.355 9.055 5.525 ;
  END
END kanaryflop__razor_2

MACRO kanaryflop__razor_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__razor_4 ;
  SIZE 10.120 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.505 3.825 7.505 3.995 7.600 3.995 7.600 4.415 7.770 4.415 7.770 3.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.365 3.485 3.365 4.165 3.160 4.165 3.160 4.335 3.535 4.335 3.535 3.655 4.160 3.655 4.160 4.165 4.080 4.165 4.080 4.335 4.410 4.335 4.410 4.165 4.330 4.165 4.330 3.485 ;
    END
  END D
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.275 0.255 9.445 0.595 ;
      LAYER met1 ;
        POLYGON 9.215 0.395 9.215 0.625 9.290 0.625 9.290 1.755 9.215 1.755 9.215 1.985 9.505 1.985 9.505 1.755 9.430 1.755 9.430 0.625 9.505 0.625 9.505 0.395 ;
    END
  END ERR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.035 0.255 1.035 0.585 1.065 0.585 1.065 0.595 1.235 0.595 1.235 0.425 1.205 0.425 1.205 0.255 ;
      LAYER met1 ;
        POLYGON 1.005 0.395 1.005 0.625 1.080 0.625 1.080 1.755 1.005 1.755 1.005 1.985 1.295 1.985 1.295 1.755 1.220 1.755 1.220 0.625 1.295 0.625 1.295 0.395 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
        RECT 0.000 5.200 10.120 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 10.120 2.960 ;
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
      POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 0.545 0.775 0.545 0.775 0.085 1.515 0.085 1.515 0.545 1.685 0.545 1.685 0.085 3.455 0.085 3.455 0.545 3.625 0.545 3.625 0.085 4.895 0.085 4.895 0.545 5.065 0.545 5.065 0.085 5.925 0.085 5.925 0.545 6.095 0.545 6.095 0.085 8.845 0.085 8.845 0.545 9.015 0.545 9.015 0.085 9.755 0.085 9.755 0.545 9.925 0.545 9.925 0.085 10.120 0.085 10.120 -0.085 ;
      RECT 5.375 0.255 5.545 0.595 ;
      RECT 3.160 1.105 3.535 1.275 ;
      RECT 5.080 1.105 5.410 1.275 ;
      RECT 6.060 1.105 6.390 1.275 ;
      POLYGON 6.355 0.425 6.355 0.595 6.630 0.595 6.630 0.935 6.845 0.935 6.845 1.275 7.850 1.275 7.850 1.105 7.015 1.105 7.015 0.765 6.800 0.765 6.800 0.425 ;
      POLYGON 2.495 0.255 2.495 0.425 1.985 0.425 1.985 0.765 1.300 0.765 1.300 1.105 0.740 1.105 0.740 1.275 1.300 1.275 1.300 1.615 2.280 1.615 2.280 1.955 2.975 1.955 2.975 2.465 3.145 2.465 3.145 1.955 4.115 1.955 4.115 1.785 2.450 1.785 2.450 1.445 1.470 1.445 1.470 0.935 2.155 0.935 2.155 0.595 2.615 0.595 2.615 0.585 2.665 0.585 2.665 0.255 ;
      POLYGON 4.465 0.255 4.465 0.425 3.825 0.425 3.825 0.765 2.760 0.765 2.760 1.105 1.710 1.105 1.710 1.275 2.930 1.275 2.930 0.935 3.730 0.935 3.730 1.615 4.285 1.615 4.285 1.955 4.455 1.955 4.455 1.965 4.465 1.965 4.465 2.465 4.635 2.465 4.635 1.785 4.455 1.785 4.455 1.445 3.900 1.445 3.900 1.105 3.995 1.105 3.995 0.595 4.465 0.595 4.465 0.935 5.650 0.935 5.650 1.355 5.820 1.355 5.820 0.765 4.635 0.765 4.635 0.255 ;
      POLYGON 4.680 1.105 4.680 1.615 5.205 1.615 5.205 1.955 5.375 1.955 5.375 2.465 5.545 2.465 5.545 1.785 5.375 1.785 5.375 1.445 4.850 1.445 4.850 1.105 ;
      RECT 7.385 2.125 7.555 2.465 ;
      POLYGON 6.125 1.445 6.125 1.785 5.925 1.785 5.925 2.465 6.095 2.465 6.095 1.955 6.295 1.955 6.295 1.615 6.845 1.615 6.845 2.465 7.015 2.465 7.015 1.615 7.815 1.615 7.815 2.465 7.985 2.465 7.985 1.445 ;
      POLYGON 7.385 0.255 7.385 0.595 8.305 0.595 8.305 2.465 8.475 2.465 8.475 1.275 9.540 1.275 9.540 1.355 9.710 1.355 9.710 1.025 9.540 1.025 9.540 1.105 8.475 1.105 8.475 0.425 7.555 0.425 7.555 0.255 ;
      RECT 4.895 2.170 5.065 2.805 ;
      RECT 6.355 2.170 6.525 2.805 ;
      RECT 0.605 2.170 0.775 3.270 ;
      RECT 1.515 2.170 1.685 3.270 ;
      RECT 2.065 2.170 2.235 3.270 ;
      RECT 3.945 2.170 4.115 3.270 ;
      RECT 5.925 2.635 6.095 3.270 ;
      RECT 7.815 2.635 7.985 3.270 ;
      RECT 8.845 2.170 9.015 3.270 ;
      RECT 9.755 2.170 9.925 3.270 ;
      POLYGON 0.175 2.975 0.175 3.655 0.775 3.655 0.775 3.485 0.345 3.485 0.345 2.975 ;
      RECT 0.310 4.165 0.640 4.335 ;
      RECT 2.200 4.165 2.530 4.335 ;
      RECT 5.080 4.165 5.410 4.335 ;
      POLYGON 4.895 2.975 4.895 3.485 4.680 3.485 4.680 3.655 5.925 3.655 5.925 3.995 6.125 3.995 6.125 4.165 6.060 4.165 6.060 4.335 6.390 4.335 6.390 4.165 6.295 4.165 6.295 3.825 6.095 3.825 6.095 3.485 5.065 3.485 5.065 2.975 ;
      POLYGON 2.760 4.085 2.760 4.675 5.820 4.675 5.820 4.335 5.835 4.335 5.835 4.165 5.650 4.165 5.650 4.505 4.850 4.505 4.850 4.085 4.680 4.085 4.680 4.505 2.930 4.505 2.930 4.085 ;
      POLYGON 7.965 4.165 7.965 4.675 8.135 4.675 8.135 4.335 8.340 4.335 8.340 4.165 ;
      RECT 0.175 4.845 0.345 5.185 ;
      POLYGON 1.065 1.785 1.065 1.795 1.035 1.795 1.035 3.645 1.065 3.645 1.065 4.855 1.035 4.855 1.035 5.185 1.205 5.185 1.205 5.015 1.235 5.015 1.235 3.485 1.205 3.485 1.205 1.955 1.235 1.955 1.235 1.785 ;
      POLYGON 2.975 2.975 2.975 3.485 1.790 3.485 1.790 4.165 1.515 4.165 1.515 4.335 1.790 4.335 1.790 4.675 1.985 4.675 1.985 5.015 2.495 5.015 2.495 5.185 2.665 5.185 2.665 4.855 2.615 4.855 2.615 4.845 2.155 4.845 2.155 4.505 1.960 4.505 1.960 3.655 3.075 3.655 3.075 3.645 3.145 3.645 3.145 2.975 ;
      POLYGON 4.465 4.845 4.465 5.185 4.635 5.185 4.635 5.025 4.680 5.025 4.680 5.015 4.850 5.015 4.850 4.845 ;
      POLYGON 6.355 2.975 6.355 3.655 6.585 3.655 6.585 4.845 6.355 4.845 6.355 5.185 6.525 5.185 6.525 5.025 6.585 5.025 6.585 5.015 6.755 5.015 6.755 4.415 6.800 4.415 6.800 4.085 6.755 4.085 6.755 3.485 6.525 3.485 6.525 2.975 ;
      POLYGON 7.385 2.975 7.385 3.485 7.110 3.485 7.110 4.165 7.030 4.165 7.030 4.335 7.110 4.335 7.110 5.015 7.280 5.015 7.280 5.025 7.385 5.025 7.385 5.185 7.555 5.185 7.555 4.845 7.280 4.845 7.280 4.335 7.360 4.335 7.360 4.165 7.280 4.165 7.280 3.655 8.570 3.655 8.570 4.415 8.740 4.415 8.740 3.485 7.555 3.485 7.555 2.975 ;
      RECT 9.275 1.785 9.445 5.185 ;
      POLYGON 0.605 4.895 0.605 5.355 0.000 5.355 0.000 5.525 10.120 5.525 10.120 5.355 9.925 5.355 9.925 4.895 9.755 4.895 9.755 5.355 9.015 5.355 9.015 4.895 8.845 4.895 8.845 5.355 7.985 5.355 7.985 4.895 7.815 4.895 7.815 5.355 6.095 5.355 6.095 4.895 5.925 4.895 5.925 5.355 5.545 5.355 5.545 4.895 5.375 4.895 5.375 5.355 3.625 5.355 3.625 4.895 3.455 4.895 3.455 5.355 1.685 5.355 1.685 4.895 1.515 4.895 1.515 5.355 0.775 5.355 0.775 4.895 ;
    LAYER met1 ;
      POLYGON 5.315 0.395 5.315 0.440 3.380 0.440 3.380 1.075 3.305 1.075 3.305 1.305 3.595 1.305 3.595 1.075 3.520 1.075 3.520 0.580 4.695 0.580 4.695 1.075 4.620 1.075 4.620 1.305 4.910 1.305 4.910 1.075 4.835 1.075 4.835 0.580 5.315 0.580 5.315 0.625 5.605 0.625 5.605 0.580 6.295 0.580 6.295 0.625 6.585 0.625 6.585 0.395 6.295 0.395 6.295 0.440 5.605 0.440 5.605 0.395 ;
      POLYGON 5.100 1.075 5.100 1.305 5.175 1.305 5.175 1.800 4.175 1.800 4.175 1.755 3.885 1.755 3.885 1.985 4.175 1.985 4.175 1.940 5.315 1.940 5.315 1.305 5.390 1.305 5.390 1.260 6.065 1.260 6.065 1.305 6.355 1.305 6.355 1.075 6.065 1.075 6.065 1.120 5.390 1.120 5.390 1.075 ;
      POLYGON 7.325 2.095 7.325 2.325 7.615 2.325 7.615 2.280 8.245 2.280 8.245 2.325 8.535 2.325 8.535 2.095 8.245 2.095 8.245 2.140 7.615 2.140 7.615 2.095 ;
      POLYGON 0.330 4.135 0.330 4.365 0.620 4.365 0.620 4.320 1.455 4.320 1.455 4.365 1.745 4.365 1.745 4.135 1.455 4.135 1.455 4.180 0.620 4.180 0.620 4.135 ;
      POLYGON 6.295 3.455 6.295 3.500 5.220 3.500 5.220 4.135 5.145 4.135 5.145 4.365 5.435 4.365 5.435 4.135 5.360 4.135 5.360 3.640 6.295 3.640 6.295 3.685 6.585 3.685 6.585 3.455 ;
      POLYGON 5.605 4.135 5.605 4.365 5.895 4.365 5.895 4.320 6.985 4.320 6.985 4.365 7.275 4.365 7.275 4.135 6.985 4.135 6.985 4.180 5.895 4.180 5.895 4.135 ;
      POLYGON 0.545 3.455 0.545 3.685 0.835 3.685 0.835 3.640 2.000 3.640 2.000 4.320 2.220 4.320 2.220 4.365 2.295 4.365 2.295 4.860 0.405 4.860 0.405 4.815 0.115 4.815 0.115 5.045 0.405 5.045 0.405 5.000 2.435 5.000 2.435 4.365 2.510 4.365 2.510 4.135 2.140 4.135 2.140 3.500 0.835 3.500 0.835 3.455 ;
      POLYGON 4.620 3.455 4.620 3.685 4.695 3.685 4.695 4.815 4.620 4.815 4.620 5.045 4.910 5.045 4.910 5.000 8.120 5.000 8.120 4.705 8.195 4.705 8.195 4.475 7.905 4.475 7.905 4.705 7.980 4.705 7.980 4.860 4.910 4.860 4.910 4.815 4.835 4.815 4.835 3.685 4.910 3.685 4.910 3.455 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 2.905 -0.085 3.075 0.085 ;
      RECT 3.365 -0.085 3.535 0.085 ;
      RECT 3.825 -0.085 3.995 0.085 ;
      RECT 4.285 -0.085 4.455 0.085 ;
      RECT 4.745 -0.085 4.915 0.085 ;
      RECT 5.205 -0.085 5.375 0.085 ;
      RECT 5.665 -0.085 5.835 0.085 ;
      RECT 6.125 -0.085 6.295 0.085 ;
      RECT 6.585 -0.085 6.755 0.085 ;
      RECT 7.045 -0.085 7.215 0.085 ;
      RECT 7.505 -0.085 7.675 0.085 ;
      RECT 7.965 -0.085 8.135 0.085 ;
      RECT 8.425 -0.085 8.595 0.085 ;
      RECT 8.885 -0.085 9.055 0.085 ;
      RECT 9.345 -0.085 9.515 0.085 ;
      RECT 9.805 -0.085 9.975 0.085 ;
      RECT 1.065 0.425 1.235 0.595 ;
      RECT 5.375 0.425 5.545 0.595 ;
      RECT 6.355 0.425 6.525 0.595 ;
      RECT 9.275 0.425 9.445 0.595 ;
      RECT 3.365 1.105 3.535 1.275 ;
      RECT 4.680 1.105 4.850 1.275 ;
      RECT 5.160 1.105 5.330 1.275 ;
      RECT 6.125 1.105 6.295 1.275 ;
      RECT 1.065 1.785 1.235 1.955 ;
      RECT 3.945 1.785 4.115 1.955 ;
      RECT 9.275 1.785 9.445 1.955 ;
      RECT 7.385 2.125 7.555 2.295 ;
      RECT 8.305 2.125 8.475 2.295 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 1.515 2.635 1.685 2.805 ;
      RECT 2.065 2.635 2.235 2.805 ;
      RECT 3.945 2.635 4.115 2.805 ;
      RECT 4.895 2.635 5.065 2.805 ;
      RECT 5.925 2.635 6.095 2.805 ;
      RECT 6.355 2.635 6.525 2.805 ;
      RECT 7.815 2.635 7.985 2.805 ;
      RECT 8.845 2.635 9.015 2.805 ;
      RECT 9.755 2.635 9.925 2.805 ;
      RECT 0.605 3.485 0.775 3.655 ;
      RECT 4.680 3.485 4.850 3.655 ;
      RECT 6.355 3.485 6.525 3.655 ;
      RECT 0.390 4.165 0.560 4.335 ;
      RECT 1.515 4.165 1.685 4.335 ;
      RECT 2.280 4.165 2.450 4.335 ;
      RECT 5.205 4.165 5.375 4.335 ;
      RECT 5.665 4.165 5.835 4.335 ;
      RECT 7.045 4.165 7.215 4.335 ;
      RECT 7.965 4.505 8.135 4.675 ;
      RECT 0.175 4.845 0.345 5.015 ;
      RECT 4.680 4.845 4.850 5.015 ;
      RECT 0.145 5.355 0.315 5.525 ;
      RECT 0.605 5.355 0.775 5.525 ;
      RECT 1.065 5.355 1.235 5.525 ;
      RECT 1.525 5.355 1.695 5.525 ;
      RECT 1.985 5.355 2.155 5.525 ;
      RECT 2.445 5.355 2.615 5.525 ;
      RECT 2.905 5.355 3.075 5.525 ;
      RECT 3.365 5.355 3.535 5.525 ;
      RECT 3.825 5.355 3.995 5.525 ;
      RECT 4.285 5.355 4.455 5.525 ;
      RECT 4.745 5.355 4.915 5.525 ;
      RECT 5.205 5.355 5.375 5.525 ;
      RECT 5.665 5.355 5.835 5.525 ;
      RECT 6.125 5.355 6.295 5.525 ;
      RECT 6.585 5.355 6.755 5.525 ;
      RECT 7.045 5.355 7.215 5.525 ;
      RECT 7.505 5.355 7.675 5.525 ;
      RECT 7.965 5.355 8.135 5.525 ;
      RECT 8.425 5.355 8.595 5.525 ;
      RECT 8.885 5.355 9.055 5.525 ;
      RECT 9.345 5.355 9.515 5.525 ;
      RECT 9.805 5.355 9.975 5.525 ;
  END
END kanaryflop__razor_4

MACRO kanaryflop__errlatch_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN kanaryflop__errlatch_1 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE kanaryflop_dh ;
  PIN CLR_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.005 1.025 1.175 1.355 ;
    END
  END CLR_B
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.050 4.085 2.220 4.415 ;
    END
  END E
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.175 3.010 0.175 3.485 0.145 3.485 0.145 5.015 0.175 5.015 0.175 5.160 0.345 5.160 0.345 4.830 0.315 4.830 0.315 3.680 0.345 3.680 0.345 3.010 ;
    END
  END ERR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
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
      POLYGON 0.000 -0.085 0.000 0.085 0.730 0.085 0.730 0.545 0.900 0.545 0.900 0.085 2.760 0.085 2.760 -0.085 ;
      POLYGON 1.280 0.355 1.280 0.685 1.450 0.685 1.450 0.595 1.665 0.595 1.665 0.425 1.450 0.425 1.450 0.355 ;
      RECT 2.265 0.355 2.435 0.685 ;
      RECT 1.495 1.025 1.665 1.355 ;
      POLYGON 0.175 0.280 0.175 0.425 0.145 0.425 0.145 1.955 0.175 1.955 0.175 2.430 0.345 2.430 0.345 1.955 0.900 1.955 0.900 1.785 0.345 1.785 0.345 1.760 0.315 1.760 0.315 0.610 0.345 0.610 0.345 0.280 ;
      RECT 0.730 2.170 0.900 3.270 ;
      RECT 2.265 2.170 2.435 3.270 ;
      POLYGON 1.835 0.355 1.835 1.275 1.985 1.275 1.985 1.785 1.450 1.785 1.450 1.760 1.280 1.760 1.280 3.485 0.515 3.485 0.515 4.415 0.685 4.415 0.685 3.655 1.280 3.655 1.280 3.680 1.450 3.680 1.450 1.955 2.155 1.955 2.155 1.105 2.005 1.105 2.005 0.355 ;
      POLYGON 0.730 4.895 0.730 5.355 0.000 5.355 0.000 5.525 2.760 5.525 2.760 5.355 0.900 5.355 0.900 4.895 ;
    LAYER met1 ;
      RECT 1.435 0.395 2.495 0.625 ;
      POLYGON 1.435 1.075 1.435 1.305 1.465 1.305 1.465 1.755 0.670 1.755 0.670 1.985 1.695 1.985 1.695 1.305 1.725 1.305 1.725 1.075 ;
    LAYER mcon ;
      RECT 0.145 -0.085 0.315 0.085 ;
      RECT 0.605 -0.085 0.775 0.085 ;
      RECT 1.065 -0.085 1.235 0.085 ;
      RECT 1.525 -0.085 1.695 0.085 ;
      RECT 1.985 -0.085 2.155 0.085 ;
      RECT 2.445 -0.085 2.615 0.085 ;
      RECT 1.495 0.425 1.665 0.595 ;
      RECT 2.265 0.425 2.435 0.595 ;
      RECT 1.495 1.105 1.665 1.275 ;
      RECT 0.730 1.785 0.900 1.955 ;
      RECT 0.730 2.635 0.900 2.805 ;
      RECT 2.265 2.635 2.435 2.805 ;
      RECT 0.145 5.355 0.315 5.525 ;
      RECT 0.605 5.355 0.775 5.525 ;
      RECT 1.065 5.355 1.235 5.525 ;
      RECT 1.525 5.355 1.695 5.525 ;
      RECT 1.985 5.355 2.155 5.525 ;
      RECT 2.445 5.355 2.615 5.525 ;
  END
END kanaryflop__errlatch_1
END LIBRARY
