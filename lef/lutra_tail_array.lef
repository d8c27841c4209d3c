VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_tail_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 46.080 BY 50.400 ;
  SYMMETRY X Y ;
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 32.720 1.440 33.520 ;
    END
  END T0
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 46.080 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 46.080 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 46.080 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 46.080 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 46.080 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 44.640 46.320 ;
  END
END lutra_tail_array

END LIBRARY
