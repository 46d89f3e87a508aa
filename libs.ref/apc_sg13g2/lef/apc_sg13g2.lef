# apc_sg13g2 cell LEF: written by apportion-cells (apportion/views/lef.py)
# from the built GDS of every cell -- do not edit.
# Fill is mandatory: every site of a row between placed cells must hold a
# fill cell (apc_fill_1, apc_fill_2, CLASS CORE SPACER). An empty gap of
# whole sites fails the kit DRC (pSD.b, NW.b, NBL.b; reports/cells.md).

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE apc_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END apc_site

MACRO apc_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_1 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.530 1.790 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 0.690 0.830 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.880 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.880 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.880 0.200 ;
      RECT 0.000 4.840 2.880 5.240 ;
      RECT 0.375 0.600 0.595 3.960 ;
      RECT 0.595 0.690 0.830 0.990 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.195 0.200 1.415 1.200 ;
      RECT 1.195 3.020 1.415 4.840 ;
      RECT 1.570 1.530 1.605 1.830 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.890 2.235 3.600 ;
    LAYER Via1 ;
      RECT 0.800 2.425 0.990 2.615 ;
      RECT 2.030 2.425 2.220 2.615 ;
    LAYER Metal2 ;
      RECT 0.750 2.420 2.270 2.620 ;
  END
END apc_buf_1

MACRO apc_buf_1_tapless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_1_tapless 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.530 1.790 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 0.690 0.830 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.880 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.880 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.880 0.200 ;
      RECT 0.000 4.840 2.880 5.240 ;
      RECT 0.375 0.600 0.595 3.960 ;
      RECT 0.595 0.690 0.830 0.990 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.195 0.200 1.415 1.200 ;
      RECT 1.195 3.020 1.415 4.840 ;
      RECT 1.570 1.530 1.605 1.830 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.890 2.235 3.600 ;
    LAYER Via1 ;
      RECT 0.800 2.425 0.990 2.615 ;
      RECT 2.030 2.425 2.220 2.615 ;
    LAYER Metal2 ;
      RECT 0.750 2.420 2.270 2.620 ;
  END
END apc_buf_1_tapless

MACRO apc_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_2 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.050 1.530 2.270 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2834 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.840 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.840 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 3.840 0.200 ;
      RECT 0.000 4.840 3.840 5.240 ;
      RECT 0.375 0.200 0.595 1.200 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.090 0.690 1.195 0.990 ;
      RECT 1.195 0.600 1.415 3.960 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.200 2.235 1.200 ;
      RECT 2.015 3.020 2.235 4.840 ;
      RECT 2.050 1.530 2.425 1.830 ;
      RECT 2.425 1.360 2.645 2.840 ;
      RECT 2.835 0.600 3.055 3.960 ;
    LAYER Via1 ;
      RECT 0.800 2.425 0.990 2.615 ;
      RECT 1.620 2.425 1.810 2.615 ;
      RECT 2.850 2.425 3.040 2.615 ;
    LAYER Metal2 ;
      RECT 0.750 2.420 3.090 2.620 ;
  END
END apc_buf_2

MACRO apc_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_4 0 0 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.930 1.530 5.150 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 6.240 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 6.240 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 6.240 0.200 ;
      RECT 0.000 4.840 6.240 5.240 ;
      RECT 0.375 0.200 0.595 1.200 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.090 0.690 1.195 0.990 ;
      RECT 1.195 0.600 1.415 3.960 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.200 2.235 1.200 ;
      RECT 2.015 3.020 2.235 4.840 ;
      RECT 2.425 1.360 2.645 2.840 ;
      RECT 2.835 0.600 3.055 3.960 ;
      RECT 3.245 1.360 3.465 2.840 ;
      RECT 3.655 0.200 3.875 1.200 ;
      RECT 3.655 3.020 3.875 4.840 ;
      RECT 4.065 1.360 4.285 3.085 ;
      RECT 4.475 0.600 4.695 3.960 ;
      RECT 4.885 1.360 5.105 3.085 ;
      RECT 5.105 1.530 5.150 1.830 ;
      RECT 5.295 0.200 5.515 1.200 ;
      RECT 5.295 3.020 5.515 4.840 ;
    LAYER Via1 ;
      RECT 0.800 2.005 0.990 2.195 ;
      RECT 1.210 1.585 1.400 1.775 ;
      RECT 1.620 2.005 1.810 2.195 ;
      RECT 2.440 2.005 2.630 2.195 ;
      RECT 2.850 1.585 3.040 1.775 ;
      RECT 3.260 2.005 3.450 2.195 ;
      RECT 3.260 2.425 3.450 2.615 ;
      RECT 4.080 2.845 4.270 3.035 ;
      RECT 4.490 2.425 4.680 2.615 ;
      RECT 4.900 2.845 5.090 3.035 ;
    LAYER Metal2 ;
      RECT 0.750 2.000 3.500 2.200 ;
      RECT 1.160 1.580 3.090 1.780 ;
      RECT 3.210 2.420 4.730 2.620 ;
      RECT 4.030 2.840 5.140 3.040 ;
  END
END apc_buf_4

MACRO apc_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN apc_fill_1 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.480 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.480 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 0.480 0.200 ;
      RECT 0.000 4.840 0.480 5.240 ;
  END
END apc_fill_1

MACRO apc_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN apc_fill_2 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.960 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.960 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 0.960 0.200 ;
      RECT 0.000 4.840 0.960 5.240 ;
  END
END apc_fill_2

MACRO apc_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_1 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 1.920 0.200 ;
      RECT 0.000 4.840 1.920 5.240 ;
      RECT 0.375 0.200 0.595 1.200 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.610 1.530 0.785 1.830 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.090 0.690 1.195 0.990 ;
      RECT 1.195 0.600 1.415 3.960 ;
  END
END apc_inv_1

MACRO apc_inv_1_tapless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_1_tapless 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 1.920 0.200 ;
      RECT 0.000 4.840 1.920 5.240 ;
      RECT 0.375 0.200 0.595 1.200 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.610 1.530 0.785 1.830 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.090 0.690 1.195 0.990 ;
      RECT 1.195 0.600 1.415 3.960 ;
  END
END apc_inv_1_tapless

MACRO apc_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_2 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2834 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.880 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.880 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.880 0.200 ;
      RECT 0.000 4.840 2.880 5.240 ;
      RECT 0.375 0.200 0.595 1.200 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.610 1.530 0.785 1.830 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.090 0.690 1.195 0.990 ;
      RECT 1.195 0.600 1.415 3.960 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.200 2.235 1.200 ;
      RECT 2.015 3.020 2.235 4.840 ;
    LAYER Via1 ;
      RECT 0.800 2.425 0.990 2.615 ;
      RECT 1.620 2.425 1.810 2.615 ;
    LAYER Metal2 ;
      RECT 0.750 2.420 1.860 2.620 ;
  END
END apc_inv_2

MACRO apc_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_4 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 4.320 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 4.320 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 4.320 0.200 ;
      RECT 0.000 4.840 4.320 5.240 ;
      RECT 0.375 0.200 0.595 1.200 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.610 1.530 0.785 1.830 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.090 0.690 1.195 0.990 ;
      RECT 1.195 0.600 1.415 3.960 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.200 2.235 1.200 ;
      RECT 2.015 3.020 2.235 4.840 ;
      RECT 2.425 1.360 2.645 2.840 ;
      RECT 2.835 0.600 3.055 3.960 ;
      RECT 3.245 1.360 3.465 2.840 ;
      RECT 3.655 0.200 3.875 1.200 ;
      RECT 3.655 3.020 3.875 4.840 ;
    LAYER Via1 ;
      RECT 0.800 2.425 0.990 2.615 ;
      RECT 1.210 1.585 1.400 1.775 ;
      RECT 1.620 2.005 1.810 2.195 ;
      RECT 1.620 2.425 1.810 2.615 ;
      RECT 2.440 2.005 2.630 2.195 ;
      RECT 2.850 1.585 3.040 1.775 ;
      RECT 3.260 2.005 3.450 2.195 ;
    LAYER Metal2 ;
      RECT 0.750 2.420 1.860 2.620 ;
      RECT 1.160 1.580 3.090 1.780 ;
      RECT 1.570 2.000 3.500 2.200 ;
  END
END apc_inv_4

MACRO apc_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN apc_tap 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 0.960 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 0.960 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 0.960 0.200 ;
      RECT 0.000 4.840 0.960 5.240 ;
  END
END apc_tap

MACRO apc_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN apc_tiehi 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3663 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 3.210 1.310 3.510 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 1.920 0.200 ;
      RECT 0.000 4.840 1.920 5.240 ;
      RECT 0.375 0.200 0.595 1.150 ;
      RECT 0.375 3.000 0.595 4.840 ;
      RECT 0.785 1.115 1.005 2.840 ;
      RECT 1.090 3.210 1.195 3.510 ;
      RECT 1.195 0.890 1.415 1.405 ;
      RECT 1.195 3.000 1.415 3.600 ;
    LAYER Via1 ;
      RECT 0.800 1.165 0.990 1.355 ;
      RECT 1.210 1.165 1.400 1.355 ;
    LAYER Metal2 ;
      RECT 0.740 1.160 1.460 1.360 ;
  END
END apc_tiehi

MACRO apc_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN apc_tielo 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2475 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 0.690 1.310 0.990 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 1.920 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 1.920 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 1.920 0.200 ;
      RECT 0.000 4.840 1.920 5.240 ;
      RECT 0.375 0.200 0.595 1.150 ;
      RECT 0.375 3.000 0.595 4.840 ;
      RECT 0.785 1.360 1.005 3.085 ;
      RECT 1.090 0.690 1.415 0.990 ;
      RECT 1.195 0.990 1.415 1.150 ;
      RECT 1.195 2.795 1.415 3.600 ;
    LAYER Via1 ;
      RECT 0.800 2.845 0.990 3.035 ;
      RECT 1.210 2.845 1.400 3.035 ;
    LAYER Metal2 ;
      RECT 0.740 2.840 1.460 3.040 ;
  END
END apc_tielo

MACRO apc_tspc23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc23 0 0 ;
  SIZE 33.120 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.57915 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0429 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 22.210 4.050 22.430 4.350 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1001 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.290 4.050 20.510 4.350 ;
    END
  END MODIN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2966 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.170 2.790 11.390 3.090 ;
    END
  END OUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.55935 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 29.410 3.210 29.630 3.510 ;
    END
  END MODOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 33.120 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 33.120 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 33.120 0.200 ;
      RECT 0.000 4.840 33.120 5.240 ;
      RECT 0.375 0.200 0.595 1.180 ;
      RECT 0.375 3.020 0.595 4.840 ;
      RECT 0.610 1.530 0.855 1.830 ;
      RECT 0.855 1.360 1.075 3.085 ;
      RECT 1.335 1.115 1.555 3.280 ;
      RECT 1.815 1.360 2.035 2.665 ;
      RECT 2.295 0.920 2.515 1.405 ;
      RECT 2.295 2.960 2.515 3.560 ;
      RECT 2.775 1.955 2.995 3.085 ;
      RECT 3.255 0.990 3.475 1.825 ;
      RECT 3.255 2.375 3.475 3.560 ;
      RECT 3.735 1.115 3.955 1.620 ;
      RECT 4.695 1.360 4.915 2.245 ;
      RECT 5.175 0.200 5.395 1.160 ;
      RECT 5.175 1.535 5.395 3.560 ;
      RECT 5.655 1.115 5.875 2.840 ;
      RECT 6.135 0.695 6.355 1.160 ;
      RECT 6.135 2.960 6.355 4.840 ;
      RECT 6.615 1.360 6.835 2.840 ;
      RECT 7.095 0.975 7.315 2.665 ;
      RECT 7.575 1.360 7.795 2.840 ;
      RECT 8.055 0.695 8.275 1.250 ;
      RECT 8.055 2.960 8.275 3.560 ;
      RECT 9.015 0.990 9.235 3.210 ;
      RECT 9.495 1.360 9.715 2.840 ;
      RECT 9.975 0.200 10.195 1.250 ;
      RECT 9.975 2.950 10.195 4.840 ;
      RECT 10.455 1.360 10.675 2.840 ;
      RECT 10.935 0.990 11.155 3.210 ;
      RECT 11.155 2.790 11.390 3.090 ;
      RECT 11.895 0.990 12.115 1.825 ;
      RECT 11.895 3.020 12.115 4.840 ;
      RECT 12.375 1.360 12.595 2.840 ;
      RECT 12.855 1.535 13.075 3.280 ;
      RECT 13.335 1.360 13.555 2.245 ;
      RECT 13.815 0.200 14.035 1.250 ;
      RECT 13.815 3.020 14.035 4.840 ;
      RECT 14.295 1.360 14.515 3.085 ;
      RECT 14.775 0.990 14.995 1.825 ;
      RECT 15.255 1.955 15.475 3.085 ;
      RECT 15.735 0.695 15.955 1.180 ;
      RECT 15.735 1.535 15.955 3.280 ;
      RECT 16.215 1.360 16.435 1.825 ;
      RECT 16.695 0.900 16.915 3.280 ;
      RECT 17.175 1.115 17.395 1.620 ;
      RECT 17.175 2.580 17.395 3.085 ;
      RECT 17.655 0.900 17.875 1.825 ;
      RECT 17.655 3.020 17.875 4.840 ;
      RECT 18.135 2.580 18.355 3.085 ;
      RECT 18.615 0.920 18.835 3.210 ;
      RECT 19.095 1.115 19.315 1.620 ;
      RECT 20.055 1.360 20.275 4.050 ;
      RECT 20.055 4.050 20.510 4.350 ;
      RECT 20.535 0.920 20.755 2.665 ;
      RECT 21.495 0.990 21.715 1.405 ;
      RECT 21.495 2.950 21.715 4.840 ;
      RECT 21.975 1.360 22.195 4.050 ;
      RECT 21.975 4.050 22.430 4.350 ;
      RECT 22.455 1.115 22.675 3.210 ;
      RECT 22.935 1.360 23.155 3.505 ;
      RECT 23.415 0.200 23.635 1.250 ;
      RECT 23.415 2.950 23.635 4.840 ;
      RECT 23.895 1.115 24.115 2.840 ;
      RECT 24.375 0.990 24.595 3.505 ;
      RECT 25.335 0.695 25.555 1.160 ;
      RECT 25.815 1.360 26.035 3.505 ;
      RECT 26.295 0.900 26.515 1.825 ;
      RECT 27.255 0.200 27.475 1.235 ;
      RECT 27.735 1.360 27.955 3.085 ;
      RECT 28.215 2.960 28.435 4.840 ;
      RECT 28.695 1.360 28.915 2.840 ;
      RECT 29.175 0.975 29.395 3.560 ;
      RECT 29.395 3.210 29.630 3.510 ;
      RECT 30.135 0.695 30.355 1.180 ;
      RECT 30.615 1.360 30.835 1.825 ;
      RECT 31.095 0.200 31.315 1.180 ;
      RECT 31.575 1.360 31.795 1.825 ;
      RECT 32.055 0.920 32.275 2.665 ;
    LAYER Via1 ;
      RECT 0.870 2.845 1.060 3.035 ;
      RECT 1.350 1.165 1.540 1.355 ;
      RECT 1.830 2.425 2.020 2.615 ;
      RECT 2.310 1.165 2.500 1.355 ;
      RECT 2.310 3.265 2.500 3.455 ;
      RECT 2.790 2.005 2.980 2.195 ;
      RECT 2.790 2.845 2.980 3.035 ;
      RECT 3.270 1.585 3.460 1.775 ;
      RECT 3.270 2.425 3.460 2.615 ;
      RECT 3.750 1.165 3.940 1.355 ;
      RECT 4.710 2.005 4.900 2.195 ;
      RECT 5.190 1.585 5.380 1.775 ;
      RECT 5.670 1.165 5.860 1.355 ;
      RECT 6.150 0.745 6.340 0.935 ;
      RECT 6.630 1.585 6.820 1.775 ;
      RECT 7.110 1.165 7.300 1.355 ;
      RECT 7.110 2.425 7.300 2.615 ;
      RECT 7.590 1.585 7.780 1.775 ;
      RECT 8.070 0.745 8.260 0.935 ;
      RECT 8.070 3.265 8.260 3.455 ;
      RECT 9.030 1.585 9.220 1.775 ;
      RECT 9.510 2.425 9.700 2.615 ;
      RECT 10.470 1.585 10.660 1.775 ;
      RECT 10.470 2.425 10.660 2.615 ;
      RECT 11.910 1.585 12.100 1.775 ;
      RECT 12.390 2.425 12.580 2.615 ;
      RECT 12.870 1.585 13.060 1.775 ;
      RECT 12.870 2.845 13.060 3.035 ;
      RECT 13.350 2.005 13.540 2.195 ;
      RECT 14.310 2.845 14.500 3.035 ;
      RECT 14.790 1.585 14.980 1.775 ;
      RECT 15.270 2.005 15.460 2.195 ;
      RECT 15.270 2.845 15.460 3.035 ;
      RECT 15.750 0.745 15.940 0.935 ;
      RECT 15.750 1.585 15.940 1.775 ;
      RECT 16.230 1.585 16.420 1.775 ;
      RECT 16.710 2.425 16.900 2.615 ;
      RECT 17.190 1.165 17.380 1.355 ;
      RECT 17.190 2.845 17.380 3.035 ;
      RECT 17.670 1.585 17.860 1.775 ;
      RECT 18.150 2.845 18.340 3.035 ;
      RECT 18.630 2.005 18.820 2.195 ;
      RECT 19.110 1.165 19.300 1.355 ;
      RECT 20.070 3.265 20.260 3.455 ;
      RECT 20.550 2.425 20.740 2.615 ;
      RECT 21.510 1.165 21.700 1.355 ;
      RECT 22.470 1.165 22.660 1.355 ;
      RECT 22.950 3.265 23.140 3.455 ;
      RECT 23.910 1.165 24.100 1.355 ;
      RECT 24.390 3.265 24.580 3.455 ;
      RECT 25.350 0.745 25.540 0.935 ;
      RECT 25.830 3.265 26.020 3.455 ;
      RECT 26.310 1.585 26.500 1.775 ;
      RECT 27.750 1.585 27.940 1.775 ;
      RECT 27.750 2.845 27.940 3.035 ;
      RECT 28.710 2.005 28.900 2.195 ;
      RECT 30.150 0.745 30.340 0.935 ;
      RECT 30.630 1.585 30.820 1.775 ;
      RECT 31.590 1.585 31.780 1.775 ;
      RECT 32.070 2.425 32.260 2.615 ;
    LAYER Metal2 ;
      RECT 0.820 2.840 3.030 3.040 ;
      RECT 1.300 1.160 5.910 1.360 ;
      RECT 1.780 2.420 7.350 2.620 ;
      RECT 2.260 3.260 8.310 3.460 ;
      RECT 2.740 2.000 15.510 2.200 ;
      RECT 3.220 1.580 6.870 1.780 ;
      RECT 6.100 0.740 8.310 0.940 ;
      RECT 7.060 1.160 19.350 1.360 ;
      RECT 7.540 1.580 9.270 1.780 ;
      RECT 9.460 2.420 10.710 2.620 ;
      RECT 10.420 1.580 13.110 1.780 ;
      RECT 12.340 2.420 16.950 2.620 ;
      RECT 12.820 2.840 14.550 3.040 ;
      RECT 14.740 1.580 16.470 1.780 ;
      RECT 15.220 2.840 27.990 3.040 ;
      RECT 15.700 0.740 30.390 0.940 ;
      RECT 17.620 1.580 26.550 1.780 ;
      RECT 18.580 2.000 28.950 2.200 ;
      RECT 20.020 3.260 23.190 3.460 ;
      RECT 20.500 2.420 32.310 2.620 ;
      RECT 21.460 1.160 24.150 1.360 ;
      RECT 24.340 3.260 26.070 3.460 ;
      RECT 27.700 1.580 31.830 1.780 ;
  END
END apc_tspc23

MACRO apc_tspc23_fs
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc23_fs 0 0 ;
  SIZE 33.120 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9594 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 22.210 4.050 22.430 4.350 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.290 4.050 20.510 4.350 ;
    END
  END MODIN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.170 2.790 11.390 3.090 ;
    END
  END OUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 29.410 3.210 29.630 3.510 ;
    END
  END MODOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 33.120 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 33.120 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 33.120 0.200 ;
      RECT 0.000 4.840 33.120 5.240 ;
      RECT 0.375 0.200 0.595 1.175 ;
      RECT 0.375 3.030 0.595 4.840 ;
      RECT 0.610 1.530 0.855 1.830 ;
      RECT 0.855 1.360 1.075 3.085 ;
      RECT 1.335 1.115 1.555 3.630 ;
      RECT 1.815 1.360 2.035 2.665 ;
      RECT 2.295 0.575 2.515 1.405 ;
      RECT 2.295 3.060 2.515 4.000 ;
      RECT 2.775 1.955 2.995 3.085 ;
      RECT 3.255 0.890 3.475 1.825 ;
      RECT 3.255 2.375 3.475 4.000 ;
      RECT 3.735 1.115 3.955 1.620 ;
      RECT 4.695 1.360 4.915 2.245 ;
      RECT 5.175 0.200 5.395 1.175 ;
      RECT 5.175 1.535 5.395 4.000 ;
      RECT 5.655 1.115 5.875 2.840 ;
      RECT 6.135 0.575 6.355 1.175 ;
      RECT 6.135 3.060 6.355 4.840 ;
      RECT 6.615 1.360 6.835 2.840 ;
      RECT 7.095 0.840 7.315 2.665 ;
      RECT 7.575 1.360 7.795 2.840 ;
      RECT 8.055 0.695 8.275 1.150 ;
      RECT 8.055 3.060 8.275 4.000 ;
      RECT 9.015 0.990 9.235 3.310 ;
      RECT 9.495 1.360 9.715 2.840 ;
      RECT 9.975 0.200 10.195 1.250 ;
      RECT 9.975 3.050 10.195 4.840 ;
      RECT 10.455 1.360 10.675 2.840 ;
      RECT 10.935 0.990 11.155 3.310 ;
      RECT 11.155 2.790 11.390 3.090 ;
      RECT 11.895 0.890 12.115 1.825 ;
      RECT 11.895 3.030 12.115 4.840 ;
      RECT 12.375 1.360 12.595 2.840 ;
      RECT 12.855 1.535 13.075 3.630 ;
      RECT 13.335 1.360 13.555 2.245 ;
      RECT 13.815 0.200 14.035 1.150 ;
      RECT 13.815 3.030 14.035 4.840 ;
      RECT 14.295 1.360 14.515 3.085 ;
      RECT 14.775 0.890 14.995 1.825 ;
      RECT 15.255 1.955 15.475 3.085 ;
      RECT 15.735 0.575 15.955 1.175 ;
      RECT 15.735 1.535 15.955 3.630 ;
      RECT 16.215 1.360 16.435 1.825 ;
      RECT 16.695 0.575 16.915 3.630 ;
      RECT 17.175 1.115 17.395 1.620 ;
      RECT 17.175 2.580 17.395 3.085 ;
      RECT 17.655 0.575 17.875 1.825 ;
      RECT 17.655 3.030 17.875 4.840 ;
      RECT 18.135 2.580 18.355 3.085 ;
      RECT 18.615 0.940 18.835 3.260 ;
      RECT 19.095 1.115 19.315 1.620 ;
      RECT 20.055 1.360 20.275 4.050 ;
      RECT 20.055 4.050 20.510 4.350 ;
      RECT 20.535 0.940 20.755 2.665 ;
      RECT 21.495 0.990 21.715 1.405 ;
      RECT 21.495 2.950 21.715 4.840 ;
      RECT 21.975 1.360 22.195 4.050 ;
      RECT 21.975 4.050 22.430 4.350 ;
      RECT 22.455 1.115 22.675 3.210 ;
      RECT 22.935 1.360 23.155 3.505 ;
      RECT 23.415 0.200 23.635 1.250 ;
      RECT 23.415 2.950 23.635 4.840 ;
      RECT 23.895 1.115 24.115 2.840 ;
      RECT 24.375 0.990 24.595 3.505 ;
      RECT 25.335 0.575 25.555 1.175 ;
      RECT 25.815 1.360 26.035 3.505 ;
      RECT 26.295 0.575 26.515 1.825 ;
      RECT 27.255 0.200 27.475 1.200 ;
      RECT 27.735 1.360 27.955 3.085 ;
      RECT 28.215 3.100 28.435 4.840 ;
      RECT 28.695 1.360 28.915 2.840 ;
      RECT 29.175 0.940 29.395 3.210 ;
      RECT 29.175 3.210 29.630 3.510 ;
      RECT 30.135 0.575 30.355 1.175 ;
      RECT 30.615 1.360 30.835 1.825 ;
      RECT 31.095 0.200 31.315 1.175 ;
      RECT 31.575 1.360 31.795 1.825 ;
      RECT 32.055 0.940 32.275 2.665 ;
    LAYER Via1 ;
      RECT 0.870 2.845 1.060 3.035 ;
      RECT 1.350 1.165 1.540 1.355 ;
      RECT 1.830 2.425 2.020 2.615 ;
      RECT 2.310 1.165 2.500 1.355 ;
      RECT 2.310 3.265 2.500 3.455 ;
      RECT 2.790 2.005 2.980 2.195 ;
      RECT 2.790 2.845 2.980 3.035 ;
      RECT 3.270 1.585 3.460 1.775 ;
      RECT 3.270 2.425 3.460 2.615 ;
      RECT 3.750 1.165 3.940 1.355 ;
      RECT 4.710 2.005 4.900 2.195 ;
      RECT 5.190 1.585 5.380 1.775 ;
      RECT 5.670 1.165 5.860 1.355 ;
      RECT 6.150 0.745 6.340 0.935 ;
      RECT 6.630 1.585 6.820 1.775 ;
      RECT 7.110 1.165 7.300 1.355 ;
      RECT 7.110 2.425 7.300 2.615 ;
      RECT 7.590 1.585 7.780 1.775 ;
      RECT 8.070 0.745 8.260 0.935 ;
      RECT 8.070 3.265 8.260 3.455 ;
      RECT 9.030 1.585 9.220 1.775 ;
      RECT 9.510 2.425 9.700 2.615 ;
      RECT 10.470 1.585 10.660 1.775 ;
      RECT 10.470 2.425 10.660 2.615 ;
      RECT 11.910 1.585 12.100 1.775 ;
      RECT 12.390 2.425 12.580 2.615 ;
      RECT 12.870 1.585 13.060 1.775 ;
      RECT 12.870 2.845 13.060 3.035 ;
      RECT 13.350 2.005 13.540 2.195 ;
      RECT 14.310 2.845 14.500 3.035 ;
      RECT 14.790 1.585 14.980 1.775 ;
      RECT 15.270 2.005 15.460 2.195 ;
      RECT 15.270 2.845 15.460 3.035 ;
      RECT 15.750 0.745 15.940 0.935 ;
      RECT 15.750 1.585 15.940 1.775 ;
      RECT 16.230 1.585 16.420 1.775 ;
      RECT 16.710 2.425 16.900 2.615 ;
      RECT 17.190 1.165 17.380 1.355 ;
      RECT 17.190 2.845 17.380 3.035 ;
      RECT 17.670 1.585 17.860 1.775 ;
      RECT 18.150 2.845 18.340 3.035 ;
      RECT 18.630 2.005 18.820 2.195 ;
      RECT 19.110 1.165 19.300 1.355 ;
      RECT 20.070 3.265 20.260 3.455 ;
      RECT 20.550 2.425 20.740 2.615 ;
      RECT 21.510 1.165 21.700 1.355 ;
      RECT 22.470 1.165 22.660 1.355 ;
      RECT 22.950 3.265 23.140 3.455 ;
      RECT 23.910 1.165 24.100 1.355 ;
      RECT 24.390 3.265 24.580 3.455 ;
      RECT 25.350 0.745 25.540 0.935 ;
      RECT 25.830 3.265 26.020 3.455 ;
      RECT 26.310 1.585 26.500 1.775 ;
      RECT 27.750 1.585 27.940 1.775 ;
      RECT 27.750 2.845 27.940 3.035 ;
      RECT 28.710 2.005 28.900 2.195 ;
      RECT 30.150 0.745 30.340 0.935 ;
      RECT 30.630 1.585 30.820 1.775 ;
      RECT 31.590 1.585 31.780 1.775 ;
      RECT 32.070 2.425 32.260 2.615 ;
    LAYER Metal2 ;
      RECT 0.820 2.840 3.030 3.040 ;
      RECT 1.300 1.160 5.910 1.360 ;
      RECT 1.780 2.420 7.350 2.620 ;
      RECT 2.260 3.260 8.310 3.460 ;
      RECT 2.740 2.000 15.510 2.200 ;
      RECT 3.220 1.580 6.870 1.780 ;
      RECT 6.100 0.740 8.310 0.940 ;
      RECT 7.060 1.160 19.350 1.360 ;
      RECT 7.540 1.580 9.270 1.780 ;
      RECT 9.460 2.420 10.710 2.620 ;
      RECT 10.420 1.580 13.110 1.780 ;
      RECT 12.340 2.420 16.950 2.620 ;
      RECT 12.820 2.840 14.550 3.040 ;
      RECT 14.740 1.580 16.470 1.780 ;
      RECT 15.220 2.840 27.990 3.040 ;
      RECT 15.700 0.740 30.390 0.940 ;
      RECT 17.620 1.580 26.550 1.780 ;
      RECT 18.580 2.000 28.950 2.200 ;
      RECT 20.020 3.260 23.190 3.460 ;
      RECT 20.500 2.420 32.310 2.620 ;
      RECT 21.460 1.160 24.150 1.360 ;
      RECT 24.340 3.260 26.070 3.460 ;
      RECT 27.700 1.580 31.830 1.780 ;
  END
END apc_tspc23_fs

MACRO apc_tspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc_dff 0 0 ;
  SIZE 10.080 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.890 1.110 6.110 1.410 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.050 2.790 2.270 3.090 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.250 1.110 9.470 1.410 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7345 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.330 1.110 7.550 1.410 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 10.080 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 10.080 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 10.080 0.200 ;
      RECT 0.000 4.840 10.080 5.240 ;
      RECT 0.375 0.695 0.595 1.105 ;
      RECT 0.855 1.360 1.075 2.245 ;
      RECT 1.335 0.200 1.555 1.100 ;
      RECT 1.335 3.030 1.555 4.840 ;
      RECT 1.815 1.360 2.035 2.790 ;
      RECT 1.815 2.790 2.270 3.090 ;
      RECT 2.295 0.940 2.515 1.825 ;
      RECT 2.775 1.955 2.995 2.840 ;
      RECT 3.255 0.695 3.475 1.105 ;
      RECT 3.255 1.535 3.475 3.630 ;
      RECT 3.735 1.360 3.955 2.665 ;
      RECT 4.215 0.840 4.435 1.825 ;
      RECT 5.175 0.200 5.395 1.150 ;
      RECT 5.175 1.535 5.395 3.310 ;
      RECT 5.655 1.110 6.110 1.410 ;
      RECT 5.655 1.410 5.875 2.840 ;
      RECT 6.135 3.030 6.355 4.840 ;
      RECT 6.615 1.360 6.835 3.085 ;
      RECT 7.095 0.890 7.315 3.630 ;
      RECT 7.315 1.110 7.550 1.410 ;
      RECT 8.055 0.200 8.275 1.250 ;
      RECT 8.055 3.050 8.275 4.840 ;
      RECT 8.535 1.360 8.755 2.840 ;
      RECT 9.015 0.990 9.235 3.310 ;
      RECT 9.235 1.110 9.470 1.410 ;
    LAYER Via1 ;
      RECT 0.390 0.745 0.580 0.935 ;
      RECT 0.870 2.005 1.060 2.195 ;
      RECT 2.310 1.585 2.500 1.775 ;
      RECT 2.790 2.005 2.980 2.195 ;
      RECT 3.270 0.745 3.460 0.935 ;
      RECT 3.270 1.585 3.460 1.775 ;
      RECT 3.270 2.425 3.460 2.615 ;
      RECT 3.750 2.425 3.940 2.615 ;
      RECT 4.230 1.585 4.420 1.775 ;
      RECT 5.190 1.585 5.380 1.775 ;
      RECT 5.190 2.845 5.380 3.035 ;
      RECT 5.670 2.005 5.860 2.195 ;
      RECT 6.630 2.845 6.820 3.035 ;
      RECT 7.110 2.005 7.300 2.195 ;
      RECT 8.550 2.005 8.740 2.195 ;
    LAYER Metal2 ;
      RECT 0.340 0.740 3.510 0.940 ;
      RECT 0.820 2.000 5.910 2.200 ;
      RECT 2.260 1.580 3.510 1.780 ;
      RECT 3.220 2.420 3.990 2.620 ;
      RECT 4.180 1.580 5.430 1.780 ;
      RECT 5.140 2.840 6.870 3.040 ;
      RECT 7.060 2.000 8.790 2.200 ;
  END
END apc_tspc_dff

MACRO apc_tspc_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc_div2 0 0 ;
  SIZE 9.120 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.050 1.110 2.270 1.410 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.290 1.110 8.510 1.410 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 9.120 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 9.120 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 9.120 0.200 ;
      RECT 0.000 4.840 9.120 5.240 ;
      RECT 0.375 0.890 0.595 2.665 ;
      RECT 0.375 3.030 0.595 3.630 ;
      RECT 0.855 1.360 1.075 3.085 ;
      RECT 1.335 0.200 1.555 1.100 ;
      RECT 1.335 1.955 1.555 3.630 ;
      RECT 1.815 1.110 2.270 1.410 ;
      RECT 1.815 1.410 2.035 3.085 ;
      RECT 2.295 3.050 2.515 4.840 ;
      RECT 2.775 1.115 2.995 2.245 ;
      RECT 2.775 2.580 2.995 3.085 ;
      RECT 3.255 0.840 3.475 3.310 ;
      RECT 4.215 0.890 4.435 2.665 ;
      RECT 4.215 3.030 4.435 4.840 ;
      RECT 4.695 1.360 4.915 2.840 ;
      RECT 5.175 0.890 5.395 3.630 ;
      RECT 6.135 0.940 6.355 1.405 ;
      RECT 6.135 3.030 6.355 3.630 ;
      RECT 6.615 1.360 6.835 2.840 ;
      RECT 7.095 0.200 7.315 1.200 ;
      RECT 7.095 3.030 7.315 4.840 ;
      RECT 7.575 1.360 7.795 2.840 ;
      RECT 8.055 0.990 8.275 3.310 ;
      RECT 8.275 1.110 8.510 1.410 ;
    LAYER Via1 ;
      RECT 0.390 2.425 0.580 2.615 ;
      RECT 0.390 3.265 0.580 3.455 ;
      RECT 0.870 2.845 1.060 3.035 ;
      RECT 1.350 2.005 1.540 2.195 ;
      RECT 1.830 2.845 2.020 3.035 ;
      RECT 2.790 1.165 2.980 1.355 ;
      RECT 2.790 2.005 2.980 2.195 ;
      RECT 2.790 2.845 2.980 3.035 ;
      RECT 3.270 1.585 3.460 1.775 ;
      RECT 4.230 2.425 4.420 2.615 ;
      RECT 4.710 1.585 4.900 1.775 ;
      RECT 5.190 2.005 5.380 2.195 ;
      RECT 6.150 1.165 6.340 1.355 ;
      RECT 6.150 3.265 6.340 3.455 ;
      RECT 6.630 1.585 6.820 1.775 ;
      RECT 6.630 2.005 6.820 2.195 ;
      RECT 7.590 1.585 7.780 1.775 ;
    LAYER Metal2 ;
      RECT 0.340 2.420 4.470 2.620 ;
      RECT 0.340 3.260 6.390 3.460 ;
      RECT 0.820 2.840 3.030 3.040 ;
      RECT 1.300 2.000 3.030 2.200 ;
      RECT 2.740 1.160 6.390 1.360 ;
      RECT 3.220 1.580 4.950 1.780 ;
      RECT 5.140 2.000 6.870 2.200 ;
      RECT 6.580 1.580 7.830 1.780 ;
  END
END apc_tspc_div2

END LIBRARY
