VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_div2_e2cl
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 130.560 BY 50.400 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.920 1.440 33.320 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.360 1.440 34.760 ;
    END
  END CLK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 129.120 32.920 130.560 33.320 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 129.120 34.360 130.560 34.760 ;
    END
  END Q_N
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 130.560 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 130.560 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 130.560 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 130.560 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 130.560 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 129.120 46.320 ;
  END
END lutra_div2_e2cl

END LIBRARY
