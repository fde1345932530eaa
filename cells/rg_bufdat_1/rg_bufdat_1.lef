VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufdat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufdat_1 0 0 ;
  SIZE 86.880 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.655 4.895 12.285 6.025 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.335 4.895 13.965 6.025 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.805 10.775 43.615 11.905 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.565 10.775 76.375 11.905 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 4.095 1.995 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
        RECT 25.265 4.095 25.935 4.305 ;
        RECT 25.725 4.070 25.935 4.330 ;
        RECT 56.345 4.095 57.015 4.305 ;
        RECT 56.805 4.070 57.015 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 86.880 17.325 ;
        RECT 1.365 4.055 1.575 17.325 ;
        RECT 23.625 4.055 23.835 17.325 ;
        RECT 25.305 3.855 25.515 4.545 ;
        RECT 53.865 8.255 54.075 17.325 ;
        RECT 56.385 4.055 56.595 8.545 ;
      LAYER Metal3 ;
        RECT 23.585 4.095 25.555 4.305 ;
        RECT 53.825 8.295 56.635 8.505 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 86.880 19.120 ;
        RECT 4.520 17.630 5.980 17.930 ;
        RECT 4.520 17.920 5.980 17.980 ;
        RECT 7.460 17.630 8.920 17.930 ;
        RECT 7.460 17.920 8.920 17.980 ;
        RECT 24.555 13.715 31.815 14.005 ;
        RECT 24.555 13.995 31.815 17.980 ;
        RECT 54.795 13.715 62.055 14.005 ;
        RECT 54.795 13.995 62.055 17.980 ;
      LAYER Metal2 ;
        RECT 24.555 10.755 31.815 14.005 ;
        RECT 54.795 10.755 62.055 14.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 86.880 0.930 ;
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
        RECT 12.490 6.700 12.850 13.070 ;
        RECT 12.670 6.700 22.610 7.060 ;
        RECT 12.670 12.710 22.610 13.070 ;
        RECT 22.430 6.700 22.790 13.070 ;
        RECT 22.430 6.700 33.940 7.060 ;
        RECT 22.430 12.710 33.940 13.070 ;
        RECT 25.290 0.920 25.450 1.690 ;
        RECT 25.290 1.680 25.450 3.680 ;
        RECT 27.050 0.920 27.210 1.690 ;
        RECT 27.050 1.680 27.210 3.680 ;
        RECT 28.810 0.920 28.970 1.690 ;
        RECT 28.810 1.680 28.970 3.680 ;
        RECT 30.570 0.920 30.730 1.690 ;
        RECT 30.570 1.680 30.730 3.680 ;
        RECT 32.330 0.920 32.490 1.690 ;
        RECT 32.330 1.680 32.490 3.680 ;
        RECT 33.580 6.700 33.940 13.070 ;
        RECT 33.760 6.700 52.850 7.060 ;
        RECT 33.760 12.710 52.850 13.070 ;
        RECT 34.090 0.920 34.250 1.690 ;
        RECT 34.090 1.680 34.250 3.680 ;
        RECT 35.850 0.920 36.010 1.690 ;
        RECT 35.850 1.680 36.010 3.680 ;
        RECT 37.610 0.920 37.770 1.690 ;
        RECT 37.610 1.680 37.770 3.680 ;
        RECT 39.370 0.920 39.530 1.690 ;
        RECT 39.370 1.680 39.530 3.680 ;
        RECT 41.130 0.920 41.290 1.690 ;
        RECT 41.130 1.680 41.290 3.680 ;
        RECT 42.890 0.920 43.050 1.690 ;
        RECT 42.890 1.680 43.050 3.680 ;
        RECT 44.650 0.920 44.810 1.690 ;
        RECT 44.650 1.680 44.810 3.680 ;
        RECT 46.410 0.920 46.570 1.690 ;
        RECT 46.410 1.680 46.570 3.680 ;
        RECT 48.170 0.920 48.330 1.690 ;
        RECT 48.170 1.680 48.330 3.680 ;
        RECT 49.930 0.920 50.090 1.690 ;
        RECT 49.930 1.680 50.090 3.680 ;
        RECT 51.690 0.920 51.850 1.690 ;
        RECT 51.690 1.680 51.850 3.680 ;
        RECT 52.670 6.700 53.030 13.070 ;
        RECT 52.670 6.700 64.180 7.060 ;
        RECT 52.670 12.710 64.180 13.070 ;
        RECT 53.450 0.920 53.610 1.690 ;
        RECT 53.450 1.680 53.610 3.680 ;
        RECT 55.210 0.920 55.370 1.690 ;
        RECT 55.210 1.680 55.370 3.680 ;
        RECT 56.370 0.920 56.530 1.690 ;
        RECT 56.370 1.680 56.530 3.680 ;
        RECT 58.130 0.920 58.290 1.690 ;
        RECT 58.130 1.680 58.290 3.680 ;
        RECT 59.890 0.920 60.050 1.690 ;
        RECT 59.890 1.680 60.050 3.680 ;
        RECT 61.650 0.920 61.810 1.690 ;
        RECT 61.650 1.680 61.810 3.680 ;
        RECT 63.410 0.920 63.570 1.690 ;
        RECT 63.410 1.680 63.570 3.680 ;
        RECT 63.820 6.700 64.180 13.070 ;
        RECT 65.170 0.920 65.330 1.690 ;
        RECT 65.170 1.680 65.330 3.680 ;
        RECT 66.930 0.920 67.090 1.690 ;
        RECT 66.930 1.680 67.090 3.680 ;
        RECT 68.690 0.920 68.850 1.690 ;
        RECT 68.690 1.680 68.850 3.680 ;
        RECT 70.450 0.920 70.610 1.690 ;
        RECT 70.450 1.680 70.610 3.680 ;
        RECT 72.210 0.920 72.370 1.690 ;
        RECT 72.210 1.680 72.370 3.680 ;
        RECT 73.970 0.920 74.130 1.690 ;
        RECT 73.970 1.680 74.130 3.680 ;
        RECT 75.730 0.920 75.890 1.690 ;
        RECT 75.730 1.680 75.890 3.680 ;
        RECT 77.490 0.920 77.650 1.690 ;
        RECT 77.490 1.680 77.650 3.680 ;
        RECT 79.250 0.920 79.410 1.690 ;
        RECT 79.250 1.680 79.410 3.680 ;
        RECT 81.010 0.920 81.170 1.690 ;
        RECT 81.010 1.680 81.170 3.680 ;
        RECT 82.770 0.920 82.930 1.690 ;
        RECT 82.770 1.680 82.930 3.680 ;
        RECT 84.530 0.920 84.690 1.690 ;
        RECT 84.530 1.680 84.690 3.680 ;
        RECT 86.290 0.920 86.450 1.690 ;
        RECT 86.290 1.680 86.450 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.375 4.105 1.565 4.295 ;
      RECT 2.215 4.525 2.405 4.715 ;
      RECT 2.860 10.695 4.280 10.885 ;
      RECT 3.270 8.940 3.870 10.360 ;
      RECT 3.475 8.425 3.665 8.615 ;
      RECT 3.975 4.525 4.165 4.715 ;
      RECT 4.745 14.325 5.755 14.515 ;
      RECT 5.735 4.525 5.925 4.715 ;
      RECT 7.685 14.325 8.695 14.515 ;
      RECT 9.160 10.695 10.580 10.885 ;
      RECT 9.570 8.940 10.170 10.360 ;
      RECT 9.775 8.425 9.965 8.615 ;
      RECT 24.605 10.805 31.765 10.995 ;
      RECT 24.605 13.765 31.765 13.955 ;
      RECT 25.110 8.940 25.710 10.360 ;
      RECT 25.315 4.105 25.505 4.295 ;
      RECT 25.315 8.425 25.505 8.615 ;
      RECT 26.155 4.525 26.345 4.715 ;
      RECT 26.960 8.940 27.560 10.360 ;
      RECT 27.915 4.525 28.105 4.715 ;
      RECT 28.810 8.940 29.410 10.360 ;
      RECT 29.675 4.525 29.865 4.715 ;
      RECT 30.660 8.940 31.260 10.360 ;
      RECT 31.435 4.525 31.625 4.715 ;
      RECT 33.195 4.525 33.385 4.715 ;
      RECT 34.955 4.525 35.145 4.715 ;
      RECT 36.715 4.525 36.905 4.715 ;
      RECT 38.475 4.525 38.665 4.715 ;
      RECT 40.235 4.525 40.425 4.715 ;
      RECT 41.995 4.525 42.185 4.715 ;
      RECT 43.755 4.525 43.945 4.715 ;
      RECT 45.515 4.525 45.705 4.715 ;
      RECT 47.275 4.525 47.465 4.715 ;
      RECT 49.035 4.525 49.225 4.715 ;
      RECT 50.795 4.525 50.985 4.715 ;
      RECT 52.555 4.525 52.745 4.715 ;
      RECT 54.315 4.525 54.505 4.715 ;
      RECT 54.845 10.805 62.005 10.995 ;
      RECT 54.845 13.765 62.005 13.955 ;
      RECT 55.135 7.885 55.745 8.075 ;
      RECT 55.350 8.940 55.950 10.360 ;
      RECT 55.555 8.425 55.745 8.615 ;
      RECT 56.395 4.105 56.585 4.295 ;
      RECT 57.200 8.940 57.800 10.360 ;
      RECT 57.235 4.525 57.425 4.715 ;
      RECT 58.995 4.525 59.185 4.715 ;
      RECT 59.050 8.940 59.650 10.360 ;
      RECT 60.755 4.525 60.945 4.715 ;
      RECT 60.900 8.940 61.500 10.360 ;
      RECT 62.515 4.525 62.705 4.715 ;
      RECT 64.275 4.525 64.465 4.715 ;
      RECT 66.035 4.525 66.225 4.715 ;
      RECT 67.795 4.525 67.985 4.715 ;
      RECT 69.555 4.525 69.745 4.715 ;
      RECT 71.315 4.525 71.505 4.715 ;
      RECT 73.075 4.525 73.265 4.715 ;
      RECT 74.835 4.525 75.025 4.715 ;
      RECT 76.595 4.525 76.785 4.715 ;
      RECT 78.355 4.525 78.545 4.715 ;
      RECT 80.115 4.525 80.305 4.715 ;
      RECT 81.875 4.525 82.065 4.715 ;
      RECT 83.635 4.525 83.825 4.715 ;
      RECT 85.395 4.525 85.585 4.715 ;
    LAYER Metal2 ;
      RECT 3.465 7.855 3.675 8.545 ;
      RECT 3.465 8.375 3.675 8.665 ;
      RECT 9.765 7.825 9.975 8.515 ;
      RECT 9.765 8.375 9.975 8.665 ;
      RECT 11.865 6.025 12.075 8.545 ;
      RECT 13.545 6.025 13.755 8.125 ;
      RECT 21.105 6.995 21.315 14.005 ;
      RECT 22.365 8.255 22.575 11.905 ;
      RECT 25.305 7.855 25.515 8.545 ;
      RECT 25.305 8.375 25.515 8.665 ;
      RECT 55.125 6.995 55.335 8.125 ;
      RECT 55.545 7.825 55.755 8.515 ;
      RECT 55.545 8.375 55.755 8.665 ;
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
      RECT 4.570 14.340 5.930 14.500 ;
      RECT 4.570 17.700 5.930 17.860 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.290 7.255 6.450 12.515 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 6.990 7.255 7.150 12.515 ;
      RECT 7.070 6.800 12.670 6.960 ;
      RECT 7.070 12.810 12.670 12.970 ;
      RECT 7.510 14.340 8.870 14.500 ;
      RECT 7.510 17.700 8.870 17.860 ;
      RECT 9.045 10.710 10.695 10.870 ;
      RECT 9.110 8.440 10.630 8.600 ;
      RECT 12.590 7.255 12.750 12.515 ;
      RECT 22.530 7.255 22.690 12.515 ;
      RECT 22.665 6.800 33.705 6.960 ;
      RECT 22.665 12.810 33.705 12.970 ;
      RECT 24.585 10.710 26.235 10.870 ;
      RECT 24.650 8.440 26.170 8.600 ;
      RECT 25.290 1.750 25.450 3.610 ;
      RECT 25.750 4.120 25.910 4.280 ;
      RECT 26.170 1.750 26.330 3.610 ;
      RECT 26.435 10.710 28.085 10.870 ;
      RECT 26.500 8.440 28.020 8.600 ;
      RECT 27.050 1.750 27.210 3.610 ;
      RECT 27.930 1.750 28.090 3.610 ;
      RECT 28.285 10.710 29.935 10.870 ;
      RECT 28.350 8.440 29.870 8.600 ;
      RECT 28.810 1.750 28.970 3.610 ;
      RECT 29.690 1.750 29.850 3.610 ;
      RECT 30.135 10.710 31.785 10.870 ;
      RECT 30.200 8.440 31.720 8.600 ;
      RECT 30.570 1.750 30.730 3.610 ;
      RECT 31.450 1.750 31.610 3.610 ;
      RECT 32.330 1.750 32.490 3.610 ;
      RECT 33.210 1.750 33.370 3.610 ;
      RECT 33.680 7.255 33.840 12.515 ;
      RECT 34.090 1.750 34.250 3.610 ;
      RECT 34.970 1.750 35.130 3.610 ;
      RECT 35.850 1.750 36.010 3.610 ;
      RECT 36.730 1.750 36.890 3.610 ;
      RECT 37.610 1.750 37.770 3.610 ;
      RECT 38.490 1.750 38.650 3.610 ;
      RECT 39.370 1.750 39.530 3.610 ;
      RECT 40.250 1.750 40.410 3.610 ;
      RECT 41.130 1.750 41.290 3.610 ;
      RECT 42.010 1.750 42.170 3.610 ;
      RECT 42.890 1.750 43.050 3.610 ;
      RECT 43.770 1.750 43.930 3.610 ;
      RECT 44.650 1.750 44.810 3.610 ;
      RECT 45.530 1.750 45.690 3.610 ;
      RECT 46.410 1.750 46.570 3.610 ;
      RECT 47.290 1.750 47.450 3.610 ;
      RECT 48.170 1.750 48.330 3.610 ;
      RECT 49.050 1.750 49.210 3.610 ;
      RECT 49.930 1.750 50.090 3.610 ;
      RECT 50.810 1.750 50.970 3.610 ;
      RECT 51.690 1.750 51.850 3.610 ;
      RECT 52.570 1.750 52.730 3.610 ;
      RECT 52.770 7.255 52.930 12.515 ;
      RECT 52.905 6.800 63.945 6.960 ;
      RECT 52.905 12.810 63.945 12.970 ;
      RECT 53.450 1.750 53.610 3.610 ;
      RECT 54.330 1.750 54.490 3.610 ;
      RECT 54.825 10.710 56.475 10.870 ;
      RECT 54.890 8.440 56.410 8.600 ;
      RECT 55.210 1.750 55.370 3.610 ;
      RECT 56.370 1.750 56.530 3.610 ;
      RECT 56.675 10.710 58.325 10.870 ;
      RECT 56.740 8.440 58.260 8.600 ;
      RECT 56.830 4.120 56.990 4.280 ;
      RECT 57.250 1.750 57.410 3.610 ;
      RECT 58.130 1.750 58.290 3.610 ;
      RECT 58.525 10.710 60.175 10.870 ;
      RECT 58.590 8.440 60.110 8.600 ;
      RECT 59.010 1.750 59.170 3.610 ;
      RECT 59.890 1.750 60.050 3.610 ;
      RECT 60.375 10.710 62.025 10.870 ;
      RECT 60.440 8.440 61.960 8.600 ;
      RECT 60.770 1.750 60.930 3.610 ;
      RECT 61.650 1.750 61.810 3.610 ;
      RECT 62.530 1.750 62.690 3.610 ;
      RECT 63.410 1.750 63.570 3.610 ;
      RECT 63.920 7.255 64.080 12.515 ;
      RECT 64.290 1.750 64.450 3.610 ;
      RECT 65.170 1.750 65.330 3.610 ;
      RECT 66.050 1.750 66.210 3.610 ;
      RECT 66.930 1.750 67.090 3.610 ;
      RECT 67.810 1.750 67.970 3.610 ;
      RECT 68.690 1.750 68.850 3.610 ;
      RECT 69.570 1.750 69.730 3.610 ;
      RECT 70.450 1.750 70.610 3.610 ;
      RECT 71.330 1.750 71.490 3.610 ;
      RECT 72.210 1.750 72.370 3.610 ;
      RECT 73.090 1.750 73.250 3.610 ;
      RECT 73.970 1.750 74.130 3.610 ;
      RECT 74.850 1.750 75.010 3.610 ;
      RECT 75.730 1.750 75.890 3.610 ;
      RECT 76.610 1.750 76.770 3.610 ;
      RECT 77.490 1.750 77.650 3.610 ;
      RECT 78.370 1.750 78.530 3.610 ;
      RECT 79.250 1.750 79.410 3.610 ;
      RECT 80.130 1.750 80.290 3.610 ;
      RECT 81.010 1.750 81.170 3.610 ;
      RECT 81.890 1.750 82.050 3.610 ;
      RECT 82.770 1.750 82.930 3.610 ;
      RECT 83.650 1.750 83.810 3.610 ;
      RECT 84.530 1.750 84.690 3.610 ;
      RECT 85.410 1.750 85.570 3.610 ;
      RECT 86.290 1.750 86.450 3.610 ;
    LAYER Via2 ;
      RECT 2.860 9.145 4.280 10.155 ;
      RECT 3.055 11.245 4.085 12.275 ;
      RECT 3.475 4.945 4.505 5.975 ;
      RECT 3.475 8.305 3.665 8.495 ;
      RECT 4.735 11.245 5.765 12.275 ;
      RECT 5.155 4.945 6.185 5.975 ;
      RECT 5.155 9.145 6.185 10.175 ;
      RECT 5.155 13.765 5.345 13.955 ;
      RECT 7.675 11.245 8.705 12.275 ;
      RECT 9.160 9.145 10.580 10.155 ;
      RECT 9.355 11.245 10.385 12.275 ;
      RECT 9.775 7.885 9.965 8.075 ;
      RECT 11.875 8.305 12.065 8.495 ;
      RECT 13.555 7.885 13.745 8.075 ;
      RECT 21.115 7.045 21.305 7.235 ;
      RECT 21.115 13.765 21.305 13.955 ;
      RECT 22.375 8.305 22.565 8.495 ;
      RECT 22.375 11.665 22.565 11.855 ;
      RECT 23.635 4.105 23.825 4.295 ;
      RECT 24.605 9.145 31.765 10.155 ;
      RECT 25.315 4.105 25.505 4.295 ;
      RECT 25.315 8.305 25.505 8.495 ;
      RECT 38.755 3.685 43.565 6.395 ;
      RECT 38.755 7.885 41.465 10.595 ;
      RECT 53.875 8.305 54.065 8.495 ;
      RECT 54.845 9.145 62.005 10.155 ;
      RECT 55.135 7.045 55.325 7.235 ;
      RECT 56.395 8.305 56.585 8.495 ;
      RECT 70.255 7.465 72.965 10.595 ;
      RECT 73.615 7.465 76.325 10.175 ;
    LAYER Metal3 ;
      RECT 3.425 8.295 12.115 8.505 ;
      RECT 5.105 13.755 21.355 13.965 ;
      RECT 8.045 11.655 22.615 11.865 ;
      RECT 9.725 7.875 13.795 8.085 ;
      RECT 21.065 7.035 55.375 7.245 ;
      RECT 22.325 8.295 25.555 8.505 ;
    LAYER Metal1 ;
      RECT 2.205 4.475 2.415 4.765 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.485 ;
      RECT 2.595 8.400 4.545 8.640 ;
      RECT 2.645 10.670 4.495 10.910 ;
      RECT 3.965 4.475 4.175 4.765 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.485 ;
      RECT 5.725 4.475 5.935 4.765 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.485 ;
      RECT 8.895 8.400 10.845 8.640 ;
      RECT 8.945 10.670 10.795 10.910 ;
      RECT 24.435 8.400 31.935 8.640 ;
      RECT 26.145 4.475 26.355 4.765 ;
      RECT 26.170 1.680 26.330 3.680 ;
      RECT 26.170 3.670 26.330 4.485 ;
      RECT 27.905 4.475 28.115 4.765 ;
      RECT 27.930 1.680 28.090 3.680 ;
      RECT 27.930 3.670 28.090 4.485 ;
      RECT 29.665 4.475 29.875 4.765 ;
      RECT 29.690 1.680 29.850 3.680 ;
      RECT 29.690 3.670 29.850 4.485 ;
      RECT 31.425 4.475 31.635 4.765 ;
      RECT 31.450 1.680 31.610 3.680 ;
      RECT 31.450 3.670 31.610 4.485 ;
      RECT 33.185 4.475 33.395 4.765 ;
      RECT 33.210 1.680 33.370 3.680 ;
      RECT 33.210 3.670 33.370 4.485 ;
      RECT 34.945 4.475 35.155 4.765 ;
      RECT 34.970 1.680 35.130 3.680 ;
      RECT 34.970 3.670 35.130 4.485 ;
      RECT 36.705 4.475 36.915 4.765 ;
      RECT 36.730 1.680 36.890 3.680 ;
      RECT 36.730 3.670 36.890 4.485 ;
      RECT 38.465 4.475 38.675 4.765 ;
      RECT 38.490 1.680 38.650 3.680 ;
      RECT 38.490 3.670 38.650 4.485 ;
      RECT 40.225 4.475 40.435 4.765 ;
      RECT 40.250 1.680 40.410 3.680 ;
      RECT 40.250 3.670 40.410 4.485 ;
      RECT 41.985 4.475 42.195 4.765 ;
      RECT 42.010 1.680 42.170 3.680 ;
      RECT 42.010 3.670 42.170 4.485 ;
      RECT 43.745 4.475 43.955 4.765 ;
      RECT 43.770 1.680 43.930 3.680 ;
      RECT 43.770 3.670 43.930 4.485 ;
      RECT 45.505 4.475 45.715 4.765 ;
      RECT 45.530 1.680 45.690 3.680 ;
      RECT 45.530 3.670 45.690 4.485 ;
      RECT 47.265 4.475 47.475 4.765 ;
      RECT 47.290 1.680 47.450 3.680 ;
      RECT 47.290 3.670 47.450 4.485 ;
      RECT 49.025 4.475 49.235 4.765 ;
      RECT 49.050 1.680 49.210 3.680 ;
      RECT 49.050 3.670 49.210 4.485 ;
      RECT 50.785 4.475 50.995 4.765 ;
      RECT 50.810 1.680 50.970 3.680 ;
      RECT 50.810 3.670 50.970 4.485 ;
      RECT 52.545 4.475 52.755 4.765 ;
      RECT 52.570 1.680 52.730 3.680 ;
      RECT 52.570 3.670 52.730 4.485 ;
      RECT 54.305 4.475 54.515 4.765 ;
      RECT 54.330 1.680 54.490 3.680 ;
      RECT 54.330 3.670 54.490 4.485 ;
      RECT 54.675 8.400 62.175 8.640 ;
      RECT 55.085 7.875 55.795 8.085 ;
      RECT 57.225 4.475 57.435 4.765 ;
      RECT 57.250 1.680 57.410 3.680 ;
      RECT 57.250 3.670 57.410 4.485 ;
      RECT 58.985 4.475 59.195 4.765 ;
      RECT 59.010 1.680 59.170 3.680 ;
      RECT 59.010 3.670 59.170 4.485 ;
      RECT 60.745 4.475 60.955 4.765 ;
      RECT 60.770 1.680 60.930 3.680 ;
      RECT 60.770 3.670 60.930 4.485 ;
      RECT 62.505 4.475 62.715 4.765 ;
      RECT 62.530 1.680 62.690 3.680 ;
      RECT 62.530 3.670 62.690 4.485 ;
      RECT 64.265 4.475 64.475 4.765 ;
      RECT 64.290 1.680 64.450 3.680 ;
      RECT 64.290 3.670 64.450 4.485 ;
      RECT 66.025 4.475 66.235 4.765 ;
      RECT 66.050 1.680 66.210 3.680 ;
      RECT 66.050 3.670 66.210 4.485 ;
      RECT 67.785 4.475 67.995 4.765 ;
      RECT 67.810 1.680 67.970 3.680 ;
      RECT 67.810 3.670 67.970 4.485 ;
      RECT 69.545 4.475 69.755 4.765 ;
      RECT 69.570 1.680 69.730 3.680 ;
      RECT 69.570 3.670 69.730 4.485 ;
      RECT 71.305 4.475 71.515 4.765 ;
      RECT 71.330 1.680 71.490 3.680 ;
      RECT 71.330 3.670 71.490 4.485 ;
      RECT 73.065 4.475 73.275 4.765 ;
      RECT 73.090 1.680 73.250 3.680 ;
      RECT 73.090 3.670 73.250 4.485 ;
      RECT 74.825 4.475 75.035 4.765 ;
      RECT 74.850 1.680 75.010 3.680 ;
      RECT 74.850 3.670 75.010 4.485 ;
      RECT 76.585 4.475 76.795 4.765 ;
      RECT 76.610 1.680 76.770 3.680 ;
      RECT 76.610 3.670 76.770 4.485 ;
      RECT 78.345 4.475 78.555 4.765 ;
      RECT 78.370 1.680 78.530 3.680 ;
      RECT 78.370 3.670 78.530 4.485 ;
      RECT 80.105 4.475 80.315 4.765 ;
      RECT 80.130 1.680 80.290 3.680 ;
      RECT 80.130 3.670 80.290 4.485 ;
      RECT 81.865 4.475 82.075 4.765 ;
      RECT 81.890 1.680 82.050 3.680 ;
      RECT 81.890 3.670 82.050 4.485 ;
      RECT 83.625 4.475 83.835 4.765 ;
      RECT 83.650 1.680 83.810 3.680 ;
      RECT 83.650 3.670 83.810 4.485 ;
      RECT 85.385 4.475 85.595 4.765 ;
      RECT 85.410 1.680 85.570 3.680 ;
      RECT 85.410 3.670 85.570 4.485 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 2.165 4.515 5.975 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 2.645 8.875 4.495 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 2.810 10.685 4.330 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 3.005 10.775 4.135 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 4.685 11.195 5.815 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 4.685 13.295 5.815 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 5.105 4.895 6.235 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 7.625 11.195 8.755 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 7.625 13.295 8.755 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 8.945 8.875 10.795 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 9.110 10.685 10.630 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 9.305 10.775 10.435 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 24.485 8.875 31.885 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.190 ;
      RECT 26.105 4.515 54.555 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.810 ;
      RECT 38.705 3.635 41.515 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.810 ;
      RECT 39.125 3.635 41.935 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.810 ;
      RECT 40.805 3.635 43.615 10.775 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.420 ;
      RECT 40.805 11.905 43.615 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 54.725 8.875 62.125 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.190 ;
      RECT 57.185 4.515 85.635 7.705 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.810 ;
      RECT 70.205 4.895 73.015 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.810 ;
      RECT 73.565 7.415 76.375 10.775 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.420 ;
      RECT 73.565 11.905 76.375 12.325 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 2.810 9.095 4.330 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 3.005 11.195 5.815 12.325 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 3.425 4.895 6.235 6.025 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 3.425 9.095 10.015 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 7.625 11.195 10.435 12.325 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 9.110 9.095 10.630 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 24.555 9.095 31.855 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 2.810 ;
      RECT 30.305 7.835 41.515 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 2.810 ;
      RECT 38.705 3.635 43.615 6.445 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 54.795 9.095 62.095 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 2.810 ;
      RECT 60.545 7.835 73.015 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 2.810 ;
      RECT 70.205 7.415 76.375 10.225 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 3.220 8.875 3.920 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.950 ;
      RECT 4.520 13.620 5.980 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.950 ;
      RECT 7.460 13.620 8.920 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 9.520 8.875 10.220 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 24.485 10.680 31.885 11.120 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 25.060 8.875 25.760 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 26.910 8.875 27.610 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 28.760 8.875 29.460 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 30.610 8.875 31.310 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 54.725 10.680 62.125 11.120 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 55.300 8.875 56.000 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 57.150 8.875 57.850 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 59.000 8.875 59.700 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 60.850 8.875 61.550 10.430 ;
  END
END rg_bufdat_1

END LIBRARY
