VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufclk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufclk_1 0 0 ;
  SIZE 29.760 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.015 2.375 15.645 3.505 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.695 2.375 17.325 3.505 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.225 4.895 22.195 6.025 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.265 4.895 27.235 6.025 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 4.095 1.995 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 29.760 17.325 ;
        RECT 1.365 4.055 1.575 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 29.760 19.120 ;
        RECT 17.800 15.545 21.260 15.845 ;
        RECT 17.800 15.835 21.260 17.980 ;
        RECT 22.420 15.545 25.880 15.845 ;
        RECT 22.420 15.835 25.880 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 29.760 0.930 ;
        RECT 0.590 0.920 0.950 6.890 ;
        RECT 0.590 6.700 0.950 13.070 ;
        RECT 0.590 6.700 6.550 7.060 ;
        RECT 0.590 12.710 6.550 13.070 ;
        RECT 1.350 0.920 1.510 1.690 ;
        RECT 1.350 1.680 1.510 3.680 ;
        RECT 3.110 0.920 3.270 1.690 ;
        RECT 3.110 1.680 3.270 3.680 ;
        RECT 4.870 0.920 5.030 1.690 ;
        RECT 4.870 1.680 5.030 3.680 ;
        RECT 6.190 6.700 6.550 13.070 ;
        RECT 6.370 6.700 9.170 7.060 ;
        RECT 6.370 12.710 9.170 13.070 ;
        RECT 6.630 0.920 6.790 1.690 ;
        RECT 6.630 1.680 6.790 3.680 ;
        RECT 8.390 0.920 8.550 1.690 ;
        RECT 8.390 1.680 8.550 3.680 ;
        RECT 8.990 6.700 9.350 13.070 ;
        RECT 8.990 6.700 14.950 7.060 ;
        RECT 8.990 12.710 14.950 13.070 ;
        RECT 10.150 0.920 10.310 1.690 ;
        RECT 10.150 1.680 10.310 3.680 ;
        RECT 11.910 0.920 12.070 1.690 ;
        RECT 11.910 1.680 12.070 3.680 ;
        RECT 13.670 0.920 13.830 1.690 ;
        RECT 13.670 1.680 13.830 3.680 ;
        RECT 14.590 6.700 14.950 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.375 4.105 1.565 4.295 ;
      RECT 2.215 4.525 2.405 4.715 ;
      RECT 2.860 10.695 4.280 11.295 ;
      RECT 3.270 8.940 3.870 10.360 ;
      RECT 3.475 8.425 3.665 8.615 ;
      RECT 3.975 4.525 4.165 4.715 ;
      RECT 5.735 4.525 5.925 4.715 ;
      RECT 7.495 4.525 7.685 4.715 ;
      RECT 9.255 4.525 9.445 4.715 ;
      RECT 11.015 4.525 11.205 4.715 ;
      RECT 11.260 10.695 12.680 11.295 ;
      RECT 11.670 8.940 12.270 10.360 ;
      RECT 11.875 8.425 12.065 8.615 ;
      RECT 12.775 4.525 12.965 4.715 ;
      RECT 18.000 12.225 21.060 12.415 ;
      RECT 22.620 12.225 25.680 12.415 ;
    LAYER Cont ;
      RECT 0.690 7.255 0.850 12.515 ;
      RECT 0.770 6.800 6.370 6.960 ;
      RECT 0.770 12.810 6.370 12.970 ;
      RECT 1.350 1.750 1.510 3.610 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 2.230 1.750 2.390 3.610 ;
      RECT 2.745 10.710 4.395 10.870 ;
      RECT 2.810 8.440 4.330 8.600 ;
      RECT 3.110 1.750 3.270 3.610 ;
      RECT 3.990 1.750 4.150 3.610 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.290 7.255 6.450 12.515 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 7.510 1.750 7.670 3.610 ;
      RECT 8.390 1.750 8.550 3.610 ;
      RECT 9.090 7.255 9.250 12.515 ;
      RECT 9.170 6.800 14.770 6.960 ;
      RECT 9.170 12.810 14.770 12.970 ;
      RECT 9.270 1.750 9.430 3.610 ;
      RECT 10.150 1.750 10.310 3.610 ;
      RECT 11.030 1.750 11.190 3.610 ;
      RECT 11.145 10.710 12.795 10.870 ;
      RECT 11.210 8.440 12.730 8.600 ;
      RECT 11.910 1.750 12.070 3.610 ;
      RECT 12.790 1.750 12.950 3.610 ;
      RECT 13.670 1.750 13.830 3.610 ;
      RECT 14.690 7.255 14.850 12.515 ;
      RECT 17.850 12.240 21.210 12.400 ;
      RECT 17.850 15.615 21.210 15.775 ;
      RECT 22.470 12.240 25.830 12.400 ;
      RECT 22.470 15.615 25.830 15.775 ;
    LAYER Via2 ;
      RECT 2.635 14.605 4.505 16.475 ;
      RECT 2.860 9.145 4.280 10.155 ;
      RECT 3.475 7.885 3.665 8.075 ;
      RECT 6.835 8.725 8.705 10.595 ;
      RECT 11.035 11.665 12.905 13.535 ;
      RECT 11.260 9.145 12.680 10.155 ;
      RECT 11.875 7.465 12.065 7.655 ;
      RECT 15.235 7.885 15.425 8.075 ;
      RECT 16.915 7.465 17.105 7.655 ;
      RECT 18.595 14.605 20.465 16.475 ;
      RECT 20.275 6.625 22.145 8.495 ;
      RECT 23.215 6.625 25.085 8.495 ;
      RECT 23.215 11.665 25.085 13.535 ;
      RECT 25.315 2.425 28.025 4.295 ;
      RECT 26.155 14.605 28.025 16.475 ;
    LAYER Metal3 ;
      RECT 3.425 7.875 15.475 8.085 ;
      RECT 11.825 7.455 17.155 7.665 ;
    LAYER Metal1 ;
      RECT 2.205 4.475 2.415 4.765 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.485 ;
      RECT 2.595 8.400 4.545 8.640 ;
      RECT 3.965 4.475 4.175 4.765 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.485 ;
      RECT 5.725 4.475 5.935 4.765 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.485 ;
      RECT 7.485 4.475 7.695 4.765 ;
      RECT 7.510 1.680 7.670 3.680 ;
      RECT 7.510 3.670 7.670 4.485 ;
      RECT 9.245 4.475 9.455 4.765 ;
      RECT 9.270 1.680 9.430 3.680 ;
      RECT 9.270 3.670 9.430 4.485 ;
      RECT 10.995 8.400 12.945 8.640 ;
      RECT 11.005 4.475 11.215 4.765 ;
      RECT 11.030 1.680 11.190 3.680 ;
      RECT 11.030 3.670 11.190 4.485 ;
      RECT 12.765 4.475 12.975 4.765 ;
      RECT 12.790 1.680 12.950 3.680 ;
      RECT 12.790 3.670 12.950 4.485 ;
    LAYER Metal2 ;
      RECT 3.465 7.825 3.675 8.515 ;
      RECT 3.465 8.375 3.675 8.665 ;
      RECT 11.865 7.415 12.075 8.505 ;
      RECT 11.865 8.375 12.075 8.665 ;
      RECT 15.225 3.505 15.435 8.125 ;
      RECT 16.905 3.505 17.115 7.705 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 14.555 28.075 16.525 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 2.810 8.705 4.330 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 3.005 8.675 12.535 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 10.985 11.615 25.135 13.585 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 11.210 8.705 12.730 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 20.225 6.575 25.135 8.545 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 25.265 2.375 28.075 4.345 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 2.645 10.670 4.495 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 3.220 8.875 3.920 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 11.045 10.670 12.895 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 11.620 8.875 12.320 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 2.190 ;
      RECT 17.800 10.280 21.260 12.470 ;
    LAYER Metal1 DESIGNRULEWIDTH 2.190 ;
      RECT 22.420 10.280 25.880 12.470 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 2.165 4.515 13.015 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 10.685 4.555 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 11.195 4.555 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 2.645 8.875 4.495 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 6.785 4.895 8.755 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 10.985 10.685 12.955 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 10.985 11.195 12.955 13.585 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 11.045 8.875 12.895 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 17.950 10.355 21.110 12.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 18.545 10.355 20.515 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 20.225 6.025 22.195 8.545 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 22.570 10.355 25.730 12.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 23.165 6.575 25.135 13.585 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 25.265 2.375 27.235 4.895 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 26.105 2.375 28.075 4.895 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 26.105 6.025 28.075 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.840 ;
      RECT 27.235 4.895 28.075 6.025 ;
  END
END rg_bufclk_1

END LIBRARY
