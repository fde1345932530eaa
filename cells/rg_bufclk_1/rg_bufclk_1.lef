VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufclk_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufclk_1 0 0 ;
  SIZE 18.240 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 7.415 3.675 8.505 ;
        RECT 3.465 8.375 3.675 8.665 ;
        RECT 13.965 7.415 14.175 8.505 ;
        RECT 13.965 8.255 14.175 9.385 ;
      LAYER Metal3 ;
        RECT 3.425 7.455 14.215 7.665 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.765 6.995 9.975 8.505 ;
        RECT 9.765 8.375 9.975 8.665 ;
        RECT 14.805 6.995 15.015 8.505 ;
        RECT 14.805 8.255 15.015 9.385 ;
      LAYER Metal3 ;
        RECT 9.725 7.035 15.055 7.245 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.925 10.775 9.135 14.385 ;
        RECT 8.925 14.275 9.135 14.565 ;
        RECT 9.765 10.645 9.975 10.935 ;
        RECT 9.765 10.775 9.975 11.465 ;
        RECT 14.805 10.575 15.015 11.265 ;
        RECT 15.645 10.575 15.855 11.265 ;
        RECT 15.645 10.775 15.855 11.905 ;
      LAYER Metal1 ;
        RECT 14.765 10.815 15.895 11.025 ;
      LAYER Metal3 ;
        RECT 8.885 10.815 15.055 11.025 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 10.645 3.675 10.935 ;
        RECT 3.465 10.775 3.675 11.465 ;
        RECT 4.305 10.775 4.515 14.385 ;
        RECT 4.305 14.275 4.515 14.565 ;
        RECT 16.485 10.775 16.695 11.905 ;
        RECT 16.485 11.655 16.695 12.745 ;
      LAYER Metal3 ;
        RECT 3.425 10.815 4.555 11.025 ;
        RECT 4.265 12.495 16.735 12.705 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.605 4.095 2.035 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 18.240 17.325 ;
        RECT 1.785 4.055 1.995 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 18.240 19.120 ;
        RECT 2.680 17.495 6.140 17.795 ;
        RECT 2.680 17.785 6.140 17.980 ;
        RECT 7.300 17.495 10.760 17.795 ;
        RECT 7.300 17.785 10.760 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.930 ;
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
        RECT 6.370 6.700 7.070 7.060 ;
        RECT 6.370 12.710 7.070 13.070 ;
        RECT 6.630 0.920 6.790 1.690 ;
        RECT 6.630 1.680 6.790 3.680 ;
        RECT 6.890 6.700 7.250 13.070 ;
        RECT 6.890 6.700 12.850 7.060 ;
        RECT 6.890 12.710 12.850 13.070 ;
        RECT 8.390 0.920 8.550 1.690 ;
        RECT 8.390 1.680 8.550 3.680 ;
        RECT 10.150 0.920 10.310 1.690 ;
        RECT 10.150 1.680 10.310 3.680 ;
        RECT 11.910 0.920 12.070 1.690 ;
        RECT 11.910 1.680 12.070 3.680 ;
        RECT 12.490 6.700 12.850 13.070 ;
        RECT 13.670 0.920 13.830 1.690 ;
        RECT 13.670 1.680 13.830 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.270 8.940 3.870 10.360 ;
      RECT 3.475 8.425 3.665 8.615 ;
      RECT 3.475 10.695 3.665 10.885 ;
      RECT 4.315 14.325 4.505 14.515 ;
      RECT 5.155 4.525 5.345 4.715 ;
      RECT 8.935 14.325 9.125 14.515 ;
      RECT 9.570 8.940 10.170 10.360 ;
      RECT 9.775 8.425 9.965 8.615 ;
      RECT 9.775 10.695 9.965 10.885 ;
      RECT 14.815 10.825 15.005 11.015 ;
      RECT 15.655 10.825 15.845 11.015 ;
    LAYER Cont ;
      RECT 0.690 7.255 0.850 12.515 ;
      RECT 0.770 6.800 6.370 6.960 ;
      RECT 0.770 12.810 6.370 12.970 ;
      RECT 1.350 1.750 1.510 3.610 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 2.230 1.750 2.390 3.610 ;
      RECT 2.730 14.340 6.090 14.500 ;
      RECT 2.730 17.565 6.090 17.725 ;
      RECT 2.745 10.710 4.395 10.870 ;
      RECT 2.810 8.440 4.330 8.600 ;
      RECT 3.110 1.750 3.270 3.610 ;
      RECT 3.990 1.750 4.150 3.610 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.290 7.255 6.450 12.515 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 6.990 7.255 7.150 12.515 ;
      RECT 7.070 6.800 12.670 6.960 ;
      RECT 7.070 12.810 12.670 12.970 ;
      RECT 7.350 14.340 10.710 14.500 ;
      RECT 7.350 17.565 10.710 17.725 ;
      RECT 7.510 1.750 7.670 3.610 ;
      RECT 8.390 1.750 8.550 3.610 ;
      RECT 9.045 10.710 10.695 10.870 ;
      RECT 9.110 8.440 10.630 8.600 ;
      RECT 9.270 1.750 9.430 3.610 ;
      RECT 10.150 1.750 10.310 3.610 ;
      RECT 11.030 1.750 11.190 3.610 ;
      RECT 11.910 1.750 12.070 3.610 ;
      RECT 12.590 7.255 12.750 12.515 ;
      RECT 12.790 1.750 12.950 3.610 ;
      RECT 13.670 1.750 13.830 3.610 ;
    LAYER Metal1 ;
      RECT 2.205 4.515 12.950 4.725 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.620 ;
      RECT 2.595 8.400 4.545 8.640 ;
      RECT 2.645 10.670 4.495 10.910 ;
      RECT 2.680 14.270 6.140 14.570 ;
      RECT 3.220 8.875 3.920 10.430 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.620 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.620 ;
      RECT 7.300 14.270 10.760 14.570 ;
      RECT 7.510 1.680 7.670 3.680 ;
      RECT 7.510 3.670 7.670 4.620 ;
      RECT 8.895 8.400 10.845 8.640 ;
      RECT 8.945 10.670 10.795 10.910 ;
      RECT 9.270 1.680 9.430 3.680 ;
      RECT 9.270 3.670 9.430 4.620 ;
      RECT 9.520 8.875 10.220 10.430 ;
      RECT 11.030 1.680 11.190 3.680 ;
      RECT 11.030 3.670 11.190 4.620 ;
      RECT 12.790 1.680 12.950 3.680 ;
      RECT 12.790 3.670 12.950 4.620 ;
    LAYER Via2 ;
      RECT 3.475 7.465 3.665 7.655 ;
      RECT 3.475 10.825 3.665 11.015 ;
      RECT 3.895 9.145 4.085 9.335 ;
      RECT 4.315 10.825 4.505 11.015 ;
      RECT 4.315 12.505 4.505 12.695 ;
      RECT 5.155 9.145 5.345 9.335 ;
      RECT 8.935 10.825 9.125 11.015 ;
      RECT 9.355 9.145 9.545 9.335 ;
      RECT 9.775 7.045 9.965 7.235 ;
      RECT 9.775 10.825 9.965 11.015 ;
      RECT 13.975 7.465 14.165 7.655 ;
      RECT 14.815 7.045 15.005 7.235 ;
      RECT 14.815 10.825 15.005 11.015 ;
      RECT 16.495 12.505 16.685 12.695 ;
    LAYER Metal2 ;
      RECT 2.645 8.875 4.495 10.430 ;
      RECT 5.145 4.475 5.355 9.385 ;
      RECT 8.945 8.875 10.795 10.430 ;
    LAYER Metal3 ;
      RECT 3.845 9.135 9.595 9.345 ;
  END
END rg_bufclk_1

END LIBRARY
