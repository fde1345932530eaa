# Hand-written LEF of the lef-check test layout (lc_case.py draws the GDS it describes).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lc_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lc_case 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.105 1.000 1.305 2.000 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.500 1.500 3.500 1.660 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.500 1.500 4.200 1.660 ;
    LAYER Via1 ;
      RECT 4.000 1.485 4.190 1.675 ;
    LAYER Metal2 ;
      RECT 3.995 1.400 4.195 2.400 ;
  END
END lc_case

END LIBRARY
