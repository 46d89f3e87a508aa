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
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0509 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0509 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5438 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.0876 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0509 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0509 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5438 LAYER Metal1 ;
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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.950 1.310 2.250 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.0876 LAYER Metal1 ;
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
    ANTENNADIFFAREA 0.4181 LAYER Metal1 ;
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
    ANTENNADIFFAREA 0.2825 LAYER Metal1 ;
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

MACRO apc_tspc23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc23 0 0 ;
  SIZE 32.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.57915 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 3.210 1.310 3.510 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0429 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.850 3.630 7.070 3.930 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1001 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.810 3.630 8.030 3.930 ;
    END
  END MODIN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2966 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.730 3.210 21.950 3.510 ;
    END
  END OUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.55935 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.410 3.210 5.630 3.510 ;
    END
  END MODOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 32.160 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 32.160 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 32.160 0.200 ;
      RECT 0.000 4.840 32.160 5.240 ;
      RECT 0.610 0.920 0.830 3.210 ;
      RECT 1.090 1.115 1.310 1.620 ;
      RECT 1.090 2.375 1.310 3.510 ;
      RECT 1.570 2.950 1.790 4.840 ;
      RECT 2.050 1.360 2.270 1.825 ;
      RECT 3.010 1.360 3.230 2.665 ;
      RECT 3.490 0.200 3.710 1.180 ;
      RECT 3.970 1.360 4.190 2.665 ;
      RECT 4.450 2.960 4.670 4.840 ;
      RECT 4.930 1.360 5.150 2.840 ;
      RECT 5.410 0.975 5.630 3.560 ;
      RECT 6.370 0.990 6.590 3.210 ;
      RECT 6.850 1.360 7.070 3.930 ;
      RECT 7.330 2.950 7.550 4.840 ;
      RECT 7.810 1.360 8.030 3.930 ;
      RECT 8.290 0.200 8.510 1.250 ;
      RECT 8.290 2.795 8.510 3.210 ;
      RECT 8.770 1.360 8.990 3.085 ;
      RECT 9.250 0.990 9.470 2.245 ;
      RECT 9.250 2.950 9.470 4.840 ;
      RECT 9.730 2.580 9.950 3.085 ;
      RECT 10.210 1.955 10.430 3.210 ;
      RECT 11.170 0.990 11.390 1.825 ;
      RECT 11.170 3.020 11.390 4.840 ;
      RECT 11.650 1.360 11.870 3.085 ;
      RECT 12.130 0.200 12.350 1.180 ;
      RECT 12.610 1.360 12.830 2.840 ;
      RECT 13.090 0.695 13.310 1.180 ;
      RECT 13.090 1.535 13.310 3.280 ;
      RECT 13.570 1.360 13.790 1.825 ;
      RECT 14.050 0.900 14.270 3.505 ;
      RECT 14.530 1.115 14.750 1.620 ;
      RECT 14.530 2.375 14.750 2.840 ;
      RECT 15.010 3.020 15.230 4.840 ;
      RECT 15.490 1.360 15.710 2.245 ;
      RECT 15.970 0.695 16.190 1.160 ;
      RECT 16.930 0.990 17.150 3.280 ;
      RECT 17.410 1.360 17.630 3.505 ;
      RECT 17.890 3.020 18.110 4.840 ;
      RECT 18.370 1.360 18.590 2.665 ;
      RECT 18.850 0.200 19.070 1.250 ;
      RECT 19.810 0.990 20.030 3.210 ;
      RECT 20.290 1.360 20.510 3.085 ;
      RECT 20.770 0.200 20.990 1.250 ;
      RECT 20.770 2.950 20.990 4.840 ;
      RECT 21.250 1.360 21.470 3.085 ;
      RECT 21.730 0.990 21.950 3.510 ;
      RECT 22.690 1.115 22.910 3.560 ;
      RECT 23.170 2.375 23.390 2.840 ;
      RECT 23.650 0.695 23.870 1.250 ;
      RECT 24.130 1.360 24.350 2.840 ;
      RECT 24.610 0.975 24.830 1.405 ;
      RECT 25.090 1.360 25.310 2.840 ;
      RECT 25.570 0.695 25.790 1.160 ;
      RECT 25.570 2.960 25.790 4.840 ;
      RECT 26.050 1.360 26.270 2.245 ;
      RECT 26.530 0.200 26.750 1.160 ;
      RECT 27.490 0.920 27.710 3.280 ;
      RECT 27.970 1.115 28.190 1.620 ;
      RECT 27.970 2.375 28.190 2.840 ;
      RECT 28.450 3.020 28.670 4.840 ;
      RECT 28.930 1.360 29.150 2.665 ;
      RECT 29.410 0.200 29.630 1.180 ;
      RECT 29.890 1.360 30.110 2.665 ;
      RECT 30.370 2.960 30.590 4.840 ;
      RECT 30.850 1.360 31.070 2.840 ;
      RECT 31.330 0.990 31.550 3.560 ;
    LAYER Via1 ;
      RECT 0.625 2.005 0.815 2.195 ;
      RECT 1.105 1.165 1.295 1.355 ;
      RECT 1.105 2.425 1.295 2.615 ;
      RECT 2.065 1.585 2.255 1.775 ;
      RECT 3.025 2.425 3.215 2.615 ;
      RECT 3.985 2.425 4.175 2.615 ;
      RECT 4.945 2.005 5.135 2.195 ;
      RECT 6.385 2.845 6.575 3.035 ;
      RECT 7.825 1.585 8.015 1.775 ;
      RECT 8.305 2.845 8.495 3.035 ;
      RECT 8.785 2.845 8.975 3.035 ;
      RECT 9.265 2.005 9.455 2.195 ;
      RECT 9.745 2.845 9.935 3.035 ;
      RECT 10.225 2.005 10.415 2.195 ;
      RECT 11.185 1.585 11.375 1.775 ;
      RECT 11.665 2.845 11.855 3.035 ;
      RECT 12.625 2.425 12.815 2.615 ;
      RECT 13.105 0.745 13.295 0.935 ;
      RECT 13.105 1.585 13.295 1.775 ;
      RECT 13.585 1.585 13.775 1.775 ;
      RECT 14.065 3.265 14.255 3.455 ;
      RECT 14.545 1.165 14.735 1.355 ;
      RECT 14.545 2.425 14.735 2.615 ;
      RECT 15.505 2.005 15.695 2.195 ;
      RECT 15.985 0.745 16.175 0.935 ;
      RECT 16.945 2.845 17.135 3.035 ;
      RECT 17.425 3.265 17.615 3.455 ;
      RECT 18.385 2.425 18.575 2.615 ;
      RECT 19.825 1.585 20.015 1.775 ;
      RECT 20.305 2.845 20.495 3.035 ;
      RECT 21.265 2.845 21.455 3.035 ;
      RECT 22.705 1.165 22.895 1.355 ;
      RECT 23.185 2.425 23.375 2.615 ;
      RECT 23.665 0.745 23.855 0.935 ;
      RECT 24.145 1.585 24.335 1.775 ;
      RECT 24.625 1.165 24.815 1.355 ;
      RECT 25.105 1.585 25.295 1.775 ;
      RECT 25.585 0.745 25.775 0.935 ;
      RECT 26.065 2.005 26.255 2.195 ;
      RECT 27.505 2.005 27.695 2.195 ;
      RECT 27.985 1.165 28.175 1.355 ;
      RECT 27.985 2.425 28.175 2.615 ;
      RECT 28.945 2.425 29.135 2.615 ;
      RECT 29.905 2.425 30.095 2.615 ;
      RECT 30.865 2.005 31.055 2.195 ;
      RECT 31.345 1.585 31.535 1.775 ;
    LAYER Metal2 ;
      RECT 0.575 2.000 5.185 2.200 ;
      RECT 1.055 1.160 28.225 1.360 ;
      RECT 1.055 2.420 30.145 2.620 ;
      RECT 2.015 1.580 8.065 1.780 ;
      RECT 6.335 2.840 9.985 3.040 ;
      RECT 9.215 2.000 15.745 2.200 ;
      RECT 11.135 1.580 13.825 1.780 ;
      RECT 11.615 2.840 21.505 3.040 ;
      RECT 13.055 0.740 16.225 0.940 ;
      RECT 14.015 3.260 17.665 3.460 ;
      RECT 19.775 1.580 24.385 1.780 ;
      RECT 23.615 0.740 25.825 0.940 ;
      RECT 25.055 1.580 31.585 1.780 ;
      RECT 26.015 2.000 31.105 2.200 ;
  END
END apc_tspc23

MACRO apc_tspc23_fs
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN apc_tspc23_fs 0 0 ;
  SIZE 32.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE apc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9594 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 3.210 1.310 3.510 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.850 3.630 7.070 3.930 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.810 3.630 8.030 3.930 ;
    END
  END MODIN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.730 3.210 21.950 3.510 ;
    END
  END OUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5650 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.410 3.210 5.630 3.510 ;
    END
  END MODOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.840 32.160 5.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.200 32.160 0.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.200 32.160 0.200 ;
      RECT 0.000 4.840 32.160 5.240 ;
      RECT 0.610 0.940 0.830 3.260 ;
      RECT 1.090 1.115 1.310 1.620 ;
      RECT 1.090 2.375 1.310 3.510 ;
      RECT 1.570 3.000 1.790 4.840 ;
      RECT 2.050 1.360 2.270 1.825 ;
      RECT 3.010 1.360 3.230 2.665 ;
      RECT 3.490 0.200 3.710 1.200 ;
      RECT 3.970 1.360 4.190 2.665 ;
      RECT 4.450 3.100 4.670 4.840 ;
      RECT 4.930 1.360 5.150 2.840 ;
      RECT 5.410 0.940 5.630 3.510 ;
      RECT 6.370 0.990 6.590 3.210 ;
      RECT 6.850 1.360 7.070 3.930 ;
      RECT 7.330 2.950 7.550 4.840 ;
      RECT 7.810 1.360 8.030 3.930 ;
      RECT 8.290 0.200 8.510 1.250 ;
      RECT 8.290 2.795 8.510 3.210 ;
      RECT 8.770 1.360 8.990 3.085 ;
      RECT 9.250 0.990 9.470 2.245 ;
      RECT 9.250 2.950 9.470 4.840 ;
      RECT 9.730 2.580 9.950 3.085 ;
      RECT 10.210 1.955 10.430 3.210 ;
      RECT 11.170 0.890 11.390 1.825 ;
      RECT 11.170 3.030 11.390 4.840 ;
      RECT 11.650 1.360 11.870 3.085 ;
      RECT 12.130 0.200 12.350 1.175 ;
      RECT 12.610 1.360 12.830 2.840 ;
      RECT 13.090 0.575 13.310 1.175 ;
      RECT 13.090 1.535 13.310 3.630 ;
      RECT 13.570 1.360 13.790 1.825 ;
      RECT 14.050 0.575 14.270 3.630 ;
      RECT 14.530 1.115 14.750 1.620 ;
      RECT 14.530 2.375 14.750 2.840 ;
      RECT 15.010 3.030 15.230 4.840 ;
      RECT 15.490 1.360 15.710 2.245 ;
      RECT 15.970 0.575 16.190 1.175 ;
      RECT 16.930 0.890 17.150 3.630 ;
      RECT 17.410 1.360 17.630 3.505 ;
      RECT 17.890 3.030 18.110 4.840 ;
      RECT 18.370 1.360 18.590 2.665 ;
      RECT 18.850 0.200 19.070 1.150 ;
      RECT 19.810 0.990 20.030 3.310 ;
      RECT 20.290 1.360 20.510 3.085 ;
      RECT 20.770 0.200 20.990 1.250 ;
      RECT 20.770 3.050 20.990 4.840 ;
      RECT 21.250 1.360 21.470 3.085 ;
      RECT 21.730 0.990 21.950 3.510 ;
      RECT 22.690 1.115 22.910 4.000 ;
      RECT 23.170 2.375 23.390 2.840 ;
      RECT 23.650 0.695 23.870 1.150 ;
      RECT 24.130 1.360 24.350 2.840 ;
      RECT 24.610 0.840 24.830 1.405 ;
      RECT 25.090 1.360 25.310 2.840 ;
      RECT 25.570 0.575 25.790 1.175 ;
      RECT 25.570 3.060 25.790 4.840 ;
      RECT 26.050 1.360 26.270 2.245 ;
      RECT 26.530 0.200 26.750 1.175 ;
      RECT 27.490 0.575 27.710 3.630 ;
      RECT 27.970 1.115 28.190 1.620 ;
      RECT 27.970 2.375 28.190 2.840 ;
      RECT 28.450 3.030 28.670 4.840 ;
      RECT 28.930 1.360 29.150 2.665 ;
      RECT 29.410 0.200 29.630 1.175 ;
      RECT 29.890 1.360 30.110 2.665 ;
      RECT 30.370 3.060 30.590 4.840 ;
      RECT 30.850 1.360 31.070 2.840 ;
      RECT 31.330 0.890 31.550 4.000 ;
    LAYER Via1 ;
      RECT 0.625 2.005 0.815 2.195 ;
      RECT 1.105 1.165 1.295 1.355 ;
      RECT 1.105 2.425 1.295 2.615 ;
      RECT 2.065 1.585 2.255 1.775 ;
      RECT 3.025 2.425 3.215 2.615 ;
      RECT 3.985 2.425 4.175 2.615 ;
      RECT 4.945 2.005 5.135 2.195 ;
      RECT 6.385 2.845 6.575 3.035 ;
      RECT 7.825 1.585 8.015 1.775 ;
      RECT 8.305 2.845 8.495 3.035 ;
      RECT 8.785 2.845 8.975 3.035 ;
      RECT 9.265 2.005 9.455 2.195 ;
      RECT 9.745 2.845 9.935 3.035 ;
      RECT 10.225 2.005 10.415 2.195 ;
      RECT 11.185 1.585 11.375 1.775 ;
      RECT 11.665 2.845 11.855 3.035 ;
      RECT 12.625 2.425 12.815 2.615 ;
      RECT 13.105 0.745 13.295 0.935 ;
      RECT 13.105 1.585 13.295 1.775 ;
      RECT 13.585 1.585 13.775 1.775 ;
      RECT 14.065 3.265 14.255 3.455 ;
      RECT 14.545 1.165 14.735 1.355 ;
      RECT 14.545 2.425 14.735 2.615 ;
      RECT 15.505 2.005 15.695 2.195 ;
      RECT 15.985 0.745 16.175 0.935 ;
      RECT 16.945 2.845 17.135 3.035 ;
      RECT 17.425 3.265 17.615 3.455 ;
      RECT 18.385 2.425 18.575 2.615 ;
      RECT 19.825 1.585 20.015 1.775 ;
      RECT 20.305 2.845 20.495 3.035 ;
      RECT 21.265 2.845 21.455 3.035 ;
      RECT 22.705 1.165 22.895 1.355 ;
      RECT 23.185 2.425 23.375 2.615 ;
      RECT 23.665 0.745 23.855 0.935 ;
      RECT 24.145 1.585 24.335 1.775 ;
      RECT 24.625 1.165 24.815 1.355 ;
      RECT 25.105 1.585 25.295 1.775 ;
      RECT 25.585 0.745 25.775 0.935 ;
      RECT 26.065 2.005 26.255 2.195 ;
      RECT 27.505 2.005 27.695 2.195 ;
      RECT 27.985 1.165 28.175 1.355 ;
      RECT 27.985 2.425 28.175 2.615 ;
      RECT 28.945 2.425 29.135 2.615 ;
      RECT 29.905 2.425 30.095 2.615 ;
      RECT 30.865 2.005 31.055 2.195 ;
      RECT 31.345 1.585 31.535 1.775 ;
    LAYER Metal2 ;
      RECT 0.575 2.000 5.185 2.200 ;
      RECT 1.055 1.160 28.225 1.360 ;
      RECT 1.055 2.420 30.145 2.620 ;
      RECT 2.015 1.580 8.065 1.780 ;
      RECT 6.335 2.840 9.985 3.040 ;
      RECT 9.215 2.000 15.745 2.200 ;
      RECT 11.135 1.580 13.825 1.780 ;
      RECT 11.615 2.840 21.505 3.040 ;
      RECT 13.055 0.740 16.225 0.940 ;
      RECT 14.015 3.260 17.665 3.460 ;
      RECT 19.775 1.580 24.385 1.780 ;
      RECT 23.615 0.740 25.825 0.940 ;
      RECT 25.055 1.580 31.585 1.780 ;
      RECT 26.015 2.000 31.105 2.200 ;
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
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.850 1.110 7.070 1.410 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.090 1.530 1.310 1.830 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.290 0.690 8.510 0.990 ;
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
        RECT 5.410 0.690 5.630 0.990 ;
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
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.030 0.830 4.840 ;
      RECT 1.090 1.360 1.310 2.840 ;
      RECT 1.570 0.940 1.790 2.665 ;
      RECT 2.050 1.955 2.270 2.840 ;
      RECT 2.530 0.840 2.750 1.825 ;
      RECT 2.530 2.375 2.750 3.630 ;
      RECT 3.010 1.360 3.230 2.665 ;
      RECT 3.490 3.050 3.710 4.840 ;
      RECT 3.970 1.360 4.190 2.840 ;
      RECT 4.450 0.200 4.670 1.100 ;
      RECT 4.450 1.535 4.670 3.310 ;
      RECT 5.410 0.690 5.630 3.630 ;
      RECT 5.890 1.360 6.110 2.840 ;
      RECT 6.370 3.030 6.590 4.840 ;
      RECT 6.850 1.110 7.070 2.245 ;
      RECT 6.850 2.580 7.070 3.085 ;
      RECT 7.330 0.200 7.550 1.150 ;
      RECT 7.330 1.535 7.550 3.310 ;
      RECT 7.810 1.360 8.030 3.085 ;
      RECT 8.290 0.690 8.510 1.825 ;
    LAYER Via1 ;
      RECT 1.585 2.425 1.775 2.615 ;
      RECT 2.065 2.005 2.255 2.195 ;
      RECT 2.545 1.585 2.735 1.775 ;
      RECT 2.545 2.425 2.735 2.615 ;
      RECT 3.025 2.425 3.215 2.615 ;
      RECT 3.985 2.005 4.175 2.195 ;
      RECT 4.465 1.585 4.655 1.775 ;
      RECT 5.425 2.845 5.615 3.035 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 6.865 2.005 7.055 2.195 ;
      RECT 6.865 2.845 7.055 3.035 ;
      RECT 7.345 1.585 7.535 1.775 ;
      RECT 7.825 2.845 8.015 3.035 ;
      RECT 8.305 1.585 8.495 1.775 ;
    LAYER Metal2 ;
      RECT 1.535 2.420 3.265 2.620 ;
      RECT 2.015 2.000 7.105 2.200 ;
      RECT 2.495 1.580 6.145 1.780 ;
      RECT 5.375 2.840 8.065 3.040 ;
      RECT 7.295 1.580 8.545 1.780 ;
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
        RECT 6.850 1.110 7.070 1.410 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4520 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.290 0.690 8.510 0.990 ;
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
      RECT 0.610 0.200 0.830 1.200 ;
      RECT 0.610 3.030 0.830 4.840 ;
      RECT 1.090 1.360 1.310 3.085 ;
      RECT 1.570 0.940 1.790 2.665 ;
      RECT 2.050 1.955 2.270 2.840 ;
      RECT 2.530 0.840 2.750 1.825 ;
      RECT 2.530 2.375 2.750 3.630 ;
      RECT 3.010 1.360 3.230 2.665 ;
      RECT 3.490 3.050 3.710 4.840 ;
      RECT 3.970 1.360 4.190 2.840 ;
      RECT 4.450 0.200 4.670 1.100 ;
      RECT 4.450 1.535 4.670 3.310 ;
      RECT 5.410 0.890 5.630 3.630 ;
      RECT 5.890 1.360 6.110 2.840 ;
      RECT 6.370 3.030 6.590 4.840 ;
      RECT 6.850 1.110 7.070 2.245 ;
      RECT 6.850 2.580 7.070 3.085 ;
      RECT 7.330 0.200 7.550 1.150 ;
      RECT 7.330 1.535 7.550 3.310 ;
      RECT 7.810 1.360 8.030 3.085 ;
      RECT 8.290 0.690 8.510 1.825 ;
    LAYER Via1 ;
      RECT 1.105 2.845 1.295 3.035 ;
      RECT 1.585 2.425 1.775 2.615 ;
      RECT 2.065 2.005 2.255 2.195 ;
      RECT 2.545 1.585 2.735 1.775 ;
      RECT 2.545 2.425 2.735 2.615 ;
      RECT 3.025 2.425 3.215 2.615 ;
      RECT 3.985 2.005 4.175 2.195 ;
      RECT 4.465 1.585 4.655 1.775 ;
      RECT 5.425 2.845 5.615 3.035 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 6.865 2.005 7.055 2.195 ;
      RECT 6.865 2.845 7.055 3.035 ;
      RECT 7.345 1.585 7.535 1.775 ;
      RECT 7.825 2.845 8.015 3.035 ;
      RECT 8.305 1.585 8.495 1.775 ;
    LAYER Metal2 ;
      RECT 1.055 2.840 8.065 3.040 ;
      RECT 1.535 2.420 3.265 2.620 ;
      RECT 2.015 2.000 7.105 2.200 ;
      RECT 2.495 1.580 6.145 1.780 ;
      RECT 7.295 1.580 8.545 1.780 ;
  END
END apc_tspc_div2

END LIBRARY
