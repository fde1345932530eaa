VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_latcht_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_latcht_2 0 0 ;
  SIZE 84.480 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.415 4.895 45.045 6.025 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 78.015 4.895 78.645 6.025 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.315 6.575 0.945 7.705 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.295 6.995 29.925 8.125 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 80.285 6.575 82.255 7.705 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.505 14.975 36.475 16.105 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 14.765 4.935 15.435 5.145 ;
        RECT 15.225 4.910 15.435 5.170 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 84.480 17.325 ;
        RECT 14.805 4.895 15.015 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 84.480 19.120 ;
        RECT 38.380 14.710 41.840 15.010 ;
        RECT 38.380 15.000 41.840 17.980 ;
        RECT 79.540 14.710 83.000 15.010 ;
        RECT 79.540 15.000 83.000 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 84.480 0.930 ;
        RECT 9.200 0.920 9.700 0.970 ;
        RECT 9.200 0.960 9.700 1.560 ;
        RECT 14.790 0.920 14.950 2.530 ;
        RECT 14.790 2.520 14.950 4.520 ;
        RECT 16.550 0.920 16.710 2.530 ;
        RECT 16.550 2.520 16.710 4.520 ;
        RECT 18.310 0.920 18.470 2.530 ;
        RECT 18.310 2.520 18.470 4.520 ;
        RECT 20.070 0.920 20.230 2.530 ;
        RECT 20.070 2.520 20.230 4.520 ;
        RECT 21.830 0.920 21.990 2.530 ;
        RECT 21.830 2.520 21.990 4.520 ;
        RECT 23.590 0.920 23.750 2.530 ;
        RECT 23.590 2.520 23.750 4.520 ;
        RECT 25.350 0.920 25.510 2.530 ;
        RECT 25.350 2.520 25.510 4.520 ;
        RECT 27.110 0.920 27.270 2.530 ;
        RECT 27.110 2.520 27.270 4.520 ;
        RECT 44.270 0.920 44.630 6.890 ;
        RECT 44.270 6.700 44.630 13.070 ;
        RECT 44.270 6.700 50.230 7.060 ;
        RECT 44.270 12.710 50.230 13.070 ;
        RECT 49.870 6.700 50.230 13.070 ;
        RECT 50.050 6.700 53.690 7.060 ;
        RECT 50.050 12.710 53.690 13.070 ;
        RECT 53.510 6.700 53.870 13.070 ;
        RECT 53.510 6.700 59.470 7.060 ;
        RECT 53.510 12.710 59.470 13.070 ;
        RECT 59.110 6.700 59.470 13.070 ;
        RECT 59.290 6.700 62.930 7.060 ;
        RECT 59.290 12.710 62.930 13.070 ;
        RECT 62.750 6.700 63.110 13.070 ;
        RECT 62.750 6.700 68.710 7.060 ;
        RECT 62.750 12.710 68.710 13.070 ;
        RECT 68.350 6.700 68.710 13.070 ;
        RECT 68.530 6.700 72.170 7.060 ;
        RECT 68.530 12.710 72.170 13.070 ;
        RECT 71.990 6.700 72.350 13.070 ;
        RECT 71.990 6.700 77.950 7.060 ;
        RECT 71.990 12.710 77.950 13.070 ;
        RECT 77.590 6.700 77.950 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.535 4.105 0.725 4.295 ;
      RECT 1.285 2.005 1.475 2.195 ;
      RECT 1.795 4.525 1.985 4.715 ;
      RECT 2.305 2.005 2.495 2.195 ;
      RECT 2.815 4.525 3.005 4.715 ;
      RECT 3.325 2.005 3.515 2.195 ;
      RECT 3.835 4.525 4.025 4.715 ;
      RECT 4.345 2.005 4.535 2.195 ;
      RECT 4.855 4.525 5.045 4.715 ;
      RECT 5.365 2.005 5.555 2.195 ;
      RECT 5.875 4.525 6.065 4.715 ;
      RECT 6.385 2.005 6.575 2.195 ;
      RECT 6.895 4.525 7.085 4.715 ;
      RECT 7.405 2.005 7.595 2.195 ;
      RECT 7.915 4.525 8.105 4.715 ;
      RECT 8.425 2.005 8.615 2.195 ;
      RECT 8.935 4.525 9.125 4.715 ;
      RECT 9.445 2.005 9.635 2.195 ;
      RECT 9.955 4.525 10.145 4.715 ;
      RECT 10.465 2.005 10.655 2.195 ;
      RECT 10.975 4.525 11.165 4.715 ;
      RECT 11.485 2.005 11.675 2.195 ;
      RECT 11.995 4.525 12.185 4.715 ;
      RECT 12.505 2.005 12.695 2.195 ;
      RECT 14.815 4.945 15.005 5.135 ;
      RECT 15.655 5.365 15.845 5.555 ;
      RECT 17.415 5.365 17.605 5.555 ;
      RECT 19.175 5.365 19.365 5.555 ;
      RECT 20.935 5.365 21.125 5.555 ;
      RECT 22.695 5.365 22.885 5.555 ;
      RECT 24.455 5.365 24.645 5.555 ;
      RECT 26.215 5.365 26.405 5.555 ;
      RECT 29.515 4.105 29.705 4.295 ;
      RECT 30.265 2.005 30.455 2.195 ;
      RECT 30.775 4.525 30.965 4.715 ;
      RECT 31.285 2.005 31.475 2.195 ;
      RECT 31.795 4.525 31.985 4.715 ;
      RECT 32.305 2.005 32.495 2.195 ;
      RECT 32.815 4.525 33.005 4.715 ;
      RECT 33.325 2.005 33.515 2.195 ;
      RECT 33.835 4.525 34.025 4.715 ;
      RECT 34.345 2.005 34.535 2.195 ;
      RECT 34.855 4.525 35.045 4.715 ;
      RECT 35.365 2.005 35.555 2.195 ;
      RECT 35.875 4.525 36.065 4.715 ;
      RECT 36.385 2.005 36.575 2.195 ;
      RECT 36.895 4.525 37.085 4.715 ;
      RECT 37.405 2.005 37.595 2.195 ;
      RECT 37.915 4.525 38.105 4.715 ;
      RECT 38.425 2.005 38.615 2.195 ;
      RECT 38.580 12.225 41.640 12.415 ;
      RECT 38.935 4.525 39.125 4.715 ;
      RECT 39.445 2.005 39.635 2.195 ;
      RECT 39.955 4.525 40.145 4.715 ;
      RECT 40.465 2.005 40.655 2.195 ;
      RECT 40.975 4.525 41.165 4.715 ;
      RECT 41.485 2.005 41.675 2.195 ;
      RECT 46.540 10.695 47.960 11.295 ;
      RECT 46.950 8.940 47.550 10.360 ;
      RECT 47.155 8.425 47.345 8.615 ;
      RECT 55.780 10.695 57.200 11.295 ;
      RECT 55.975 7.885 56.585 8.075 ;
      RECT 56.190 8.940 56.790 10.360 ;
      RECT 56.395 8.425 56.585 8.615 ;
      RECT 56.395 13.345 56.585 13.535 ;
      RECT 63.535 7.885 63.725 8.075 ;
      RECT 63.535 13.345 63.725 13.535 ;
      RECT 63.955 12.085 64.145 12.275 ;
      RECT 65.020 10.695 66.440 11.295 ;
      RECT 65.430 8.940 66.030 10.360 ;
      RECT 65.635 7.885 65.825 8.075 ;
      RECT 65.635 8.425 65.825 8.615 ;
      RECT 65.635 12.085 65.825 12.275 ;
      RECT 74.260 10.695 75.680 11.295 ;
      RECT 74.670 8.940 75.270 10.360 ;
      RECT 74.875 8.425 75.065 8.615 ;
      RECT 79.740 12.225 82.800 12.415 ;
    LAYER Cont ;
      RECT 1.300 2.590 1.460 2.750 ;
      RECT 1.300 3.230 1.460 3.390 ;
      RECT 1.390 4.120 1.550 4.280 ;
      RECT 1.810 2.590 1.970 2.750 ;
      RECT 1.810 3.230 1.970 3.390 ;
      RECT 2.320 2.590 2.480 2.750 ;
      RECT 2.320 3.230 2.480 3.390 ;
      RECT 2.830 2.590 2.990 2.750 ;
      RECT 2.830 3.230 2.990 3.390 ;
      RECT 3.340 2.590 3.500 2.750 ;
      RECT 3.340 3.230 3.500 3.390 ;
      RECT 3.850 2.590 4.010 2.750 ;
      RECT 3.850 3.230 4.010 3.390 ;
      RECT 4.360 2.590 4.520 2.750 ;
      RECT 4.360 3.230 4.520 3.390 ;
      RECT 4.870 2.590 5.030 2.750 ;
      RECT 4.870 3.230 5.030 3.390 ;
      RECT 5.380 2.590 5.540 2.750 ;
      RECT 5.380 3.230 5.540 3.390 ;
      RECT 5.890 2.590 6.050 2.750 ;
      RECT 5.890 3.230 6.050 3.390 ;
      RECT 6.400 2.590 6.560 2.750 ;
      RECT 6.400 3.230 6.560 3.390 ;
      RECT 6.910 2.590 7.070 2.750 ;
      RECT 6.910 3.230 7.070 3.390 ;
      RECT 7.420 2.590 7.580 2.750 ;
      RECT 7.420 3.230 7.580 3.390 ;
      RECT 7.930 2.590 8.090 2.750 ;
      RECT 7.930 3.230 8.090 3.390 ;
      RECT 8.440 2.590 8.600 2.750 ;
      RECT 8.440 3.230 8.600 3.390 ;
      RECT 8.950 2.590 9.110 2.750 ;
      RECT 8.950 3.230 9.110 3.390 ;
      RECT 9.200 1.010 9.700 1.510 ;
      RECT 9.460 2.590 9.620 2.750 ;
      RECT 9.460 3.230 9.620 3.390 ;
      RECT 9.970 2.590 10.130 2.750 ;
      RECT 9.970 3.230 10.130 3.390 ;
      RECT 10.480 2.590 10.640 2.750 ;
      RECT 10.480 3.230 10.640 3.390 ;
      RECT 10.990 2.590 11.150 2.750 ;
      RECT 10.990 3.230 11.150 3.390 ;
      RECT 11.500 2.590 11.660 2.750 ;
      RECT 11.500 3.230 11.660 3.390 ;
      RECT 12.010 2.590 12.170 2.750 ;
      RECT 12.010 3.230 12.170 3.390 ;
      RECT 12.520 2.590 12.680 2.750 ;
      RECT 12.520 3.230 12.680 3.390 ;
      RECT 14.790 2.590 14.950 4.450 ;
      RECT 15.250 4.960 15.410 5.120 ;
      RECT 15.670 2.590 15.830 4.450 ;
      RECT 16.550 2.590 16.710 4.450 ;
      RECT 17.430 2.590 17.590 4.450 ;
      RECT 18.310 2.590 18.470 4.450 ;
      RECT 19.190 2.590 19.350 4.450 ;
      RECT 20.070 2.590 20.230 4.450 ;
      RECT 20.950 2.590 21.110 4.450 ;
      RECT 21.830 2.590 21.990 4.450 ;
      RECT 22.710 2.590 22.870 4.450 ;
      RECT 23.590 2.590 23.750 4.450 ;
      RECT 24.470 2.590 24.630 4.450 ;
      RECT 25.350 2.590 25.510 4.450 ;
      RECT 26.230 2.590 26.390 4.450 ;
      RECT 27.110 2.590 27.270 4.450 ;
      RECT 30.280 2.590 30.440 2.750 ;
      RECT 30.280 3.230 30.440 3.390 ;
      RECT 30.370 4.120 30.530 4.280 ;
      RECT 30.790 2.590 30.950 2.750 ;
      RECT 30.790 3.230 30.950 3.390 ;
      RECT 31.300 2.590 31.460 2.750 ;
      RECT 31.300 3.230 31.460 3.390 ;
      RECT 31.810 2.590 31.970 2.750 ;
      RECT 31.810 3.230 31.970 3.390 ;
      RECT 32.320 2.590 32.480 2.750 ;
      RECT 32.320 3.230 32.480 3.390 ;
      RECT 32.830 2.590 32.990 2.750 ;
      RECT 32.830 3.230 32.990 3.390 ;
      RECT 33.340 2.590 33.500 2.750 ;
      RECT 33.340 3.230 33.500 3.390 ;
      RECT 33.850 2.590 34.010 2.750 ;
      RECT 33.850 3.230 34.010 3.390 ;
      RECT 34.360 2.590 34.520 2.750 ;
      RECT 34.360 3.230 34.520 3.390 ;
      RECT 34.870 2.590 35.030 2.750 ;
      RECT 34.870 3.230 35.030 3.390 ;
      RECT 35.380 2.590 35.540 2.750 ;
      RECT 35.380 3.230 35.540 3.390 ;
      RECT 35.890 2.590 36.050 2.750 ;
      RECT 35.890 3.230 36.050 3.390 ;
      RECT 36.400 2.590 36.560 2.750 ;
      RECT 36.400 3.230 36.560 3.390 ;
      RECT 36.910 2.590 37.070 2.750 ;
      RECT 36.910 3.230 37.070 3.390 ;
      RECT 37.420 2.590 37.580 2.750 ;
      RECT 37.420 3.230 37.580 3.390 ;
      RECT 37.930 2.590 38.090 2.750 ;
      RECT 37.930 3.230 38.090 3.390 ;
      RECT 38.430 12.240 41.790 12.400 ;
      RECT 38.430 14.780 41.790 14.940 ;
      RECT 38.440 2.590 38.600 2.750 ;
      RECT 38.440 3.230 38.600 3.390 ;
      RECT 38.950 2.590 39.110 2.750 ;
      RECT 38.950 3.230 39.110 3.390 ;
      RECT 39.460 2.590 39.620 2.750 ;
      RECT 39.460 3.230 39.620 3.390 ;
      RECT 39.970 2.590 40.130 2.750 ;
      RECT 39.970 3.230 40.130 3.390 ;
      RECT 40.480 2.590 40.640 2.750 ;
      RECT 40.480 3.230 40.640 3.390 ;
      RECT 40.990 2.590 41.150 2.750 ;
      RECT 40.990 3.230 41.150 3.390 ;
      RECT 41.500 2.590 41.660 2.750 ;
      RECT 41.500 3.230 41.660 3.390 ;
      RECT 44.370 7.255 44.530 12.515 ;
      RECT 44.450 6.800 50.050 6.960 ;
      RECT 44.450 12.810 50.050 12.970 ;
      RECT 46.425 10.710 48.075 10.870 ;
      RECT 46.490 8.440 48.010 8.600 ;
      RECT 49.970 7.255 50.130 12.515 ;
      RECT 53.610 7.255 53.770 12.515 ;
      RECT 53.690 6.800 59.290 6.960 ;
      RECT 53.690 12.810 59.290 12.970 ;
      RECT 55.665 10.710 57.315 10.870 ;
      RECT 55.730 8.440 57.250 8.600 ;
      RECT 59.210 7.255 59.370 12.515 ;
      RECT 62.850 7.255 63.010 12.515 ;
      RECT 62.930 6.800 68.530 6.960 ;
      RECT 62.930 12.810 68.530 12.970 ;
      RECT 64.905 10.710 66.555 10.870 ;
      RECT 64.970 8.440 66.490 8.600 ;
      RECT 68.450 7.255 68.610 12.515 ;
      RECT 72.090 7.255 72.250 12.515 ;
      RECT 72.170 6.800 77.770 6.960 ;
      RECT 72.170 12.810 77.770 12.970 ;
      RECT 74.145 10.710 75.795 10.870 ;
      RECT 74.210 8.440 75.730 8.600 ;
      RECT 77.690 7.255 77.850 12.515 ;
      RECT 79.590 12.240 82.950 12.400 ;
      RECT 79.590 14.780 82.950 14.940 ;
    LAYER Via2 ;
      RECT 5.995 2.005 7.865 3.875 ;
      RECT 5.995 8.725 7.865 10.595 ;
      RECT 20.275 2.005 22.145 3.875 ;
      RECT 34.555 12.505 36.425 14.375 ;
      RECT 34.975 2.005 36.845 3.875 ;
      RECT 34.975 4.945 36.845 6.815 ;
      RECT 39.175 12.505 41.045 14.375 ;
      RECT 42.115 2.425 43.985 4.295 ;
      RECT 42.115 4.945 43.985 6.815 ;
      RECT 44.635 7.885 44.825 8.075 ;
      RECT 46.315 12.505 48.185 16.055 ;
      RECT 46.540 9.145 47.960 10.155 ;
      RECT 47.155 7.885 47.345 8.075 ;
      RECT 53.035 9.145 54.905 13.115 ;
      RECT 55.555 14.185 57.425 16.055 ;
      RECT 55.780 9.145 57.200 10.155 ;
      RECT 55.975 6.205 56.165 6.395 ;
      RECT 58.075 2.425 59.945 4.295 ;
      RECT 58.075 8.305 59.945 10.175 ;
      RECT 63.955 6.205 64.145 6.395 ;
      RECT 64.795 14.185 66.665 16.055 ;
      RECT 65.020 9.145 66.440 10.155 ;
      RECT 71.515 9.145 73.385 13.115 ;
      RECT 74.035 12.085 76.325 16.055 ;
      RECT 74.260 9.145 75.680 10.155 ;
      RECT 74.875 7.885 75.065 8.075 ;
      RECT 78.235 7.885 78.425 8.075 ;
      RECT 80.335 14.185 82.205 16.055 ;
    LAYER Metal3 ;
      RECT 44.585 7.875 47.395 8.085 ;
      RECT 52.985 11.065 54.955 11.195 ;
      RECT 55.925 6.195 64.195 6.405 ;
      RECT 71.465 11.065 73.435 11.195 ;
      RECT 73.985 14.005 76.375 14.135 ;
      RECT 74.825 7.875 78.475 8.085 ;
    LAYER Metal1 ;
      RECT 0.485 4.095 1.575 4.305 ;
      RECT 1.275 1.955 1.485 2.245 ;
      RECT 1.300 2.235 1.460 2.530 ;
      RECT 1.300 2.520 1.460 3.460 ;
      RECT 1.365 4.070 1.575 4.330 ;
      RECT 1.785 4.475 1.995 4.765 ;
      RECT 1.810 2.520 1.970 3.460 ;
      RECT 1.810 3.450 1.970 4.485 ;
      RECT 2.295 1.955 2.505 2.245 ;
      RECT 2.320 2.235 2.480 2.530 ;
      RECT 2.320 2.520 2.480 3.460 ;
      RECT 2.805 4.475 3.015 4.765 ;
      RECT 2.830 2.520 2.990 3.460 ;
      RECT 2.830 3.450 2.990 4.485 ;
      RECT 3.315 1.955 3.525 2.245 ;
      RECT 3.340 2.235 3.500 2.530 ;
      RECT 3.340 2.520 3.500 3.460 ;
      RECT 3.825 4.475 4.035 4.765 ;
      RECT 3.850 2.520 4.010 3.460 ;
      RECT 3.850 3.450 4.010 4.485 ;
      RECT 4.335 1.955 4.545 2.245 ;
      RECT 4.360 2.235 4.520 2.530 ;
      RECT 4.360 2.520 4.520 3.460 ;
      RECT 4.845 4.475 5.055 4.765 ;
      RECT 4.870 2.520 5.030 3.460 ;
      RECT 4.870 3.450 5.030 4.485 ;
      RECT 5.355 1.955 5.565 2.245 ;
      RECT 5.380 2.235 5.540 2.530 ;
      RECT 5.380 2.520 5.540 3.460 ;
      RECT 5.865 4.475 6.075 4.765 ;
      RECT 5.890 2.520 6.050 3.460 ;
      RECT 5.890 3.450 6.050 4.485 ;
      RECT 6.375 1.955 6.585 2.245 ;
      RECT 6.400 2.235 6.560 2.530 ;
      RECT 6.400 2.520 6.560 3.460 ;
      RECT 6.885 4.475 7.095 4.765 ;
      RECT 6.910 2.520 7.070 3.460 ;
      RECT 6.910 3.450 7.070 4.485 ;
      RECT 7.395 1.955 7.605 2.245 ;
      RECT 7.420 2.235 7.580 2.530 ;
      RECT 7.420 2.520 7.580 3.460 ;
      RECT 7.905 4.475 8.115 4.765 ;
      RECT 7.930 2.520 8.090 3.460 ;
      RECT 7.930 3.450 8.090 4.485 ;
      RECT 8.415 1.955 8.625 2.245 ;
      RECT 8.440 2.235 8.600 2.530 ;
      RECT 8.440 2.520 8.600 3.460 ;
      RECT 8.925 4.475 9.135 4.765 ;
      RECT 8.950 2.520 9.110 3.460 ;
      RECT 8.950 3.450 9.110 4.485 ;
      RECT 9.435 1.955 9.645 2.245 ;
      RECT 9.460 2.235 9.620 2.530 ;
      RECT 9.460 2.520 9.620 3.460 ;
      RECT 9.945 4.475 10.155 4.765 ;
      RECT 9.970 2.520 10.130 3.460 ;
      RECT 9.970 3.450 10.130 4.485 ;
      RECT 10.455 1.955 10.665 2.245 ;
      RECT 10.480 2.235 10.640 2.530 ;
      RECT 10.480 2.520 10.640 3.460 ;
      RECT 10.965 4.475 11.175 4.765 ;
      RECT 10.990 2.520 11.150 3.460 ;
      RECT 10.990 3.450 11.150 4.485 ;
      RECT 11.475 1.955 11.685 2.245 ;
      RECT 11.500 2.235 11.660 2.530 ;
      RECT 11.500 2.520 11.660 3.460 ;
      RECT 11.985 4.475 12.195 4.765 ;
      RECT 12.010 2.520 12.170 3.460 ;
      RECT 12.010 3.450 12.170 4.485 ;
      RECT 12.495 1.955 12.705 2.245 ;
      RECT 12.520 2.235 12.680 2.530 ;
      RECT 12.520 2.520 12.680 3.460 ;
      RECT 15.645 5.315 15.855 5.605 ;
      RECT 15.670 2.520 15.830 4.520 ;
      RECT 15.670 4.510 15.830 5.325 ;
      RECT 17.405 5.315 17.615 5.605 ;
      RECT 17.430 2.520 17.590 4.520 ;
      RECT 17.430 4.510 17.590 5.325 ;
      RECT 19.165 5.315 19.375 5.605 ;
      RECT 19.190 2.520 19.350 4.520 ;
      RECT 19.190 4.510 19.350 5.325 ;
      RECT 20.925 5.315 21.135 5.605 ;
      RECT 20.950 2.520 21.110 4.520 ;
      RECT 20.950 4.510 21.110 5.325 ;
      RECT 22.685 5.315 22.895 5.605 ;
      RECT 22.710 2.520 22.870 4.520 ;
      RECT 22.710 4.510 22.870 5.325 ;
      RECT 24.445 5.315 24.655 5.605 ;
      RECT 24.470 2.520 24.630 4.520 ;
      RECT 24.470 4.510 24.630 5.325 ;
      RECT 26.205 5.315 26.415 5.605 ;
      RECT 26.230 2.520 26.390 4.520 ;
      RECT 26.230 4.510 26.390 5.325 ;
      RECT 29.465 4.095 30.555 4.305 ;
      RECT 30.255 1.955 30.465 2.245 ;
      RECT 30.280 2.235 30.440 2.530 ;
      RECT 30.280 2.520 30.440 3.460 ;
      RECT 30.345 4.070 30.555 4.330 ;
      RECT 30.765 4.475 30.975 4.765 ;
      RECT 30.790 2.520 30.950 3.460 ;
      RECT 30.790 3.450 30.950 4.485 ;
      RECT 31.275 1.955 31.485 2.245 ;
      RECT 31.300 2.235 31.460 2.530 ;
      RECT 31.300 2.520 31.460 3.460 ;
      RECT 31.785 4.475 31.995 4.765 ;
      RECT 31.810 2.520 31.970 3.460 ;
      RECT 31.810 3.450 31.970 4.485 ;
      RECT 32.295 1.955 32.505 2.245 ;
      RECT 32.320 2.235 32.480 2.530 ;
      RECT 32.320 2.520 32.480 3.460 ;
      RECT 32.805 4.475 33.015 4.765 ;
      RECT 32.830 2.520 32.990 3.460 ;
      RECT 32.830 3.450 32.990 4.485 ;
      RECT 33.315 1.955 33.525 2.245 ;
      RECT 33.340 2.235 33.500 2.530 ;
      RECT 33.340 2.520 33.500 3.460 ;
      RECT 33.825 4.475 34.035 4.765 ;
      RECT 33.850 2.520 34.010 3.460 ;
      RECT 33.850 3.450 34.010 4.485 ;
      RECT 34.335 1.955 34.545 2.245 ;
      RECT 34.360 2.235 34.520 2.530 ;
      RECT 34.360 2.520 34.520 3.460 ;
      RECT 34.845 4.475 35.055 4.765 ;
      RECT 34.870 2.520 35.030 3.460 ;
      RECT 34.870 3.450 35.030 4.485 ;
      RECT 35.355 1.955 35.565 2.245 ;
      RECT 35.380 2.235 35.540 2.530 ;
      RECT 35.380 2.520 35.540 3.460 ;
      RECT 35.865 4.475 36.075 4.765 ;
      RECT 35.890 2.520 36.050 3.460 ;
      RECT 35.890 3.450 36.050 4.485 ;
      RECT 36.375 1.955 36.585 2.245 ;
      RECT 36.400 2.235 36.560 2.530 ;
      RECT 36.400 2.520 36.560 3.460 ;
      RECT 36.885 4.475 37.095 4.765 ;
      RECT 36.910 2.520 37.070 3.460 ;
      RECT 36.910 3.450 37.070 4.485 ;
      RECT 37.395 1.955 37.605 2.245 ;
      RECT 37.420 2.235 37.580 2.530 ;
      RECT 37.420 2.520 37.580 3.460 ;
      RECT 37.905 4.475 38.115 4.765 ;
      RECT 37.930 2.520 38.090 3.460 ;
      RECT 37.930 3.450 38.090 4.485 ;
      RECT 38.415 1.955 38.625 2.245 ;
      RECT 38.440 2.235 38.600 2.530 ;
      RECT 38.440 2.520 38.600 3.460 ;
      RECT 38.925 4.475 39.135 4.765 ;
      RECT 38.950 2.520 39.110 3.460 ;
      RECT 38.950 3.450 39.110 4.485 ;
      RECT 39.435 1.955 39.645 2.245 ;
      RECT 39.460 2.235 39.620 2.530 ;
      RECT 39.460 2.520 39.620 3.460 ;
      RECT 39.945 4.475 40.155 4.765 ;
      RECT 39.970 2.520 40.130 3.460 ;
      RECT 39.970 3.450 40.130 4.485 ;
      RECT 40.455 1.955 40.665 2.245 ;
      RECT 40.480 2.235 40.640 2.530 ;
      RECT 40.480 2.520 40.640 3.460 ;
      RECT 40.965 4.475 41.175 4.765 ;
      RECT 40.990 2.520 41.150 3.460 ;
      RECT 40.990 3.450 41.150 4.485 ;
      RECT 41.475 1.955 41.685 2.245 ;
      RECT 41.500 2.235 41.660 2.530 ;
      RECT 41.500 2.520 41.660 3.460 ;
      RECT 46.275 8.400 48.225 8.640 ;
      RECT 55.515 8.400 57.465 8.640 ;
      RECT 55.925 7.875 56.635 8.085 ;
      RECT 56.345 13.335 63.775 13.545 ;
      RECT 63.485 7.875 65.875 8.085 ;
      RECT 63.905 12.075 65.875 12.285 ;
      RECT 64.755 8.400 66.705 8.640 ;
      RECT 73.995 8.400 75.945 8.640 ;
    LAYER Metal2 ;
      RECT 0.525 4.055 0.735 6.575 ;
      RECT 29.505 4.055 29.715 6.995 ;
      RECT 44.625 6.025 44.835 8.125 ;
      RECT 47.145 7.825 47.355 8.515 ;
      RECT 47.145 8.375 47.355 8.665 ;
      RECT 55.965 6.155 56.175 8.125 ;
      RECT 56.385 7.825 56.595 8.515 ;
      RECT 56.385 8.375 56.595 8.665 ;
      RECT 63.525 7.835 63.735 13.585 ;
      RECT 63.945 6.155 64.155 12.325 ;
      RECT 65.625 7.825 65.835 8.515 ;
      RECT 65.625 8.375 65.835 8.665 ;
      RECT 74.865 7.825 75.075 8.515 ;
      RECT 74.865 8.375 75.075 8.665 ;
      RECT 78.225 6.025 78.435 8.125 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 1.955 36.895 3.925 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 8.675 47.815 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 34.505 12.455 48.235 14.425 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 34.925 4.895 44.035 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 42.065 2.375 59.995 4.345 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 46.265 14.135 57.475 16.105 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 46.490 8.705 48.010 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 46.685 9.095 54.955 11.065 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 52.985 11.195 73.435 13.165 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 55.730 8.705 57.250 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 55.925 8.255 66.295 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 64.745 14.135 82.255 16.105 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 64.970 8.705 66.490 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 71.465 9.095 75.535 11.065 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 73.985 12.035 76.375 14.005 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 74.210 8.705 75.730 10.595 ;
    LAYER Metal1 DESIGNRULEWIDTH 2.050 ;
      RECT 38.380 10.420 41.840 12.470 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 46.325 10.670 48.175 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 46.900 8.875 47.600 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 55.565 10.670 57.415 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 56.140 8.875 56.840 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 64.805 10.670 66.655 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 65.380 8.875 66.080 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 74.045 10.670 75.895 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 74.620 8.875 75.320 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 2.050 ;
      RECT 79.540 10.420 83.000 12.470 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 1.235 1.115 12.745 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 1.745 4.515 12.235 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 1.115 7.915 3.925 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 4.895 7.915 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 15.605 5.355 26.455 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 20.225 1.955 22.195 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 30.215 1.115 41.725 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 30.725 4.515 41.215 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.505 12.455 36.475 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.925 1.115 36.895 3.925 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 38.530 10.355 41.690 12.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 39.125 10.355 41.095 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 42.065 2.375 44.035 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 46.265 10.685 48.235 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 46.265 11.195 48.235 16.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 46.325 8.875 48.175 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 52.985 9.095 54.955 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 55.505 10.685 57.475 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 55.505 11.195 57.475 16.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 55.565 8.875 57.415 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 58.025 2.375 59.995 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 64.745 10.685 66.715 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 64.745 11.195 66.715 16.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 64.805 8.875 66.655 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 71.465 9.095 73.435 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 73.985 10.685 75.955 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 73.985 11.195 75.955 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 74.045 8.875 75.895 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 74.405 12.035 76.375 16.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 79.690 10.355 82.850 12.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 80.285 7.705 82.255 16.105 ;
  END
END rg_latcht_2

END LIBRARY
