VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bias_1 0 0 ;
  SIZE 77.760 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 77.760 17.325 ;
        RECT 12.285 3.855 12.495 4.545 ;
        RECT 47.565 4.055 47.775 14.425 ;
        RECT 52.185 14.115 52.395 14.405 ;
        RECT 52.185 14.135 52.395 17.325 ;
        RECT 75.705 10.065 75.915 10.355 ;
        RECT 75.705 10.210 75.915 10.500 ;
        RECT 75.705 10.395 75.915 14.425 ;
      LAYER Metal1 ;
        RECT 12.105 4.095 12.535 4.305 ;
        RECT 12.285 4.070 12.495 4.330 ;
      LAYER Metal3 ;
        RECT 12.245 4.095 47.815 4.305 ;
        RECT 47.525 14.175 75.955 14.385 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 77.760 19.120 ;
        RECT 62.730 17.230 63.690 17.530 ;
        RECT 62.730 17.520 63.690 17.980 ;
        RECT 66.930 17.190 67.890 17.490 ;
        RECT 66.930 17.480 67.890 17.980 ;
        RECT 73.230 17.200 74.190 17.500 ;
        RECT 73.230 17.490 74.190 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 2.645 12.235 17.445 13.790 ;
        RECT 3.915 9.095 4.615 13.012 ;
        RECT 21.965 12.235 40.465 13.790 ;
        RECT 23.235 9.095 23.935 13.012 ;
        RECT 45.065 12.235 46.915 13.790 ;
        RECT 46.335 9.095 46.915 13.012 ;
        RECT 51.365 12.235 58.765 13.790 ;
        RECT 52.635 9.095 53.335 13.012 ;
      LAYER Metal1 ;
        RECT 0.000 -0.220 77.760 0.930 ;
        RECT 0.590 0.920 0.950 10.250 ;
        RECT 0.590 10.060 0.950 16.430 ;
        RECT 0.590 10.060 19.500 10.420 ;
        RECT 0.590 16.070 19.500 16.430 ;
        RECT 3.915 0.920 4.615 9.105 ;
        RECT 3.915 9.095 4.615 9.385 ;
        RECT 11.850 0.920 12.010 1.690 ;
        RECT 11.850 1.680 12.010 3.680 ;
        RECT 13.610 0.920 13.770 1.690 ;
        RECT 13.610 1.680 13.770 3.680 ;
        RECT 19.140 10.060 19.500 16.430 ;
        RECT 19.320 10.060 20.090 10.420 ;
        RECT 19.320 16.070 20.090 16.430 ;
        RECT 19.910 10.060 20.270 16.430 ;
        RECT 19.910 10.060 42.520 10.420 ;
        RECT 19.910 16.070 42.520 16.430 ;
        RECT 23.235 0.920 23.935 9.105 ;
        RECT 23.235 9.095 23.935 9.385 ;
        RECT 42.160 10.060 42.520 16.430 ;
        RECT 42.340 10.060 43.190 10.420 ;
        RECT 42.340 16.070 43.190 16.430 ;
        RECT 43.010 10.060 43.370 16.430 ;
        RECT 43.010 10.060 48.970 10.420 ;
        RECT 43.010 16.070 48.970 16.430 ;
        RECT 46.335 0.920 46.915 9.105 ;
        RECT 46.335 9.095 46.915 9.385 ;
        RECT 48.610 10.060 48.970 16.430 ;
        RECT 48.790 10.060 49.490 10.420 ;
        RECT 48.790 16.070 49.490 16.430 ;
        RECT 49.310 10.060 49.670 16.430 ;
        RECT 49.310 10.060 60.820 10.420 ;
        RECT 49.310 16.070 60.820 16.430 ;
        RECT 52.635 0.920 53.335 9.105 ;
        RECT 52.635 9.095 53.335 9.385 ;
        RECT 60.460 10.060 60.820 16.430 ;
        RECT 71.380 0.920 71.840 1.260 ;
        RECT 71.380 1.250 71.840 1.550 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.270 12.300 3.870 13.720 ;
      RECT 3.475 11.785 3.665 11.975 ;
      RECT 3.475 14.165 3.665 14.355 ;
      RECT 3.965 9.145 4.565 9.335 ;
      RECT 5.120 12.300 5.720 13.720 ;
      RECT 6.970 12.300 7.570 13.720 ;
      RECT 8.820 12.300 9.420 13.720 ;
      RECT 10.670 12.300 11.270 13.720 ;
      RECT 12.295 4.105 12.905 4.715 ;
      RECT 12.520 12.300 13.120 13.720 ;
      RECT 14.370 12.300 14.970 13.720 ;
      RECT 16.220 12.300 16.820 13.720 ;
      RECT 22.590 12.300 23.190 13.720 ;
      RECT 22.795 11.785 22.985 11.975 ;
      RECT 22.795 14.165 22.985 14.355 ;
      RECT 23.285 9.145 23.885 9.335 ;
      RECT 24.440 12.300 25.040 13.720 ;
      RECT 26.290 12.300 26.890 13.720 ;
      RECT 28.140 12.300 28.740 13.720 ;
      RECT 29.990 12.300 30.590 13.720 ;
      RECT 31.840 12.300 32.440 13.720 ;
      RECT 33.690 12.300 34.290 13.720 ;
      RECT 35.540 12.300 36.140 13.720 ;
      RECT 37.390 12.300 37.990 13.720 ;
      RECT 39.240 12.300 39.840 13.720 ;
      RECT 45.690 12.300 46.290 13.720 ;
      RECT 45.895 11.785 46.085 11.975 ;
      RECT 45.895 14.055 46.085 14.245 ;
      RECT 46.530 9.145 46.720 9.335 ;
      RECT 51.990 12.300 52.590 13.720 ;
      RECT 52.195 11.785 52.385 11.975 ;
      RECT 52.195 14.165 52.385 14.355 ;
      RECT 52.685 9.145 53.285 9.335 ;
      RECT 53.840 12.300 54.440 13.720 ;
      RECT 55.690 12.300 56.290 13.720 ;
      RECT 57.540 12.300 58.140 13.720 ;
      RECT 63.115 10.125 63.305 10.315 ;
      RECT 65.215 3.825 65.405 4.015 ;
      RECT 65.215 5.885 65.405 6.075 ;
      RECT 67.315 7.185 67.505 7.375 ;
      RECT 69.415 1.305 69.605 1.495 ;
      RECT 69.415 11.365 69.605 11.555 ;
      RECT 71.515 11.865 71.705 12.055 ;
      RECT 73.615 8.445 73.805 8.635 ;
      RECT 75.715 1.305 75.905 1.495 ;
      RECT 75.715 10.115 75.905 10.305 ;
    LAYER Metal2 ;
      RECT 1.785 11.615 1.995 14.425 ;
      RECT 3.465 9.935 3.675 11.905 ;
      RECT 3.465 11.735 3.675 12.025 ;
      RECT 3.465 14.115 3.675 14.405 ;
      RECT 3.465 14.135 3.675 14.825 ;
      RECT 12.705 4.275 12.915 4.965 ;
      RECT 22.785 4.475 22.995 11.865 ;
      RECT 22.785 11.735 22.995 12.025 ;
      RECT 22.785 14.115 22.995 14.405 ;
      RECT 22.785 14.135 22.995 14.825 ;
      RECT 44.205 11.615 44.415 14.425 ;
      RECT 45.885 11.215 46.095 11.905 ;
      RECT 45.885 11.735 46.095 12.025 ;
      RECT 45.885 14.005 46.095 14.295 ;
      RECT 45.885 14.135 46.095 14.825 ;
      RECT 52.185 11.215 52.395 11.905 ;
      RECT 52.185 11.735 52.395 12.025 ;
      RECT 63.105 9.735 63.315 10.425 ;
      RECT 65.205 3.675 65.415 4.765 ;
      RECT 65.205 5.835 65.415 6.125 ;
      RECT 65.205 5.980 65.415 6.300 ;
      RECT 65.205 6.195 65.415 10.225 ;
      RECT 67.305 1.115 67.515 7.245 ;
      RECT 67.305 7.135 67.515 7.425 ;
      RECT 69.405 0.915 69.615 1.605 ;
      RECT 69.405 11.315 69.615 11.605 ;
      RECT 69.405 11.415 69.615 12.105 ;
      RECT 71.505 11.605 71.715 12.295 ;
      RECT 73.605 1.115 73.815 8.505 ;
      RECT 73.605 8.395 73.815 8.685 ;
      RECT 75.705 0.915 75.915 1.605 ;
    LAYER Cont ;
      RECT 0.690 10.615 0.850 15.875 ;
      RECT 0.785 10.160 19.305 10.320 ;
      RECT 0.785 16.170 19.305 16.330 ;
      RECT 2.745 14.070 4.395 14.230 ;
      RECT 2.810 11.800 4.330 11.960 ;
      RECT 4.595 14.070 6.245 14.230 ;
      RECT 4.660 11.800 6.180 11.960 ;
      RECT 6.445 14.070 8.095 14.230 ;
      RECT 6.510 11.800 8.030 11.960 ;
      RECT 8.295 14.070 9.945 14.230 ;
      RECT 8.360 11.800 9.880 11.960 ;
      RECT 10.145 14.070 11.795 14.230 ;
      RECT 10.210 11.800 11.730 11.960 ;
      RECT 11.850 1.750 12.010 3.610 ;
      RECT 11.995 14.070 13.645 14.230 ;
      RECT 12.060 11.800 13.580 11.960 ;
      RECT 12.310 4.120 12.470 4.280 ;
      RECT 12.730 1.750 12.890 3.610 ;
      RECT 13.610 1.750 13.770 3.610 ;
      RECT 13.845 14.070 15.495 14.230 ;
      RECT 13.910 11.800 15.430 11.960 ;
      RECT 15.695 14.070 17.345 14.230 ;
      RECT 15.760 11.800 17.280 11.960 ;
      RECT 19.240 10.615 19.400 15.875 ;
      RECT 20.010 10.615 20.170 15.875 ;
      RECT 20.085 10.160 42.345 10.320 ;
      RECT 20.085 16.170 42.345 16.330 ;
      RECT 22.065 14.070 23.715 14.230 ;
      RECT 22.130 11.800 23.650 11.960 ;
      RECT 23.915 14.070 25.565 14.230 ;
      RECT 23.980 11.800 25.500 11.960 ;
      RECT 25.765 14.070 27.415 14.230 ;
      RECT 25.830 11.800 27.350 11.960 ;
      RECT 27.615 14.070 29.265 14.230 ;
      RECT 27.680 11.800 29.200 11.960 ;
      RECT 29.465 14.070 31.115 14.230 ;
      RECT 29.530 11.800 31.050 11.960 ;
      RECT 31.315 14.070 32.965 14.230 ;
      RECT 31.380 11.800 32.900 11.960 ;
      RECT 33.165 14.070 34.815 14.230 ;
      RECT 33.230 11.800 34.750 11.960 ;
      RECT 35.015 14.070 36.665 14.230 ;
      RECT 35.080 11.800 36.600 11.960 ;
      RECT 36.865 14.070 38.515 14.230 ;
      RECT 36.930 11.800 38.450 11.960 ;
      RECT 38.715 14.070 40.365 14.230 ;
      RECT 38.780 11.800 40.300 11.960 ;
      RECT 42.260 10.615 42.420 15.875 ;
      RECT 43.110 10.615 43.270 15.875 ;
      RECT 43.190 10.160 48.790 10.320 ;
      RECT 43.190 16.170 48.790 16.330 ;
      RECT 45.165 14.070 46.815 14.230 ;
      RECT 45.230 11.800 46.750 11.960 ;
      RECT 48.710 10.615 48.870 15.875 ;
      RECT 49.410 10.615 49.570 15.875 ;
      RECT 49.545 10.160 60.585 10.320 ;
      RECT 49.545 16.170 60.585 16.330 ;
      RECT 51.465 14.070 53.115 14.230 ;
      RECT 51.530 11.800 53.050 11.960 ;
      RECT 53.315 14.070 54.965 14.230 ;
      RECT 53.380 11.800 54.900 11.960 ;
      RECT 55.165 14.070 56.815 14.230 ;
      RECT 55.230 11.800 56.750 11.960 ;
      RECT 57.015 14.070 58.665 14.230 ;
      RECT 57.080 11.800 58.600 11.960 ;
      RECT 60.560 10.615 60.720 15.875 ;
      RECT 62.780 10.140 63.640 10.300 ;
      RECT 62.780 17.300 63.640 17.460 ;
      RECT 64.380 3.840 66.240 4.000 ;
      RECT 64.380 5.900 66.240 6.060 ;
      RECT 66.980 7.200 67.840 7.360 ;
      RECT 66.980 17.260 67.840 17.420 ;
      RECT 69.080 1.320 69.940 1.480 ;
      RECT 69.080 11.380 69.940 11.540 ;
      RECT 71.430 1.320 71.790 1.480 ;
      RECT 71.430 11.880 71.790 12.040 ;
      RECT 73.280 8.460 74.140 8.620 ;
      RECT 73.280 17.270 74.140 17.430 ;
      RECT 75.380 1.320 76.240 1.480 ;
      RECT 75.380 10.130 76.240 10.290 ;
    LAYER Metal1 ;
      RECT 2.595 11.760 17.495 12.000 ;
      RECT 2.645 14.040 17.445 14.480 ;
      RECT 3.220 12.235 3.920 13.790 ;
      RECT 5.070 12.235 5.770 13.790 ;
      RECT 6.920 12.235 7.620 13.790 ;
      RECT 8.770 12.235 9.470 13.790 ;
      RECT 10.620 12.235 11.320 13.790 ;
      RECT 12.470 12.235 13.170 13.790 ;
      RECT 12.595 4.515 13.025 4.725 ;
      RECT 12.730 1.680 12.890 3.680 ;
      RECT 12.730 3.670 12.890 4.620 ;
      RECT 14.320 12.235 15.020 13.790 ;
      RECT 16.170 12.235 16.870 13.790 ;
      RECT 21.915 11.760 40.515 12.000 ;
      RECT 21.965 14.040 40.465 14.480 ;
      RECT 22.540 12.235 23.240 13.790 ;
      RECT 24.390 12.235 25.090 13.790 ;
      RECT 26.240 12.235 26.940 13.790 ;
      RECT 28.090 12.235 28.790 13.790 ;
      RECT 29.940 12.235 30.640 13.790 ;
      RECT 31.790 12.235 32.490 13.790 ;
      RECT 33.640 12.235 34.340 13.790 ;
      RECT 35.490 12.235 36.190 13.790 ;
      RECT 37.340 12.235 38.040 13.790 ;
      RECT 39.190 12.235 39.890 13.790 ;
      RECT 45.015 11.760 46.965 12.000 ;
      RECT 45.065 14.030 46.915 14.270 ;
      RECT 45.640 12.235 46.340 13.790 ;
      RECT 51.315 11.760 58.815 12.000 ;
      RECT 51.365 14.040 58.765 14.480 ;
      RECT 51.940 12.235 52.640 13.790 ;
      RECT 53.790 12.235 54.490 13.790 ;
      RECT 55.640 12.235 56.340 13.790 ;
      RECT 57.490 12.235 58.190 13.790 ;
      RECT 62.730 10.070 63.690 10.370 ;
      RECT 64.330 3.770 66.290 4.070 ;
      RECT 64.330 5.830 66.290 6.130 ;
      RECT 66.930 7.130 67.890 7.430 ;
      RECT 69.030 1.250 69.990 1.550 ;
      RECT 69.030 11.310 69.990 11.610 ;
      RECT 71.380 11.810 71.840 12.110 ;
      RECT 73.230 8.390 74.190 8.690 ;
      RECT 75.330 1.250 76.290 1.550 ;
      RECT 75.330 10.060 76.290 10.360 ;
    LAYER Via2 ;
      RECT 1.795 11.665 1.985 11.855 ;
      RECT 1.795 14.185 1.985 14.375 ;
      RECT 3.475 9.985 3.665 10.175 ;
      RECT 3.475 11.665 3.665 11.855 ;
      RECT 3.475 14.185 3.665 14.375 ;
      RECT 12.295 4.105 12.905 4.715 ;
      RECT 22.795 4.525 22.985 4.715 ;
      RECT 22.795 14.185 22.985 14.375 ;
      RECT 44.215 11.665 44.405 11.855 ;
      RECT 44.215 14.185 44.405 14.375 ;
      RECT 45.895 11.665 46.085 11.855 ;
      RECT 45.895 14.185 46.085 14.375 ;
      RECT 47.575 4.105 47.765 4.295 ;
      RECT 47.575 14.185 47.765 14.375 ;
      RECT 52.195 11.665 52.385 11.855 ;
      RECT 52.195 14.185 52.385 14.375 ;
      RECT 63.115 9.985 63.305 10.175 ;
      RECT 65.215 4.525 65.405 4.715 ;
      RECT 65.215 9.985 65.405 10.175 ;
      RECT 67.315 1.165 67.505 1.355 ;
      RECT 69.415 1.165 69.605 1.355 ;
      RECT 69.415 11.665 69.605 11.855 ;
      RECT 71.515 11.665 71.705 11.855 ;
      RECT 73.615 1.165 73.805 1.355 ;
      RECT 75.715 1.165 75.905 1.355 ;
      RECT 75.715 14.185 75.905 14.375 ;
    LAYER Metal3 ;
      RECT 1.745 11.655 3.715 11.865 ;
      RECT 1.745 14.175 3.715 14.385 ;
      RECT 3.425 9.975 65.455 10.185 ;
      RECT 12.665 4.515 65.455 4.725 ;
      RECT 22.745 14.175 46.135 14.385 ;
      RECT 44.165 11.655 71.755 11.865 ;
      RECT 67.265 1.155 69.655 1.365 ;
      RECT 73.565 1.155 75.955 1.365 ;
  END
END rg_bias_1

END LIBRARY
