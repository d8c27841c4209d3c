VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lutra_buf_x1_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 216.000 BY 50.400 ;
  SYMMETRY X Y ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 214.560 18.040 216.000 18.440 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 214.560 19.480 216.000 19.880 ;
    END
  END A1_N
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 17.840 1.440 18.640 ;
    END
  END Y0
  PIN Y0_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 19.280 1.440 20.080 ;
    END
  END Y0_N
  PIN VB
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 5.280 216.000 6.240 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 46.560 216.000 50.400 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.000 216.000 3.840 ;
    END
  END VEE
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 216.000 50.400 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 216.000 50.400 ;
    LAYER Metal3 ;
      RECT 1.440 6.480 214.560 46.320 ;
  END
END lutra_buf_x1_array

END LIBRARY
