VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_tail
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 15.360 BY 50.400 ;
  SYMMETRY X Y ;
  PIN T
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 13.920 32.720 15.360 33.520 ;
    END
  END T
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 15.360 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 15.360 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 15.360 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 15.360 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 15.360 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 13.920 46.320 ;
  END
END lutra_tail

END LIBRARY
