VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bias_1 0 0 ;
  SIZE 85.440 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN VB
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 0.840 17.325 ;
        RECT 0.840 17.045 84.600 17.395 ;
        RECT 11.445 4.055 11.655 6.025 ;
        RECT 42.065 16.655 43.195 17.785 ;
        RECT 43.785 5.735 43.995 17.365 ;
        RECT 51.435 14.155 58.695 15.685 ;
        RECT 51.725 14.555 52.855 17.785 ;
        RECT 82.385 10.105 83.515 11.485 ;
        RECT 82.385 10.355 83.515 16.525 ;
        RECT 84.600 17.115 85.440 17.325 ;
      LAYER Metal1 ;
        RECT 11.405 4.095 12.495 4.305 ;
        RECT 12.285 4.070 12.495 4.330 ;
        RECT 82.470 10.060 83.430 10.750 ;
      LAYER Metal3 ;
        RECT 11.405 5.775 44.035 5.985 ;
        RECT 42.065 16.655 52.855 17.785 ;
        RECT 51.725 15.395 83.515 16.525 ;
        RECT 51.725 16.525 52.855 16.655 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 85.440 19.120 ;
        RECT 74.070 17.190 75.030 17.490 ;
        RECT 74.070 17.480 75.030 17.980 ;
        RECT 80.370 17.200 81.330 17.500 ;
        RECT 80.370 17.490 81.330 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 2.645 12.235 17.445 13.790 ;
        RECT 3.915 9.095 5.435 13.010 ;
        RECT 21.965 12.235 40.465 13.790 ;
        RECT 23.235 9.095 23.935 13.010 ;
        RECT 45.065 12.235 46.915 13.790 ;
        RECT 46.335 9.095 46.915 13.010 ;
        RECT 51.365 12.235 58.765 13.790 ;
        RECT 52.635 9.095 53.335 13.010 ;
      LAYER Metal1 ;
        RECT 0.000 -0.220 85.440 0.930 ;
        RECT 0.590 0.920 0.950 10.250 ;
        RECT 0.590 10.060 0.950 16.430 ;
        RECT 0.590 10.060 19.500 10.420 ;
        RECT 0.590 16.070 19.500 16.430 ;
        RECT 3.915 0.920 5.435 9.105 ;
        RECT 3.915 9.095 5.435 9.385 ;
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
        RECT 78.520 0.920 78.980 1.260 ;
        RECT 78.520 1.250 78.980 1.550 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.795 15.025 1.985 15.215 ;
      RECT 2.775 14.165 17.315 14.355 ;
      RECT 3.270 12.300 3.870 13.720 ;
      RECT 3.475 11.785 3.665 11.975 ;
      RECT 3.475 15.025 3.665 15.215 ;
      RECT 3.965 9.145 5.385 9.335 ;
      RECT 5.120 12.300 5.720 13.720 ;
      RECT 6.970 12.300 7.570 13.720 ;
      RECT 8.820 12.300 9.420 13.720 ;
      RECT 10.670 12.300 11.270 13.720 ;
      RECT 11.455 4.105 11.645 4.295 ;
      RECT 12.520 12.300 13.120 13.720 ;
      RECT 12.715 4.525 12.905 4.715 ;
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
      RECT 51.485 14.165 58.645 14.355 ;
      RECT 51.990 12.300 52.590 13.720 ;
      RECT 52.195 11.785 52.385 11.975 ;
      RECT 52.685 9.145 53.285 9.335 ;
      RECT 53.840 12.300 54.440 13.720 ;
      RECT 55.690 12.300 56.290 13.720 ;
      RECT 57.540 12.300 58.140 13.720 ;
      RECT 61.885 1.305 64.535 1.495 ;
      RECT 61.885 8.415 64.535 8.605 ;
      RECT 61.885 10.965 64.535 11.155 ;
      RECT 66.085 1.305 68.735 1.495 ;
      RECT 66.085 8.410 68.735 8.600 ;
      RECT 72.355 3.825 72.545 4.015 ;
      RECT 72.355 5.885 72.545 6.075 ;
      RECT 74.250 7.185 74.850 7.375 ;
      RECT 76.350 1.305 76.950 1.495 ;
      RECT 76.350 11.365 76.950 11.555 ;
      RECT 78.655 11.865 78.845 12.055 ;
      RECT 80.550 8.445 81.150 8.635 ;
      RECT 82.650 1.305 83.250 1.495 ;
      RECT 82.650 10.115 83.250 10.305 ;
    LAYER Metal2 ;
      RECT 1.785 11.615 1.995 15.265 ;
      RECT 3.465 11.215 3.675 11.905 ;
      RECT 3.465 11.735 3.675 12.025 ;
      RECT 12.705 4.275 12.915 4.965 ;
      RECT 22.785 4.475 22.995 11.865 ;
      RECT 22.785 11.735 22.995 12.025 ;
      RECT 22.785 14.115 22.995 14.405 ;
      RECT 22.785 14.165 22.995 14.855 ;
      RECT 45.885 11.215 46.095 11.905 ;
      RECT 45.885 11.735 46.095 12.025 ;
      RECT 45.885 14.005 46.095 14.295 ;
      RECT 45.885 14.135 46.095 14.825 ;
      RECT 47.565 11.615 47.775 14.425 ;
      RECT 52.185 11.215 52.395 11.905 ;
      RECT 52.185 11.735 52.395 12.025 ;
      RECT 66.045 6.155 66.255 9.805 ;
      RECT 72.345 3.675 72.555 4.765 ;
      RECT 72.345 5.835 72.555 6.125 ;
      RECT 72.345 5.955 72.555 6.645 ;
      RECT 76.545 11.615 76.755 14.845 ;
      RECT 78.645 11.815 78.855 12.105 ;
      RECT 78.645 11.835 78.855 12.525 ;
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
      RECT 61.780 1.320 64.640 1.480 ;
      RECT 61.780 8.430 64.640 8.590 ;
      RECT 61.780 10.980 64.640 11.140 ;
      RECT 61.780 18.090 64.640 18.250 ;
      RECT 65.980 1.320 68.840 1.480 ;
      RECT 65.980 8.425 68.840 8.585 ;
      RECT 71.520 3.840 73.380 4.000 ;
      RECT 71.520 5.900 73.380 6.060 ;
      RECT 74.120 7.200 74.980 7.360 ;
      RECT 74.120 17.260 74.980 17.420 ;
      RECT 76.220 1.320 77.080 1.480 ;
      RECT 76.220 11.380 77.080 11.540 ;
      RECT 78.570 1.320 78.930 1.480 ;
      RECT 78.570 11.880 78.930 12.040 ;
      RECT 80.420 8.460 81.280 8.620 ;
      RECT 80.420 17.270 81.280 17.430 ;
      RECT 82.520 1.320 83.380 1.480 ;
      RECT 82.520 10.130 83.380 10.290 ;
    LAYER Metal1 ;
      RECT 1.745 15.015 3.715 15.225 ;
      RECT 2.595 11.760 17.495 12.000 ;
      RECT 12.595 4.515 13.025 4.725 ;
      RECT 12.730 1.680 12.890 3.680 ;
      RECT 12.730 3.670 12.890 4.620 ;
      RECT 21.915 11.760 40.515 12.000 ;
      RECT 45.015 11.760 46.965 12.000 ;
      RECT 45.065 14.030 46.915 14.270 ;
      RECT 51.315 11.760 58.815 12.000 ;
      RECT 71.470 3.770 73.430 4.070 ;
      RECT 71.470 5.830 73.430 6.130 ;
      RECT 78.520 11.810 78.980 12.110 ;
    LAYER Via2 ;
      RECT 1.795 11.665 1.985 11.855 ;
      RECT 2.635 14.185 4.505 16.055 ;
      RECT 3.475 11.665 3.665 11.855 ;
      RECT 11.455 5.785 11.645 5.975 ;
      RECT 12.715 4.525 12.905 4.715 ;
      RECT 19.435 8.725 21.305 10.595 ;
      RECT 19.435 14.185 21.305 16.055 ;
      RECT 22.795 4.525 22.985 4.715 ;
      RECT 22.795 14.605 22.985 14.795 ;
      RECT 42.115 16.705 43.145 17.735 ;
      RECT 43.795 5.785 43.985 5.975 ;
      RECT 43.795 17.125 43.985 17.315 ;
      RECT 45.895 11.665 46.085 11.855 ;
      RECT 45.895 14.185 46.085 14.375 ;
      RECT 47.575 11.665 47.765 11.855 ;
      RECT 47.575 14.185 47.765 14.375 ;
      RECT 51.775 15.445 52.805 17.735 ;
      RECT 52.195 11.665 52.385 11.855 ;
      RECT 62.275 1.165 64.145 3.035 ;
      RECT 66.055 6.205 66.245 6.395 ;
      RECT 66.055 8.725 68.345 10.595 ;
      RECT 66.475 1.165 68.345 3.035 ;
      RECT 72.355 4.525 72.545 4.715 ;
      RECT 72.355 6.205 72.545 6.395 ;
      RECT 74.035 1.165 75.065 2.195 ;
      RECT 76.135 1.165 77.165 2.195 ;
      RECT 76.555 11.665 76.745 12.275 ;
      RECT 76.555 14.605 76.745 14.795 ;
      RECT 78.655 12.085 78.845 12.275 ;
      RECT 80.335 1.165 81.365 2.195 ;
      RECT 82.435 1.165 83.465 2.195 ;
      RECT 82.435 15.445 83.465 16.475 ;
    LAYER Metal3 ;
      RECT 1.745 11.655 3.715 11.865 ;
      RECT 12.665 4.515 72.595 4.725 ;
      RECT 22.745 14.595 76.795 14.805 ;
      RECT 45.845 11.655 76.795 11.865 ;
      RECT 45.845 14.175 47.815 14.385 ;
      RECT 66.005 6.195 72.595 6.405 ;
      RECT 76.505 12.075 78.895 12.285 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 14.135 4.555 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 2.585 14.155 17.365 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 19.385 8.675 21.355 16.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 61.835 1.115 64.585 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.240 ;
      RECT 61.835 8.405 64.585 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 61.835 9.095 64.585 11.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 62.225 8.675 64.195 11.065 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 66.035 1.115 68.785 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.245 ;
      RECT 66.035 8.400 68.785 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 73.985 1.115 75.115 7.285 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 73.985 6.155 75.115 7.385 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 76.085 1.115 77.215 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 76.085 11.355 77.215 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 80.285 1.115 81.415 8.545 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 80.285 7.415 81.415 8.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 82.385 1.115 83.515 2.245 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 2.645 14.040 17.445 14.480 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 3.220 12.235 3.920 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 5.070 12.235 5.770 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 6.920 12.235 7.620 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 8.770 12.235 9.470 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 10.620 12.235 11.320 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 12.470 12.235 13.170 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 14.320 12.235 15.020 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 16.170 12.235 16.870 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 21.965 14.040 40.465 14.480 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 22.540 12.235 23.240 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 24.390 12.235 25.090 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 26.240 12.235 26.940 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 28.090 12.235 28.790 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 29.940 12.235 30.640 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 31.790 12.235 32.490 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 33.640 12.235 34.340 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 35.490 12.235 36.190 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 37.340 12.235 38.040 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 39.190 12.235 39.890 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 45.640 12.235 46.340 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 51.365 14.040 58.765 14.480 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 51.940 12.235 52.640 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 53.790 12.235 54.490 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 55.640 12.235 56.340 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 57.490 12.235 58.190 13.790 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 61.730 1.150 64.690 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.610 ;
      RECT 61.730 8.360 64.690 9.970 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.610 ;
      RECT 61.730 9.600 64.690 11.210 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 65.930 1.150 68.890 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.610 ;
      RECT 65.930 8.355 68.890 9.965 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.580 ;
      RECT 74.070 6.850 75.030 7.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 76.170 1.150 77.130 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.580 ;
      RECT 76.170 11.310 77.130 11.890 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.690 ;
      RECT 80.370 8.000 81.330 8.690 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 82.470 1.150 83.430 1.550 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 14.135 21.355 16.105 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 19.385 8.675 68.395 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 62.225 1.115 68.395 3.085 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 73.985 1.115 77.215 2.245 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 80.285 1.115 83.515 2.245 ;
  END
END rg_bias_1

END LIBRARY
