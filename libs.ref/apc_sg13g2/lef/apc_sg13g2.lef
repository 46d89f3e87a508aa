# apc_sg13g2 cell LEF: written by apportion-cells (apportion/views/lef.py)
# from the built GDS of every cell -- do not edit.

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
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 1.950 3.710 2.250 ;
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
      RECT 0.610 0.200 0.830 1.150 ;
      RECT 0.610 3.000 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.890 1.790 1.990 ;
      RECT 1.570 1.990 3.010 2.210 ;
      RECT 1.570 2.210 1.790 3.600 ;
      RECT 2.530 0.200 2.750 1.200 ;
      RECT 2.530 3.020 2.750 4.840 ;
      RECT 3.010 1.360 3.230 2.840 ;
      RECT 3.490 0.600 3.710 3.960 ;
  END
END apc_buf_1

MACRO apc_buf_1_tapless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_1_tapless 0 0 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 1.950 3.710 2.250 ;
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
      RECT 0.610 0.200 0.830 1.150 ;
      RECT 0.610 3.000 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.890 1.790 1.990 ;
      RECT 1.570 1.990 3.010 2.210 ;
      RECT 1.570 2.210 1.790 3.600 ;
      RECT 2.530 0.200 2.750 1.200 ;
      RECT 2.530 3.020 2.750 4.840 ;
      RECT 3.010 1.360 3.230 2.840 ;
      RECT 3.490 0.600 3.710 3.960 ;
  END
END apc_buf_1_tapless

MACRO apc_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_2 0 0 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.490 1.950 3.710 2.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 5.280 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 5.280 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 5.280 0.200 ;
      RECT 0.000 4.840 5.280 5.240 ;
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.020 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.600 1.790 1.990 ;
      RECT 1.570 1.990 3.010 2.210 ;
      RECT 1.570 2.210 1.790 3.960 ;
      RECT 2.530 0.200 2.750 1.200 ;
      RECT 2.530 3.020 2.750 4.840 ;
      RECT 3.010 1.360 3.230 2.840 ;
      RECT 3.490 0.600 3.710 3.960 ;
      RECT 4.450 0.200 4.670 1.200 ;
      RECT 4.450 3.020 4.670 4.840 ;
  END
END apc_buf_2

MACRO apc_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_buf_4 0 0 ;
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.450 1.950 4.670 2.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 8.160 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 8.160 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 8.160 0.200 ;
      RECT 0.000 4.840 8.160 5.240 ;
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.020 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.600 1.790 1.990 ;
      RECT 1.570 1.990 3.970 2.210 ;
      RECT 1.570 2.210 1.790 3.960 ;
      RECT 2.530 0.200 2.750 1.200 ;
      RECT 2.530 3.020 2.750 4.840 ;
      RECT 3.490 0.200 3.710 1.200 ;
      RECT 3.490 3.020 3.710 4.840 ;
      RECT 3.970 1.360 4.190 2.840 ;
      RECT 4.450 0.600 4.670 1.990 ;
      RECT 4.450 1.990 6.370 2.210 ;
      RECT 4.450 2.210 4.670 3.960 ;
      RECT 5.410 0.200 5.630 1.200 ;
      RECT 5.410 3.020 5.630 4.840 ;
      RECT 6.370 0.600 6.590 3.960 ;
      RECT 7.330 0.200 7.550 1.200 ;
      RECT 7.330 3.020 7.550 4.840 ;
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
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.950 1.790 2.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.400 0.200 ;
      RECT 0.000 4.840 2.400 5.240 ;
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.020 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.600 1.790 3.960 ;
  END
END apc_inv_1

MACRO apc_inv_1_tapless
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_1_tapless 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.950 1.790 2.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.400 0.200 ;
      RECT 0.000 4.840 2.400 5.240 ;
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.020 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.600 1.790 3.960 ;
  END
END apc_inv_1_tapless

MACRO apc_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_2 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.950 1.790 2.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 3.360 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 3.360 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 3.360 0.200 ;
      RECT 0.000 4.840 3.360 5.240 ;
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.020 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.600 1.790 3.960 ;
      RECT 2.530 0.200 2.750 1.200 ;
      RECT 2.530 3.020 2.750 4.840 ;
  END
END apc_inv_2

MACRO apc_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_inv_4 0 0 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.950 1.790 2.250 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 5.280 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 5.280 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 5.280 0.200 ;
      RECT 0.000 4.840 5.280 5.240 ;
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.020 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.600 1.790 1.990 ;
      RECT 1.570 1.990 3.490 2.210 ;
      RECT 1.570 2.210 1.790 3.960 ;
      RECT 2.530 0.200 2.750 1.200 ;
      RECT 2.530 3.020 2.750 4.840 ;
      RECT 3.490 0.600 3.710 3.960 ;
      RECT 4.450 0.200 4.670 1.200 ;
      RECT 4.450 3.020 4.670 4.840 ;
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
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 3.210 1.790 3.510 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.400 0.200 ;
      RECT 0.000 4.840 2.400 5.240 ;
      RECT 0.610 0.200 0.830 1.150 ;
      RECT 0.610 3.000 0.830 4.840 ;
      RECT 1.090 1.360 1.310 1.990 ;
      RECT 1.090 1.990 1.570 2.210 ;
      RECT 1.090 2.210 1.310 2.840 ;
      RECT 1.570 0.890 1.790 2.210 ;
      RECT 1.570 3.000 1.790 3.600 ;
  END
END apc_tiehi

MACRO apc_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN apc_tielo 0 0 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 0.690 1.790 0.990 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 2.400 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 2.400 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 2.400 0.200 ;
      RECT 0.000 4.840 2.400 5.240 ;
      RECT 0.610 0.200 0.830 1.150 ;
      RECT 0.610 3.000 0.830 4.840 ;
      RECT 1.090 1.360 1.310 1.990 ;
      RECT 1.090 1.990 1.790 2.210 ;
      RECT 1.090 2.210 1.310 2.840 ;
      RECT 1.570 0.690 1.790 1.150 ;
      RECT 1.570 2.210 1.790 3.600 ;
  END
END apc_tielo

END LIBRARY
