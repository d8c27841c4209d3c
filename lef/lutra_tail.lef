VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_tail
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 45.120 BY 50.400 ;
  SYMMETRY X Y ;
  PIN T
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 43.680 17.840 45.120 18.640 ;
    END
  END T
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 45.120 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 45.120 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 45.120 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 45.120 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 45.120 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 43.680 46.320 ;
  END
END lutra_tail

END LIBRARY
