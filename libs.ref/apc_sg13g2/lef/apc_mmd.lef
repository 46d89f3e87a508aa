VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO apc_mmd
  FOREIGN apc_mmd 0 0 ;
  CLASS BLOCK ;
  SIZE 77.76 BY 60.48 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 7.04 0.72 7.24 ;
    END
  END CLK
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 6.2 0.72 6.4 ;
    END
  END OUT
  PIN P[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  12.62 0 12.82 0.72 ;
    END
  END P[0]
  PIN P[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  31.82 0 32.02 0.72 ;
    END
  END P[1]
  PIN P[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 12.92 0.72 13.12 ;
    END
  END P[2]
  PIN P[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  77.04 17.12 77.76 17.32 ;
    END
  END P[3]
  PIN P[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  52.94 59.76 53.14 60.48 ;
    END
  END P[4]
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT  2.88 47.28 74.88 48.48 ;
        RECT  2.88 37.2 74.88 38.4 ;
        RECT  2.88 27.12 74.88 28.32 ;
        RECT  2.88 17.04 74.88 18.24 ;
        RECT  2.88 6.96 74.88 8.16 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT  2.88 52.32 74.88 53.52 ;
        RECT  2.88 42.24 74.88 43.44 ;
        RECT  2.88 32.16 74.88 33.36 ;
        RECT  2.88 22.08 74.88 23.28 ;
        RECT  2.88 12 74.88 13.2 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
     RECT  0 0 77.76 60.48 ;
    LAYER Metal2 ;
     RECT  0 0 77.76 60.48 ;
    LAYER Metal3 ;
     RECT  0 0 77.76 60.48 ;
    LAYER Metal4 ;
     RECT  0 0 77.76 60.48 ;
    LAYER Metal5 ;
     RECT  0 0 77.76 60.48 ;
  END
END apc_mmd
END LIBRARY
