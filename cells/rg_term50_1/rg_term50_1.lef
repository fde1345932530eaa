VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_term50_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_term50_1 0 0 ;
  SIZE 43.680 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.105 2.310 21.315 2.730 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.365 2.310 22.575 2.730 ;
    END
  END N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 18.270 43.680 19.530 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.630 43.680 0.630 ;
    END
  END VSS
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 43.680 17.325 ;
    END
  END VB
  OBS
    LAYER Metal2 ;
      RECT 11.025 7.135 11.235 7.425 ;
      RECT 11.025 7.140 11.235 7.280 ;
      RECT 32.445 7.135 32.655 7.425 ;
      RECT 32.445 7.140 32.655 7.280 ;
      RECT 22.365 2.175 22.575 2.865 ;
      RECT 32.445 2.375 32.655 7.245 ;
      RECT 11.025 2.375 11.235 7.245 ;
      RECT 21.105 2.175 21.315 2.865 ;
    LAYER Metal1 ;
      RECT 1.150 7.130 21.110 7.430 ;
      RECT 1.150 11.310 21.110 11.610 ;
      RECT 22.570 7.130 42.530 7.430 ;
      RECT 22.570 11.310 42.530 11.610 ;
    LAYER Metal3 ;
      RECT 22.325 2.415 32.695 2.625 ;
      RECT 10.985 2.415 21.355 2.625 ;
  END
END rg_term50_1

END LIBRARY
