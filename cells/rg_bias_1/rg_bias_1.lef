VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bias_1 0 0 ;
  SIZE 89.280 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 89.280 17.325 ;
        RECT 11.445 4.055 11.655 6.025 ;
        RECT 50.505 5.735 50.715 15.265 ;
        RECT 51.435 14.155 58.695 15.685 ;
        RECT 51.725 14.555 52.855 17.785 ;
        RECT 86.585 10.105 87.715 11.485 ;
        RECT 86.585 10.355 87.715 16.525 ;
      LAYER Metal1 ;
        RECT 11.405 4.095 12.495 4.305 ;
        RECT 12.285 4.070 12.495 4.330 ;
        RECT 50.465 15.015 52.435 15.225 ;
        RECT 86.670 10.060 87.630 10.750 ;
      LAYER Metal3 ;
        RECT 11.405 5.775 50.755 5.985 ;
        RECT 51.725 15.395 87.715 16.525 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 89.280 19.120 ;
        RECT 78.270 17.190 79.230 17.490 ;
        RECT 78.270 17.480 79.230 17.980 ;
        RECT 84.570 17.200 85.530 17.500 ;
        RECT 84.570 17.490 85.530 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 2.645 12.235 17.445 13.790 ;
        RECT 3.915 9.095 5.435 13.012 ;
        RECT 21.965 12.235 40.465 13.790 ;
        RECT 23.235 9.095 23.935 13.012 ;
        RECT 45.065 12.235 46.915 13.790 ;
        RECT 46.335 9.095 46.915 13.012 ;
        RECT 51.365 12.235 58.765 13.790 ;
        RECT 52.635 9.095 53.335 13.012 ;
      LAYER Metal1 ;
        RECT 0.000 -0.220 89.280 0.930 ;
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
        RECT 82.720 0.920 83.180 1.260 ;
        RECT 82.720 1.250 83.180 1.550 ;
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
      RECT 50.515 15.025 50.705 15.215 ;
      RECT 51.485 14.165 58.645 14.355 ;
      RECT 51.990 12.300 52.590 13.720 ;
      RECT 52.195 11.785 52.385 11.975 ;
      RECT 52.195 15.025 52.385 15.215 ;
      RECT 52.685 9.145 53.285 9.335 ;
      RECT 53.840 12.300 54.440 13.720 ;
      RECT 55.690 12.300 56.290 13.720 ;
      RECT 57.540 12.300 58.140 13.720 ;
      RECT 62.695 2.005 63.725 3.035 ;
      RECT 62.910 1.305 63.510 1.495 ;
      RECT 62.910 8.465 63.510 8.655 ;
      RECT 62.910 10.965 63.510 11.155 ;
      RECT 64.795 2.005 65.825 3.035 ;
      RECT 65.010 1.305 65.610 1.495 ;
      RECT 65.010 8.465 65.610 8.655 ;
      RECT 65.010 10.965 65.610 11.155 ;
      RECT 66.895 2.005 67.925 3.035 ;
      RECT 66.895 6.625 67.925 7.655 ;
      RECT 67.110 1.305 67.710 1.495 ;
      RECT 67.110 8.465 67.710 8.655 ;
      RECT 67.110 10.965 67.710 11.155 ;
      RECT 68.995 6.625 70.025 7.655 ;
      RECT 69.210 1.305 69.810 1.495 ;
      RECT 69.210 8.465 69.810 8.655 ;
      RECT 71.310 1.305 71.910 1.495 ;
      RECT 71.310 8.465 71.910 8.655 ;
      RECT 73.410 1.305 74.010 1.495 ;
      RECT 73.410 8.465 74.010 8.655 ;
      RECT 76.555 3.825 76.745 4.015 ;
      RECT 76.555 5.885 76.745 6.075 ;
      RECT 78.450 7.185 79.050 7.375 ;
      RECT 80.550 1.305 81.150 1.495 ;
      RECT 80.550 11.365 81.150 11.555 ;
      RECT 82.855 11.865 83.045 12.055 ;
      RECT 84.750 8.445 85.350 8.635 ;
      RECT 86.850 1.305 87.450 1.495 ;
      RECT 86.850 10.115 87.450 10.305 ;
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
      RECT 61.845 1.535 62.055 6.445 ;
      RECT 76.545 3.675 76.755 4.765 ;
      RECT 76.545 5.835 76.755 6.125 ;
      RECT 76.545 5.955 76.755 6.645 ;
      RECT 80.745 11.615 80.955 14.845 ;
      RECT 82.845 11.815 83.055 12.105 ;
      RECT 82.845 11.835 83.055 12.525 ;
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
      RECT 62.780 1.320 63.640 1.480 ;
      RECT 62.780 8.480 63.640 8.640 ;
      RECT 62.780 10.980 63.640 11.140 ;
      RECT 62.780 18.140 63.640 18.300 ;
      RECT 64.880 1.320 65.740 1.480 ;
      RECT 64.880 8.480 65.740 8.640 ;
      RECT 64.880 10.980 65.740 11.140 ;
      RECT 64.880 18.140 65.740 18.300 ;
      RECT 66.980 1.320 67.840 1.480 ;
      RECT 66.980 8.480 67.840 8.640 ;
      RECT 66.980 10.980 67.840 11.140 ;
      RECT 66.980 18.140 67.840 18.300 ;
      RECT 69.080 1.320 69.940 1.480 ;
      RECT 69.080 8.480 69.940 8.640 ;
      RECT 71.180 1.320 72.040 1.480 ;
      RECT 71.180 8.480 72.040 8.640 ;
      RECT 73.280 1.320 74.140 1.480 ;
      RECT 73.280 8.480 74.140 8.640 ;
      RECT 75.720 3.840 77.580 4.000 ;
      RECT 75.720 5.900 77.580 6.060 ;
      RECT 78.320 7.200 79.180 7.360 ;
      RECT 78.320 17.260 79.180 17.420 ;
      RECT 80.420 1.320 81.280 1.480 ;
      RECT 80.420 11.380 81.280 11.540 ;
      RECT 82.770 1.320 83.130 1.480 ;
      RECT 82.770 11.880 83.130 12.040 ;
      RECT 84.620 8.460 85.480 8.620 ;
      RECT 84.620 17.270 85.480 17.430 ;
      RECT 86.720 1.320 87.580 1.480 ;
      RECT 86.720 10.130 87.580 10.290 ;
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
      RECT 75.670 3.770 77.630 4.070 ;
      RECT 75.670 5.830 77.630 6.130 ;
      RECT 82.720 11.810 83.180 12.110 ;
    LAYER Via2 ;
      RECT 1.795 11.665 1.985 11.855 ;
      RECT 3.055 14.185 4.085 15.215 ;
      RECT 3.475 11.665 3.665 11.855 ;
      RECT 11.455 5.785 11.645 5.975 ;
      RECT 12.715 4.525 12.905 4.715 ;
      RECT 20.275 1.165 21.305 2.195 ;
      RECT 20.275 14.185 21.305 15.215 ;
      RECT 22.795 4.525 22.985 4.715 ;
      RECT 22.795 14.605 22.985 14.795 ;
      RECT 45.895 11.665 46.085 11.855 ;
      RECT 45.895 14.185 46.085 14.375 ;
      RECT 47.575 11.665 47.765 11.855 ;
      RECT 47.575 14.185 47.765 14.375 ;
      RECT 50.515 5.785 50.705 5.975 ;
      RECT 51.775 15.445 52.805 16.475 ;
      RECT 52.195 11.665 52.385 11.855 ;
      RECT 61.855 1.585 62.045 1.775 ;
      RECT 61.855 6.205 62.045 6.395 ;
      RECT 62.695 9.985 63.725 11.015 ;
      RECT 64.795 9.985 65.825 11.015 ;
      RECT 66.895 9.985 67.925 11.015 ;
      RECT 68.995 1.165 70.025 2.195 ;
      RECT 68.995 8.725 70.025 9.755 ;
      RECT 71.095 1.165 72.125 2.195 ;
      RECT 71.095 8.725 72.125 9.755 ;
      RECT 73.195 1.165 74.225 2.195 ;
      RECT 73.195 8.725 74.225 9.755 ;
      RECT 76.555 4.525 76.745 4.715 ;
      RECT 76.555 6.205 76.745 6.395 ;
      RECT 78.235 1.165 79.265 2.195 ;
      RECT 80.335 1.165 81.365 2.195 ;
      RECT 80.755 11.665 80.945 12.275 ;
      RECT 80.755 14.605 80.945 14.795 ;
      RECT 82.855 12.085 83.045 12.275 ;
      RECT 84.535 1.165 85.565 2.195 ;
      RECT 86.635 1.165 87.665 2.195 ;
      RECT 86.635 15.445 87.665 16.475 ;
    LAYER Metal3 ;
      RECT 1.745 11.655 3.715 11.865 ;
      RECT 12.665 4.515 76.795 4.725 ;
      RECT 22.745 14.595 80.995 14.805 ;
      RECT 45.845 11.655 80.995 11.865 ;
      RECT 45.845 14.175 47.815 14.385 ;
      RECT 61.805 6.195 76.795 6.405 ;
      RECT 80.705 12.075 83.095 12.285 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.530 ;
      RECT 2.725 14.155 17.365 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 3.005 14.135 4.135 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 20.225 1.115 21.355 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 62.645 1.115 63.775 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 62.645 8.455 63.775 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 62.645 8.675 63.775 11.065 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 62.645 9.935 63.775 11.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 64.745 1.115 65.875 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 64.745 8.455 65.875 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 64.745 8.675 65.875 11.065 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 64.745 9.935 65.875 11.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 66.845 1.115 67.975 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 66.845 8.455 67.975 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 66.845 8.675 67.975 11.065 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 66.845 9.935 67.975 11.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 68.945 1.115 70.075 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 68.945 6.575 70.075 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 71.045 1.115 72.175 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 71.045 8.455 72.175 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 73.145 1.115 74.275 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 73.145 8.455 74.275 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 78.185 1.115 79.315 7.285 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 78.185 6.155 79.315 7.385 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 80.285 1.115 81.415 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 80.285 11.355 81.415 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 84.485 1.115 85.615 8.545 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 84.485 7.415 85.615 8.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 86.585 1.115 87.715 2.245 ;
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
    LAYER Metal1 DESIGNRULEWIDTH 1.130 ;
      RECT 62.645 1.955 67.975 3.085 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 62.730 1.150 63.690 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 62.730 8.410 63.690 8.950 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 62.730 10.670 63.690 11.210 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 64.830 1.150 65.790 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 64.830 8.410 65.790 8.950 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 64.830 10.670 65.790 11.210 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.130 ;
      RECT 66.845 6.575 70.075 7.705 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 66.930 1.150 67.890 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 66.930 8.410 67.890 8.950 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 66.930 10.670 67.890 11.210 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 69.030 1.150 69.990 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 69.030 8.410 69.990 8.950 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 71.130 1.150 72.090 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 71.130 8.410 72.090 8.950 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 73.230 1.150 74.190 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.540 ;
      RECT 73.230 8.410 74.190 8.950 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.580 ;
      RECT 78.270 6.850 79.230 7.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 80.370 1.150 81.330 1.550 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.580 ;
      RECT 80.370 11.310 81.330 11.890 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.690 ;
      RECT 84.570 8.000 85.530 8.690 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.400 ;
      RECT 86.670 1.150 87.630 1.550 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 3.005 14.135 21.355 15.265 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 20.225 1.115 74.275 2.245 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 62.645 9.935 67.975 11.065 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 68.945 8.675 74.275 9.805 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 78.185 1.115 81.415 2.245 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 84.485 1.115 87.715 2.245 ;
  END
END rg_bias_1

END LIBRARY
