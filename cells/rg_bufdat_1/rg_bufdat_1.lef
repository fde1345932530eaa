VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufdat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufdat_1 0 0 ;
  SIZE 94.560 BY 18.900 ;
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
        RECT 40.385 10.775 44.035 11.905 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 75.245 10.775 78.895 11.905 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 4.095 1.995 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
        RECT 23.585 4.095 25.935 4.305 ;
        RECT 25.725 4.070 25.935 4.330 ;
        RECT 60.125 4.095 60.795 4.305 ;
        RECT 60.585 4.070 60.795 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 94.560 17.325 ;
        RECT 1.365 4.055 1.575 17.325 ;
        RECT 23.625 4.055 23.835 17.325 ;
        RECT 25.305 3.855 25.515 4.545 ;
        RECT 60.165 3.855 60.375 4.545 ;
      LAYER Metal3 ;
        RECT 25.265 4.095 60.415 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 94.560 19.120 ;
        RECT 4.520 17.645 5.980 17.945 ;
        RECT 4.520 17.935 5.980 17.980 ;
        RECT 7.460 17.645 8.920 17.945 ;
        RECT 7.460 17.935 8.920 17.980 ;
        RECT 24.290 13.715 30.230 14.415 ;
        RECT 24.290 14.405 30.230 17.980 ;
        RECT 24.485 10.680 30.035 11.415 ;
        RECT 58.310 13.715 64.250 14.415 ;
        RECT 58.310 14.405 64.250 17.980 ;
        RECT 58.505 10.680 64.055 11.415 ;
      LAYER Metal2 ;
        RECT 24.655 10.755 29.865 14.415 ;
        RECT 58.675 10.755 63.885 14.415 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 94.560 0.930 ;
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
        RECT 22.430 6.700 32.090 7.060 ;
        RECT 22.430 12.710 32.090 13.070 ;
        RECT 25.290 0.920 25.450 1.690 ;
        RECT 25.290 1.680 25.450 3.680 ;
        RECT 27.050 0.920 27.210 1.690 ;
        RECT 27.050 1.680 27.210 3.680 ;
        RECT 28.810 0.920 28.970 1.690 ;
        RECT 28.810 1.680 28.970 3.680 ;
        RECT 30.570 0.920 30.730 1.690 ;
        RECT 30.570 1.680 30.730 3.680 ;
        RECT 31.730 6.700 32.090 13.070 ;
        RECT 31.910 6.700 56.630 7.060 ;
        RECT 31.910 12.710 56.630 13.070 ;
        RECT 32.330 0.920 32.490 1.690 ;
        RECT 32.330 1.680 32.490 3.680 ;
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
        RECT 53.450 0.920 53.610 1.690 ;
        RECT 53.450 1.680 53.610 3.680 ;
        RECT 55.210 0.920 55.370 1.690 ;
        RECT 55.210 1.680 55.370 3.680 ;
        RECT 56.450 6.700 56.810 13.070 ;
        RECT 56.450 6.700 66.110 7.060 ;
        RECT 56.450 12.710 66.110 13.070 ;
        RECT 56.970 0.920 57.130 1.690 ;
        RECT 56.970 1.680 57.130 3.680 ;
        RECT 58.730 0.920 58.890 1.690 ;
        RECT 58.730 1.680 58.890 3.680 ;
        RECT 60.150 0.920 60.310 1.690 ;
        RECT 60.150 1.680 60.310 3.680 ;
        RECT 61.910 0.920 62.070 1.690 ;
        RECT 61.910 1.680 62.070 3.680 ;
        RECT 63.670 0.920 63.830 1.690 ;
        RECT 63.670 1.680 63.830 3.680 ;
        RECT 65.430 0.920 65.590 1.690 ;
        RECT 65.430 1.680 65.590 3.680 ;
        RECT 65.750 6.700 66.110 13.070 ;
        RECT 67.190 0.920 67.350 1.690 ;
        RECT 67.190 1.680 67.350 3.680 ;
        RECT 68.950 0.920 69.110 1.690 ;
        RECT 68.950 1.680 69.110 3.680 ;
        RECT 70.710 0.920 70.870 1.690 ;
        RECT 70.710 1.680 70.870 3.680 ;
        RECT 72.470 0.920 72.630 1.690 ;
        RECT 72.470 1.680 72.630 3.680 ;
        RECT 74.230 0.920 74.390 1.690 ;
        RECT 74.230 1.680 74.390 3.680 ;
        RECT 75.990 0.920 76.150 1.690 ;
        RECT 75.990 1.680 76.150 3.680 ;
        RECT 77.750 0.920 77.910 1.690 ;
        RECT 77.750 1.680 77.910 3.680 ;
        RECT 79.510 0.920 79.670 1.690 ;
        RECT 79.510 1.680 79.670 3.680 ;
        RECT 81.270 0.920 81.430 1.690 ;
        RECT 81.270 1.680 81.430 3.680 ;
        RECT 83.030 0.920 83.190 1.690 ;
        RECT 83.030 1.680 83.190 3.680 ;
        RECT 84.790 0.920 84.950 1.690 ;
        RECT 84.790 1.680 84.950 3.680 ;
        RECT 86.550 0.920 86.710 1.690 ;
        RECT 86.550 1.680 86.710 3.680 ;
        RECT 88.310 0.920 88.470 1.690 ;
        RECT 88.310 1.680 88.470 3.680 ;
        RECT 90.070 0.920 90.230 1.690 ;
        RECT 90.070 1.680 90.230 3.680 ;
        RECT 91.830 0.920 91.990 1.690 ;
        RECT 91.830 1.680 91.990 3.680 ;
        RECT 93.590 0.920 93.750 1.690 ;
        RECT 93.590 1.680 93.750 3.680 ;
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
      RECT 9.775 11.245 9.965 11.435 ;
      RECT 11.035 11.245 11.225 11.435 ;
      RECT 23.635 4.105 23.825 4.295 ;
      RECT 24.705 10.805 29.815 11.405 ;
      RECT 24.705 13.765 29.815 14.365 ;
      RECT 25.110 8.940 25.710 10.360 ;
      RECT 25.315 4.105 25.505 4.295 ;
      RECT 25.315 8.425 25.505 8.615 ;
      RECT 26.155 4.525 26.345 4.715 ;
      RECT 26.960 8.940 27.560 10.360 ;
      RECT 27.915 4.525 28.105 4.715 ;
      RECT 28.810 8.940 29.410 10.360 ;
      RECT 29.675 4.525 29.865 4.715 ;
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
      RECT 56.075 4.525 56.265 4.715 ;
      RECT 57.835 4.525 58.025 4.715 ;
      RECT 58.725 10.805 63.835 11.405 ;
      RECT 58.725 13.765 63.835 14.365 ;
      RECT 59.130 8.940 59.730 10.360 ;
      RECT 59.335 8.425 59.525 8.615 ;
      RECT 60.175 4.105 60.365 4.295 ;
      RECT 60.980 8.940 61.580 10.360 ;
      RECT 61.015 4.525 61.205 4.715 ;
      RECT 62.775 4.525 62.965 4.715 ;
      RECT 62.830 8.940 63.430 10.360 ;
      RECT 64.535 4.525 64.725 4.715 ;
      RECT 66.295 4.525 66.485 4.715 ;
      RECT 68.055 4.525 68.245 4.715 ;
      RECT 69.815 4.525 70.005 4.715 ;
      RECT 71.575 4.525 71.765 4.715 ;
      RECT 73.335 4.525 73.525 4.715 ;
      RECT 75.095 4.525 75.285 4.715 ;
      RECT 76.855 4.525 77.045 4.715 ;
      RECT 78.615 4.525 78.805 4.715 ;
      RECT 80.375 4.525 80.565 4.715 ;
      RECT 82.135 4.525 82.325 4.715 ;
      RECT 83.895 4.525 84.085 4.715 ;
      RECT 85.655 4.525 85.845 4.715 ;
      RECT 87.415 4.525 87.605 4.715 ;
      RECT 89.175 4.525 89.365 4.715 ;
      RECT 90.935 4.525 91.125 4.715 ;
      RECT 92.695 4.525 92.885 4.715 ;
    LAYER Metal2 ;
      RECT 3.465 7.855 3.675 8.545 ;
      RECT 3.465 8.375 3.675 8.665 ;
      RECT 9.765 7.825 9.975 8.515 ;
      RECT 9.765 8.375 9.975 8.665 ;
      RECT 11.025 10.775 11.235 11.485 ;
      RECT 11.865 6.025 12.075 8.545 ;
      RECT 13.545 6.025 13.755 8.125 ;
      RECT 21.105 5.735 21.315 14.005 ;
      RECT 22.365 6.995 22.575 11.065 ;
      RECT 25.305 6.995 25.515 8.505 ;
      RECT 25.305 8.375 25.515 8.665 ;
      RECT 37.865 10.775 40.385 11.065 ;
      RECT 59.325 5.735 59.535 8.505 ;
      RECT 59.325 8.375 59.535 8.665 ;
      RECT 72.725 10.775 75.245 11.065 ;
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
      RECT 4.570 17.715 5.930 17.875 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.290 7.255 6.450 12.515 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 6.990 7.255 7.150 12.515 ;
      RECT 7.070 6.800 12.670 6.960 ;
      RECT 7.070 12.810 12.670 12.970 ;
      RECT 7.510 14.340 8.870 14.500 ;
      RECT 7.510 17.715 8.870 17.875 ;
      RECT 9.045 10.710 10.695 10.870 ;
      RECT 9.110 8.440 10.630 8.600 ;
      RECT 12.590 7.255 12.750 12.515 ;
      RECT 22.530 7.255 22.690 12.515 ;
      RECT 22.590 6.800 31.930 6.960 ;
      RECT 22.590 12.810 31.930 12.970 ;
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
      RECT 30.570 1.750 30.730 3.610 ;
      RECT 31.450 1.750 31.610 3.610 ;
      RECT 31.830 7.255 31.990 12.515 ;
      RECT 32.330 1.750 32.490 3.610 ;
      RECT 33.210 1.750 33.370 3.610 ;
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
      RECT 53.450 1.750 53.610 3.610 ;
      RECT 54.330 1.750 54.490 3.610 ;
      RECT 55.210 1.750 55.370 3.610 ;
      RECT 56.090 1.750 56.250 3.610 ;
      RECT 56.550 7.255 56.710 12.515 ;
      RECT 56.610 6.800 65.950 6.960 ;
      RECT 56.610 12.810 65.950 12.970 ;
      RECT 56.970 1.750 57.130 3.610 ;
      RECT 57.850 1.750 58.010 3.610 ;
      RECT 58.605 10.710 60.255 10.870 ;
      RECT 58.670 8.440 60.190 8.600 ;
      RECT 58.730 1.750 58.890 3.610 ;
      RECT 60.150 1.750 60.310 3.610 ;
      RECT 60.455 10.710 62.105 10.870 ;
      RECT 60.520 8.440 62.040 8.600 ;
      RECT 60.610 4.120 60.770 4.280 ;
      RECT 61.030 1.750 61.190 3.610 ;
      RECT 61.910 1.750 62.070 3.610 ;
      RECT 62.305 10.710 63.955 10.870 ;
      RECT 62.370 8.440 63.890 8.600 ;
      RECT 62.790 1.750 62.950 3.610 ;
      RECT 63.670 1.750 63.830 3.610 ;
      RECT 64.550 1.750 64.710 3.610 ;
      RECT 65.430 1.750 65.590 3.610 ;
      RECT 65.850 7.255 66.010 12.515 ;
      RECT 66.310 1.750 66.470 3.610 ;
      RECT 67.190 1.750 67.350 3.610 ;
      RECT 68.070 1.750 68.230 3.610 ;
      RECT 68.950 1.750 69.110 3.610 ;
      RECT 69.830 1.750 69.990 3.610 ;
      RECT 70.710 1.750 70.870 3.610 ;
      RECT 71.590 1.750 71.750 3.610 ;
      RECT 72.470 1.750 72.630 3.610 ;
      RECT 73.350 1.750 73.510 3.610 ;
      RECT 74.230 1.750 74.390 3.610 ;
      RECT 75.110 1.750 75.270 3.610 ;
      RECT 75.990 1.750 76.150 3.610 ;
      RECT 76.870 1.750 77.030 3.610 ;
      RECT 77.750 1.750 77.910 3.610 ;
      RECT 78.630 1.750 78.790 3.610 ;
      RECT 79.510 1.750 79.670 3.610 ;
      RECT 80.390 1.750 80.550 3.610 ;
      RECT 81.270 1.750 81.430 3.610 ;
      RECT 82.150 1.750 82.310 3.610 ;
      RECT 83.030 1.750 83.190 3.610 ;
      RECT 83.910 1.750 84.070 3.610 ;
      RECT 84.790 1.750 84.950 3.610 ;
      RECT 85.670 1.750 85.830 3.610 ;
      RECT 86.550 1.750 86.710 3.610 ;
      RECT 87.430 1.750 87.590 3.610 ;
      RECT 88.310 1.750 88.470 3.610 ;
      RECT 89.190 1.750 89.350 3.610 ;
      RECT 90.070 1.750 90.230 3.610 ;
      RECT 90.950 1.750 91.110 3.610 ;
      RECT 91.830 1.750 91.990 3.610 ;
      RECT 92.710 1.750 92.870 3.610 ;
      RECT 93.590 1.750 93.750 3.610 ;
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
      RECT 11.035 10.825 11.225 11.015 ;
      RECT 11.875 8.305 12.065 8.495 ;
      RECT 13.555 7.885 13.745 8.075 ;
      RECT 21.115 5.785 21.305 5.975 ;
      RECT 21.115 13.765 21.305 13.955 ;
      RECT 22.375 7.045 22.565 7.235 ;
      RECT 22.375 10.825 22.565 11.015 ;
      RECT 24.705 9.145 29.815 10.155 ;
      RECT 25.315 4.105 25.505 4.295 ;
      RECT 25.315 7.045 25.505 7.235 ;
      RECT 37.915 6.625 41.885 11.015 ;
      RECT 42.115 6.625 43.985 10.175 ;
      RECT 58.725 9.145 63.835 10.155 ;
      RECT 59.335 5.785 59.525 5.975 ;
      RECT 60.175 4.105 60.365 4.295 ;
      RECT 72.775 4.945 76.745 11.015 ;
      RECT 76.975 4.945 78.845 8.495 ;
    LAYER Metal3 ;
      RECT 3.425 8.295 12.115 8.505 ;
      RECT 5.105 13.755 21.355 13.965 ;
      RECT 9.725 7.875 13.795 8.085 ;
      RECT 10.985 10.815 22.615 11.025 ;
      RECT 21.065 5.775 59.575 5.985 ;
      RECT 22.325 7.035 25.555 7.245 ;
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
      RECT 9.725 11.235 11.275 11.445 ;
      RECT 24.435 8.400 30.085 8.640 ;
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
      RECT 56.065 4.475 56.275 4.765 ;
      RECT 56.090 1.680 56.250 3.680 ;
      RECT 56.090 3.670 56.250 4.485 ;
      RECT 57.825 4.475 58.035 4.765 ;
      RECT 57.850 1.680 58.010 3.680 ;
      RECT 57.850 3.670 58.010 4.485 ;
      RECT 58.455 8.400 64.105 8.640 ;
      RECT 61.005 4.475 61.215 4.765 ;
      RECT 61.030 1.680 61.190 3.680 ;
      RECT 61.030 3.670 61.190 4.485 ;
      RECT 62.765 4.475 62.975 4.765 ;
      RECT 62.790 1.680 62.950 3.680 ;
      RECT 62.790 3.670 62.950 4.485 ;
      RECT 64.525 4.475 64.735 4.765 ;
      RECT 64.550 1.680 64.710 3.680 ;
      RECT 64.550 3.670 64.710 4.485 ;
      RECT 66.285 4.475 66.495 4.765 ;
      RECT 66.310 1.680 66.470 3.680 ;
      RECT 66.310 3.670 66.470 4.485 ;
      RECT 68.045 4.475 68.255 4.765 ;
      RECT 68.070 1.680 68.230 3.680 ;
      RECT 68.070 3.670 68.230 4.485 ;
      RECT 69.805 4.475 70.015 4.765 ;
      RECT 69.830 1.680 69.990 3.680 ;
      RECT 69.830 3.670 69.990 4.485 ;
      RECT 71.565 4.475 71.775 4.765 ;
      RECT 71.590 1.680 71.750 3.680 ;
      RECT 71.590 3.670 71.750 4.485 ;
      RECT 73.325 4.475 73.535 4.765 ;
      RECT 73.350 1.680 73.510 3.680 ;
      RECT 73.350 3.670 73.510 4.485 ;
      RECT 75.085 4.475 75.295 4.765 ;
      RECT 75.110 1.680 75.270 3.680 ;
      RECT 75.110 3.670 75.270 4.485 ;
      RECT 76.845 4.475 77.055 4.765 ;
      RECT 76.870 1.680 77.030 3.680 ;
      RECT 76.870 3.670 77.030 4.485 ;
      RECT 78.605 4.475 78.815 4.765 ;
      RECT 78.630 1.680 78.790 3.680 ;
      RECT 78.630 3.670 78.790 4.485 ;
      RECT 80.365 4.475 80.575 4.765 ;
      RECT 80.390 1.680 80.550 3.680 ;
      RECT 80.390 3.670 80.550 4.485 ;
      RECT 82.125 4.475 82.335 4.765 ;
      RECT 82.150 1.680 82.310 3.680 ;
      RECT 82.150 3.670 82.310 4.485 ;
      RECT 83.885 4.475 84.095 4.765 ;
      RECT 83.910 1.680 84.070 3.680 ;
      RECT 83.910 3.670 84.070 4.485 ;
      RECT 85.645 4.475 85.855 4.765 ;
      RECT 85.670 1.680 85.830 3.680 ;
      RECT 85.670 3.670 85.830 4.485 ;
      RECT 87.405 4.475 87.615 4.765 ;
      RECT 87.430 1.680 87.590 3.680 ;
      RECT 87.430 3.670 87.590 4.485 ;
      RECT 89.165 4.475 89.375 4.765 ;
      RECT 89.190 1.680 89.350 3.680 ;
      RECT 89.190 3.670 89.350 4.485 ;
      RECT 90.925 4.475 91.135 4.765 ;
      RECT 90.950 1.680 91.110 3.680 ;
      RECT 90.950 3.670 91.110 4.485 ;
      RECT 92.685 4.475 92.895 4.765 ;
      RECT 92.710 1.680 92.870 3.680 ;
      RECT 92.710 3.670 92.870 4.485 ;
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
      RECT 24.485 8.875 30.035 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.030 ;
      RECT 26.105 4.515 58.075 8.545 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 37.865 6.575 41.515 10.775 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 40.385 4.895 44.035 10.775 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.840 ;
      RECT 40.385 11.905 44.035 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 58.505 8.875 64.055 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.030 ;
      RECT 60.965 4.515 92.935 8.545 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 72.725 4.895 76.375 10.775 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 75.245 4.895 78.895 10.775 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.840 ;
      RECT 75.245 11.905 78.895 12.745 ;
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
    LAYER Metal3 DESIGNRULEWIDTH 3.570 ;
      RECT 24.655 7.865 29.865 11.435 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 27.785 7.415 41.515 11.065 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 37.865 6.575 44.035 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.570 ;
      RECT 58.675 7.865 63.885 11.435 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 61.805 7.415 76.375 11.065 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 72.725 4.895 78.895 8.545 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 3.220 8.875 3.920 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.950 ;
      RECT 4.520 13.620 5.980 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.950 ;
      RECT 7.460 13.620 8.920 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 9.520 8.875 10.220 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 25.060 8.875 25.760 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 26.910 8.875 27.610 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 28.760 8.875 29.460 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 59.080 8.875 59.780 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 60.930 8.875 61.630 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 62.780 8.875 63.480 10.430 ;
  END
END rg_bufdat_1

END LIBRARY
