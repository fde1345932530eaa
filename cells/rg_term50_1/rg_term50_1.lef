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
        RECT 1.350 3.635 20.910 7.385 ;
        RECT 9.305 3.635 12.955 8.125 ;
        RECT 16.865 1.535 20.515 8.125 ;
      LAYER Metal3 ;
        RECT 9.305 4.475 20.515 8.125 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.745 1.535 26.395 8.125 ;
        RECT 22.770 3.635 42.330 7.385 ;
        RECT 30.725 3.635 34.375 8.125 ;
      LAYER Metal3 ;
        RECT 22.745 4.475 34.375 8.125 ;
    END
  END N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 43.680 19.120 ;
        RECT 1.150 11.310 21.110 11.610 ;
        RECT 1.150 11.600 21.110 17.980 ;
        RECT 22.570 11.310 42.530 11.610 ;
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
      RECT 1.400 7.185 20.860 7.375 ;
      RECT 22.820 7.185 42.280 7.375 ;
    LAYER Cont ;
      RECT 1.200 7.200 21.060 7.360 ;
      RECT 1.200 11.380 21.060 11.540 ;
      RECT 21.380 1.010 21.880 1.510 ;
      RECT 22.620 7.200 42.480 7.360 ;
      RECT 22.620 11.380 42.480 11.540 ;
    LAYER Via2 ;
      RECT 9.355 4.525 12.905 8.075 ;
      RECT 16.915 4.525 20.465 8.075 ;
      RECT 22.795 4.525 26.345 8.075 ;
      RECT 30.775 4.525 34.325 8.075 ;
    LAYER Metal1 ;
      RECT 1.150 7.130 21.110 7.430 ;
      RECT 22.570 7.130 42.530 7.430 ;
  END
END rg_term50_1

END LIBRARY
