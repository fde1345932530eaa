VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_mux2_1 0 0 ;
  SIZE 93.600 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.005 7.855 19.215 8.545 ;
        RECT 19.005 8.375 19.215 8.665 ;
        RECT 20.475 12.455 21.105 13.585 ;
        RECT 20.685 8.255 20.895 12.705 ;
      LAYER Metal3 ;
        RECT 18.965 8.295 20.935 8.505 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.735 12.455 22.365 13.585 ;
        RECT 21.945 8.255 22.155 12.705 ;
        RECT 25.305 7.855 25.515 8.545 ;
        RECT 25.305 8.375 25.515 8.665 ;
      LAYER Metal3 ;
        RECT 21.905 8.295 25.555 8.505 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.905 7.855 59.115 8.545 ;
        RECT 58.905 8.375 59.115 8.665 ;
        RECT 61.635 12.455 62.265 13.585 ;
        RECT 61.845 8.255 62.055 12.705 ;
      LAYER Metal3 ;
        RECT 58.865 8.295 62.095 8.505 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 62.895 12.455 63.525 13.585 ;
        RECT 63.105 8.255 63.315 12.705 ;
        RECT 65.205 7.855 65.415 8.545 ;
        RECT 65.205 8.375 65.415 8.665 ;
      LAYER Metal3 ;
        RECT 63.065 8.295 65.455 8.505 ;
    END
  END BN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.725 7.855 4.935 8.545 ;
        RECT 4.725 8.375 4.935 8.665 ;
        RECT 10.815 12.455 11.445 13.585 ;
        RECT 11.025 8.255 11.235 12.705 ;
      LAYER Metal3 ;
        RECT 4.685 8.295 11.275 8.505 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.375 12.455 82.005 13.585 ;
        RECT 81.585 8.255 81.795 12.705 ;
        RECT 86.205 7.855 86.415 8.545 ;
        RECT 86.205 8.375 86.415 8.665 ;
      LAYER Metal3 ;
        RECT 81.545 8.295 86.455 8.505 ;
    END
  END CKN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.505 10.775 50.715 14.385 ;
        RECT 50.505 14.275 50.715 14.565 ;
        RECT 52.605 10.645 52.815 10.935 ;
        RECT 52.605 10.775 52.815 11.465 ;
        RECT 65.205 10.645 65.415 10.935 ;
        RECT 65.205 10.775 65.415 11.465 ;
        RECT 78.855 12.455 79.485 13.585 ;
        RECT 79.065 10.775 79.275 12.705 ;
      LAYER Metal3 ;
        RECT 50.465 10.815 79.315 11.025 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 46.305 10.645 46.515 10.935 ;
        RECT 46.305 10.805 46.515 11.495 ;
        RECT 58.905 10.645 59.115 10.935 ;
        RECT 58.905 10.815 59.115 14.425 ;
        RECT 63.105 13.935 63.315 14.625 ;
        RECT 80.115 12.455 80.745 13.585 ;
        RECT 80.325 13.335 80.535 14.425 ;
      LAYER Metal3 ;
        RECT 46.265 11.235 59.155 11.445 ;
        RECT 58.865 14.175 80.575 14.385 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 3.005 4.095 4.135 4.305 ;
        RECT 3.885 4.070 4.095 4.330 ;
        RECT 23.445 4.095 23.875 4.305 ;
        RECT 23.625 4.070 23.835 4.330 ;
        RECT 53.685 4.095 54.115 4.305 ;
        RECT 53.865 4.070 54.075 4.330 ;
        RECT 80.985 4.095 81.415 4.305 ;
        RECT 81.165 4.070 81.375 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 93.600 17.325 ;
        RECT 3.045 4.055 3.255 17.325 ;
        RECT 3.885 3.855 4.095 4.545 ;
        RECT 23.625 3.855 23.835 4.545 ;
        RECT 53.865 3.855 54.075 4.545 ;
        RECT 81.165 3.855 81.375 4.545 ;
      LAYER Metal3 ;
        RECT 3.845 4.095 81.415 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 3.970 10.755 7.540 14.005 ;
        RECT 85.450 10.755 89.020 14.005 ;
      LAYER Metal1 ;
        RECT 0.000 17.970 93.600 19.120 ;
        RECT 3.970 13.715 7.540 14.005 ;
        RECT 3.970 13.995 7.540 17.980 ;
        RECT 48.880 16.700 52.340 17.000 ;
        RECT 48.880 16.990 52.340 17.980 ;
        RECT 61.480 16.700 64.940 17.000 ;
        RECT 61.480 16.990 64.940 17.980 ;
        RECT 70.630 17.350 72.590 17.650 ;
        RECT 70.630 17.640 72.590 17.980 ;
        RECT 74.830 17.350 76.790 17.650 ;
        RECT 74.830 17.640 76.790 17.980 ;
        RECT 85.450 13.715 89.020 14.005 ;
        RECT 85.450 13.995 89.020 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 93.600 0.930 ;
        RECT 1.850 0.920 2.210 6.890 ;
        RECT 1.850 6.700 2.210 13.070 ;
        RECT 1.850 6.700 9.660 7.060 ;
        RECT 1.850 12.710 9.660 13.070 ;
        RECT 3.450 0.920 3.610 1.690 ;
        RECT 3.450 1.680 3.610 3.680 ;
        RECT 5.210 0.920 5.370 1.690 ;
        RECT 5.210 1.680 5.370 3.680 ;
        RECT 6.970 0.920 7.130 1.690 ;
        RECT 6.970 1.680 7.130 3.680 ;
        RECT 8.730 0.920 8.890 1.690 ;
        RECT 8.730 1.680 8.890 3.680 ;
        RECT 9.300 6.700 9.660 13.070 ;
        RECT 9.480 6.700 16.310 7.060 ;
        RECT 9.480 12.710 16.310 13.070 ;
        RECT 10.490 0.920 10.650 1.690 ;
        RECT 10.490 1.680 10.650 3.680 ;
        RECT 12.250 0.920 12.410 1.690 ;
        RECT 12.250 1.680 12.410 3.680 ;
        RECT 14.010 0.920 14.170 1.690 ;
        RECT 14.010 1.680 14.170 3.680 ;
        RECT 16.130 6.700 16.490 13.070 ;
        RECT 16.130 6.700 22.090 7.060 ;
        RECT 16.130 12.710 22.090 13.070 ;
        RECT 21.730 6.700 22.090 13.070 ;
        RECT 21.910 6.700 22.610 7.060 ;
        RECT 21.910 12.710 22.610 13.070 ;
        RECT 22.430 6.700 22.790 13.070 ;
        RECT 22.430 6.700 28.390 7.060 ;
        RECT 22.430 12.710 28.390 13.070 ;
        RECT 23.190 0.920 23.350 1.690 ;
        RECT 23.190 1.680 23.350 3.680 ;
        RECT 24.950 0.920 25.110 1.690 ;
        RECT 24.950 1.680 25.110 3.680 ;
        RECT 26.710 0.920 26.870 1.690 ;
        RECT 26.710 1.680 26.870 3.680 ;
        RECT 28.030 6.700 28.390 13.070 ;
        RECT 28.210 6.700 28.910 7.060 ;
        RECT 28.210 12.710 28.910 13.070 ;
        RECT 28.470 0.920 28.630 1.690 ;
        RECT 28.470 1.680 28.630 3.680 ;
        RECT 28.730 6.700 29.090 13.070 ;
        RECT 28.730 6.700 34.690 7.060 ;
        RECT 28.730 12.710 34.690 13.070 ;
        RECT 30.230 0.920 30.390 1.690 ;
        RECT 30.230 1.680 30.390 3.680 ;
        RECT 34.330 6.700 34.690 13.070 ;
        RECT 34.510 6.700 35.210 7.060 ;
        RECT 34.510 12.710 35.210 13.070 ;
        RECT 35.030 6.700 35.390 13.070 ;
        RECT 35.030 6.700 40.990 7.060 ;
        RECT 35.030 12.710 40.990 13.070 ;
        RECT 40.630 6.700 40.990 13.070 ;
        RECT 40.810 6.700 43.610 7.060 ;
        RECT 40.810 12.710 43.610 13.070 ;
        RECT 43.430 6.700 43.790 13.070 ;
        RECT 43.430 6.700 49.390 7.060 ;
        RECT 43.430 12.710 49.390 13.070 ;
        RECT 49.030 6.700 49.390 13.070 ;
        RECT 49.210 6.700 49.910 7.060 ;
        RECT 49.210 12.710 49.910 13.070 ;
        RECT 49.730 6.700 50.090 13.070 ;
        RECT 49.730 6.700 55.690 7.060 ;
        RECT 49.730 12.710 55.690 13.070 ;
        RECT 53.430 0.920 53.590 1.690 ;
        RECT 53.430 1.680 53.590 3.680 ;
        RECT 55.190 0.920 55.350 1.690 ;
        RECT 55.190 1.680 55.350 3.680 ;
        RECT 55.330 6.700 55.690 13.070 ;
        RECT 55.510 6.700 56.210 7.060 ;
        RECT 55.510 12.710 56.210 13.070 ;
        RECT 56.030 6.700 56.390 13.070 ;
        RECT 56.030 6.700 61.990 7.060 ;
        RECT 56.030 12.710 61.990 13.070 ;
        RECT 56.950 0.920 57.110 1.690 ;
        RECT 56.950 1.680 57.110 3.680 ;
        RECT 58.710 0.920 58.870 1.690 ;
        RECT 58.710 1.680 58.870 3.680 ;
        RECT 60.470 0.920 60.630 1.690 ;
        RECT 60.470 1.680 60.630 3.680 ;
        RECT 61.630 6.700 61.990 13.070 ;
        RECT 61.810 6.700 62.510 7.060 ;
        RECT 61.810 12.710 62.510 13.070 ;
        RECT 62.230 0.920 62.390 1.690 ;
        RECT 62.230 1.680 62.390 3.680 ;
        RECT 62.330 6.700 62.690 13.070 ;
        RECT 62.330 6.700 68.290 7.060 ;
        RECT 62.330 12.710 68.290 13.070 ;
        RECT 63.990 0.920 64.150 1.690 ;
        RECT 63.990 1.680 64.150 3.680 ;
        RECT 65.750 0.920 65.910 1.690 ;
        RECT 65.750 1.680 65.910 3.680 ;
        RECT 67.930 6.700 68.290 13.070 ;
        RECT 68.110 6.700 83.510 7.060 ;
        RECT 68.110 12.710 83.510 13.070 ;
        RECT 80.730 0.920 80.890 1.690 ;
        RECT 80.730 1.680 80.890 3.680 ;
        RECT 82.490 0.920 82.650 1.690 ;
        RECT 82.490 1.680 82.650 3.680 ;
        RECT 83.330 6.700 83.690 13.070 ;
        RECT 83.330 6.700 91.140 7.060 ;
        RECT 83.330 12.710 91.140 13.070 ;
        RECT 84.250 0.920 84.410 1.690 ;
        RECT 84.250 1.680 84.410 3.680 ;
        RECT 86.010 0.920 86.170 1.690 ;
        RECT 86.010 1.680 86.170 3.680 ;
        RECT 87.770 0.920 87.930 1.690 ;
        RECT 87.770 1.680 87.930 3.680 ;
        RECT 89.530 0.920 89.690 1.690 ;
        RECT 89.530 1.680 89.690 3.680 ;
        RECT 90.780 6.700 91.140 13.070 ;
        RECT 91.290 0.920 91.450 1.690 ;
        RECT 91.290 1.680 91.450 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.055 4.105 3.245 4.295 ;
      RECT 3.895 4.105 4.085 4.295 ;
      RECT 4.020 10.805 7.490 10.995 ;
      RECT 4.020 13.765 7.490 13.955 ;
      RECT 4.530 8.940 5.130 10.360 ;
      RECT 4.735 8.425 4.925 8.615 ;
      RECT 6.380 8.940 6.980 10.360 ;
      RECT 8.095 4.525 8.285 4.715 ;
      RECT 15.655 3.265 15.845 3.455 ;
      RECT 18.810 8.940 19.410 10.360 ;
      RECT 19.015 8.425 19.205 8.615 ;
      RECT 19.015 10.695 19.205 10.885 ;
      RECT 21.115 3.685 21.305 3.875 ;
      RECT 21.535 1.165 21.725 1.355 ;
      RECT 23.635 4.105 24.245 4.715 ;
      RECT 25.110 8.940 25.710 10.360 ;
      RECT 25.315 8.425 25.505 8.615 ;
      RECT 25.315 10.695 25.505 10.885 ;
      RECT 31.410 8.940 32.010 10.360 ;
      RECT 31.615 8.425 31.805 8.615 ;
      RECT 31.615 10.695 31.805 10.885 ;
      RECT 32.875 1.165 33.065 1.355 ;
      RECT 32.875 3.265 33.485 3.875 ;
      RECT 37.710 8.940 38.310 10.360 ;
      RECT 37.915 8.425 38.105 8.615 ;
      RECT 37.915 10.695 38.105 10.885 ;
      RECT 40.855 2.845 41.045 3.035 ;
      RECT 46.110 8.940 46.710 10.360 ;
      RECT 46.315 8.425 46.505 8.615 ;
      RECT 46.315 10.695 46.505 10.885 ;
      RECT 47.995 3.265 48.185 3.455 ;
      RECT 50.515 14.325 50.705 14.515 ;
      RECT 52.195 1.165 52.385 1.355 ;
      RECT 52.410 8.940 53.010 10.360 ;
      RECT 52.615 8.425 52.805 8.615 ;
      RECT 52.615 10.695 52.805 10.885 ;
      RECT 53.875 4.105 54.485 4.715 ;
      RECT 58.710 8.940 59.310 10.360 ;
      RECT 58.915 8.425 59.105 8.615 ;
      RECT 58.915 10.695 59.105 10.885 ;
      RECT 63.115 14.325 63.305 14.515 ;
      RECT 65.010 8.940 65.610 10.360 ;
      RECT 65.215 8.425 65.405 8.615 ;
      RECT 65.215 10.695 65.405 10.885 ;
      RECT 68.155 1.165 68.345 1.355 ;
      RECT 68.155 2.845 68.765 3.455 ;
      RECT 71.515 13.905 71.705 14.095 ;
      RECT 75.715 13.905 75.905 14.095 ;
      RECT 81.175 4.105 81.365 4.295 ;
      RECT 85.500 10.805 88.970 10.995 ;
      RECT 85.500 13.765 88.970 13.955 ;
      RECT 86.010 8.940 86.610 10.360 ;
      RECT 86.215 8.425 86.405 8.615 ;
      RECT 87.860 8.940 88.460 10.360 ;
      RECT 89.575 4.525 89.765 4.715 ;
    LAYER Cont ;
      RECT 1.950 7.255 2.110 12.515 ;
      RECT 2.105 6.800 9.405 6.960 ;
      RECT 2.105 12.810 9.405 12.970 ;
      RECT 3.450 1.750 3.610 3.610 ;
      RECT 3.910 4.120 4.070 4.280 ;
      RECT 4.005 10.710 5.655 10.870 ;
      RECT 4.070 8.440 5.590 8.600 ;
      RECT 4.330 1.750 4.490 3.610 ;
      RECT 5.210 1.750 5.370 3.610 ;
      RECT 5.855 10.710 7.505 10.870 ;
      RECT 5.920 8.440 7.440 8.600 ;
      RECT 6.090 1.750 6.250 3.610 ;
      RECT 6.970 1.750 7.130 3.610 ;
      RECT 7.850 1.750 8.010 3.610 ;
      RECT 8.730 1.750 8.890 3.610 ;
      RECT 9.400 7.255 9.560 12.515 ;
      RECT 9.610 1.750 9.770 3.610 ;
      RECT 10.490 1.750 10.650 3.610 ;
      RECT 11.370 1.750 11.530 3.610 ;
      RECT 12.250 1.750 12.410 3.610 ;
      RECT 13.130 1.750 13.290 3.610 ;
      RECT 14.010 1.750 14.170 3.610 ;
      RECT 15.580 1.750 15.740 2.595 ;
      RECT 15.670 3.280 15.830 3.440 ;
      RECT 16.090 1.750 16.250 2.595 ;
      RECT 16.230 7.255 16.390 12.515 ;
      RECT 16.310 6.800 21.910 6.960 ;
      RECT 16.310 12.810 21.910 12.970 ;
      RECT 16.600 1.750 16.760 2.595 ;
      RECT 17.110 1.750 17.270 2.595 ;
      RECT 17.620 1.750 17.780 2.595 ;
      RECT 18.130 1.750 18.290 2.595 ;
      RECT 18.285 10.710 19.935 10.870 ;
      RECT 18.350 8.440 19.870 8.600 ;
      RECT 18.640 1.750 18.800 2.595 ;
      RECT 19.150 1.750 19.310 2.595 ;
      RECT 19.660 1.750 19.820 2.595 ;
      RECT 20.170 1.750 20.330 2.595 ;
      RECT 20.680 1.750 20.840 2.595 ;
      RECT 21.190 1.750 21.350 2.595 ;
      RECT 21.700 1.750 21.860 2.595 ;
      RECT 21.830 7.255 21.990 12.515 ;
      RECT 22.530 7.255 22.690 12.515 ;
      RECT 22.610 6.800 28.210 6.960 ;
      RECT 22.610 12.810 28.210 12.970 ;
      RECT 23.190 1.750 23.350 3.610 ;
      RECT 23.650 4.120 23.810 4.280 ;
      RECT 24.070 1.750 24.230 3.610 ;
      RECT 24.585 10.710 26.235 10.870 ;
      RECT 24.650 8.440 26.170 8.600 ;
      RECT 24.950 1.750 25.110 3.610 ;
      RECT 25.830 1.750 25.990 3.610 ;
      RECT 26.710 1.750 26.870 3.610 ;
      RECT 27.590 1.750 27.750 3.610 ;
      RECT 28.130 7.255 28.290 12.515 ;
      RECT 28.470 1.750 28.630 3.610 ;
      RECT 28.830 7.255 28.990 12.515 ;
      RECT 28.910 6.800 34.510 6.960 ;
      RECT 28.910 12.810 34.510 12.970 ;
      RECT 29.350 1.750 29.510 3.610 ;
      RECT 30.230 1.750 30.390 3.610 ;
      RECT 30.885 10.710 32.535 10.870 ;
      RECT 30.950 8.440 32.470 8.600 ;
      RECT 32.800 1.750 32.960 2.595 ;
      RECT 32.890 3.280 33.050 3.440 ;
      RECT 33.310 1.750 33.470 2.595 ;
      RECT 33.820 1.750 33.980 2.595 ;
      RECT 34.330 1.750 34.490 2.595 ;
      RECT 34.430 7.255 34.590 12.515 ;
      RECT 34.840 1.750 35.000 2.595 ;
      RECT 35.130 7.255 35.290 12.515 ;
      RECT 35.210 6.800 40.810 6.960 ;
      RECT 35.210 12.810 40.810 12.970 ;
      RECT 35.350 1.750 35.510 2.595 ;
      RECT 35.860 1.750 36.020 2.595 ;
      RECT 36.370 1.750 36.530 2.595 ;
      RECT 36.880 1.750 37.040 2.595 ;
      RECT 37.185 10.710 38.835 10.870 ;
      RECT 37.250 8.440 38.770 8.600 ;
      RECT 37.390 1.750 37.550 2.595 ;
      RECT 37.900 1.750 38.060 2.595 ;
      RECT 38.410 1.750 38.570 2.595 ;
      RECT 38.920 1.750 39.080 2.595 ;
      RECT 40.730 7.255 40.890 12.515 ;
      RECT 40.780 1.750 40.940 1.910 ;
      RECT 40.780 2.390 40.940 2.550 ;
      RECT 40.870 2.860 41.030 3.020 ;
      RECT 41.290 1.750 41.450 1.910 ;
      RECT 41.290 2.390 41.450 2.550 ;
      RECT 41.800 1.750 41.960 1.910 ;
      RECT 41.800 2.390 41.960 2.550 ;
      RECT 42.310 1.750 42.470 1.910 ;
      RECT 42.310 2.390 42.470 2.550 ;
      RECT 42.820 1.750 42.980 1.910 ;
      RECT 42.820 2.390 42.980 2.550 ;
      RECT 43.330 1.750 43.490 1.910 ;
      RECT 43.330 2.390 43.490 2.550 ;
      RECT 43.530 7.255 43.690 12.515 ;
      RECT 43.610 6.800 49.210 6.960 ;
      RECT 43.610 12.810 49.210 12.970 ;
      RECT 43.840 1.750 44.000 1.910 ;
      RECT 43.840 2.390 44.000 2.550 ;
      RECT 44.350 1.750 44.510 1.910 ;
      RECT 44.350 2.390 44.510 2.550 ;
      RECT 44.860 1.750 45.020 1.910 ;
      RECT 44.860 2.390 45.020 2.550 ;
      RECT 45.370 1.750 45.530 1.910 ;
      RECT 45.370 2.390 45.530 2.550 ;
      RECT 45.585 10.710 47.235 10.870 ;
      RECT 45.650 8.440 47.170 8.600 ;
      RECT 45.880 1.750 46.040 1.910 ;
      RECT 45.880 2.390 46.040 2.550 ;
      RECT 46.390 1.750 46.550 1.910 ;
      RECT 46.390 2.390 46.550 2.550 ;
      RECT 46.900 1.750 47.060 1.910 ;
      RECT 46.900 2.390 47.060 2.550 ;
      RECT 47.410 1.750 47.570 1.910 ;
      RECT 47.410 2.390 47.570 2.550 ;
      RECT 47.920 1.750 48.080 1.910 ;
      RECT 47.920 2.390 48.080 2.550 ;
      RECT 48.430 1.750 48.590 1.910 ;
      RECT 48.430 2.390 48.590 2.550 ;
      RECT 48.930 14.340 52.290 14.500 ;
      RECT 48.930 16.770 52.290 16.930 ;
      RECT 48.940 1.750 49.100 1.910 ;
      RECT 48.940 2.390 49.100 2.550 ;
      RECT 49.130 7.255 49.290 12.515 ;
      RECT 49.450 1.750 49.610 1.910 ;
      RECT 49.450 2.390 49.610 2.550 ;
      RECT 49.830 7.255 49.990 12.515 ;
      RECT 49.910 6.800 55.510 6.960 ;
      RECT 49.910 12.810 55.510 12.970 ;
      RECT 49.960 1.750 50.120 1.910 ;
      RECT 49.960 2.390 50.120 2.550 ;
      RECT 50.470 1.750 50.630 1.910 ;
      RECT 50.470 2.390 50.630 2.550 ;
      RECT 50.980 1.750 51.140 1.910 ;
      RECT 50.980 2.390 51.140 2.550 ;
      RECT 51.490 1.750 51.650 1.910 ;
      RECT 51.490 2.390 51.650 2.550 ;
      RECT 51.885 10.710 53.535 10.870 ;
      RECT 51.950 8.440 53.470 8.600 ;
      RECT 52.000 1.750 52.160 1.910 ;
      RECT 52.000 2.390 52.160 2.550 ;
      RECT 53.430 1.750 53.590 3.610 ;
      RECT 53.890 4.120 54.050 4.280 ;
      RECT 54.310 1.750 54.470 3.610 ;
      RECT 55.190 1.750 55.350 3.610 ;
      RECT 55.430 7.255 55.590 12.515 ;
      RECT 56.070 1.750 56.230 3.610 ;
      RECT 56.130 7.255 56.290 12.515 ;
      RECT 56.210 6.800 61.810 6.960 ;
      RECT 56.210 12.810 61.810 12.970 ;
      RECT 56.950 1.750 57.110 3.610 ;
      RECT 57.830 1.750 57.990 3.610 ;
      RECT 58.185 10.710 59.835 10.870 ;
      RECT 58.250 8.440 59.770 8.600 ;
      RECT 58.710 1.750 58.870 3.610 ;
      RECT 59.590 1.750 59.750 3.610 ;
      RECT 60.470 1.750 60.630 3.610 ;
      RECT 61.350 1.750 61.510 3.610 ;
      RECT 61.530 14.340 64.890 14.500 ;
      RECT 61.530 16.770 64.890 16.930 ;
      RECT 61.730 7.255 61.890 12.515 ;
      RECT 62.230 1.750 62.390 3.610 ;
      RECT 62.430 7.255 62.590 12.515 ;
      RECT 62.510 6.800 68.110 6.960 ;
      RECT 62.510 12.810 68.110 12.970 ;
      RECT 63.110 1.750 63.270 3.610 ;
      RECT 63.990 1.750 64.150 3.610 ;
      RECT 64.485 10.710 66.135 10.870 ;
      RECT 64.550 8.440 66.070 8.600 ;
      RECT 64.870 1.750 65.030 3.610 ;
      RECT 65.750 1.750 65.910 3.610 ;
      RECT 68.030 7.255 68.190 12.515 ;
      RECT 68.080 1.750 68.240 1.910 ;
      RECT 68.080 2.390 68.240 2.550 ;
      RECT 68.170 2.860 68.330 3.020 ;
      RECT 68.590 1.750 68.750 1.910 ;
      RECT 68.590 2.390 68.750 2.550 ;
      RECT 69.100 1.750 69.260 1.910 ;
      RECT 69.100 2.390 69.260 2.550 ;
      RECT 69.610 1.750 69.770 1.910 ;
      RECT 69.610 2.390 69.770 2.550 ;
      RECT 70.120 1.750 70.280 1.910 ;
      RECT 70.120 2.390 70.280 2.550 ;
      RECT 70.630 1.750 70.790 1.910 ;
      RECT 70.630 2.390 70.790 2.550 ;
      RECT 70.680 13.920 72.540 14.080 ;
      RECT 70.680 17.420 72.540 17.580 ;
      RECT 71.140 1.750 71.300 1.910 ;
      RECT 71.140 2.390 71.300 2.550 ;
      RECT 71.650 1.750 71.810 1.910 ;
      RECT 71.650 2.390 71.810 2.550 ;
      RECT 72.160 1.750 72.320 1.910 ;
      RECT 72.160 2.390 72.320 2.550 ;
      RECT 72.670 1.750 72.830 1.910 ;
      RECT 72.670 2.390 72.830 2.550 ;
      RECT 73.180 1.750 73.340 1.910 ;
      RECT 73.180 2.390 73.340 2.550 ;
      RECT 73.690 1.750 73.850 1.910 ;
      RECT 73.690 2.390 73.850 2.550 ;
      RECT 74.200 1.750 74.360 1.910 ;
      RECT 74.200 2.390 74.360 2.550 ;
      RECT 74.710 1.750 74.870 1.910 ;
      RECT 74.710 2.390 74.870 2.550 ;
      RECT 74.880 13.920 76.740 14.080 ;
      RECT 74.880 17.420 76.740 17.580 ;
      RECT 75.220 1.750 75.380 1.910 ;
      RECT 75.220 2.390 75.380 2.550 ;
      RECT 75.730 1.750 75.890 1.910 ;
      RECT 75.730 2.390 75.890 2.550 ;
      RECT 76.240 1.750 76.400 1.910 ;
      RECT 76.240 2.390 76.400 2.550 ;
      RECT 76.750 1.750 76.910 1.910 ;
      RECT 76.750 2.390 76.910 2.550 ;
      RECT 77.260 1.750 77.420 1.910 ;
      RECT 77.260 2.390 77.420 2.550 ;
      RECT 77.770 1.750 77.930 1.910 ;
      RECT 77.770 2.390 77.930 2.550 ;
      RECT 78.280 1.750 78.440 1.910 ;
      RECT 78.280 2.390 78.440 2.550 ;
      RECT 78.790 1.750 78.950 1.910 ;
      RECT 78.790 2.390 78.950 2.550 ;
      RECT 79.300 1.750 79.460 1.910 ;
      RECT 79.300 2.390 79.460 2.550 ;
      RECT 80.730 1.750 80.890 3.610 ;
      RECT 81.190 4.120 81.350 4.280 ;
      RECT 81.610 1.750 81.770 3.610 ;
      RECT 82.490 1.750 82.650 3.610 ;
      RECT 83.370 1.750 83.530 3.610 ;
      RECT 83.430 7.255 83.590 12.515 ;
      RECT 83.585 6.800 90.885 6.960 ;
      RECT 83.585 12.810 90.885 12.970 ;
      RECT 84.250 1.750 84.410 3.610 ;
      RECT 85.130 1.750 85.290 3.610 ;
      RECT 85.485 10.710 87.135 10.870 ;
      RECT 85.550 8.440 87.070 8.600 ;
      RECT 86.010 1.750 86.170 3.610 ;
      RECT 86.890 1.750 87.050 3.610 ;
      RECT 87.335 10.710 88.985 10.870 ;
      RECT 87.400 8.440 88.920 8.600 ;
      RECT 87.770 1.750 87.930 3.610 ;
      RECT 88.650 1.750 88.810 3.610 ;
      RECT 89.530 1.750 89.690 3.610 ;
      RECT 90.410 1.750 90.570 3.610 ;
      RECT 90.880 7.255 91.040 12.515 ;
      RECT 91.290 1.750 91.450 3.610 ;
    LAYER Metal1 ;
      RECT 3.855 8.400 7.655 8.640 ;
      RECT 3.905 10.680 7.605 11.120 ;
      RECT 4.305 4.515 13.335 4.725 ;
      RECT 4.330 1.680 4.490 3.680 ;
      RECT 4.330 3.670 4.490 4.620 ;
      RECT 4.480 8.875 5.180 10.430 ;
      RECT 6.090 1.680 6.250 3.680 ;
      RECT 6.090 3.670 6.250 4.620 ;
      RECT 6.330 8.875 7.030 10.430 ;
      RECT 7.850 1.680 8.010 3.680 ;
      RECT 7.850 3.670 8.010 4.620 ;
      RECT 9.610 1.680 9.770 3.680 ;
      RECT 9.610 3.670 9.770 4.620 ;
      RECT 11.370 1.680 11.530 3.680 ;
      RECT 11.370 3.670 11.530 4.620 ;
      RECT 13.130 1.680 13.290 3.680 ;
      RECT 13.130 3.670 13.290 4.620 ;
      RECT 15.465 3.255 15.895 3.465 ;
      RECT 15.580 1.155 21.860 1.365 ;
      RECT 15.580 1.260 15.740 1.690 ;
      RECT 15.580 1.680 15.740 2.665 ;
      RECT 15.645 3.230 15.855 3.490 ;
      RECT 16.065 3.675 21.350 3.885 ;
      RECT 16.090 1.680 16.250 2.665 ;
      RECT 16.090 2.655 16.250 3.780 ;
      RECT 16.600 1.260 16.760 1.690 ;
      RECT 16.600 1.680 16.760 2.665 ;
      RECT 17.110 1.680 17.270 2.665 ;
      RECT 17.110 2.655 17.270 3.780 ;
      RECT 17.620 1.260 17.780 1.690 ;
      RECT 17.620 1.680 17.780 2.665 ;
      RECT 18.130 1.680 18.290 2.665 ;
      RECT 18.130 2.655 18.290 3.780 ;
      RECT 18.135 8.400 20.085 8.640 ;
      RECT 18.185 10.670 20.035 10.910 ;
      RECT 18.640 1.260 18.800 1.690 ;
      RECT 18.640 1.680 18.800 2.665 ;
      RECT 18.760 8.875 19.460 10.430 ;
      RECT 19.150 1.680 19.310 2.665 ;
      RECT 19.150 2.655 19.310 3.780 ;
      RECT 19.660 1.260 19.820 1.690 ;
      RECT 19.660 1.680 19.820 2.665 ;
      RECT 20.170 1.680 20.330 2.665 ;
      RECT 20.170 2.655 20.330 3.780 ;
      RECT 20.680 1.260 20.840 1.690 ;
      RECT 20.680 1.680 20.840 2.665 ;
      RECT 20.995 3.675 21.425 3.885 ;
      RECT 21.190 1.680 21.350 2.665 ;
      RECT 21.190 2.655 21.350 3.780 ;
      RECT 21.700 1.260 21.860 1.690 ;
      RECT 21.700 1.680 21.860 2.665 ;
      RECT 23.935 4.515 24.365 4.725 ;
      RECT 24.045 4.515 29.715 4.725 ;
      RECT 24.070 1.680 24.230 3.680 ;
      RECT 24.070 3.670 24.230 4.620 ;
      RECT 24.435 8.400 26.385 8.640 ;
      RECT 24.485 10.670 26.335 10.910 ;
      RECT 25.060 8.875 25.760 10.430 ;
      RECT 25.830 1.680 25.990 3.680 ;
      RECT 25.830 3.670 25.990 4.620 ;
      RECT 27.590 1.680 27.750 3.680 ;
      RECT 27.590 3.670 27.750 4.620 ;
      RECT 29.350 1.680 29.510 3.680 ;
      RECT 29.350 3.670 29.510 4.620 ;
      RECT 30.735 8.400 32.685 8.640 ;
      RECT 30.785 10.670 32.635 10.910 ;
      RECT 31.360 8.875 32.060 10.430 ;
      RECT 32.685 3.255 33.115 3.465 ;
      RECT 32.755 1.155 33.185 1.365 ;
      RECT 32.800 1.155 39.080 1.365 ;
      RECT 32.800 1.260 32.960 1.690 ;
      RECT 32.800 1.680 32.960 2.665 ;
      RECT 32.865 3.230 33.075 3.490 ;
      RECT 33.175 3.675 33.605 3.885 ;
      RECT 33.285 3.675 38.570 3.885 ;
      RECT 33.310 1.680 33.470 2.665 ;
      RECT 33.310 2.655 33.470 3.780 ;
      RECT 33.820 1.260 33.980 1.690 ;
      RECT 33.820 1.680 33.980 2.665 ;
      RECT 34.330 1.680 34.490 2.665 ;
      RECT 34.330 2.655 34.490 3.780 ;
      RECT 34.840 1.260 35.000 1.690 ;
      RECT 34.840 1.680 35.000 2.665 ;
      RECT 35.350 1.680 35.510 2.665 ;
      RECT 35.350 2.655 35.510 3.780 ;
      RECT 35.860 1.260 36.020 1.690 ;
      RECT 35.860 1.680 36.020 2.665 ;
      RECT 36.370 1.680 36.530 2.665 ;
      RECT 36.370 2.655 36.530 3.780 ;
      RECT 36.880 1.260 37.040 1.690 ;
      RECT 36.880 1.680 37.040 2.665 ;
      RECT 37.035 8.400 38.985 8.640 ;
      RECT 37.085 10.670 38.935 10.910 ;
      RECT 37.390 1.680 37.550 2.665 ;
      RECT 37.390 2.655 37.550 3.780 ;
      RECT 37.660 8.875 38.360 10.430 ;
      RECT 37.900 1.260 38.060 1.690 ;
      RECT 37.900 1.680 38.060 2.665 ;
      RECT 38.410 1.680 38.570 2.665 ;
      RECT 38.410 2.655 38.570 3.780 ;
      RECT 38.920 1.260 39.080 1.690 ;
      RECT 38.920 1.680 39.080 2.665 ;
      RECT 40.665 2.835 41.095 3.045 ;
      RECT 40.780 1.155 52.395 1.365 ;
      RECT 40.780 1.260 40.940 1.690 ;
      RECT 40.780 1.680 40.940 2.620 ;
      RECT 40.845 2.810 41.055 3.070 ;
      RECT 41.265 3.255 51.650 3.465 ;
      RECT 41.290 1.680 41.450 2.620 ;
      RECT 41.290 2.610 41.450 3.360 ;
      RECT 41.800 1.260 41.960 1.690 ;
      RECT 41.800 1.680 41.960 2.620 ;
      RECT 42.310 1.680 42.470 2.620 ;
      RECT 42.310 2.610 42.470 3.360 ;
      RECT 42.820 1.260 42.980 1.690 ;
      RECT 42.820 1.680 42.980 2.620 ;
      RECT 43.330 1.680 43.490 2.620 ;
      RECT 43.330 2.610 43.490 3.360 ;
      RECT 43.840 1.260 44.000 1.690 ;
      RECT 43.840 1.680 44.000 2.620 ;
      RECT 44.350 1.680 44.510 2.620 ;
      RECT 44.350 2.610 44.510 3.360 ;
      RECT 44.860 1.260 45.020 1.690 ;
      RECT 44.860 1.680 45.020 2.620 ;
      RECT 45.370 1.680 45.530 2.620 ;
      RECT 45.370 2.610 45.530 3.360 ;
      RECT 45.435 8.400 47.385 8.640 ;
      RECT 45.485 10.670 47.335 10.910 ;
      RECT 45.880 1.260 46.040 1.690 ;
      RECT 45.880 1.680 46.040 2.620 ;
      RECT 46.060 8.875 46.760 10.430 ;
      RECT 46.390 1.680 46.550 2.620 ;
      RECT 46.390 2.610 46.550 3.360 ;
      RECT 46.900 1.260 47.060 1.690 ;
      RECT 46.900 1.680 47.060 2.620 ;
      RECT 47.410 1.680 47.570 2.620 ;
      RECT 47.410 2.610 47.570 3.360 ;
      RECT 47.920 1.260 48.080 1.690 ;
      RECT 47.920 1.680 48.080 2.620 ;
      RECT 48.430 1.680 48.590 2.620 ;
      RECT 48.430 2.610 48.590 3.360 ;
      RECT 48.880 14.270 52.340 14.570 ;
      RECT 48.940 1.260 49.100 1.690 ;
      RECT 48.940 1.680 49.100 2.620 ;
      RECT 49.450 1.680 49.610 2.620 ;
      RECT 49.450 2.610 49.610 3.360 ;
      RECT 49.960 1.260 50.120 1.690 ;
      RECT 49.960 1.680 50.120 2.620 ;
      RECT 50.470 1.680 50.630 2.620 ;
      RECT 50.470 2.610 50.630 3.360 ;
      RECT 50.980 1.260 51.140 1.690 ;
      RECT 50.980 1.680 51.140 2.620 ;
      RECT 51.490 1.680 51.650 2.620 ;
      RECT 51.490 2.610 51.650 3.360 ;
      RECT 51.735 8.400 53.685 8.640 ;
      RECT 51.785 10.670 53.635 10.910 ;
      RECT 52.000 1.260 52.160 1.690 ;
      RECT 52.000 1.680 52.160 2.620 ;
      RECT 52.075 1.155 52.505 1.365 ;
      RECT 52.360 8.875 53.060 10.430 ;
      RECT 54.175 4.515 54.605 4.725 ;
      RECT 54.285 4.515 65.030 4.725 ;
      RECT 54.310 1.680 54.470 3.680 ;
      RECT 54.310 3.670 54.470 4.620 ;
      RECT 56.070 1.680 56.230 3.680 ;
      RECT 56.070 3.670 56.230 4.620 ;
      RECT 57.830 1.680 57.990 3.680 ;
      RECT 57.830 3.670 57.990 4.620 ;
      RECT 58.035 8.400 59.985 8.640 ;
      RECT 58.085 10.670 59.935 10.910 ;
      RECT 58.660 8.875 59.360 10.430 ;
      RECT 59.590 1.680 59.750 3.680 ;
      RECT 59.590 3.670 59.750 4.620 ;
      RECT 61.350 1.680 61.510 3.680 ;
      RECT 61.350 3.670 61.510 4.620 ;
      RECT 61.480 14.270 64.940 14.570 ;
      RECT 63.110 1.680 63.270 3.680 ;
      RECT 63.110 3.670 63.270 4.620 ;
      RECT 64.335 8.400 66.285 8.640 ;
      RECT 64.385 10.670 66.235 10.910 ;
      RECT 64.870 1.680 65.030 3.680 ;
      RECT 64.870 3.670 65.030 4.620 ;
      RECT 64.960 8.875 65.660 10.430 ;
      RECT 67.965 2.835 68.395 3.045 ;
      RECT 68.035 1.155 68.465 1.365 ;
      RECT 68.080 1.155 79.695 1.365 ;
      RECT 68.080 1.260 68.240 1.690 ;
      RECT 68.080 1.680 68.240 2.620 ;
      RECT 68.145 2.810 68.355 3.070 ;
      RECT 68.455 3.255 68.885 3.465 ;
      RECT 68.565 3.255 78.950 3.465 ;
      RECT 68.590 1.680 68.750 2.620 ;
      RECT 68.590 2.610 68.750 3.360 ;
      RECT 69.100 1.260 69.260 1.690 ;
      RECT 69.100 1.680 69.260 2.620 ;
      RECT 69.610 1.680 69.770 2.620 ;
      RECT 69.610 2.610 69.770 3.360 ;
      RECT 70.120 1.260 70.280 1.690 ;
      RECT 70.120 1.680 70.280 2.620 ;
      RECT 70.630 1.680 70.790 2.620 ;
      RECT 70.630 2.610 70.790 3.360 ;
      RECT 70.630 13.850 72.590 14.150 ;
      RECT 71.140 1.260 71.300 1.690 ;
      RECT 71.140 1.680 71.300 2.620 ;
      RECT 71.650 1.680 71.810 2.620 ;
      RECT 71.650 2.610 71.810 3.360 ;
      RECT 72.160 1.260 72.320 1.690 ;
      RECT 72.160 1.680 72.320 2.620 ;
      RECT 72.670 1.680 72.830 2.620 ;
      RECT 72.670 2.610 72.830 3.360 ;
      RECT 73.180 1.260 73.340 1.690 ;
      RECT 73.180 1.680 73.340 2.620 ;
      RECT 73.690 1.680 73.850 2.620 ;
      RECT 73.690 2.610 73.850 3.360 ;
      RECT 74.200 1.260 74.360 1.690 ;
      RECT 74.200 1.680 74.360 2.620 ;
      RECT 74.710 1.680 74.870 2.620 ;
      RECT 74.710 2.610 74.870 3.360 ;
      RECT 74.830 13.850 76.790 14.150 ;
      RECT 75.220 1.260 75.380 1.690 ;
      RECT 75.220 1.680 75.380 2.620 ;
      RECT 75.730 1.680 75.890 2.620 ;
      RECT 75.730 2.610 75.890 3.360 ;
      RECT 76.240 1.260 76.400 1.690 ;
      RECT 76.240 1.680 76.400 2.620 ;
      RECT 76.750 1.680 76.910 2.620 ;
      RECT 76.750 2.610 76.910 3.360 ;
      RECT 77.260 1.260 77.420 1.690 ;
      RECT 77.260 1.680 77.420 2.620 ;
      RECT 77.770 1.680 77.930 2.620 ;
      RECT 77.770 2.610 77.930 3.360 ;
      RECT 78.280 1.260 78.440 1.690 ;
      RECT 78.280 1.680 78.440 2.620 ;
      RECT 78.790 1.680 78.950 2.620 ;
      RECT 78.790 2.610 78.950 3.360 ;
      RECT 79.300 1.260 79.460 1.690 ;
      RECT 79.300 1.680 79.460 2.620 ;
      RECT 81.585 4.515 90.615 4.725 ;
      RECT 81.610 1.680 81.770 3.680 ;
      RECT 81.610 3.670 81.770 4.620 ;
      RECT 83.370 1.680 83.530 3.680 ;
      RECT 83.370 3.670 83.530 4.620 ;
      RECT 85.130 1.680 85.290 3.680 ;
      RECT 85.130 3.670 85.290 4.620 ;
      RECT 85.335 8.400 89.135 8.640 ;
      RECT 85.385 10.680 89.085 11.120 ;
      RECT 85.960 8.875 86.660 10.430 ;
      RECT 86.890 1.680 87.050 3.680 ;
      RECT 86.890 3.670 87.050 4.620 ;
      RECT 87.810 8.875 88.510 10.430 ;
      RECT 88.650 1.680 88.810 3.680 ;
      RECT 88.650 3.670 88.810 4.620 ;
      RECT 90.410 1.680 90.570 3.680 ;
      RECT 90.410 3.670 90.570 4.620 ;
    LAYER Metal2 ;
      RECT 3.905 8.875 7.605 10.430 ;
      RECT 8.085 3.215 8.295 9.385 ;
      RECT 15.645 2.795 15.855 3.505 ;
      RECT 18.185 8.875 20.035 10.430 ;
      RECT 19.005 10.645 19.215 10.935 ;
      RECT 19.005 10.805 19.215 11.495 ;
      RECT 21.105 3.635 21.315 9.385 ;
      RECT 21.525 1.115 21.735 4.765 ;
      RECT 24.045 4.275 24.255 4.965 ;
      RECT 24.485 8.875 26.335 10.430 ;
      RECT 25.305 10.645 25.515 10.935 ;
      RECT 25.305 10.775 25.515 11.465 ;
      RECT 26.985 7.835 27.195 11.065 ;
      RECT 30.785 8.875 32.635 10.430 ;
      RECT 31.605 7.825 31.815 8.515 ;
      RECT 31.605 8.375 31.815 8.665 ;
      RECT 31.605 10.645 31.815 10.935 ;
      RECT 31.605 10.775 31.815 11.485 ;
      RECT 32.865 0.915 33.075 1.605 ;
      RECT 32.865 3.015 33.075 3.705 ;
      RECT 33.285 3.635 33.495 9.385 ;
      RECT 33.705 8.255 33.915 11.065 ;
      RECT 37.085 8.875 38.935 10.430 ;
      RECT 37.905 7.855 38.115 8.545 ;
      RECT 37.905 8.375 38.115 8.665 ;
      RECT 37.905 10.645 38.115 10.935 ;
      RECT 37.905 10.775 38.115 11.465 ;
      RECT 39.585 7.835 39.795 11.065 ;
      RECT 40.845 2.795 41.055 3.505 ;
      RECT 45.485 8.875 47.335 10.430 ;
      RECT 46.305 7.825 46.515 8.515 ;
      RECT 46.305 8.375 46.515 8.665 ;
      RECT 47.985 3.215 48.195 9.385 ;
      RECT 51.785 8.875 53.635 10.430 ;
      RECT 52.185 1.115 52.395 4.765 ;
      RECT 52.605 7.855 52.815 8.545 ;
      RECT 52.605 8.375 52.815 8.665 ;
      RECT 54.285 4.275 54.495 4.965 ;
      RECT 54.285 8.255 54.495 8.965 ;
      RECT 58.085 8.875 59.935 10.430 ;
      RECT 64.385 8.875 66.235 10.430 ;
      RECT 68.145 0.915 68.355 1.605 ;
      RECT 68.145 2.595 68.355 3.285 ;
      RECT 68.565 3.215 68.775 9.385 ;
      RECT 71.505 7.835 71.715 13.965 ;
      RECT 71.505 13.855 71.715 14.145 ;
      RECT 75.705 8.675 75.915 13.965 ;
      RECT 75.705 13.855 75.915 14.145 ;
      RECT 85.385 8.875 89.085 10.430 ;
      RECT 89.565 2.795 89.775 9.385 ;
    LAYER Via2 ;
      RECT 3.895 4.105 4.085 4.295 ;
      RECT 4.735 8.305 4.925 8.495 ;
      RECT 7.255 9.145 7.445 9.335 ;
      RECT 8.095 3.265 8.285 3.455 ;
      RECT 8.095 9.145 8.285 9.335 ;
      RECT 11.035 8.305 11.225 8.495 ;
      RECT 15.655 2.845 15.845 3.035 ;
      RECT 19.015 8.305 19.205 8.495 ;
      RECT 19.015 11.245 19.205 11.435 ;
      RECT 19.435 9.145 19.625 9.335 ;
      RECT 20.695 8.305 20.885 8.495 ;
      RECT 21.115 9.145 21.305 9.335 ;
      RECT 21.535 1.165 21.725 1.355 ;
      RECT 21.535 4.525 21.725 4.715 ;
      RECT 21.955 8.305 22.145 8.495 ;
      RECT 23.635 4.105 24.245 4.715 ;
      RECT 24.895 9.145 25.085 9.335 ;
      RECT 25.315 8.305 25.505 8.495 ;
      RECT 25.315 10.825 25.505 11.015 ;
      RECT 26.995 7.885 27.185 8.075 ;
      RECT 26.995 10.825 27.185 11.015 ;
      RECT 31.615 7.885 31.805 8.075 ;
      RECT 31.615 10.825 31.805 11.435 ;
      RECT 32.035 9.145 32.225 9.335 ;
      RECT 32.875 1.165 33.065 1.355 ;
      RECT 32.875 3.265 33.065 3.455 ;
      RECT 33.295 9.145 33.485 9.335 ;
      RECT 33.715 8.305 33.905 8.495 ;
      RECT 33.715 10.825 33.905 11.015 ;
      RECT 37.495 9.145 37.685 9.335 ;
      RECT 37.915 8.305 38.105 8.495 ;
      RECT 37.915 10.825 38.105 11.015 ;
      RECT 39.595 7.885 39.785 8.075 ;
      RECT 39.595 10.825 39.785 11.015 ;
      RECT 40.855 3.265 41.045 3.455 ;
      RECT 46.315 7.885 46.505 8.075 ;
      RECT 46.315 11.245 46.505 11.435 ;
      RECT 46.735 9.145 46.925 9.335 ;
      RECT 47.995 9.145 48.185 9.335 ;
      RECT 50.515 10.825 50.705 11.015 ;
      RECT 52.195 1.165 52.385 1.355 ;
      RECT 52.195 4.525 52.385 4.715 ;
      RECT 52.195 9.145 52.385 9.335 ;
      RECT 52.615 8.305 52.805 8.495 ;
      RECT 52.615 10.825 52.805 11.015 ;
      RECT 53.875 4.105 54.485 4.715 ;
      RECT 54.295 8.305 54.485 8.915 ;
      RECT 58.915 8.305 59.105 8.495 ;
      RECT 58.915 11.245 59.105 11.435 ;
      RECT 58.915 14.185 59.105 14.375 ;
      RECT 59.335 9.145 59.525 9.335 ;
      RECT 61.855 8.305 62.045 8.495 ;
      RECT 63.115 8.305 63.305 8.495 ;
      RECT 63.115 14.185 63.305 14.375 ;
      RECT 64.795 9.145 65.825 9.335 ;
      RECT 65.215 8.305 65.405 8.495 ;
      RECT 65.215 10.825 65.405 11.015 ;
      RECT 68.155 1.165 68.345 1.355 ;
      RECT 68.155 2.845 68.345 3.035 ;
      RECT 68.575 9.145 68.765 9.335 ;
      RECT 71.515 7.885 71.705 8.075 ;
      RECT 75.715 8.725 75.905 8.915 ;
      RECT 79.075 10.825 79.265 11.015 ;
      RECT 80.335 14.185 80.525 14.375 ;
      RECT 81.175 4.105 81.365 4.295 ;
      RECT 81.595 8.305 81.785 8.495 ;
      RECT 86.215 8.305 86.405 8.495 ;
      RECT 88.735 9.145 88.925 9.335 ;
      RECT 89.575 2.845 89.765 3.035 ;
      RECT 89.575 9.145 89.765 9.335 ;
    LAYER Metal3 ;
      RECT 7.205 9.135 8.335 9.345 ;
      RECT 8.045 3.255 41.095 3.465 ;
      RECT 15.605 2.835 89.815 3.045 ;
      RECT 18.965 11.235 31.855 11.445 ;
      RECT 19.385 9.135 25.135 9.345 ;
      RECT 21.485 1.155 33.115 1.365 ;
      RECT 21.485 4.515 24.295 4.725 ;
      RECT 25.265 10.815 27.235 11.025 ;
      RECT 26.945 7.875 71.755 8.085 ;
      RECT 31.565 10.815 33.955 11.025 ;
      RECT 31.985 9.135 37.735 9.345 ;
      RECT 33.665 8.295 54.535 8.505 ;
      RECT 37.865 10.815 39.835 11.025 ;
      RECT 46.685 9.135 52.435 9.345 ;
      RECT 52.145 1.155 68.395 1.365 ;
      RECT 52.145 4.515 54.535 4.725 ;
      RECT 54.245 8.715 75.955 8.925 ;
      RECT 59.285 9.135 68.815 9.345 ;
      RECT 88.685 9.135 89.815 9.345 ;
  END
END rg_mux2_1

END LIBRARY
