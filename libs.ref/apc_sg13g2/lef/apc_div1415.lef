VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO apc_div1415
  FOREIGN apc_div1415 0 0 ;
  CLASS BLOCK ;
  SIZE 53.76 BY 35.28 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 23 0.72 23.2 ;
    END
  END CLK
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 26.36 0.72 26.56 ;
    END
  END MODOUT
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  18.38 0 18.58 0.72 ;
    END
  END OUT
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  31.82 34.56 32.02 35.28 ;
    END
  END P
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  43.08 4.84 44.28 30.44 ;
        RECT  23.88 4.84 25.08 30.44 ;
        RECT  4.68 4.84 5.88 30.44 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  33.48 4.84 34.68 30.44 ;
        RECT  14.28 4.84 15.48 30.44 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
     RECT  0 0 50.88 35.28 ;
    LAYER Metal2 ;
     RECT  0 0 50.88 35.28 ;
    LAYER Metal3 ;
     RECT  0 0 50.88 35.28 ;
    LAYER Metal4 ;
     RECT  0 0 50.88 35.28 ;
  END
END apc_div1415
END LIBRARY
