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
        RECT 11.025 4.055 11.235 7.245 ;
        RECT 11.025 7.135 11.235 7.425 ;
        RECT 21.105 2.375 21.315 3.505 ;
        RECT 21.105 3.255 21.315 4.345 ;
      LAYER Metal3 ;
        RECT 10.985 4.095 21.355 4.305 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.365 2.375 22.575 3.505 ;
        RECT 22.365 3.255 22.575 4.345 ;
        RECT 32.445 4.055 32.655 7.245 ;
        RECT 32.445 7.135 32.655 7.425 ;
      LAYER Metal3 ;
        RECT 22.325 4.095 32.695 4.305 ;
    END
  END N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 43.680 19.120 ;
        RECT 1.150 11.600 21.110 17.980 ;
        RECT 22.570 11.600 42.530 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 43.680 0.930 ;
        RECT 21.380 0.920 21.880 0.970 ;
        RECT 21.380 0.960 21.880 1.560 ;
    END
  END VSS
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 43.680 17.325 ;
        RECT 0.105 16.875 0.315 17.565 ;
    END
  END VB
  OBS
    LAYER Via1 ;
      RECT 11.035 7.185 11.225 7.375 ;
      RECT 32.455 7.185 32.645 7.375 ;
    LAYER Cont ;
      RECT 1.200 7.200 21.060 7.360 ;
      RECT 1.200 11.380 21.060 11.540 ;
      RECT 21.380 1.010 21.880 1.510 ;
      RECT 22.620 7.200 42.480 7.360 ;
      RECT 22.620 11.380 42.480 11.540 ;
    LAYER Metal1 ;
      RECT 1.150 7.130 21.110 7.430 ;
      RECT 1.150 11.310 21.110 11.610 ;
      RECT 22.570 7.130 42.530 7.430 ;
      RECT 22.570 11.310 42.530 11.610 ;
    LAYER Via2 ;
      RECT 11.035 4.105 11.225 4.295 ;
      RECT 21.115 4.105 21.305 4.295 ;
      RECT 22.375 4.105 22.565 4.295 ;
      RECT 32.455 4.105 32.645 4.295 ;
  END
END rg_term50_1

END LIBRARY
