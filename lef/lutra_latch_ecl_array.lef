VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_latch_ecl_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 92.160 BY 50.400 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.720 28.360 92.160 28.760 ;
    END
  END D1
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.720 29.800 92.160 30.200 ;
    END
  END D1_N
  PIN CLK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.720 21.400 92.160 21.800 ;
    END
  END CLK1
  PIN CLK1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.720 22.840 92.160 23.240 ;
    END
  END CLK1_N
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.920 1.440 33.320 ;
    END
  END Q0
  PIN Q0_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.360 1.440 34.760 ;
    END
  END Q0_N
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 92.160 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 92.160 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 92.160 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 92.160 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 92.160 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 90.720 46.320 ;
  END
END lutra_latch_ecl_array

END LIBRARY
