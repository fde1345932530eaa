VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_dff_1 0 0 ;
  SIZE 99.360 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.205 7.855 23.415 8.545 ;
        RECT 23.205 8.375 23.415 8.665 ;
        RECT 24.675 12.455 25.305 13.585 ;
        RECT 24.885 8.255 25.095 12.705 ;
      LAYER Metal3 ;
        RECT 23.165 8.295 25.135 8.505 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.935 12.455 26.565 13.585 ;
        RECT 26.145 8.255 26.355 12.705 ;
        RECT 29.505 7.855 29.715 8.545 ;
        RECT 29.505 8.375 29.715 8.665 ;
      LAYER Metal3 ;
        RECT 26.105 8.295 29.755 8.505 ;
    END
  END DN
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
        RECT 88.515 12.455 89.145 13.585 ;
        RECT 88.725 8.255 88.935 12.705 ;
        RECT 93.345 7.855 93.555 8.545 ;
        RECT 93.345 8.375 93.555 8.665 ;
      LAYER Metal3 ;
        RECT 88.685 8.295 93.595 8.505 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.805 10.645 57.015 10.935 ;
        RECT 56.805 10.775 57.015 11.465 ;
        RECT 63.105 7.855 63.315 8.545 ;
        RECT 63.105 8.375 63.315 8.665 ;
        RECT 64.785 8.255 64.995 11.065 ;
        RECT 69.405 10.645 69.615 10.935 ;
        RECT 69.405 10.775 69.615 11.465 ;
        RECT 75.705 10.775 75.915 13.965 ;
        RECT 75.705 13.855 75.915 14.145 ;
        RECT 85.155 12.455 85.785 13.585 ;
        RECT 85.365 11.615 85.575 12.705 ;
      LAYER Metal3 ;
        RECT 56.765 10.815 75.955 11.025 ;
        RECT 63.065 8.295 65.035 8.505 ;
        RECT 75.665 11.655 85.615 11.865 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.505 10.645 50.715 10.935 ;
        RECT 50.505 10.805 50.715 11.495 ;
        RECT 63.105 10.645 63.315 10.935 ;
        RECT 63.105 10.805 63.315 11.495 ;
        RECT 65.625 8.255 65.835 11.485 ;
        RECT 69.405 7.855 69.615 8.545 ;
        RECT 69.405 8.375 69.615 8.665 ;
        RECT 82.005 8.255 82.215 14.425 ;
        RECT 86.415 12.455 87.045 13.585 ;
        RECT 86.625 13.335 86.835 14.425 ;
      LAYER Metal3 ;
        RECT 50.465 11.235 65.875 11.445 ;
        RECT 65.585 8.295 82.255 8.505 ;
        RECT 81.965 14.175 86.875 14.385 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 3.005 4.095 4.135 4.305 ;
        RECT 3.885 4.070 4.095 4.330 ;
        RECT 28.485 4.095 28.915 4.305 ;
        RECT 28.665 4.070 28.875 4.330 ;
        RECT 57.045 4.095 57.475 4.305 ;
        RECT 57.225 4.070 57.435 4.330 ;
        RECT 83.505 4.095 83.935 4.305 ;
        RECT 83.685 4.070 83.895 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 99.360 17.325 ;
        RECT 3.045 4.055 3.255 17.325 ;
        RECT 3.885 3.855 4.095 4.545 ;
        RECT 28.665 3.855 28.875 4.545 ;
        RECT 57.225 3.855 57.435 4.545 ;
        RECT 83.685 3.855 83.895 4.545 ;
      LAYER Metal3 ;
        RECT 3.845 4.095 83.935 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 3.970 10.755 7.540 14.005 ;
        RECT 92.590 10.755 96.160 14.005 ;
      LAYER Metal1 ;
        RECT 0.000 17.970 99.360 19.120 ;
        RECT 3.970 13.715 7.540 14.005 ;
        RECT 3.970 13.995 7.540 17.980 ;
        RECT 25.270 16.700 27.230 17.000 ;
        RECT 25.270 16.990 27.230 17.980 ;
        RECT 37.870 16.700 39.830 17.000 ;
        RECT 37.870 16.990 39.830 17.980 ;
        RECT 74.080 17.350 77.540 17.650 ;
        RECT 74.080 17.640 77.540 17.980 ;
        RECT 80.380 17.350 83.840 17.650 ;
        RECT 80.380 17.640 83.840 17.980 ;
        RECT 92.590 13.715 96.160 14.005 ;
        RECT 92.590 13.995 96.160 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 99.360 0.930 ;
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
        RECT 9.480 6.700 20.510 7.060 ;
        RECT 9.480 12.710 20.510 13.070 ;
        RECT 10.490 0.920 10.650 1.690 ;
        RECT 10.490 1.680 10.650 3.680 ;
        RECT 12.250 0.920 12.410 1.690 ;
        RECT 12.250 1.680 12.410 3.680 ;
        RECT 14.010 0.920 14.170 1.690 ;
        RECT 14.010 1.680 14.170 3.680 ;
        RECT 15.770 0.920 15.930 1.690 ;
        RECT 15.770 1.680 15.930 3.680 ;
        RECT 17.530 0.920 17.690 1.690 ;
        RECT 17.530 1.680 17.690 3.680 ;
        RECT 19.290 0.920 19.450 1.690 ;
        RECT 19.290 1.680 19.450 3.680 ;
        RECT 20.330 6.700 20.690 13.070 ;
        RECT 20.330 6.700 26.290 7.060 ;
        RECT 20.330 12.710 26.290 13.070 ;
        RECT 25.930 6.700 26.290 13.070 ;
        RECT 26.110 6.700 26.810 7.060 ;
        RECT 26.110 12.710 26.810 13.070 ;
        RECT 26.630 6.700 26.990 13.070 ;
        RECT 26.630 6.700 32.590 7.060 ;
        RECT 26.630 12.710 32.590 13.070 ;
        RECT 28.230 0.920 28.390 1.690 ;
        RECT 28.230 1.680 28.390 3.680 ;
        RECT 29.990 0.920 30.150 1.690 ;
        RECT 29.990 1.680 30.150 3.680 ;
        RECT 31.750 0.920 31.910 1.690 ;
        RECT 31.750 1.680 31.910 3.680 ;
        RECT 32.230 6.700 32.590 13.070 ;
        RECT 32.410 6.700 33.110 7.060 ;
        RECT 32.410 12.710 33.110 13.070 ;
        RECT 32.930 6.700 33.290 13.070 ;
        RECT 32.930 6.700 38.890 7.060 ;
        RECT 32.930 12.710 38.890 13.070 ;
        RECT 33.510 0.920 33.670 1.690 ;
        RECT 33.510 1.680 33.670 3.680 ;
        RECT 35.270 0.920 35.430 1.690 ;
        RECT 35.270 1.680 35.430 3.680 ;
        RECT 38.530 6.700 38.890 13.070 ;
        RECT 38.710 6.700 39.410 7.060 ;
        RECT 38.710 12.710 39.410 13.070 ;
        RECT 39.230 6.700 39.590 13.070 ;
        RECT 39.230 6.700 45.190 7.060 ;
        RECT 39.230 12.710 45.190 13.070 ;
        RECT 44.830 6.700 45.190 13.070 ;
        RECT 45.010 6.700 47.810 7.060 ;
        RECT 45.010 12.710 47.810 13.070 ;
        RECT 47.630 6.700 47.990 13.070 ;
        RECT 47.630 6.700 53.590 7.060 ;
        RECT 47.630 12.710 53.590 13.070 ;
        RECT 53.230 6.700 53.590 13.070 ;
        RECT 53.410 6.700 54.110 7.060 ;
        RECT 53.410 12.710 54.110 13.070 ;
        RECT 53.930 6.700 54.290 13.070 ;
        RECT 53.930 6.700 59.890 7.060 ;
        RECT 53.930 12.710 59.890 13.070 ;
        RECT 56.790 0.920 56.950 1.690 ;
        RECT 56.790 1.680 56.950 3.680 ;
        RECT 58.550 0.920 58.710 1.690 ;
        RECT 58.550 1.680 58.710 3.680 ;
        RECT 59.530 6.700 59.890 13.070 ;
        RECT 59.710 6.700 60.410 7.060 ;
        RECT 59.710 12.710 60.410 13.070 ;
        RECT 60.230 6.700 60.590 13.070 ;
        RECT 60.230 6.700 66.190 7.060 ;
        RECT 60.230 12.710 66.190 13.070 ;
        RECT 60.310 0.920 60.470 1.690 ;
        RECT 60.310 1.680 60.470 3.680 ;
        RECT 62.070 0.920 62.230 1.690 ;
        RECT 62.070 1.680 62.230 3.680 ;
        RECT 63.830 0.920 63.990 1.690 ;
        RECT 63.830 1.680 63.990 3.680 ;
        RECT 65.590 0.920 65.750 1.690 ;
        RECT 65.590 1.680 65.750 3.680 ;
        RECT 65.830 6.700 66.190 13.070 ;
        RECT 66.010 6.700 66.710 7.060 ;
        RECT 66.010 12.710 66.710 13.070 ;
        RECT 66.530 6.700 66.890 13.070 ;
        RECT 66.530 6.700 72.490 7.060 ;
        RECT 66.530 12.710 72.490 13.070 ;
        RECT 67.350 0.920 67.510 1.690 ;
        RECT 67.350 1.680 67.510 3.680 ;
        RECT 69.110 0.920 69.270 1.690 ;
        RECT 69.110 1.680 69.270 3.680 ;
        RECT 72.130 6.700 72.490 13.070 ;
        RECT 72.310 6.700 90.650 7.060 ;
        RECT 72.310 12.710 90.650 13.070 ;
        RECT 83.250 0.920 83.410 1.690 ;
        RECT 83.250 1.680 83.410 3.680 ;
        RECT 85.010 0.920 85.170 1.690 ;
        RECT 85.010 1.680 85.170 3.680 ;
        RECT 86.770 0.920 86.930 1.690 ;
        RECT 86.770 1.680 86.930 3.680 ;
        RECT 88.530 0.920 88.690 1.690 ;
        RECT 88.530 1.680 88.690 3.680 ;
        RECT 90.290 0.920 90.450 1.690 ;
        RECT 90.290 1.680 90.450 3.680 ;
        RECT 90.470 6.700 90.830 13.070 ;
        RECT 90.470 6.700 98.280 7.060 ;
        RECT 90.470 12.710 98.280 13.070 ;
        RECT 92.050 0.920 92.210 1.690 ;
        RECT 92.050 1.680 92.210 3.680 ;
        RECT 93.810 0.920 93.970 1.690 ;
        RECT 93.810 1.680 93.970 3.680 ;
        RECT 95.570 0.920 95.730 1.690 ;
        RECT 95.570 1.680 95.730 3.680 ;
        RECT 97.330 0.920 97.490 1.690 ;
        RECT 97.330 1.680 97.490 3.680 ;
        RECT 97.920 6.700 98.280 13.070 ;
        RECT 99.090 0.920 99.250 1.690 ;
        RECT 99.090 1.680 99.250 3.680 ;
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
      RECT 21.115 3.265 21.305 3.455 ;
      RECT 23.010 8.940 23.610 10.360 ;
      RECT 23.215 8.425 23.405 8.615 ;
      RECT 23.215 10.695 23.405 10.885 ;
      RECT 25.315 3.685 25.505 3.875 ;
      RECT 26.155 14.325 26.345 14.515 ;
      RECT 26.995 1.165 27.185 1.355 ;
      RECT 28.675 4.105 29.285 4.715 ;
      RECT 29.310 8.940 29.910 10.360 ;
      RECT 29.515 8.425 29.705 8.615 ;
      RECT 29.515 10.695 29.705 10.885 ;
      RECT 35.610 8.940 36.210 10.360 ;
      RECT 35.815 8.425 36.005 8.615 ;
      RECT 35.815 10.695 36.005 10.885 ;
      RECT 37.075 1.165 37.265 1.355 ;
      RECT 37.075 3.265 37.685 3.875 ;
      RECT 38.755 14.325 38.945 14.515 ;
      RECT 41.910 8.940 42.510 10.360 ;
      RECT 42.115 8.425 42.305 8.615 ;
      RECT 42.115 10.695 42.305 10.885 ;
      RECT 44.635 2.845 44.825 3.035 ;
      RECT 50.310 8.940 50.910 10.360 ;
      RECT 50.515 8.425 50.705 8.615 ;
      RECT 50.515 10.695 50.705 10.885 ;
      RECT 52.195 3.265 52.385 3.455 ;
      RECT 55.975 1.165 56.165 1.355 ;
      RECT 56.610 8.940 57.210 10.360 ;
      RECT 56.815 8.425 57.005 8.615 ;
      RECT 56.815 10.695 57.005 10.885 ;
      RECT 57.235 4.105 57.845 4.715 ;
      RECT 62.910 8.940 63.510 10.360 ;
      RECT 63.115 8.425 63.305 8.615 ;
      RECT 63.115 10.695 63.305 10.885 ;
      RECT 69.210 8.940 69.810 10.360 ;
      RECT 69.415 8.425 69.605 8.615 ;
      RECT 69.415 10.695 69.605 10.885 ;
      RECT 71.095 1.165 71.285 1.355 ;
      RECT 71.095 2.845 71.705 3.455 ;
      RECT 75.715 13.905 75.905 14.095 ;
      RECT 82.015 13.905 82.205 14.095 ;
      RECT 83.695 4.105 83.885 4.295 ;
      RECT 92.640 10.805 96.110 10.995 ;
      RECT 92.640 13.765 96.110 13.955 ;
      RECT 93.150 8.940 93.750 10.360 ;
      RECT 93.355 8.425 93.545 8.615 ;
      RECT 95.000 8.940 95.600 10.360 ;
      RECT 96.715 4.525 96.905 4.715 ;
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
      RECT 14.890 1.750 15.050 3.610 ;
      RECT 15.770 1.750 15.930 3.610 ;
      RECT 16.650 1.750 16.810 3.610 ;
      RECT 17.530 1.750 17.690 3.610 ;
      RECT 18.410 1.750 18.570 3.610 ;
      RECT 19.290 1.750 19.450 3.610 ;
      RECT 20.430 7.255 20.590 12.515 ;
      RECT 20.510 6.800 26.110 6.960 ;
      RECT 20.510 12.810 26.110 12.970 ;
      RECT 21.040 1.750 21.200 2.595 ;
      RECT 21.130 3.280 21.290 3.440 ;
      RECT 21.550 1.750 21.710 2.595 ;
      RECT 22.060 1.750 22.220 2.595 ;
      RECT 22.485 10.710 24.135 10.870 ;
      RECT 22.550 8.440 24.070 8.600 ;
      RECT 22.570 1.750 22.730 2.595 ;
      RECT 23.080 1.750 23.240 2.595 ;
      RECT 23.590 1.750 23.750 2.595 ;
      RECT 24.100 1.750 24.260 2.595 ;
      RECT 24.610 1.750 24.770 2.595 ;
      RECT 25.120 1.750 25.280 2.595 ;
      RECT 25.320 14.340 27.180 14.500 ;
      RECT 25.320 16.770 27.180 16.930 ;
      RECT 25.630 1.750 25.790 2.595 ;
      RECT 26.030 7.255 26.190 12.515 ;
      RECT 26.140 1.750 26.300 2.595 ;
      RECT 26.650 1.750 26.810 2.595 ;
      RECT 26.730 7.255 26.890 12.515 ;
      RECT 26.810 6.800 32.410 6.960 ;
      RECT 26.810 12.810 32.410 12.970 ;
      RECT 27.160 1.750 27.320 2.595 ;
      RECT 28.230 1.750 28.390 3.610 ;
      RECT 28.690 4.120 28.850 4.280 ;
      RECT 28.785 10.710 30.435 10.870 ;
      RECT 28.850 8.440 30.370 8.600 ;
      RECT 29.110 1.750 29.270 3.610 ;
      RECT 29.990 1.750 30.150 3.610 ;
      RECT 30.870 1.750 31.030 3.610 ;
      RECT 31.750 1.750 31.910 3.610 ;
      RECT 32.330 7.255 32.490 12.515 ;
      RECT 32.630 1.750 32.790 3.610 ;
      RECT 33.030 7.255 33.190 12.515 ;
      RECT 33.110 6.800 38.710 6.960 ;
      RECT 33.110 12.810 38.710 12.970 ;
      RECT 33.510 1.750 33.670 3.610 ;
      RECT 34.390 1.750 34.550 3.610 ;
      RECT 35.085 10.710 36.735 10.870 ;
      RECT 35.150 8.440 36.670 8.600 ;
      RECT 35.270 1.750 35.430 3.610 ;
      RECT 37.000 1.750 37.160 2.595 ;
      RECT 37.090 3.280 37.250 3.440 ;
      RECT 37.510 1.750 37.670 2.595 ;
      RECT 37.920 14.340 39.780 14.500 ;
      RECT 37.920 16.770 39.780 16.930 ;
      RECT 38.020 1.750 38.180 2.595 ;
      RECT 38.530 1.750 38.690 2.595 ;
      RECT 38.630 7.255 38.790 12.515 ;
      RECT 39.040 1.750 39.200 2.595 ;
      RECT 39.330 7.255 39.490 12.515 ;
      RECT 39.410 6.800 45.010 6.960 ;
      RECT 39.410 12.810 45.010 12.970 ;
      RECT 39.550 1.750 39.710 2.595 ;
      RECT 40.060 1.750 40.220 2.595 ;
      RECT 40.570 1.750 40.730 2.595 ;
      RECT 41.080 1.750 41.240 2.595 ;
      RECT 41.385 10.710 43.035 10.870 ;
      RECT 41.450 8.440 42.970 8.600 ;
      RECT 41.590 1.750 41.750 2.595 ;
      RECT 42.100 1.750 42.260 2.595 ;
      RECT 42.610 1.750 42.770 2.595 ;
      RECT 43.120 1.750 43.280 2.595 ;
      RECT 44.560 1.750 44.720 1.910 ;
      RECT 44.560 2.390 44.720 2.550 ;
      RECT 44.650 2.860 44.810 3.020 ;
      RECT 44.930 7.255 45.090 12.515 ;
      RECT 45.070 1.750 45.230 1.910 ;
      RECT 45.070 2.390 45.230 2.550 ;
      RECT 45.580 1.750 45.740 1.910 ;
      RECT 45.580 2.390 45.740 2.550 ;
      RECT 46.090 1.750 46.250 1.910 ;
      RECT 46.090 2.390 46.250 2.550 ;
      RECT 46.600 1.750 46.760 1.910 ;
      RECT 46.600 2.390 46.760 2.550 ;
      RECT 47.110 1.750 47.270 1.910 ;
      RECT 47.110 2.390 47.270 2.550 ;
      RECT 47.620 1.750 47.780 1.910 ;
      RECT 47.620 2.390 47.780 2.550 ;
      RECT 47.730 7.255 47.890 12.515 ;
      RECT 47.810 6.800 53.410 6.960 ;
      RECT 47.810 12.810 53.410 12.970 ;
      RECT 48.130 1.750 48.290 1.910 ;
      RECT 48.130 2.390 48.290 2.550 ;
      RECT 48.640 1.750 48.800 1.910 ;
      RECT 48.640 2.390 48.800 2.550 ;
      RECT 49.150 1.750 49.310 1.910 ;
      RECT 49.150 2.390 49.310 2.550 ;
      RECT 49.660 1.750 49.820 1.910 ;
      RECT 49.660 2.390 49.820 2.550 ;
      RECT 49.785 10.710 51.435 10.870 ;
      RECT 49.850 8.440 51.370 8.600 ;
      RECT 50.170 1.750 50.330 1.910 ;
      RECT 50.170 2.390 50.330 2.550 ;
      RECT 50.680 1.750 50.840 1.910 ;
      RECT 50.680 2.390 50.840 2.550 ;
      RECT 51.190 1.750 51.350 1.910 ;
      RECT 51.190 2.390 51.350 2.550 ;
      RECT 51.700 1.750 51.860 1.910 ;
      RECT 51.700 2.390 51.860 2.550 ;
      RECT 52.210 1.750 52.370 1.910 ;
      RECT 52.210 2.390 52.370 2.550 ;
      RECT 52.720 1.750 52.880 1.910 ;
      RECT 52.720 2.390 52.880 2.550 ;
      RECT 53.230 1.750 53.390 1.910 ;
      RECT 53.230 2.390 53.390 2.550 ;
      RECT 53.330 7.255 53.490 12.515 ;
      RECT 53.740 1.750 53.900 1.910 ;
      RECT 53.740 2.390 53.900 2.550 ;
      RECT 54.030 7.255 54.190 12.515 ;
      RECT 54.110 6.800 59.710 6.960 ;
      RECT 54.110 12.810 59.710 12.970 ;
      RECT 54.250 1.750 54.410 1.910 ;
      RECT 54.250 2.390 54.410 2.550 ;
      RECT 54.760 1.750 54.920 1.910 ;
      RECT 54.760 2.390 54.920 2.550 ;
      RECT 55.270 1.750 55.430 1.910 ;
      RECT 55.270 2.390 55.430 2.550 ;
      RECT 55.780 1.750 55.940 1.910 ;
      RECT 55.780 2.390 55.940 2.550 ;
      RECT 56.085 10.710 57.735 10.870 ;
      RECT 56.150 8.440 57.670 8.600 ;
      RECT 56.790 1.750 56.950 3.610 ;
      RECT 57.250 4.120 57.410 4.280 ;
      RECT 57.670 1.750 57.830 3.610 ;
      RECT 58.550 1.750 58.710 3.610 ;
      RECT 59.430 1.750 59.590 3.610 ;
      RECT 59.630 7.255 59.790 12.515 ;
      RECT 60.310 1.750 60.470 3.610 ;
      RECT 60.330 7.255 60.490 12.515 ;
      RECT 60.410 6.800 66.010 6.960 ;
      RECT 60.410 12.810 66.010 12.970 ;
      RECT 61.190 1.750 61.350 3.610 ;
      RECT 62.070 1.750 62.230 3.610 ;
      RECT 62.385 10.710 64.035 10.870 ;
      RECT 62.450 8.440 63.970 8.600 ;
      RECT 62.950 1.750 63.110 3.610 ;
      RECT 63.830 1.750 63.990 3.610 ;
      RECT 64.710 1.750 64.870 3.610 ;
      RECT 65.590 1.750 65.750 3.610 ;
      RECT 65.930 7.255 66.090 12.515 ;
      RECT 66.470 1.750 66.630 3.610 ;
      RECT 66.630 7.255 66.790 12.515 ;
      RECT 66.710 6.800 72.310 6.960 ;
      RECT 66.710 12.810 72.310 12.970 ;
      RECT 67.350 1.750 67.510 3.610 ;
      RECT 68.230 1.750 68.390 3.610 ;
      RECT 68.685 10.710 70.335 10.870 ;
      RECT 68.750 8.440 70.270 8.600 ;
      RECT 69.110 1.750 69.270 3.610 ;
      RECT 71.020 1.750 71.180 1.910 ;
      RECT 71.020 2.390 71.180 2.550 ;
      RECT 71.110 2.860 71.270 3.020 ;
      RECT 71.530 1.750 71.690 1.910 ;
      RECT 71.530 2.390 71.690 2.550 ;
      RECT 72.040 1.750 72.200 1.910 ;
      RECT 72.040 2.390 72.200 2.550 ;
      RECT 72.230 7.255 72.390 12.515 ;
      RECT 72.550 1.750 72.710 1.910 ;
      RECT 72.550 2.390 72.710 2.550 ;
      RECT 73.060 1.750 73.220 1.910 ;
      RECT 73.060 2.390 73.220 2.550 ;
      RECT 73.570 1.750 73.730 1.910 ;
      RECT 73.570 2.390 73.730 2.550 ;
      RECT 74.080 1.750 74.240 1.910 ;
      RECT 74.080 2.390 74.240 2.550 ;
      RECT 74.130 13.920 77.490 14.080 ;
      RECT 74.130 17.420 77.490 17.580 ;
      RECT 74.590 1.750 74.750 1.910 ;
      RECT 74.590 2.390 74.750 2.550 ;
      RECT 75.100 1.750 75.260 1.910 ;
      RECT 75.100 2.390 75.260 2.550 ;
      RECT 75.610 1.750 75.770 1.910 ;
      RECT 75.610 2.390 75.770 2.550 ;
      RECT 76.120 1.750 76.280 1.910 ;
      RECT 76.120 2.390 76.280 2.550 ;
      RECT 76.630 1.750 76.790 1.910 ;
      RECT 76.630 2.390 76.790 2.550 ;
      RECT 77.140 1.750 77.300 1.910 ;
      RECT 77.140 2.390 77.300 2.550 ;
      RECT 77.650 1.750 77.810 1.910 ;
      RECT 77.650 2.390 77.810 2.550 ;
      RECT 78.160 1.750 78.320 1.910 ;
      RECT 78.160 2.390 78.320 2.550 ;
      RECT 78.670 1.750 78.830 1.910 ;
      RECT 78.670 2.390 78.830 2.550 ;
      RECT 79.180 1.750 79.340 1.910 ;
      RECT 79.180 2.390 79.340 2.550 ;
      RECT 79.690 1.750 79.850 1.910 ;
      RECT 79.690 2.390 79.850 2.550 ;
      RECT 80.200 1.750 80.360 1.910 ;
      RECT 80.200 2.390 80.360 2.550 ;
      RECT 80.430 13.920 83.790 14.080 ;
      RECT 80.430 17.420 83.790 17.580 ;
      RECT 80.710 1.750 80.870 1.910 ;
      RECT 80.710 2.390 80.870 2.550 ;
      RECT 81.220 1.750 81.380 1.910 ;
      RECT 81.220 2.390 81.380 2.550 ;
      RECT 81.730 1.750 81.890 1.910 ;
      RECT 81.730 2.390 81.890 2.550 ;
      RECT 82.240 1.750 82.400 1.910 ;
      RECT 82.240 2.390 82.400 2.550 ;
      RECT 83.250 1.750 83.410 3.610 ;
      RECT 83.710 4.120 83.870 4.280 ;
      RECT 84.130 1.750 84.290 3.610 ;
      RECT 85.010 1.750 85.170 3.610 ;
      RECT 85.890 1.750 86.050 3.610 ;
      RECT 86.770 1.750 86.930 3.610 ;
      RECT 87.650 1.750 87.810 3.610 ;
      RECT 88.530 1.750 88.690 3.610 ;
      RECT 89.410 1.750 89.570 3.610 ;
      RECT 90.290 1.750 90.450 3.610 ;
      RECT 90.570 7.255 90.730 12.515 ;
      RECT 90.725 6.800 98.025 6.960 ;
      RECT 90.725 12.810 98.025 12.970 ;
      RECT 91.170 1.750 91.330 3.610 ;
      RECT 92.050 1.750 92.210 3.610 ;
      RECT 92.625 10.710 94.275 10.870 ;
      RECT 92.690 8.440 94.210 8.600 ;
      RECT 92.930 1.750 93.090 3.610 ;
      RECT 93.810 1.750 93.970 3.610 ;
      RECT 94.475 10.710 96.125 10.870 ;
      RECT 94.540 8.440 96.060 8.600 ;
      RECT 94.690 1.750 94.850 3.610 ;
      RECT 95.570 1.750 95.730 3.610 ;
      RECT 96.450 1.750 96.610 3.610 ;
      RECT 97.330 1.750 97.490 3.610 ;
      RECT 98.020 7.255 98.180 12.515 ;
      RECT 98.210 1.750 98.370 3.610 ;
      RECT 99.090 1.750 99.250 3.610 ;
    LAYER Metal1 ;
      RECT 3.855 8.400 7.655 8.640 ;
      RECT 3.905 10.680 7.605 11.120 ;
      RECT 4.305 4.515 18.795 4.725 ;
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
      RECT 14.890 1.680 15.050 3.680 ;
      RECT 14.890 3.670 15.050 4.620 ;
      RECT 16.650 1.680 16.810 3.680 ;
      RECT 16.650 3.670 16.810 4.620 ;
      RECT 18.410 1.680 18.570 3.680 ;
      RECT 18.410 3.670 18.570 4.620 ;
      RECT 20.925 3.255 21.355 3.465 ;
      RECT 21.040 1.155 27.320 1.365 ;
      RECT 21.040 1.260 21.200 1.690 ;
      RECT 21.040 1.680 21.200 2.665 ;
      RECT 21.105 3.230 21.315 3.490 ;
      RECT 21.525 3.675 26.810 3.885 ;
      RECT 21.550 1.680 21.710 2.665 ;
      RECT 21.550 2.655 21.710 3.780 ;
      RECT 22.060 1.260 22.220 1.690 ;
      RECT 22.060 1.680 22.220 2.665 ;
      RECT 22.335 8.400 24.285 8.640 ;
      RECT 22.385 10.670 24.235 10.910 ;
      RECT 22.570 1.680 22.730 2.665 ;
      RECT 22.570 2.655 22.730 3.780 ;
      RECT 22.960 8.875 23.660 10.430 ;
      RECT 23.080 1.260 23.240 1.690 ;
      RECT 23.080 1.680 23.240 2.665 ;
      RECT 23.590 1.680 23.750 2.665 ;
      RECT 23.590 2.655 23.750 3.780 ;
      RECT 24.100 1.260 24.260 1.690 ;
      RECT 24.100 1.680 24.260 2.665 ;
      RECT 24.610 1.680 24.770 2.665 ;
      RECT 24.610 2.655 24.770 3.780 ;
      RECT 25.120 1.260 25.280 1.690 ;
      RECT 25.120 1.680 25.280 2.665 ;
      RECT 25.270 14.270 27.230 14.570 ;
      RECT 25.630 1.680 25.790 2.665 ;
      RECT 25.630 2.655 25.790 3.780 ;
      RECT 26.140 1.260 26.300 1.690 ;
      RECT 26.140 1.680 26.300 2.665 ;
      RECT 26.650 1.680 26.810 2.665 ;
      RECT 26.650 2.655 26.810 3.780 ;
      RECT 27.160 1.260 27.320 1.690 ;
      RECT 27.160 1.680 27.320 2.665 ;
      RECT 28.635 8.400 30.585 8.640 ;
      RECT 28.685 10.670 30.535 10.910 ;
      RECT 28.975 4.515 29.405 4.725 ;
      RECT 29.085 4.515 34.755 4.725 ;
      RECT 29.110 1.680 29.270 3.680 ;
      RECT 29.110 3.670 29.270 4.620 ;
      RECT 29.260 8.875 29.960 10.430 ;
      RECT 30.870 1.680 31.030 3.680 ;
      RECT 30.870 3.670 31.030 4.620 ;
      RECT 32.630 1.680 32.790 3.680 ;
      RECT 32.630 3.670 32.790 4.620 ;
      RECT 34.390 1.680 34.550 3.680 ;
      RECT 34.390 3.670 34.550 4.620 ;
      RECT 34.935 8.400 36.885 8.640 ;
      RECT 34.985 10.670 36.835 10.910 ;
      RECT 35.560 8.875 36.260 10.430 ;
      RECT 36.885 3.255 37.315 3.465 ;
      RECT 36.955 1.155 37.385 1.365 ;
      RECT 37.000 1.155 43.280 1.365 ;
      RECT 37.000 1.260 37.160 1.690 ;
      RECT 37.000 1.680 37.160 2.665 ;
      RECT 37.065 3.230 37.275 3.490 ;
      RECT 37.375 3.675 37.805 3.885 ;
      RECT 37.485 3.675 42.770 3.885 ;
      RECT 37.510 1.680 37.670 2.665 ;
      RECT 37.510 2.655 37.670 3.780 ;
      RECT 37.870 14.270 39.830 14.570 ;
      RECT 38.020 1.260 38.180 1.690 ;
      RECT 38.020 1.680 38.180 2.665 ;
      RECT 38.530 1.680 38.690 2.665 ;
      RECT 38.530 2.655 38.690 3.780 ;
      RECT 39.040 1.260 39.200 1.690 ;
      RECT 39.040 1.680 39.200 2.665 ;
      RECT 39.550 1.680 39.710 2.665 ;
      RECT 39.550 2.655 39.710 3.780 ;
      RECT 40.060 1.260 40.220 1.690 ;
      RECT 40.060 1.680 40.220 2.665 ;
      RECT 40.570 1.680 40.730 2.665 ;
      RECT 40.570 2.655 40.730 3.780 ;
      RECT 41.080 1.260 41.240 1.690 ;
      RECT 41.080 1.680 41.240 2.665 ;
      RECT 41.235 8.400 43.185 8.640 ;
      RECT 41.285 10.670 43.135 10.910 ;
      RECT 41.590 1.680 41.750 2.665 ;
      RECT 41.590 2.655 41.750 3.780 ;
      RECT 41.860 8.875 42.560 10.430 ;
      RECT 42.100 1.260 42.260 1.690 ;
      RECT 42.100 1.680 42.260 2.665 ;
      RECT 42.610 1.680 42.770 2.665 ;
      RECT 42.610 2.655 42.770 3.780 ;
      RECT 43.120 1.260 43.280 1.690 ;
      RECT 43.120 1.680 43.280 2.665 ;
      RECT 44.445 2.835 44.875 3.045 ;
      RECT 44.560 1.155 56.175 1.365 ;
      RECT 44.560 1.260 44.720 1.690 ;
      RECT 44.560 1.680 44.720 2.620 ;
      RECT 44.625 2.810 44.835 3.070 ;
      RECT 45.045 3.255 55.430 3.465 ;
      RECT 45.070 1.680 45.230 2.620 ;
      RECT 45.070 2.610 45.230 3.360 ;
      RECT 45.580 1.260 45.740 1.690 ;
      RECT 45.580 1.680 45.740 2.620 ;
      RECT 46.090 1.680 46.250 2.620 ;
      RECT 46.090 2.610 46.250 3.360 ;
      RECT 46.600 1.260 46.760 1.690 ;
      RECT 46.600 1.680 46.760 2.620 ;
      RECT 47.110 1.680 47.270 2.620 ;
      RECT 47.110 2.610 47.270 3.360 ;
      RECT 47.620 1.260 47.780 1.690 ;
      RECT 47.620 1.680 47.780 2.620 ;
      RECT 48.130 1.680 48.290 2.620 ;
      RECT 48.130 2.610 48.290 3.360 ;
      RECT 48.640 1.260 48.800 1.690 ;
      RECT 48.640 1.680 48.800 2.620 ;
      RECT 49.150 1.680 49.310 2.620 ;
      RECT 49.150 2.610 49.310 3.360 ;
      RECT 49.635 8.400 51.585 8.640 ;
      RECT 49.660 1.260 49.820 1.690 ;
      RECT 49.660 1.680 49.820 2.620 ;
      RECT 49.685 10.670 51.535 10.910 ;
      RECT 50.170 1.680 50.330 2.620 ;
      RECT 50.170 2.610 50.330 3.360 ;
      RECT 50.260 8.875 50.960 10.430 ;
      RECT 50.680 1.260 50.840 1.690 ;
      RECT 50.680 1.680 50.840 2.620 ;
      RECT 51.190 1.680 51.350 2.620 ;
      RECT 51.190 2.610 51.350 3.360 ;
      RECT 51.700 1.260 51.860 1.690 ;
      RECT 51.700 1.680 51.860 2.620 ;
      RECT 52.210 1.680 52.370 2.620 ;
      RECT 52.210 2.610 52.370 3.360 ;
      RECT 52.720 1.260 52.880 1.690 ;
      RECT 52.720 1.680 52.880 2.620 ;
      RECT 53.230 1.680 53.390 2.620 ;
      RECT 53.230 2.610 53.390 3.360 ;
      RECT 53.740 1.260 53.900 1.690 ;
      RECT 53.740 1.680 53.900 2.620 ;
      RECT 54.250 1.680 54.410 2.620 ;
      RECT 54.250 2.610 54.410 3.360 ;
      RECT 54.760 1.260 54.920 1.690 ;
      RECT 54.760 1.680 54.920 2.620 ;
      RECT 55.270 1.680 55.430 2.620 ;
      RECT 55.270 2.610 55.430 3.360 ;
      RECT 55.780 1.260 55.940 1.690 ;
      RECT 55.780 1.680 55.940 2.620 ;
      RECT 55.855 1.155 56.285 1.365 ;
      RECT 55.935 8.400 57.885 8.640 ;
      RECT 55.985 10.670 57.835 10.910 ;
      RECT 56.560 8.875 57.260 10.430 ;
      RECT 57.535 4.515 57.965 4.725 ;
      RECT 57.645 4.515 68.390 4.725 ;
      RECT 57.670 1.680 57.830 3.680 ;
      RECT 57.670 3.670 57.830 4.620 ;
      RECT 59.430 1.680 59.590 3.680 ;
      RECT 59.430 3.670 59.590 4.620 ;
      RECT 61.190 1.680 61.350 3.680 ;
      RECT 61.190 3.670 61.350 4.620 ;
      RECT 62.235 8.400 64.185 8.640 ;
      RECT 62.285 10.670 64.135 10.910 ;
      RECT 62.860 8.875 63.560 10.430 ;
      RECT 62.950 1.680 63.110 3.680 ;
      RECT 62.950 3.670 63.110 4.620 ;
      RECT 64.710 1.680 64.870 3.680 ;
      RECT 64.710 3.670 64.870 4.620 ;
      RECT 66.470 1.680 66.630 3.680 ;
      RECT 66.470 3.670 66.630 4.620 ;
      RECT 68.230 1.680 68.390 3.680 ;
      RECT 68.230 3.670 68.390 4.620 ;
      RECT 68.535 8.400 70.485 8.640 ;
      RECT 68.585 10.670 70.435 10.910 ;
      RECT 69.160 8.875 69.860 10.430 ;
      RECT 70.905 2.835 71.335 3.045 ;
      RECT 70.975 1.155 71.405 1.365 ;
      RECT 71.020 1.155 82.635 1.365 ;
      RECT 71.020 1.260 71.180 1.690 ;
      RECT 71.020 1.680 71.180 2.620 ;
      RECT 71.085 2.810 71.295 3.070 ;
      RECT 71.395 3.255 71.825 3.465 ;
      RECT 71.505 3.255 81.890 3.465 ;
      RECT 71.530 1.680 71.690 2.620 ;
      RECT 71.530 2.610 71.690 3.360 ;
      RECT 72.040 1.260 72.200 1.690 ;
      RECT 72.040 1.680 72.200 2.620 ;
      RECT 72.550 1.680 72.710 2.620 ;
      RECT 72.550 2.610 72.710 3.360 ;
      RECT 73.060 1.260 73.220 1.690 ;
      RECT 73.060 1.680 73.220 2.620 ;
      RECT 73.570 1.680 73.730 2.620 ;
      RECT 73.570 2.610 73.730 3.360 ;
      RECT 74.080 1.260 74.240 1.690 ;
      RECT 74.080 1.680 74.240 2.620 ;
      RECT 74.080 13.850 77.540 14.150 ;
      RECT 74.590 1.680 74.750 2.620 ;
      RECT 74.590 2.610 74.750 3.360 ;
      RECT 75.100 1.260 75.260 1.690 ;
      RECT 75.100 1.680 75.260 2.620 ;
      RECT 75.610 1.680 75.770 2.620 ;
      RECT 75.610 2.610 75.770 3.360 ;
      RECT 76.120 1.260 76.280 1.690 ;
      RECT 76.120 1.680 76.280 2.620 ;
      RECT 76.630 1.680 76.790 2.620 ;
      RECT 76.630 2.610 76.790 3.360 ;
      RECT 77.140 1.260 77.300 1.690 ;
      RECT 77.140 1.680 77.300 2.620 ;
      RECT 77.650 1.680 77.810 2.620 ;
      RECT 77.650 2.610 77.810 3.360 ;
      RECT 78.160 1.260 78.320 1.690 ;
      RECT 78.160 1.680 78.320 2.620 ;
      RECT 78.670 1.680 78.830 2.620 ;
      RECT 78.670 2.610 78.830 3.360 ;
      RECT 79.180 1.260 79.340 1.690 ;
      RECT 79.180 1.680 79.340 2.620 ;
      RECT 79.690 1.680 79.850 2.620 ;
      RECT 79.690 2.610 79.850 3.360 ;
      RECT 80.200 1.260 80.360 1.690 ;
      RECT 80.200 1.680 80.360 2.620 ;
      RECT 80.380 13.850 83.840 14.150 ;
      RECT 80.710 1.680 80.870 2.620 ;
      RECT 80.710 2.610 80.870 3.360 ;
      RECT 81.220 1.260 81.380 1.690 ;
      RECT 81.220 1.680 81.380 2.620 ;
      RECT 81.730 1.680 81.890 2.620 ;
      RECT 81.730 2.610 81.890 3.360 ;
      RECT 82.240 1.260 82.400 1.690 ;
      RECT 82.240 1.680 82.400 2.620 ;
      RECT 84.105 4.515 98.595 4.725 ;
      RECT 84.130 1.680 84.290 3.680 ;
      RECT 84.130 3.670 84.290 4.620 ;
      RECT 85.890 1.680 86.050 3.680 ;
      RECT 85.890 3.670 86.050 4.620 ;
      RECT 87.650 1.680 87.810 3.680 ;
      RECT 87.650 3.670 87.810 4.620 ;
      RECT 89.410 1.680 89.570 3.680 ;
      RECT 89.410 3.670 89.570 4.620 ;
      RECT 91.170 1.680 91.330 3.680 ;
      RECT 91.170 3.670 91.330 4.620 ;
      RECT 92.475 8.400 96.275 8.640 ;
      RECT 92.525 10.680 96.225 11.120 ;
      RECT 92.930 1.680 93.090 3.680 ;
      RECT 92.930 3.670 93.090 4.620 ;
      RECT 93.100 8.875 93.800 10.430 ;
      RECT 94.690 1.680 94.850 3.680 ;
      RECT 94.690 3.670 94.850 4.620 ;
      RECT 94.950 8.875 95.650 10.430 ;
      RECT 96.450 1.680 96.610 3.680 ;
      RECT 96.450 3.670 96.610 4.620 ;
      RECT 98.210 1.680 98.370 3.680 ;
      RECT 98.210 3.670 98.370 4.620 ;
    LAYER Metal2 ;
      RECT 3.905 8.875 7.605 10.430 ;
      RECT 8.085 3.215 8.295 9.385 ;
      RECT 21.105 2.795 21.315 3.505 ;
      RECT 22.385 8.875 24.235 10.430 ;
      RECT 23.205 10.645 23.415 10.935 ;
      RECT 23.205 10.805 23.415 11.495 ;
      RECT 25.305 3.635 25.515 9.385 ;
      RECT 26.145 13.935 26.355 14.625 ;
      RECT 26.985 1.115 27.195 4.765 ;
      RECT 28.685 8.875 30.535 10.430 ;
      RECT 29.085 4.275 29.295 4.965 ;
      RECT 29.505 10.645 29.715 10.935 ;
      RECT 29.505 10.775 29.715 14.425 ;
      RECT 34.125 8.255 34.335 11.065 ;
      RECT 34.985 8.875 36.835 10.430 ;
      RECT 35.805 7.855 36.015 8.545 ;
      RECT 35.805 8.375 36.015 8.665 ;
      RECT 35.805 10.645 36.015 10.935 ;
      RECT 35.805 10.805 36.015 11.495 ;
      RECT 37.065 0.915 37.275 1.605 ;
      RECT 37.065 3.015 37.275 3.705 ;
      RECT 37.485 3.635 37.695 9.385 ;
      RECT 38.745 8.255 38.955 14.385 ;
      RECT 38.745 14.275 38.955 14.565 ;
      RECT 41.285 8.875 43.135 10.430 ;
      RECT 42.105 7.835 42.315 8.545 ;
      RECT 42.105 8.375 42.315 8.665 ;
      RECT 42.105 10.645 42.315 10.935 ;
      RECT 42.105 10.775 42.315 11.465 ;
      RECT 44.625 2.795 44.835 3.505 ;
      RECT 48.825 8.255 49.035 11.065 ;
      RECT 49.685 8.875 51.535 10.430 ;
      RECT 50.505 7.855 50.715 8.545 ;
      RECT 50.505 8.375 50.715 8.665 ;
      RECT 52.185 3.215 52.395 9.385 ;
      RECT 55.965 1.115 56.175 4.765 ;
      RECT 55.985 8.875 57.835 10.430 ;
      RECT 56.805 7.825 57.015 8.515 ;
      RECT 56.805 8.375 57.015 8.665 ;
      RECT 57.645 4.275 57.855 4.965 ;
      RECT 62.285 8.875 64.135 10.430 ;
      RECT 68.585 8.875 70.435 10.430 ;
      RECT 71.085 0.915 71.295 1.605 ;
      RECT 71.085 2.595 71.295 3.285 ;
      RECT 71.505 3.215 71.715 9.385 ;
      RECT 92.525 8.875 96.225 10.430 ;
      RECT 96.705 2.795 96.915 9.385 ;
    LAYER Via2 ;
      RECT 3.895 4.105 4.085 4.295 ;
      RECT 4.735 8.305 4.925 8.495 ;
      RECT 7.255 9.145 7.445 9.335 ;
      RECT 8.095 3.265 8.285 3.455 ;
      RECT 8.095 9.145 8.285 9.335 ;
      RECT 11.035 8.305 11.225 8.495 ;
      RECT 21.115 2.845 21.305 3.035 ;
      RECT 23.215 8.305 23.405 8.495 ;
      RECT 23.215 11.245 23.405 11.435 ;
      RECT 23.635 9.145 23.825 9.335 ;
      RECT 24.895 8.305 25.085 8.495 ;
      RECT 25.315 9.145 25.505 9.335 ;
      RECT 26.155 8.305 26.345 8.495 ;
      RECT 26.155 14.185 26.345 14.375 ;
      RECT 26.995 1.165 27.185 1.355 ;
      RECT 26.995 4.525 27.185 4.715 ;
      RECT 28.675 4.105 29.285 4.715 ;
      RECT 29.095 9.145 29.285 9.335 ;
      RECT 29.515 8.305 29.705 8.495 ;
      RECT 29.515 10.825 29.705 11.015 ;
      RECT 29.515 14.185 29.705 14.375 ;
      RECT 34.135 8.305 34.325 8.495 ;
      RECT 34.135 10.825 34.325 11.015 ;
      RECT 35.815 8.305 36.005 8.495 ;
      RECT 35.815 11.245 36.005 11.435 ;
      RECT 36.235 9.145 36.425 9.335 ;
      RECT 37.075 1.165 37.265 1.355 ;
      RECT 37.075 3.265 37.265 3.455 ;
      RECT 37.495 9.145 37.685 9.335 ;
      RECT 38.755 8.305 38.945 8.495 ;
      RECT 38.755 11.245 38.945 11.435 ;
      RECT 41.695 9.145 41.885 9.335 ;
      RECT 42.115 7.885 42.305 8.495 ;
      RECT 42.115 10.825 42.305 11.015 ;
      RECT 44.635 3.265 44.825 3.455 ;
      RECT 48.835 8.305 49.025 8.495 ;
      RECT 48.835 10.825 49.025 11.015 ;
      RECT 50.515 8.305 50.705 8.495 ;
      RECT 50.515 11.245 50.705 11.435 ;
      RECT 50.935 9.145 51.125 9.335 ;
      RECT 52.195 9.145 52.385 9.335 ;
      RECT 55.975 1.165 56.165 1.355 ;
      RECT 55.975 4.525 56.165 4.715 ;
      RECT 56.395 9.145 56.585 9.335 ;
      RECT 56.815 7.885 57.005 8.075 ;
      RECT 56.815 10.825 57.005 11.015 ;
      RECT 57.235 4.105 57.845 4.715 ;
      RECT 63.115 8.305 63.305 8.495 ;
      RECT 63.115 11.245 63.305 11.435 ;
      RECT 63.535 9.145 63.725 9.335 ;
      RECT 64.795 8.305 64.985 8.495 ;
      RECT 64.795 10.825 64.985 11.015 ;
      RECT 65.635 8.305 65.825 8.495 ;
      RECT 65.635 11.245 65.825 11.435 ;
      RECT 68.995 9.145 70.025 9.335 ;
      RECT 69.415 8.305 69.605 8.495 ;
      RECT 69.415 10.825 69.605 11.015 ;
      RECT 71.095 1.165 71.285 1.355 ;
      RECT 71.095 2.845 71.285 3.035 ;
      RECT 71.515 9.145 71.705 9.335 ;
      RECT 75.715 10.825 75.905 11.015 ;
      RECT 75.715 11.665 75.905 11.855 ;
      RECT 82.015 8.305 82.205 8.495 ;
      RECT 82.015 14.185 82.205 14.375 ;
      RECT 83.695 4.105 83.885 4.295 ;
      RECT 85.375 11.665 85.565 11.855 ;
      RECT 86.635 14.185 86.825 14.375 ;
      RECT 88.735 8.305 88.925 8.495 ;
      RECT 93.355 8.305 93.545 8.495 ;
      RECT 95.875 9.145 96.065 9.335 ;
      RECT 96.715 2.845 96.905 3.035 ;
      RECT 96.715 9.145 96.905 9.335 ;
    LAYER Metal3 ;
      RECT 7.205 9.135 8.335 9.345 ;
      RECT 8.045 3.255 44.875 3.465 ;
      RECT 21.065 2.835 96.955 3.045 ;
      RECT 23.165 11.235 38.995 11.445 ;
      RECT 23.585 9.135 29.335 9.345 ;
      RECT 26.105 14.175 29.755 14.385 ;
      RECT 26.945 1.155 37.315 1.365 ;
      RECT 26.945 4.515 29.335 4.725 ;
      RECT 29.465 10.815 49.075 11.025 ;
      RECT 34.085 8.295 36.055 8.505 ;
      RECT 36.185 9.135 41.935 9.345 ;
      RECT 38.705 8.295 42.355 8.505 ;
      RECT 42.065 7.875 57.055 8.085 ;
      RECT 48.785 8.295 50.755 8.505 ;
      RECT 50.885 9.135 56.635 9.345 ;
      RECT 55.925 1.155 71.335 1.365 ;
      RECT 55.925 4.515 57.895 4.725 ;
      RECT 63.485 9.135 71.755 9.345 ;
      RECT 95.825 9.135 96.955 9.345 ;
  END
END rg_dff_1

END LIBRARY
