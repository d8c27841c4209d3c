VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_gap_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 11.520 BY 50.400 ;
  SYMMETRY X Y ;
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 11.520 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 11.520 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 11.520 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 11.520 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 11.520 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 10.080 46.320 ;
  END
END lutra_gap_array

END LIBRARY
