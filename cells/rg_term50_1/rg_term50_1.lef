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
        RECT 16.865 2.375 20.515 3.505 ;
    END
  END P
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.745 2.375 26.395 3.505 ;
    END
  END N
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 43.680 17.325 ;
        RECT 0.105 16.875 0.315 17.565 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 43.680 19.120 ;
        RECT 1.150 11.730 21.110 12.030 ;
        RECT 1.150 12.020 21.110 17.980 ;
        RECT 22.570 11.730 42.530 12.030 ;
        RECT 22.570 12.020 42.530 17.980 ;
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
  OBS
    LAYER Via1 ;
      RECT 1.400 7.605 20.860 7.795 ;
      RECT 22.820 7.605 42.280 7.795 ;
    LAYER Cont ;
      RECT 1.200 7.620 21.060 7.780 ;
      RECT 1.200 11.800 21.060 11.960 ;
      RECT 21.380 1.010 21.880 1.510 ;
      RECT 22.620 7.620 42.480 7.780 ;
      RECT 22.620 11.800 42.480 11.960 ;
    LAYER Via2 ;
      RECT 9.355 4.105 12.905 7.655 ;
      RECT 16.915 4.105 20.465 7.655 ;
      RECT 22.795 4.105 26.345 7.655 ;
      RECT 30.775 4.105 34.325 7.655 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 1.350 4.055 20.910 7.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.840 ;
      RECT 16.865 1.535 20.515 2.375 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 16.865 3.505 20.515 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.840 ;
      RECT 22.745 1.535 26.395 2.375 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 22.745 3.505 26.395 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 22.770 4.055 42.330 7.805 ;
    LAYER Metal1 DESIGNRULEWIDTH 6.550 ;
      RECT 1.150 1.300 21.110 7.850 ;
    LAYER Metal1 DESIGNRULEWIDTH 6.550 ;
      RECT 22.570 1.300 42.530 7.850 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 9.305 4.055 20.515 7.705 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 22.745 4.055 34.375 7.705 ;
  END
END rg_term50_1

END LIBRARY
