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

MACRO apc_fb1415
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_fb1415 0 0 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.530 1.530 2.750 1.830 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.010 2.370 3.230 2.670 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.930 1.530 5.150 1.830 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.970 1.530 4.190 1.830 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.530 1.790 1.830 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.530 0.830 1.830 ;
    END
  END F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.050 0.690 2.270 0.990 ;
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
      RECT 0.375 0.200 0.595 1.250 ;
      RECT 0.375 3.050 0.595 3.505 ;
      RECT 0.610 1.530 0.785 1.830 ;
      RECT 0.785 1.360 1.005 2.840 ;
      RECT 1.195 2.375 1.415 3.310 ;
      RECT 1.570 1.530 1.605 1.830 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.690 2.270 0.990 ;
      RECT 2.015 0.990 2.235 2.665 ;
      RECT 2.015 3.050 2.235 3.505 ;
      RECT 2.425 1.360 2.645 2.840 ;
      RECT 2.645 1.530 2.750 1.830 ;
      RECT 2.835 3.050 3.055 4.840 ;
      RECT 3.010 2.370 3.245 2.670 ;
      RECT 3.245 1.360 3.465 2.840 ;
      RECT 3.655 0.695 3.875 1.250 ;
      RECT 3.655 3.050 3.875 3.505 ;
      RECT 3.970 1.530 4.065 1.830 ;
      RECT 4.065 1.360 4.285 2.840 ;
      RECT 4.475 0.200 4.695 1.250 ;
      RECT 4.885 1.360 5.105 2.840 ;
      RECT 5.105 1.530 5.150 1.830 ;
      RECT 5.295 0.695 5.515 1.250 ;
      RECT 5.295 3.050 5.515 4.840 ;
    LAYER Via1 ;
      RECT 0.390 3.265 0.580 3.455 ;
      RECT 1.210 2.425 1.400 2.615 ;
      RECT 2.030 2.425 2.220 2.615 ;
      RECT 2.030 3.265 2.220 3.455 ;
      RECT 3.670 0.745 3.860 0.935 ;
      RECT 3.670 3.265 3.860 3.455 ;
      RECT 5.310 0.745 5.500 0.935 ;
    LAYER Metal2 ;
      RECT 0.340 3.260 3.910 3.460 ;
      RECT 1.160 2.420 2.270 2.620 ;
      RECT 3.620 0.740 5.550 0.940 ;
  END
END apc_fb1415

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

MACRO apc_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_nor2_1 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 2.370 1.790 2.670 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 3.210 1.310 3.510 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5040 LAYER Metal1 ;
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
      RECT 0.375 0.200 0.595 1.250 ;
      RECT 0.375 1.535 0.595 3.360 ;
      RECT 0.785 1.360 1.005 3.210 ;
      RECT 0.785 3.210 1.310 3.510 ;
      RECT 1.090 0.690 1.415 0.990 ;
      RECT 1.195 0.990 1.415 1.825 ;
      RECT 1.570 2.370 1.605 2.670 ;
      RECT 1.605 1.360 1.825 2.840 ;
      RECT 2.015 0.200 2.235 1.250 ;
      RECT 2.015 3.100 2.235 4.840 ;
    LAYER Via1 ;
      RECT 0.390 1.585 0.580 1.775 ;
      RECT 1.210 1.585 1.400 1.775 ;
    LAYER Metal2 ;
      RECT 0.340 1.580 1.450 1.780 ;
  END
END apc_nor2_1

MACRO apc_sdff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_sdff 0 0 ;
  SIZE 18.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.330 3.630 7.550 3.930 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 3.630 1.310 3.930 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.37125 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.890 1.110 18.110 1.410 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.37125 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.970 3.210 16.190 3.510 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 18.240 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 18.240 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 18.240 0.200 ;
      RECT 0.000 4.840 18.240 5.240 ;
      RECT 0.375 0.990 0.595 1.825 ;
      RECT 0.375 3.025 0.595 4.840 ;
      RECT 0.785 1.360 1.005 3.630 ;
      RECT 0.785 3.630 1.310 3.930 ;
      RECT 1.195 0.200 1.415 1.175 ;
      RECT 1.195 1.535 1.415 3.285 ;
      RECT 1.605 1.360 1.825 2.245 ;
      RECT 2.015 0.575 2.235 1.175 ;
      RECT 2.425 1.360 2.645 3.085 ;
      RECT 2.835 0.575 3.055 1.825 ;
      RECT 3.655 0.575 3.875 1.175 ;
      RECT 4.065 1.360 4.285 2.665 ;
      RECT 4.475 0.575 4.695 1.405 ;
      RECT 4.885 1.360 5.105 1.825 ;
      RECT 5.295 0.695 5.515 1.250 ;
      RECT 5.295 2.950 5.515 4.840 ;
      RECT 5.705 1.115 5.925 2.840 ;
      RECT 6.115 0.990 6.335 3.210 ;
      RECT 6.935 0.695 7.155 1.250 ;
      RECT 6.935 1.535 7.155 3.360 ;
      RECT 7.330 3.630 7.565 3.930 ;
      RECT 7.345 1.115 7.565 3.630 ;
      RECT 7.755 0.200 7.975 1.200 ;
      RECT 7.755 3.100 7.975 4.840 ;
      RECT 8.165 1.115 8.385 1.620 ;
      RECT 8.165 1.955 8.385 3.085 ;
      RECT 8.575 0.940 8.795 1.825 ;
      RECT 8.575 2.375 8.795 3.210 ;
      RECT 9.395 0.575 9.615 1.175 ;
      RECT 9.805 1.360 10.025 2.245 ;
      RECT 10.215 0.575 10.435 3.085 ;
      RECT 10.625 1.115 10.845 1.620 ;
      RECT 11.035 0.200 11.255 1.175 ;
      RECT 11.445 1.360 11.665 1.825 ;
      RECT 11.855 0.990 12.075 1.405 ;
      RECT 12.675 0.575 12.895 3.085 ;
      RECT 13.085 1.360 13.305 2.665 ;
      RECT 13.495 0.575 13.715 3.210 ;
      RECT 13.905 0.695 14.125 2.840 ;
      RECT 14.315 0.990 14.535 1.405 ;
      RECT 14.315 2.950 14.535 4.840 ;
      RECT 14.725 1.360 14.945 2.840 ;
      RECT 15.135 0.990 15.355 3.210 ;
      RECT 15.955 0.990 16.175 3.210 ;
      RECT 15.955 3.210 16.190 3.510 ;
      RECT 16.365 1.360 16.585 2.840 ;
      RECT 16.775 0.200 16.995 1.250 ;
      RECT 16.775 3.025 16.995 4.840 ;
      RECT 17.185 1.360 17.405 2.840 ;
      RECT 17.595 0.990 17.815 3.285 ;
      RECT 17.815 1.110 18.110 1.410 ;
    LAYER Via1 ;
      RECT 0.390 1.585 0.580 1.775 ;
      RECT 0.800 2.425 0.990 2.615 ;
      RECT 1.210 1.585 1.400 1.775 ;
      RECT 1.210 2.845 1.400 3.035 ;
      RECT 1.620 2.005 1.810 2.195 ;
      RECT 2.030 0.745 2.220 0.935 ;
      RECT 2.440 2.845 2.630 3.035 ;
      RECT 2.850 1.585 3.040 1.775 ;
      RECT 3.670 0.745 3.860 0.935 ;
      RECT 4.080 2.425 4.270 2.615 ;
      RECT 4.490 1.165 4.680 1.355 ;
      RECT 4.900 1.585 5.090 1.775 ;
      RECT 5.310 0.745 5.500 0.935 ;
      RECT 5.720 1.165 5.910 1.355 ;
      RECT 5.720 2.425 5.910 2.615 ;
      RECT 6.130 1.585 6.320 1.775 ;
      RECT 6.130 2.845 6.320 3.035 ;
      RECT 6.950 0.745 7.140 0.935 ;
      RECT 6.950 1.585 7.140 1.775 ;
      RECT 6.950 2.005 7.140 2.195 ;
      RECT 7.360 1.165 7.550 1.355 ;
      RECT 8.180 1.165 8.370 1.355 ;
      RECT 8.180 2.005 8.370 2.195 ;
      RECT 8.180 2.845 8.370 3.035 ;
      RECT 8.590 1.585 8.780 1.775 ;
      RECT 8.590 2.425 8.780 2.615 ;
      RECT 9.410 0.745 9.600 0.935 ;
      RECT 9.820 2.005 10.010 2.195 ;
      RECT 10.230 2.845 10.420 3.035 ;
      RECT 10.640 1.165 10.830 1.355 ;
      RECT 11.460 1.585 11.650 1.775 ;
      RECT 11.870 1.165 12.060 1.355 ;
      RECT 12.690 2.845 12.880 3.035 ;
      RECT 13.100 2.425 13.290 2.615 ;
      RECT 13.510 1.585 13.700 1.775 ;
      RECT 13.920 0.745 14.110 0.935 ;
      RECT 13.920 2.005 14.110 2.195 ;
      RECT 14.330 1.165 14.520 1.355 ;
      RECT 14.740 1.585 14.930 1.775 ;
      RECT 15.150 2.005 15.340 2.195 ;
      RECT 16.380 1.585 16.570 1.775 ;
      RECT 17.200 2.005 17.390 2.195 ;
    LAYER Metal2 ;
      RECT 0.340 1.580 1.450 1.780 ;
      RECT 0.750 2.420 4.320 2.620 ;
      RECT 1.160 2.840 2.680 3.040 ;
      RECT 1.570 2.000 7.190 2.200 ;
      RECT 1.980 0.740 3.910 0.940 ;
      RECT 2.800 1.580 6.370 1.780 ;
      RECT 4.440 1.160 5.960 1.360 ;
      RECT 5.260 0.740 7.190 0.940 ;
      RECT 5.670 2.420 13.340 2.620 ;
      RECT 6.080 2.840 8.420 3.040 ;
      RECT 6.900 1.580 11.700 1.780 ;
      RECT 7.310 1.160 10.880 1.360 ;
      RECT 8.130 2.000 10.060 2.200 ;
      RECT 9.360 0.740 14.160 0.940 ;
      RECT 10.180 2.840 12.930 3.040 ;
      RECT 11.820 1.160 14.570 1.360 ;
      RECT 13.460 1.580 16.620 1.780 ;
      RECT 13.870 2.000 17.440 2.200 ;
  END
END apc_sdff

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
  SIZE 19.680 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6903 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.410 1.530 17.630 1.830 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.570 1.530 13.790 1.830 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.970 2.370 4.190 2.670 ;
    END
  END MODIN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.80795 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.14365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.850 1.530 7.070 1.830 ;
    END
  END OUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6215 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0819 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.130 1.110 12.350 1.410 ;
    END
  END MODOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 19.680 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 19.680 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 19.680 0.200 ;
      RECT 0.000 4.840 19.680 5.240 ;
      RECT 0.375 0.940 0.595 2.245 ;
      RECT 0.375 2.795 0.595 3.300 ;
      RECT 0.855 1.360 1.075 2.840 ;
      RECT 1.335 3.030 1.555 4.840 ;
      RECT 1.815 1.115 2.035 3.085 ;
      RECT 2.295 0.200 2.515 1.160 ;
      RECT 2.295 1.955 2.515 3.630 ;
      RECT 2.775 1.360 2.995 1.825 ;
      RECT 3.255 2.950 3.475 4.840 ;
      RECT 3.735 0.695 3.955 1.620 ;
      RECT 3.735 2.370 4.190 2.670 ;
      RECT 3.735 2.670 3.955 3.925 ;
      RECT 4.215 0.900 4.435 1.405 ;
      RECT 4.215 2.980 4.435 4.345 ;
      RECT 4.695 1.535 4.915 2.840 ;
      RECT 5.175 0.695 5.395 3.920 ;
      RECT 5.655 1.360 5.875 3.925 ;
      RECT 6.135 3.110 6.355 4.345 ;
      RECT 6.615 1.360 6.835 3.085 ;
      RECT 6.835 1.530 7.070 1.830 ;
      RECT 7.095 0.200 7.315 1.085 ;
      RECT 7.095 3.030 7.315 4.840 ;
      RECT 7.575 1.115 7.795 2.840 ;
      RECT 8.055 0.825 8.275 3.630 ;
      RECT 9.015 0.900 9.235 1.405 ;
      RECT 9.495 1.360 9.715 3.085 ;
      RECT 9.975 1.115 10.195 4.345 ;
      RECT 10.455 1.360 10.675 2.840 ;
      RECT 10.935 0.200 11.155 1.150 ;
      RECT 10.935 3.110 11.155 4.840 ;
      RECT 11.415 1.360 11.635 3.505 ;
      RECT 11.895 0.890 12.115 3.925 ;
      RECT 12.115 1.110 12.350 1.410 ;
      RECT 12.855 0.825 13.075 2.665 ;
      RECT 12.855 3.030 13.075 4.840 ;
      RECT 13.335 1.360 13.555 1.830 ;
      RECT 13.335 2.580 13.555 3.085 ;
      RECT 13.555 1.530 13.790 1.830 ;
      RECT 13.815 2.375 14.035 3.630 ;
      RECT 14.295 1.360 14.515 3.925 ;
      RECT 14.775 0.695 14.995 1.105 ;
      RECT 15.255 1.360 15.475 1.825 ;
      RECT 15.735 0.825 15.955 2.665 ;
      RECT 16.695 0.695 16.915 1.105 ;
      RECT 16.695 1.535 16.915 3.900 ;
      RECT 17.175 1.360 17.395 3.085 ;
      RECT 17.395 1.530 17.630 1.830 ;
      RECT 17.655 0.200 17.875 1.085 ;
      RECT 18.135 1.360 18.355 4.345 ;
      RECT 18.615 0.940 18.835 2.665 ;
      RECT 18.615 2.960 18.835 4.840 ;
    LAYER Via1 ;
      RECT 0.390 2.005 0.580 2.195 ;
      RECT 0.390 2.845 0.580 3.035 ;
      RECT 0.870 1.585 1.060 1.775 ;
      RECT 1.830 1.165 2.020 1.355 ;
      RECT 1.830 2.845 2.020 3.035 ;
      RECT 2.310 2.005 2.500 2.195 ;
      RECT 2.310 3.265 2.500 3.455 ;
      RECT 2.790 1.585 2.980 1.775 ;
      RECT 3.750 0.745 3.940 0.935 ;
      RECT 3.750 3.685 3.940 3.875 ;
      RECT 4.230 1.165 4.420 1.355 ;
      RECT 4.230 4.105 4.420 4.295 ;
      RECT 4.710 1.585 4.900 1.775 ;
      RECT 4.710 2.425 4.900 2.615 ;
      RECT 5.190 0.745 5.380 0.935 ;
      RECT 5.670 3.685 5.860 3.875 ;
      RECT 6.150 4.105 6.340 4.295 ;
      RECT 6.630 2.845 6.820 3.035 ;
      RECT 7.590 1.165 7.780 1.355 ;
      RECT 8.070 2.845 8.260 3.035 ;
      RECT 9.030 1.165 9.220 1.355 ;
      RECT 9.510 2.425 9.700 2.615 ;
      RECT 9.510 2.845 9.700 3.035 ;
      RECT 9.990 1.165 10.180 1.355 ;
      RECT 9.990 4.105 10.180 4.295 ;
      RECT 10.470 2.005 10.660 2.195 ;
      RECT 11.430 3.265 11.620 3.455 ;
      RECT 11.910 3.685 12.100 3.875 ;
      RECT 12.870 2.005 13.060 2.195 ;
      RECT 12.870 2.425 13.060 2.615 ;
      RECT 13.350 2.845 13.540 3.035 ;
      RECT 13.830 2.425 14.020 2.615 ;
      RECT 14.310 3.685 14.500 3.875 ;
      RECT 14.790 0.745 14.980 0.935 ;
      RECT 15.270 1.585 15.460 1.775 ;
      RECT 15.750 2.425 15.940 2.615 ;
      RECT 16.710 0.745 16.900 0.935 ;
      RECT 16.710 1.585 16.900 1.775 ;
      RECT 16.710 2.425 16.900 2.615 ;
      RECT 17.190 2.845 17.380 3.035 ;
      RECT 18.150 4.105 18.340 4.295 ;
      RECT 18.630 2.425 18.820 2.615 ;
    LAYER Metal2 ;
      RECT 0.340 2.000 2.550 2.200 ;
      RECT 0.340 2.840 2.070 3.040 ;
      RECT 0.820 1.580 4.950 1.780 ;
      RECT 1.780 1.160 4.470 1.360 ;
      RECT 2.260 3.260 11.670 3.460 ;
      RECT 3.700 0.740 5.430 0.940 ;
      RECT 3.700 3.680 5.910 3.880 ;
      RECT 4.180 4.100 6.390 4.300 ;
      RECT 4.660 2.420 9.750 2.620 ;
      RECT 6.580 2.840 8.310 3.040 ;
      RECT 7.540 1.160 10.230 1.360 ;
      RECT 9.460 2.840 17.430 3.040 ;
      RECT 9.940 4.100 18.390 4.300 ;
      RECT 10.420 2.000 13.110 2.200 ;
      RECT 11.860 3.680 14.550 3.880 ;
      RECT 12.820 2.420 15.990 2.620 ;
      RECT 14.740 0.740 16.950 0.940 ;
      RECT 15.220 1.580 16.950 1.780 ;
      RECT 16.660 2.420 18.870 2.620 ;
  END
END apc_tspc23

MACRO apc_tspc23_fs
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc23_fs 0 0 ;
  SIZE 19.680 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8632 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.410 1.530 17.630 1.830 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1027 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.570 1.530 13.790 1.830 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1014 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.970 2.370 4.190 2.670 ;
    END
  END MODIN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.01135 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1638 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.850 1.530 7.070 1.830 ;
    END
  END OUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6215 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1027 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.130 1.110 12.350 1.410 ;
    END
  END MODOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 19.680 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 19.680 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 19.680 0.200 ;
      RECT 0.000 4.840 19.680 5.240 ;
      RECT 0.375 0.890 0.595 2.245 ;
      RECT 0.375 2.795 0.595 3.360 ;
      RECT 0.855 1.360 1.075 2.840 ;
      RECT 1.335 3.030 1.555 4.840 ;
      RECT 1.815 1.115 2.035 3.085 ;
      RECT 2.295 0.200 2.515 1.100 ;
      RECT 2.295 1.955 2.515 3.630 ;
      RECT 2.775 1.360 2.995 1.825 ;
      RECT 3.255 2.950 3.475 4.840 ;
      RECT 3.735 0.695 3.955 1.620 ;
      RECT 3.735 2.370 4.190 2.670 ;
      RECT 3.735 2.670 3.955 3.925 ;
      RECT 4.215 0.840 4.435 1.405 ;
      RECT 4.215 3.110 4.435 4.345 ;
      RECT 4.695 1.535 4.915 2.840 ;
      RECT 5.175 0.695 5.395 4.050 ;
      RECT 5.655 1.360 5.875 3.925 ;
      RECT 6.135 3.020 6.355 4.345 ;
      RECT 6.615 1.360 6.835 3.085 ;
      RECT 6.835 1.530 7.070 1.830 ;
      RECT 7.095 0.200 7.315 1.175 ;
      RECT 7.095 2.960 7.315 4.840 ;
      RECT 7.575 1.115 7.795 2.840 ;
      RECT 8.055 0.575 8.275 3.900 ;
      RECT 9.015 0.840 9.235 1.405 ;
      RECT 9.495 1.360 9.715 3.085 ;
      RECT 9.975 1.115 10.195 4.385 ;
      RECT 10.455 1.360 10.675 2.840 ;
      RECT 10.935 0.200 11.155 1.100 ;
      RECT 10.935 3.105 11.155 4.840 ;
      RECT 11.415 1.360 11.635 3.505 ;
      RECT 11.895 0.890 12.115 3.925 ;
      RECT 12.115 1.110 12.350 1.410 ;
      RECT 12.855 0.575 13.075 2.665 ;
      RECT 12.855 2.960 13.075 4.840 ;
      RECT 13.335 1.360 13.555 1.830 ;
      RECT 13.335 2.580 13.555 3.085 ;
      RECT 13.555 1.530 13.790 1.830 ;
      RECT 13.815 2.375 14.035 3.900 ;
      RECT 14.295 1.360 14.515 3.925 ;
      RECT 14.775 0.575 14.995 1.175 ;
      RECT 15.255 1.360 15.475 1.825 ;
      RECT 15.735 0.575 15.955 2.665 ;
      RECT 16.695 0.575 16.915 1.175 ;
      RECT 16.695 1.535 16.915 4.025 ;
      RECT 17.175 1.360 17.395 3.085 ;
      RECT 17.395 1.530 17.630 1.830 ;
      RECT 17.655 0.200 17.875 1.175 ;
      RECT 18.135 1.360 18.355 4.345 ;
      RECT 18.615 0.890 18.835 2.665 ;
      RECT 18.615 3.085 18.835 4.840 ;
    LAYER Via1 ;
      RECT 0.390 2.005 0.580 2.195 ;
      RECT 0.390 2.845 0.580 3.035 ;
      RECT 0.870 1.585 1.060 1.775 ;
      RECT 1.830 1.165 2.020 1.355 ;
      RECT 1.830 2.845 2.020 3.035 ;
      RECT 2.310 2.005 2.500 2.195 ;
      RECT 2.310 3.265 2.500 3.455 ;
      RECT 2.790 1.585 2.980 1.775 ;
      RECT 3.750 0.745 3.940 0.935 ;
      RECT 3.750 3.685 3.940 3.875 ;
      RECT 4.230 1.165 4.420 1.355 ;
      RECT 4.230 4.105 4.420 4.295 ;
      RECT 4.710 1.585 4.900 1.775 ;
      RECT 4.710 2.425 4.900 2.615 ;
      RECT 5.190 0.745 5.380 0.935 ;
      RECT 5.670 3.685 5.860 3.875 ;
      RECT 6.150 4.105 6.340 4.295 ;
      RECT 6.630 2.845 6.820 3.035 ;
      RECT 7.590 1.165 7.780 1.355 ;
      RECT 8.070 2.845 8.260 3.035 ;
      RECT 9.030 1.165 9.220 1.355 ;
      RECT 9.510 2.425 9.700 2.615 ;
      RECT 9.510 2.845 9.700 3.035 ;
      RECT 9.990 1.165 10.180 1.355 ;
      RECT 9.990 4.105 10.180 4.295 ;
      RECT 10.470 2.005 10.660 2.195 ;
      RECT 11.430 3.265 11.620 3.455 ;
      RECT 11.910 3.685 12.100 3.875 ;
      RECT 12.870 2.005 13.060 2.195 ;
      RECT 12.870 2.425 13.060 2.615 ;
      RECT 13.350 2.845 13.540 3.035 ;
      RECT 13.830 2.425 14.020 2.615 ;
      RECT 14.310 3.685 14.500 3.875 ;
      RECT 14.790 0.745 14.980 0.935 ;
      RECT 15.270 1.585 15.460 1.775 ;
      RECT 15.750 2.425 15.940 2.615 ;
      RECT 16.710 0.745 16.900 0.935 ;
      RECT 16.710 1.585 16.900 1.775 ;
      RECT 16.710 2.425 16.900 2.615 ;
      RECT 17.190 2.845 17.380 3.035 ;
      RECT 18.150 4.105 18.340 4.295 ;
      RECT 18.630 2.425 18.820 2.615 ;
    LAYER Metal2 ;
      RECT 0.340 2.000 2.550 2.200 ;
      RECT 0.340 2.840 2.070 3.040 ;
      RECT 0.820 1.580 4.950 1.780 ;
      RECT 1.780 1.160 4.470 1.360 ;
      RECT 2.260 3.260 11.670 3.460 ;
      RECT 3.700 0.740 5.430 0.940 ;
      RECT 3.700 3.680 5.910 3.880 ;
      RECT 4.180 4.100 6.390 4.300 ;
      RECT 4.660 2.420 9.750 2.620 ;
      RECT 6.580 2.840 8.310 3.040 ;
      RECT 7.540 1.160 10.230 1.360 ;
      RECT 9.460 2.840 17.430 3.040 ;
      RECT 9.940 4.100 18.390 4.300 ;
      RECT 10.420 2.000 13.110 2.200 ;
      RECT 11.860 3.680 14.550 3.880 ;
      RECT 12.820 2.420 15.990 2.620 ;
      RECT 14.740 0.740 16.950 0.940 ;
      RECT 15.220 1.580 16.950 1.780 ;
      RECT 16.660 2.420 18.870 2.620 ;
  END
END apc_tspc23_fs

MACRO apc_tspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc_dff 0 0 ;
  SIZE 9.120 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4368 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.850 1.530 7.070 1.830 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.810 1.530 8.030 1.830 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6893 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.110 1.790 1.410 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.20345 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1586 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 3.210 3.710 3.510 ;
    END
  END QB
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
      RECT 0.375 0.200 0.595 1.150 ;
      RECT 0.375 2.990 0.595 4.840 ;
      RECT 0.855 1.360 1.075 2.840 ;
      RECT 1.335 0.890 1.555 3.590 ;
      RECT 1.555 1.110 1.790 1.410 ;
      RECT 2.295 0.825 2.515 2.665 ;
      RECT 2.775 1.360 2.995 2.245 ;
      RECT 3.255 1.115 3.475 4.320 ;
      RECT 3.475 3.210 3.710 3.510 ;
      RECT 3.735 1.360 3.955 2.840 ;
      RECT 4.215 0.200 4.435 1.085 ;
      RECT 4.215 3.040 4.435 4.840 ;
      RECT 4.695 1.955 4.915 2.840 ;
      RECT 5.175 0.575 5.395 3.655 ;
      RECT 5.655 1.115 5.875 1.620 ;
      RECT 6.135 0.695 6.355 3.945 ;
      RECT 6.615 1.360 6.835 2.840 ;
      RECT 6.835 1.530 7.070 1.830 ;
      RECT 7.095 0.200 7.315 1.175 ;
      RECT 7.575 1.360 7.795 2.840 ;
      RECT 7.795 1.530 8.030 1.830 ;
      RECT 8.055 0.695 8.275 1.220 ;
      RECT 8.055 3.100 8.275 4.840 ;
    LAYER Via1 ;
      RECT 0.870 2.425 1.060 2.615 ;
      RECT 2.310 1.165 2.500 1.355 ;
      RECT 2.310 2.425 2.500 2.615 ;
      RECT 2.790 2.005 2.980 2.195 ;
      RECT 3.270 1.165 3.460 1.355 ;
      RECT 3.750 1.585 3.940 1.775 ;
      RECT 4.710 2.005 4.900 2.195 ;
      RECT 4.710 2.425 4.900 2.615 ;
      RECT 5.190 1.585 5.380 1.775 ;
      RECT 5.670 1.165 5.860 1.355 ;
      RECT 6.150 0.745 6.340 0.935 ;
      RECT 6.150 1.165 6.340 1.355 ;
      RECT 6.630 2.425 6.820 2.615 ;
      RECT 8.070 0.745 8.260 0.935 ;
    LAYER Metal2 ;
      RECT 0.820 2.420 2.550 2.620 ;
      RECT 2.260 1.160 3.510 1.360 ;
      RECT 2.740 2.000 4.950 2.200 ;
      RECT 3.700 1.580 5.430 1.780 ;
      RECT 4.660 2.420 6.870 2.620 ;
      RECT 5.620 1.160 6.390 1.360 ;
      RECT 6.100 0.740 8.310 0.940 ;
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
      ANTENNAGATEAREA 0.4719 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.970 1.530 4.190 1.830 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6893 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 3.210 0.830 3.510 ;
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
      RECT 0.375 0.890 0.595 3.590 ;
      RECT 0.595 3.210 0.830 3.510 ;
      RECT 0.855 1.360 1.075 2.840 ;
      RECT 1.335 0.200 1.555 1.150 ;
      RECT 1.335 3.090 1.555 4.840 ;
      RECT 1.815 1.360 2.035 2.840 ;
      RECT 2.295 0.960 2.515 3.505 ;
      RECT 2.775 2.580 2.995 3.085 ;
      RECT 3.255 0.825 3.475 2.665 ;
      RECT 3.255 2.970 3.475 4.250 ;
      RECT 3.735 1.360 3.955 3.085 ;
      RECT 3.955 1.530 4.190 1.830 ;
      RECT 4.215 2.375 4.435 4.320 ;
      RECT 4.695 1.360 4.915 2.840 ;
      RECT 5.175 0.200 5.395 1.085 ;
      RECT 5.175 3.040 5.395 4.840 ;
      RECT 5.655 1.955 5.875 3.085 ;
      RECT 6.135 0.575 6.355 3.655 ;
      RECT 6.615 1.360 6.835 3.505 ;
      RECT 7.575 1.360 7.795 2.245 ;
      RECT 8.055 0.200 8.275 1.175 ;
    LAYER Via1 ;
      RECT 0.870 1.585 1.060 1.775 ;
      RECT 1.830 1.585 2.020 1.775 ;
      RECT 2.310 3.265 2.500 3.455 ;
      RECT 2.790 2.845 2.980 3.035 ;
      RECT 3.270 1.585 3.460 1.775 ;
      RECT 3.270 2.425 3.460 2.615 ;
      RECT 3.270 3.265 3.460 3.455 ;
      RECT 3.750 2.845 3.940 3.035 ;
      RECT 4.230 2.425 4.420 2.615 ;
      RECT 4.710 1.585 4.900 1.775 ;
      RECT 5.670 2.005 5.860 2.195 ;
      RECT 5.670 2.845 5.860 3.035 ;
      RECT 6.150 1.585 6.340 1.775 ;
      RECT 6.630 3.265 6.820 3.455 ;
      RECT 7.590 2.005 7.780 2.195 ;
    LAYER Metal2 ;
      RECT 0.820 1.580 3.510 1.780 ;
      RECT 2.260 3.260 6.870 3.460 ;
      RECT 2.740 2.840 5.910 3.040 ;
      RECT 3.220 2.420 4.470 2.620 ;
      RECT 4.660 1.580 6.390 1.780 ;
      RECT 5.620 2.000 7.830 2.200 ;
  END
END apc_tspc_div2

END LIBRARY
