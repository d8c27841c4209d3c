VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 91.200 BY 50.400 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.720 1.440 33.520 ;
    END
  END IREF
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 91.200 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 91.200 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 91.200 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 91.200 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 91.200 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 89.760 46.320 ;
  END
END lutra_bias

END LIBRARY
