VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_bias_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 273.600 BY 50.400 ;
  SYMMETRY X Y ;
  PIN IREF1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 272.160 32.720 273.600 33.520 ;
    END
  END IREF1
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 273.600 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 273.600 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 273.600 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 273.600 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 273.600 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 272.160 46.320 ;
  END
END lutra_bias_array

END LIBRARY
