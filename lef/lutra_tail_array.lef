VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_tail_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 135.360 BY 50.400 ;
  SYMMETRY X Y ;
  PIN T0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.840 1.440 18.640 ;
    END
  END T0
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 135.360 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 135.360 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 135.360 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 135.360 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 135.360 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 133.920 46.320 ;
  END
END lutra_tail_array

END LIBRARY
