VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_div2_e2cl_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 391.680 BY 50.400 ;
  SYMMETRY X Y ;
  PIN CLK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 390.240 32.920 391.680 33.320 ;
    END
  END CLK1
  PIN CLK1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 390.240 34.360 391.680 34.760 ;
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
        RECT 0.000 5.280 391.680 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 391.680 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 391.680 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 391.680 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 391.680 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 390.240 46.320 ;
  END
END lutra_div2_e2cl_array

END LIBRARY
