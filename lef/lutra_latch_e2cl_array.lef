VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_latch_e2cl_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 204.480 BY 50.400 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.040 21.400 204.480 21.800 ;
    END
  END D1
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.040 22.840 204.480 23.240 ;
    END
  END D1_N
  PIN CLK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.040 14.200 204.480 14.600 ;
    END
  END CLK1
  PIN CLK1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 203.040 15.640 204.480 16.040 ;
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
        RECT 0.000 5.280 204.480 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 204.480 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 204.480 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 204.480 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 204.480 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 203.040 46.320 ;
  END
END lutra_latch_e2cl_array

END LIBRARY
