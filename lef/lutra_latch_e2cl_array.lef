VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_latch_e2cl_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 195.840 BY 50.400 ;
  SYMMETRY X Y ;
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 194.400 21.400 195.840 21.800 ;
    END
  END D1
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 194.400 22.840 195.840 23.240 ;
    END
  END D1_N
  PIN CLK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 194.400 14.200 195.840 14.600 ;
    END
  END CLK1
  PIN CLK1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 194.400 15.640 195.840 16.040 ;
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
        RECT 0.000 5.280 195.840 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 195.840 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 195.840 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 195.840 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 195.840 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 194.400 46.320 ;
  END
END lutra_latch_e2cl_array

END LIBRARY
