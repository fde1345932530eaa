VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufo50_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufo50_1 0 0 ;
  SIZE 86.400 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.495 1.535 13.125 2.665 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.395 1.535 53.025 2.665 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 58.865 12.035 59.995 15.685 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.385 12.035 20.515 15.685 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 4.685 3.675 5.355 3.885 ;
        RECT 5.145 3.650 5.355 3.910 ;
        RECT 24.005 3.675 24.675 3.885 ;
        RECT 24.465 3.650 24.675 3.910 ;
        RECT 45.005 3.675 45.675 3.885 ;
        RECT 45.465 3.650 45.675 3.910 ;
        RECT 65.165 3.675 65.835 3.885 ;
        RECT 65.625 3.650 65.835 3.910 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 86.400 17.325 ;
        RECT 1.785 3.635 1.995 17.325 ;
        RECT 4.725 3.435 4.935 4.125 ;
        RECT 24.045 3.435 24.255 4.125 ;
        RECT 45.045 3.435 45.255 4.125 ;
        RECT 65.205 3.435 65.415 4.125 ;
      LAYER Metal3 ;
        RECT 1.745 3.675 65.455 3.885 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 86.400 19.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 86.400 0.930 ;
        RECT 1.430 0.920 1.790 6.470 ;
        RECT 1.430 6.280 1.790 12.650 ;
        RECT 1.430 6.280 9.240 6.640 ;
        RECT 1.430 12.290 9.240 12.650 ;
        RECT 4.710 0.920 4.870 1.270 ;
        RECT 4.710 1.260 4.870 3.260 ;
        RECT 6.470 0.920 6.630 1.270 ;
        RECT 6.470 1.260 6.630 3.260 ;
        RECT 8.230 0.920 8.390 1.270 ;
        RECT 8.230 1.260 8.390 3.260 ;
        RECT 8.880 6.280 9.240 12.650 ;
        RECT 9.060 6.280 20.510 6.640 ;
        RECT 9.060 12.290 20.510 12.650 ;
        RECT 9.990 0.920 10.150 1.270 ;
        RECT 9.990 1.260 10.150 3.260 ;
        RECT 11.750 0.920 11.910 1.270 ;
        RECT 11.750 1.260 11.910 3.260 ;
        RECT 13.510 0.920 13.670 1.270 ;
        RECT 13.510 1.260 13.670 3.260 ;
        RECT 15.270 0.920 15.430 1.270 ;
        RECT 15.270 1.260 15.430 3.260 ;
        RECT 17.030 0.920 17.190 1.270 ;
        RECT 17.030 1.260 17.190 3.260 ;
        RECT 18.790 0.920 18.950 1.270 ;
        RECT 18.790 1.260 18.950 3.260 ;
        RECT 20.330 6.280 20.690 12.650 ;
        RECT 20.330 6.280 28.140 6.640 ;
        RECT 20.330 12.290 28.140 12.650 ;
        RECT 20.550 0.920 20.710 1.270 ;
        RECT 20.550 1.260 20.710 3.260 ;
        RECT 22.310 0.920 22.470 1.270 ;
        RECT 22.310 1.260 22.470 3.260 ;
        RECT 24.030 0.920 24.190 1.270 ;
        RECT 24.030 1.260 24.190 3.260 ;
        RECT 25.790 0.920 25.950 1.270 ;
        RECT 25.790 1.260 25.950 3.260 ;
        RECT 27.550 0.920 27.710 1.270 ;
        RECT 27.550 1.260 27.710 3.260 ;
        RECT 27.780 6.280 28.140 12.650 ;
        RECT 27.960 6.280 40.670 6.640 ;
        RECT 27.960 12.290 40.670 12.650 ;
        RECT 29.310 0.920 29.470 1.270 ;
        RECT 29.310 1.260 29.470 3.260 ;
        RECT 31.070 0.920 31.230 1.270 ;
        RECT 31.070 1.260 31.230 3.260 ;
        RECT 32.830 0.920 32.990 1.270 ;
        RECT 32.830 1.260 32.990 3.260 ;
        RECT 34.590 0.920 34.750 1.270 ;
        RECT 34.590 1.260 34.750 3.260 ;
        RECT 36.350 0.920 36.510 1.270 ;
        RECT 36.350 1.260 36.510 3.260 ;
        RECT 38.110 0.920 38.270 1.270 ;
        RECT 38.110 1.260 38.270 3.260 ;
        RECT 39.870 0.920 40.030 1.270 ;
        RECT 39.870 1.260 40.030 3.260 ;
        RECT 40.490 6.280 40.850 12.650 ;
        RECT 40.490 6.280 48.300 6.640 ;
        RECT 40.490 12.290 48.300 12.650 ;
        RECT 41.630 0.920 41.790 1.270 ;
        RECT 41.630 1.260 41.790 3.260 ;
        RECT 43.390 0.920 43.550 1.270 ;
        RECT 43.390 1.260 43.550 3.260 ;
        RECT 45.030 0.920 45.190 1.270 ;
        RECT 45.030 1.260 45.190 3.260 ;
        RECT 46.790 0.920 46.950 1.270 ;
        RECT 46.790 1.260 46.950 3.260 ;
        RECT 47.940 6.280 48.300 12.650 ;
        RECT 48.120 6.280 60.830 6.640 ;
        RECT 48.120 12.290 60.830 12.650 ;
        RECT 48.550 0.920 48.710 1.270 ;
        RECT 48.550 1.260 48.710 3.260 ;
        RECT 50.310 0.920 50.470 1.270 ;
        RECT 50.310 1.260 50.470 3.260 ;
        RECT 52.070 0.920 52.230 1.270 ;
        RECT 52.070 1.260 52.230 3.260 ;
        RECT 53.830 0.920 53.990 1.270 ;
        RECT 53.830 1.260 53.990 3.260 ;
        RECT 55.590 0.920 55.750 1.270 ;
        RECT 55.590 1.260 55.750 3.260 ;
        RECT 57.350 0.920 57.510 1.270 ;
        RECT 57.350 1.260 57.510 3.260 ;
        RECT 59.110 0.920 59.270 1.270 ;
        RECT 59.110 1.260 59.270 3.260 ;
        RECT 60.650 6.280 61.010 12.650 ;
        RECT 60.650 6.280 68.460 6.640 ;
        RECT 60.650 12.290 68.460 12.650 ;
        RECT 60.870 0.920 61.030 1.270 ;
        RECT 60.870 1.260 61.030 3.260 ;
        RECT 62.630 0.920 62.790 1.270 ;
        RECT 62.630 1.260 62.790 3.260 ;
        RECT 65.190 0.920 65.350 1.270 ;
        RECT 65.190 1.260 65.350 3.260 ;
        RECT 66.950 0.920 67.110 1.270 ;
        RECT 66.950 1.260 67.110 3.260 ;
        RECT 68.100 6.280 68.460 12.650 ;
        RECT 68.710 0.920 68.870 1.270 ;
        RECT 68.710 1.260 68.870 3.260 ;
        RECT 70.470 0.920 70.630 1.270 ;
        RECT 70.470 1.260 70.630 3.260 ;
        RECT 72.230 0.920 72.390 1.270 ;
        RECT 72.230 1.260 72.390 3.260 ;
        RECT 73.990 0.920 74.150 1.270 ;
        RECT 73.990 1.260 74.150 3.260 ;
        RECT 75.750 0.920 75.910 1.270 ;
        RECT 75.750 1.260 75.910 3.260 ;
        RECT 77.510 0.920 77.670 1.270 ;
        RECT 77.510 1.260 77.670 3.260 ;
        RECT 79.270 0.920 79.430 1.270 ;
        RECT 79.270 1.260 79.430 3.260 ;
        RECT 81.030 0.920 81.190 1.270 ;
        RECT 81.030 1.260 81.190 3.260 ;
        RECT 82.790 0.920 82.950 1.270 ;
        RECT 82.790 1.260 82.950 3.260 ;
        RECT 84.550 0.920 84.710 1.270 ;
        RECT 84.550 1.260 84.710 3.260 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.600 10.385 7.070 10.985 ;
      RECT 4.110 8.520 4.710 9.940 ;
      RECT 4.315 8.005 4.505 8.195 ;
      RECT 4.735 3.685 4.925 3.875 ;
      RECT 5.575 4.105 5.765 4.295 ;
      RECT 5.960 8.520 6.560 9.940 ;
      RECT 7.335 4.105 7.525 4.295 ;
      RECT 7.735 13.905 12.845 14.095 ;
      RECT 9.095 4.105 9.285 4.295 ;
      RECT 10.855 4.105 11.045 4.295 ;
      RECT 12.615 4.105 12.805 4.295 ;
      RECT 14.035 13.905 19.145 14.095 ;
      RECT 14.375 4.105 14.565 4.295 ;
      RECT 16.135 4.105 16.325 4.295 ;
      RECT 17.895 4.105 18.085 4.295 ;
      RECT 19.655 4.105 19.845 4.295 ;
      RECT 21.415 4.105 21.605 4.295 ;
      RECT 22.500 10.385 25.970 10.985 ;
      RECT 23.010 8.520 23.610 9.940 ;
      RECT 23.215 8.005 23.405 8.195 ;
      RECT 24.055 3.685 24.245 3.875 ;
      RECT 24.860 8.520 25.460 9.940 ;
      RECT 24.895 4.105 25.085 4.295 ;
      RECT 26.635 13.905 31.745 14.095 ;
      RECT 26.655 4.105 26.845 4.295 ;
      RECT 28.415 4.105 28.605 4.295 ;
      RECT 30.175 4.105 30.365 4.295 ;
      RECT 31.935 4.105 32.125 4.295 ;
      RECT 32.935 13.905 38.045 14.095 ;
      RECT 33.695 4.105 33.885 4.295 ;
      RECT 35.455 4.105 35.645 4.295 ;
      RECT 37.215 4.105 37.405 4.295 ;
      RECT 38.975 4.105 39.165 4.295 ;
      RECT 40.735 4.105 40.925 4.295 ;
      RECT 42.495 4.105 42.685 4.295 ;
      RECT 42.660 10.385 46.130 10.985 ;
      RECT 43.170 8.520 43.770 9.940 ;
      RECT 43.375 8.005 43.565 8.195 ;
      RECT 45.020 8.520 45.620 9.940 ;
      RECT 45.055 3.685 45.245 3.875 ;
      RECT 45.895 4.105 46.085 4.295 ;
      RECT 46.795 13.905 51.905 14.095 ;
      RECT 47.655 4.105 47.845 4.295 ;
      RECT 49.415 4.105 49.605 4.295 ;
      RECT 51.175 4.105 51.365 4.295 ;
      RECT 52.935 4.105 53.125 4.295 ;
      RECT 53.095 13.905 58.205 14.095 ;
      RECT 54.695 4.105 54.885 4.295 ;
      RECT 56.455 4.105 56.645 4.295 ;
      RECT 58.215 4.105 58.405 4.295 ;
      RECT 59.975 4.105 60.165 4.295 ;
      RECT 61.735 4.105 61.925 4.295 ;
      RECT 62.820 10.385 66.290 10.985 ;
      RECT 63.330 8.520 63.930 9.940 ;
      RECT 63.535 8.005 63.725 8.195 ;
      RECT 65.180 8.520 65.780 9.940 ;
      RECT 65.215 3.685 65.405 3.875 ;
      RECT 66.055 4.105 66.245 4.295 ;
      RECT 66.955 13.905 72.065 14.095 ;
      RECT 67.815 4.105 68.005 4.295 ;
      RECT 69.575 4.105 69.765 4.295 ;
      RECT 71.335 4.105 71.525 4.295 ;
      RECT 73.095 4.105 73.285 4.295 ;
      RECT 73.255 13.905 78.365 14.095 ;
      RECT 74.855 4.105 75.045 4.295 ;
      RECT 76.615 4.105 76.805 4.295 ;
      RECT 78.375 4.105 78.565 4.295 ;
      RECT 80.135 4.105 80.325 4.295 ;
      RECT 81.895 4.105 82.085 4.295 ;
      RECT 83.655 4.105 83.845 4.295 ;
    LAYER Cont ;
      RECT 1.530 6.835 1.690 12.095 ;
      RECT 1.685 6.380 8.985 6.540 ;
      RECT 1.685 12.390 8.985 12.550 ;
      RECT 3.585 10.290 5.235 10.450 ;
      RECT 3.650 8.020 5.170 8.180 ;
      RECT 4.710 1.330 4.870 3.190 ;
      RECT 5.170 3.700 5.330 3.860 ;
      RECT 5.435 10.290 7.085 10.450 ;
      RECT 5.500 8.020 7.020 8.180 ;
      RECT 5.590 1.330 5.750 3.190 ;
      RECT 6.470 1.330 6.630 3.190 ;
      RECT 7.350 1.330 7.510 3.190 ;
      RECT 7.735 13.920 12.845 14.080 ;
      RECT 7.735 18.295 12.845 18.455 ;
      RECT 8.230 1.330 8.390 3.190 ;
      RECT 8.980 6.835 9.140 12.095 ;
      RECT 9.110 1.330 9.270 3.190 ;
      RECT 9.990 1.330 10.150 3.190 ;
      RECT 10.870 1.330 11.030 3.190 ;
      RECT 11.750 1.330 11.910 3.190 ;
      RECT 12.630 1.330 12.790 3.190 ;
      RECT 13.510 1.330 13.670 3.190 ;
      RECT 14.035 13.920 19.145 14.080 ;
      RECT 14.035 18.295 19.145 18.455 ;
      RECT 14.390 1.330 14.550 3.190 ;
      RECT 15.270 1.330 15.430 3.190 ;
      RECT 16.150 1.330 16.310 3.190 ;
      RECT 17.030 1.330 17.190 3.190 ;
      RECT 17.910 1.330 18.070 3.190 ;
      RECT 18.790 1.330 18.950 3.190 ;
      RECT 19.670 1.330 19.830 3.190 ;
      RECT 20.430 6.835 20.590 12.095 ;
      RECT 20.550 1.330 20.710 3.190 ;
      RECT 20.585 6.380 27.885 6.540 ;
      RECT 20.585 12.390 27.885 12.550 ;
      RECT 21.430 1.330 21.590 3.190 ;
      RECT 22.310 1.330 22.470 3.190 ;
      RECT 22.485 10.290 24.135 10.450 ;
      RECT 22.550 8.020 24.070 8.180 ;
      RECT 24.030 1.330 24.190 3.190 ;
      RECT 24.335 10.290 25.985 10.450 ;
      RECT 24.400 8.020 25.920 8.180 ;
      RECT 24.490 3.700 24.650 3.860 ;
      RECT 24.910 1.330 25.070 3.190 ;
      RECT 25.790 1.330 25.950 3.190 ;
      RECT 26.635 13.920 31.745 14.080 ;
      RECT 26.635 18.295 31.745 18.455 ;
      RECT 26.670 1.330 26.830 3.190 ;
      RECT 27.550 1.330 27.710 3.190 ;
      RECT 27.880 6.835 28.040 12.095 ;
      RECT 28.430 1.330 28.590 3.190 ;
      RECT 29.310 1.330 29.470 3.190 ;
      RECT 30.190 1.330 30.350 3.190 ;
      RECT 31.070 1.330 31.230 3.190 ;
      RECT 31.950 1.330 32.110 3.190 ;
      RECT 32.830 1.330 32.990 3.190 ;
      RECT 32.935 13.920 38.045 14.080 ;
      RECT 32.935 18.295 38.045 18.455 ;
      RECT 33.710 1.330 33.870 3.190 ;
      RECT 34.590 1.330 34.750 3.190 ;
      RECT 35.470 1.330 35.630 3.190 ;
      RECT 36.350 1.330 36.510 3.190 ;
      RECT 37.230 1.330 37.390 3.190 ;
      RECT 38.110 1.330 38.270 3.190 ;
      RECT 38.990 1.330 39.150 3.190 ;
      RECT 39.870 1.330 40.030 3.190 ;
      RECT 40.590 6.835 40.750 12.095 ;
      RECT 40.745 6.380 48.045 6.540 ;
      RECT 40.745 12.390 48.045 12.550 ;
      RECT 40.750 1.330 40.910 3.190 ;
      RECT 41.630 1.330 41.790 3.190 ;
      RECT 42.510 1.330 42.670 3.190 ;
      RECT 42.645 10.290 44.295 10.450 ;
      RECT 42.710 8.020 44.230 8.180 ;
      RECT 43.390 1.330 43.550 3.190 ;
      RECT 44.495 10.290 46.145 10.450 ;
      RECT 44.560 8.020 46.080 8.180 ;
      RECT 45.030 1.330 45.190 3.190 ;
      RECT 45.490 3.700 45.650 3.860 ;
      RECT 45.910 1.330 46.070 3.190 ;
      RECT 46.790 1.330 46.950 3.190 ;
      RECT 46.795 13.920 51.905 14.080 ;
      RECT 46.795 18.295 51.905 18.455 ;
      RECT 47.670 1.330 47.830 3.190 ;
      RECT 48.040 6.835 48.200 12.095 ;
      RECT 48.550 1.330 48.710 3.190 ;
      RECT 49.430 1.330 49.590 3.190 ;
      RECT 50.310 1.330 50.470 3.190 ;
      RECT 51.190 1.330 51.350 3.190 ;
      RECT 52.070 1.330 52.230 3.190 ;
      RECT 52.950 1.330 53.110 3.190 ;
      RECT 53.095 13.920 58.205 14.080 ;
      RECT 53.095 18.295 58.205 18.455 ;
      RECT 53.830 1.330 53.990 3.190 ;
      RECT 54.710 1.330 54.870 3.190 ;
      RECT 55.590 1.330 55.750 3.190 ;
      RECT 56.470 1.330 56.630 3.190 ;
      RECT 57.350 1.330 57.510 3.190 ;
      RECT 58.230 1.330 58.390 3.190 ;
      RECT 59.110 1.330 59.270 3.190 ;
      RECT 59.990 1.330 60.150 3.190 ;
      RECT 60.750 6.835 60.910 12.095 ;
      RECT 60.870 1.330 61.030 3.190 ;
      RECT 60.905 6.380 68.205 6.540 ;
      RECT 60.905 12.390 68.205 12.550 ;
      RECT 61.750 1.330 61.910 3.190 ;
      RECT 62.630 1.330 62.790 3.190 ;
      RECT 62.805 10.290 64.455 10.450 ;
      RECT 62.870 8.020 64.390 8.180 ;
      RECT 64.655 10.290 66.305 10.450 ;
      RECT 64.720 8.020 66.240 8.180 ;
      RECT 65.190 1.330 65.350 3.190 ;
      RECT 65.650 3.700 65.810 3.860 ;
      RECT 66.070 1.330 66.230 3.190 ;
      RECT 66.950 1.330 67.110 3.190 ;
      RECT 66.955 13.920 72.065 14.080 ;
      RECT 66.955 18.295 72.065 18.455 ;
      RECT 67.830 1.330 67.990 3.190 ;
      RECT 68.200 6.835 68.360 12.095 ;
      RECT 68.710 1.330 68.870 3.190 ;
      RECT 69.590 1.330 69.750 3.190 ;
      RECT 70.470 1.330 70.630 3.190 ;
      RECT 71.350 1.330 71.510 3.190 ;
      RECT 72.230 1.330 72.390 3.190 ;
      RECT 73.110 1.330 73.270 3.190 ;
      RECT 73.255 13.920 78.365 14.080 ;
      RECT 73.255 18.295 78.365 18.455 ;
      RECT 73.990 1.330 74.150 3.190 ;
      RECT 74.870 1.330 75.030 3.190 ;
      RECT 75.750 1.330 75.910 3.190 ;
      RECT 76.630 1.330 76.790 3.190 ;
      RECT 77.510 1.330 77.670 3.190 ;
      RECT 78.390 1.330 78.550 3.190 ;
      RECT 79.270 1.330 79.430 3.190 ;
      RECT 80.150 1.330 80.310 3.190 ;
      RECT 81.030 1.330 81.190 3.190 ;
      RECT 81.910 1.330 82.070 3.190 ;
      RECT 82.790 1.330 82.950 3.190 ;
      RECT 83.670 1.330 83.830 3.190 ;
      RECT 84.550 1.330 84.710 3.190 ;
    LAYER Via2 ;
      RECT 1.795 3.685 1.985 3.875 ;
      RECT 2.635 11.665 6.185 15.215 ;
      RECT 3.600 8.725 7.070 9.735 ;
      RECT 4.315 3.265 4.925 3.875 ;
      RECT 8.515 11.665 12.065 15.215 ;
      RECT 11.875 4.525 15.425 8.075 ;
      RECT 12.715 3.265 12.905 3.455 ;
      RECT 14.815 11.665 18.365 15.635 ;
      RECT 21.535 12.085 25.085 15.635 ;
      RECT 22.500 8.725 25.970 9.735 ;
      RECT 23.215 3.265 23.405 3.455 ;
      RECT 24.055 3.685 24.245 3.875 ;
      RECT 27.415 12.085 30.965 15.635 ;
      RECT 32.035 4.525 35.585 8.075 ;
      RECT 33.715 12.085 37.265 15.635 ;
      RECT 41.695 11.665 45.245 15.215 ;
      RECT 42.660 8.725 46.130 9.735 ;
      RECT 43.375 3.265 43.565 3.455 ;
      RECT 45.055 3.685 45.245 3.875 ;
      RECT 47.575 11.665 51.125 15.215 ;
      RECT 52.195 4.525 55.745 8.075 ;
      RECT 52.615 3.265 52.805 3.455 ;
      RECT 53.875 11.665 57.425 15.635 ;
      RECT 61.855 12.085 65.405 15.635 ;
      RECT 62.820 8.725 66.290 9.735 ;
      RECT 63.535 3.265 63.725 3.455 ;
      RECT 65.215 3.685 65.405 3.875 ;
      RECT 67.735 12.085 71.285 15.635 ;
      RECT 73.195 4.525 76.745 8.075 ;
      RECT 74.035 12.085 77.585 15.635 ;
      RECT 79.075 4.525 82.625 10.595 ;
    LAYER Metal3 ;
      RECT 4.265 3.255 23.455 3.465 ;
      RECT 43.325 3.255 63.775 3.465 ;
    LAYER Metal1 ;
      RECT 3.435 7.980 7.235 8.220 ;
      RECT 5.565 4.055 5.775 4.345 ;
      RECT 5.590 1.260 5.750 3.260 ;
      RECT 5.590 3.250 5.750 4.065 ;
      RECT 7.325 4.055 7.535 4.345 ;
      RECT 7.350 1.260 7.510 3.260 ;
      RECT 7.350 3.250 7.510 4.065 ;
      RECT 9.085 4.055 9.295 4.345 ;
      RECT 9.110 1.260 9.270 3.260 ;
      RECT 9.110 3.250 9.270 4.065 ;
      RECT 10.845 4.055 11.055 4.345 ;
      RECT 10.870 1.260 11.030 3.260 ;
      RECT 10.870 3.250 11.030 4.065 ;
      RECT 12.605 4.055 12.815 4.345 ;
      RECT 12.630 1.260 12.790 3.260 ;
      RECT 12.630 3.250 12.790 4.065 ;
      RECT 14.365 4.055 14.575 4.345 ;
      RECT 14.390 1.260 14.550 3.260 ;
      RECT 14.390 3.250 14.550 4.065 ;
      RECT 16.125 4.055 16.335 4.345 ;
      RECT 16.150 1.260 16.310 3.260 ;
      RECT 16.150 3.250 16.310 4.065 ;
      RECT 17.885 4.055 18.095 4.345 ;
      RECT 17.910 1.260 18.070 3.260 ;
      RECT 17.910 3.250 18.070 4.065 ;
      RECT 19.645 4.055 19.855 4.345 ;
      RECT 19.670 1.260 19.830 3.260 ;
      RECT 19.670 3.250 19.830 4.065 ;
      RECT 21.405 4.055 21.615 4.345 ;
      RECT 21.430 1.260 21.590 3.260 ;
      RECT 21.430 3.250 21.590 4.065 ;
      RECT 22.335 7.980 26.135 8.220 ;
      RECT 24.885 4.055 25.095 4.345 ;
      RECT 24.910 1.260 25.070 3.260 ;
      RECT 24.910 3.250 25.070 4.065 ;
      RECT 26.645 4.055 26.855 4.345 ;
      RECT 26.670 1.260 26.830 3.260 ;
      RECT 26.670 3.250 26.830 4.065 ;
      RECT 28.405 4.055 28.615 4.345 ;
      RECT 28.430 1.260 28.590 3.260 ;
      RECT 28.430 3.250 28.590 4.065 ;
      RECT 30.165 4.055 30.375 4.345 ;
      RECT 30.190 1.260 30.350 3.260 ;
      RECT 30.190 3.250 30.350 4.065 ;
      RECT 31.925 4.055 32.135 4.345 ;
      RECT 31.950 1.260 32.110 3.260 ;
      RECT 31.950 3.250 32.110 4.065 ;
      RECT 33.685 4.055 33.895 4.345 ;
      RECT 33.710 1.260 33.870 3.260 ;
      RECT 33.710 3.250 33.870 4.065 ;
      RECT 35.445 4.055 35.655 4.345 ;
      RECT 35.470 1.260 35.630 3.260 ;
      RECT 35.470 3.250 35.630 4.065 ;
      RECT 37.205 4.055 37.415 4.345 ;
      RECT 37.230 1.260 37.390 3.260 ;
      RECT 37.230 3.250 37.390 4.065 ;
      RECT 38.965 4.055 39.175 4.345 ;
      RECT 38.990 1.260 39.150 3.260 ;
      RECT 38.990 3.250 39.150 4.065 ;
      RECT 40.725 4.055 40.935 4.345 ;
      RECT 40.750 1.260 40.910 3.260 ;
      RECT 40.750 3.250 40.910 4.065 ;
      RECT 42.485 4.055 42.695 4.345 ;
      RECT 42.495 7.980 46.295 8.220 ;
      RECT 42.510 1.260 42.670 3.260 ;
      RECT 42.510 3.250 42.670 4.065 ;
      RECT 45.885 4.055 46.095 4.345 ;
      RECT 45.910 1.260 46.070 3.260 ;
      RECT 45.910 3.250 46.070 4.065 ;
      RECT 47.645 4.055 47.855 4.345 ;
      RECT 47.670 1.260 47.830 3.260 ;
      RECT 47.670 3.250 47.830 4.065 ;
      RECT 49.405 4.055 49.615 4.345 ;
      RECT 49.430 1.260 49.590 3.260 ;
      RECT 49.430 3.250 49.590 4.065 ;
      RECT 51.165 4.055 51.375 4.345 ;
      RECT 51.190 1.260 51.350 3.260 ;
      RECT 51.190 3.250 51.350 4.065 ;
      RECT 52.925 4.055 53.135 4.345 ;
      RECT 52.950 1.260 53.110 3.260 ;
      RECT 52.950 3.250 53.110 4.065 ;
      RECT 54.685 4.055 54.895 4.345 ;
      RECT 54.710 1.260 54.870 3.260 ;
      RECT 54.710 3.250 54.870 4.065 ;
      RECT 56.445 4.055 56.655 4.345 ;
      RECT 56.470 1.260 56.630 3.260 ;
      RECT 56.470 3.250 56.630 4.065 ;
      RECT 58.205 4.055 58.415 4.345 ;
      RECT 58.230 1.260 58.390 3.260 ;
      RECT 58.230 3.250 58.390 4.065 ;
      RECT 59.965 4.055 60.175 4.345 ;
      RECT 59.990 1.260 60.150 3.260 ;
      RECT 59.990 3.250 60.150 4.065 ;
      RECT 61.725 4.055 61.935 4.345 ;
      RECT 61.750 1.260 61.910 3.260 ;
      RECT 61.750 3.250 61.910 4.065 ;
      RECT 62.655 7.980 66.455 8.220 ;
      RECT 66.045 4.055 66.255 4.345 ;
      RECT 66.070 1.260 66.230 3.260 ;
      RECT 66.070 3.250 66.230 4.065 ;
      RECT 67.805 4.055 68.015 4.345 ;
      RECT 67.830 1.260 67.990 3.260 ;
      RECT 67.830 3.250 67.990 4.065 ;
      RECT 69.565 4.055 69.775 4.345 ;
      RECT 69.590 1.260 69.750 3.260 ;
      RECT 69.590 3.250 69.750 4.065 ;
      RECT 71.325 4.055 71.535 4.345 ;
      RECT 71.350 1.260 71.510 3.260 ;
      RECT 71.350 3.250 71.510 4.065 ;
      RECT 73.085 4.055 73.295 4.345 ;
      RECT 73.110 1.260 73.270 3.260 ;
      RECT 73.110 3.250 73.270 4.065 ;
      RECT 74.845 4.055 75.055 4.345 ;
      RECT 74.870 1.260 75.030 3.260 ;
      RECT 74.870 3.250 75.030 4.065 ;
      RECT 76.605 4.055 76.815 4.345 ;
      RECT 76.630 1.260 76.790 3.260 ;
      RECT 76.630 3.250 76.790 4.065 ;
      RECT 78.365 4.055 78.575 4.345 ;
      RECT 78.390 1.260 78.550 3.260 ;
      RECT 78.390 3.250 78.550 4.065 ;
      RECT 80.125 4.055 80.335 4.345 ;
      RECT 80.150 1.260 80.310 3.260 ;
      RECT 80.150 3.250 80.310 4.065 ;
      RECT 81.885 4.055 82.095 4.345 ;
      RECT 81.910 1.260 82.070 3.260 ;
      RECT 81.910 3.250 82.070 4.065 ;
      RECT 83.645 4.055 83.855 4.345 ;
      RECT 83.670 1.260 83.830 3.260 ;
      RECT 83.670 3.250 83.830 4.065 ;
    LAYER Metal2 ;
      RECT 4.305 3.215 4.515 8.085 ;
      RECT 4.305 7.955 4.515 8.245 ;
      RECT 12.705 2.665 12.915 3.505 ;
      RECT 23.205 3.215 23.415 8.085 ;
      RECT 23.205 7.955 23.415 8.245 ;
      RECT 43.365 3.215 43.575 8.085 ;
      RECT 43.365 7.955 43.575 8.245 ;
      RECT 52.605 2.665 52.815 3.505 ;
      RECT 63.525 3.215 63.735 8.085 ;
      RECT 63.525 7.955 63.735 8.245 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 2.585 11.615 18.415 15.265 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.570 ;
      RECT 3.550 7.445 7.120 11.015 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 5.105 6.995 82.675 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 11.825 4.475 82.675 8.125 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 14.765 12.035 19.385 15.685 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 20.515 12.035 37.315 15.685 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.570 ;
      RECT 22.450 7.445 26.020 11.015 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 41.645 11.615 57.475 15.265 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.570 ;
      RECT 42.610 7.445 46.180 11.015 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 53.825 12.035 58.865 15.685 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.650 ;
      RECT 59.995 12.035 77.635 15.685 ;
    LAYER Metal3 DESIGNRULEWIDTH 3.570 ;
      RECT 62.770 7.445 66.340 11.015 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.735 ;
      RECT 3.485 10.260 7.185 10.995 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 4.060 8.455 4.760 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 5.910 8.455 6.610 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 7.685 12.870 12.895 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 13.985 12.870 19.195 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.735 ;
      RECT 22.385 10.260 26.085 10.995 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 22.960 8.455 23.660 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 24.810 8.455 25.510 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 26.585 12.870 31.795 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 32.885 12.870 38.095 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.735 ;
      RECT 42.545 10.260 46.245 10.995 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 43.120 8.455 43.820 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 44.970 8.455 45.670 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 46.745 12.870 51.955 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 53.045 12.870 58.255 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.735 ;
      RECT 62.705 10.260 66.405 10.995 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 63.280 8.455 63.980 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 65.130 8.455 65.830 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 66.905 12.870 72.115 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 3.260 ;
      RECT 73.205 10.890 78.415 14.150 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.470 ;
      RECT 2.585 10.375 7.120 14.845 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 2.585 11.195 6.235 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 3.485 8.455 7.185 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.030 ;
      RECT 5.525 4.095 21.655 8.125 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 7.685 10.355 12.895 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 8.465 10.355 12.115 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 13.985 10.355 19.195 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 14.765 10.355 18.415 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.470 ;
      RECT 21.485 10.375 26.020 14.845 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 21.485 11.195 25.135 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 22.385 8.455 26.085 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.030 ;
      RECT 24.845 4.095 42.735 8.125 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 26.585 10.355 31.795 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 27.365 10.355 31.015 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 32.885 10.355 38.095 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 33.665 10.355 37.315 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.470 ;
      RECT 41.645 10.375 46.180 14.845 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 41.645 11.195 45.295 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 42.545 8.455 46.245 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.030 ;
      RECT 45.845 4.095 61.975 8.125 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 46.745 10.355 51.955 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 47.525 10.355 51.175 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 53.045 10.355 58.255 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 53.825 10.355 57.475 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.470 ;
      RECT 61.805 10.375 66.340 14.845 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 61.805 11.195 65.455 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 62.705 8.455 66.405 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 4.030 ;
      RECT 66.005 4.095 83.895 8.125 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 66.905 10.355 72.115 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 67.685 10.355 71.335 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.750 ;
      RECT 73.205 10.355 78.415 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 73.985 10.355 77.635 15.685 ;
    LAYER Metal2 DESIGNRULEWIDTH 3.650 ;
      RECT 79.025 4.475 82.675 10.645 ;
  END
END rg_bufo50_1

END LIBRARY
