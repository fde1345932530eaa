VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufo50_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufo50_1 0 0 ;
  SIZE 81.600 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 69.615 7.415 70.245 8.545 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 71.295 7.415 71.925 8.545 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 65.585 9.095 67.555 10.225 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 73.145 11.615 75.115 12.745 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 4.095 1.995 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
        RECT 21.485 4.095 22.155 4.305 ;
        RECT 21.945 4.070 22.155 4.330 ;
        RECT 41.645 4.095 42.315 4.305 ;
        RECT 42.105 4.070 42.315 4.330 ;
        RECT 61.805 4.095 62.475 4.305 ;
        RECT 62.265 4.070 62.475 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 81.600 17.325 ;
        RECT 1.365 4.055 1.575 17.325 ;
        RECT 21.525 3.855 21.735 4.545 ;
        RECT 41.685 4.055 41.895 17.325 ;
        RECT 61.845 3.855 62.055 4.545 ;
      LAYER Metal3 ;
        RECT 21.485 4.095 62.095 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 81.600 19.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 81.600 0.930 ;
        RECT 0.590 0.920 0.950 6.470 ;
        RECT 0.590 6.280 0.950 12.650 ;
        RECT 0.590 6.280 8.400 6.640 ;
        RECT 0.590 12.290 8.400 12.650 ;
        RECT 1.350 0.920 1.510 1.690 ;
        RECT 1.350 1.680 1.510 3.680 ;
        RECT 3.110 0.920 3.270 1.690 ;
        RECT 3.110 1.680 3.270 3.680 ;
        RECT 4.870 0.920 5.030 1.690 ;
        RECT 4.870 1.680 5.030 3.680 ;
        RECT 6.630 0.920 6.790 1.690 ;
        RECT 6.630 1.680 6.790 3.680 ;
        RECT 8.040 6.280 8.400 12.650 ;
        RECT 8.220 6.280 9.170 6.640 ;
        RECT 8.220 12.290 9.170 12.650 ;
        RECT 8.390 0.920 8.550 1.690 ;
        RECT 8.390 1.680 8.550 3.680 ;
        RECT 8.990 6.280 9.350 12.650 ;
        RECT 8.990 6.280 16.800 6.640 ;
        RECT 8.990 12.290 16.800 12.650 ;
        RECT 10.150 0.920 10.310 1.690 ;
        RECT 10.150 1.680 10.310 3.680 ;
        RECT 11.910 0.920 12.070 1.690 ;
        RECT 11.910 1.680 12.070 3.680 ;
        RECT 13.670 0.920 13.830 1.690 ;
        RECT 13.670 1.680 13.830 3.680 ;
        RECT 15.430 0.920 15.590 1.690 ;
        RECT 15.430 1.680 15.590 3.680 ;
        RECT 16.440 6.280 16.800 12.650 ;
        RECT 16.620 6.280 17.570 6.640 ;
        RECT 16.620 12.290 17.570 12.650 ;
        RECT 17.190 0.920 17.350 1.690 ;
        RECT 17.190 1.680 17.350 3.680 ;
        RECT 17.390 6.280 17.750 12.650 ;
        RECT 17.390 6.280 25.200 6.640 ;
        RECT 17.390 12.290 25.200 12.650 ;
        RECT 18.950 0.920 19.110 1.690 ;
        RECT 18.950 1.680 19.110 3.680 ;
        RECT 20.710 0.920 20.870 1.690 ;
        RECT 20.710 1.680 20.870 3.680 ;
        RECT 21.510 0.920 21.670 1.690 ;
        RECT 21.510 1.680 21.670 3.680 ;
        RECT 23.270 0.920 23.430 1.690 ;
        RECT 23.270 1.680 23.430 3.680 ;
        RECT 24.840 6.280 25.200 12.650 ;
        RECT 25.020 6.280 25.970 6.640 ;
        RECT 25.020 12.290 25.970 12.650 ;
        RECT 25.030 0.920 25.190 1.690 ;
        RECT 25.030 1.680 25.190 3.680 ;
        RECT 25.790 6.280 26.150 12.650 ;
        RECT 25.790 6.280 33.600 6.640 ;
        RECT 25.790 12.290 33.600 12.650 ;
        RECT 26.790 0.920 26.950 1.690 ;
        RECT 26.790 1.680 26.950 3.680 ;
        RECT 28.550 0.920 28.710 1.690 ;
        RECT 28.550 1.680 28.710 3.680 ;
        RECT 30.310 0.920 30.470 1.690 ;
        RECT 30.310 1.680 30.470 3.680 ;
        RECT 32.070 0.920 32.230 1.690 ;
        RECT 32.070 1.680 32.230 3.680 ;
        RECT 33.240 6.280 33.600 12.650 ;
        RECT 33.420 6.280 34.370 6.640 ;
        RECT 33.420 12.290 34.370 12.650 ;
        RECT 33.830 0.920 33.990 1.690 ;
        RECT 33.830 1.680 33.990 3.680 ;
        RECT 34.190 6.280 34.550 12.650 ;
        RECT 34.190 6.280 42.000 6.640 ;
        RECT 34.190 12.290 42.000 12.650 ;
        RECT 35.590 0.920 35.750 1.690 ;
        RECT 35.590 1.680 35.750 3.680 ;
        RECT 37.350 0.920 37.510 1.690 ;
        RECT 37.350 1.680 37.510 3.680 ;
        RECT 39.110 0.920 39.270 1.690 ;
        RECT 39.110 1.680 39.270 3.680 ;
        RECT 40.870 0.920 41.030 1.690 ;
        RECT 40.870 1.680 41.030 3.680 ;
        RECT 41.640 6.280 42.000 12.650 ;
        RECT 41.670 0.920 41.830 1.690 ;
        RECT 41.670 1.680 41.830 3.680 ;
        RECT 41.820 6.280 42.770 6.640 ;
        RECT 41.820 12.290 42.770 12.650 ;
        RECT 42.590 6.280 42.950 12.650 ;
        RECT 42.590 6.280 50.400 6.640 ;
        RECT 42.590 12.290 50.400 12.650 ;
        RECT 43.430 0.920 43.590 1.690 ;
        RECT 43.430 1.680 43.590 3.680 ;
        RECT 45.190 0.920 45.350 1.690 ;
        RECT 45.190 1.680 45.350 3.680 ;
        RECT 46.950 0.920 47.110 1.690 ;
        RECT 46.950 1.680 47.110 3.680 ;
        RECT 48.710 0.920 48.870 1.690 ;
        RECT 48.710 1.680 48.870 3.680 ;
        RECT 50.040 6.280 50.400 12.650 ;
        RECT 50.220 6.280 51.170 6.640 ;
        RECT 50.220 12.290 51.170 12.650 ;
        RECT 50.470 0.920 50.630 1.690 ;
        RECT 50.470 1.680 50.630 3.680 ;
        RECT 50.990 6.280 51.350 12.650 ;
        RECT 50.990 6.280 58.800 6.640 ;
        RECT 50.990 12.290 58.800 12.650 ;
        RECT 52.230 0.920 52.390 1.690 ;
        RECT 52.230 1.680 52.390 3.680 ;
        RECT 53.990 0.920 54.150 1.690 ;
        RECT 53.990 1.680 54.150 3.680 ;
        RECT 55.750 0.920 55.910 1.690 ;
        RECT 55.750 1.680 55.910 3.680 ;
        RECT 57.510 0.920 57.670 1.690 ;
        RECT 57.510 1.680 57.670 3.680 ;
        RECT 58.440 6.280 58.800 12.650 ;
        RECT 58.620 6.280 59.570 6.640 ;
        RECT 58.620 12.290 59.570 12.650 ;
        RECT 59.270 0.920 59.430 1.690 ;
        RECT 59.270 1.680 59.430 3.680 ;
        RECT 59.390 6.280 59.750 12.650 ;
        RECT 59.390 6.280 67.200 6.640 ;
        RECT 59.390 12.290 67.200 12.650 ;
        RECT 61.030 0.920 61.190 1.690 ;
        RECT 61.030 1.680 61.190 3.680 ;
        RECT 61.830 0.920 61.990 1.690 ;
        RECT 61.830 1.680 61.990 3.680 ;
        RECT 63.590 0.920 63.750 1.690 ;
        RECT 63.590 1.680 63.750 3.680 ;
        RECT 65.350 0.920 65.510 1.690 ;
        RECT 65.350 1.680 65.510 3.680 ;
        RECT 66.840 6.280 67.200 12.650 ;
        RECT 67.110 0.920 67.270 1.690 ;
        RECT 67.110 1.680 67.270 3.680 ;
        RECT 68.870 0.920 69.030 1.690 ;
        RECT 68.870 1.680 69.030 3.680 ;
        RECT 70.630 0.920 70.790 1.690 ;
        RECT 70.630 1.680 70.790 3.680 ;
        RECT 72.390 0.920 72.550 1.690 ;
        RECT 72.390 1.680 72.550 3.680 ;
        RECT 74.150 0.920 74.310 1.690 ;
        RECT 74.150 1.680 74.310 3.680 ;
        RECT 75.910 0.920 76.070 1.690 ;
        RECT 75.910 1.680 76.070 3.680 ;
        RECT 77.670 0.920 77.830 1.690 ;
        RECT 77.670 1.680 77.830 3.680 ;
        RECT 79.430 0.920 79.590 1.690 ;
        RECT 79.430 1.680 79.590 3.680 ;
        RECT 81.190 0.920 81.350 1.690 ;
        RECT 81.190 1.680 81.350 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.375 4.105 1.565 4.295 ;
      RECT 2.215 4.525 2.405 4.715 ;
      RECT 2.760 10.385 6.230 10.575 ;
      RECT 2.900 13.905 7.600 14.095 ;
      RECT 3.270 8.520 3.870 9.940 ;
      RECT 3.475 8.005 3.665 8.195 ;
      RECT 3.975 4.525 4.165 4.715 ;
      RECT 5.120 8.520 5.720 9.940 ;
      RECT 5.735 4.525 5.925 4.715 ;
      RECT 7.495 4.525 7.685 4.715 ;
      RECT 8.780 13.905 13.480 14.095 ;
      RECT 9.255 4.525 9.445 4.715 ;
      RECT 11.015 4.525 11.205 4.715 ;
      RECT 11.160 10.385 14.630 10.575 ;
      RECT 11.670 8.520 12.270 9.940 ;
      RECT 11.875 8.005 12.065 8.195 ;
      RECT 12.775 4.525 12.965 4.715 ;
      RECT 13.520 8.520 14.120 9.940 ;
      RECT 14.535 4.525 14.725 4.715 ;
      RECT 14.660 13.905 19.360 14.095 ;
      RECT 16.295 4.525 16.485 4.715 ;
      RECT 18.055 4.525 18.245 4.715 ;
      RECT 19.560 10.385 23.030 10.575 ;
      RECT 19.815 4.525 20.005 4.715 ;
      RECT 20.070 8.520 20.670 9.940 ;
      RECT 20.275 8.005 20.465 8.195 ;
      RECT 20.540 13.905 25.240 14.095 ;
      RECT 21.535 4.105 21.725 4.295 ;
      RECT 21.920 8.520 22.520 9.940 ;
      RECT 22.375 4.525 22.565 4.715 ;
      RECT 24.135 4.525 24.325 4.715 ;
      RECT 25.895 4.525 26.085 4.715 ;
      RECT 27.655 4.525 27.845 4.715 ;
      RECT 27.960 10.385 31.430 10.575 ;
      RECT 28.470 8.520 29.070 9.940 ;
      RECT 28.675 8.005 28.865 8.195 ;
      RECT 29.415 4.525 29.605 4.715 ;
      RECT 30.320 8.520 30.920 9.940 ;
      RECT 31.175 4.525 31.365 4.715 ;
      RECT 32.935 4.525 33.125 4.715 ;
      RECT 34.695 4.525 34.885 4.715 ;
      RECT 36.360 10.385 39.830 10.575 ;
      RECT 36.455 4.525 36.645 4.715 ;
      RECT 36.500 13.905 41.200 14.095 ;
      RECT 36.870 8.520 37.470 9.940 ;
      RECT 37.075 7.465 37.265 7.655 ;
      RECT 37.075 8.005 37.265 8.195 ;
      RECT 38.215 4.525 38.405 4.715 ;
      RECT 38.720 8.520 39.320 9.940 ;
      RECT 39.975 4.525 40.165 4.715 ;
      RECT 40.435 7.465 40.625 7.655 ;
      RECT 41.695 4.105 41.885 4.295 ;
      RECT 42.380 13.905 47.080 14.095 ;
      RECT 42.535 4.525 42.725 4.715 ;
      RECT 43.795 7.465 43.985 7.655 ;
      RECT 44.295 4.525 44.485 4.715 ;
      RECT 44.760 10.385 48.230 10.575 ;
      RECT 45.270 8.520 45.870 9.940 ;
      RECT 45.475 7.465 45.665 7.655 ;
      RECT 45.475 8.005 45.665 8.195 ;
      RECT 46.055 4.525 46.245 4.715 ;
      RECT 47.120 8.520 47.720 9.940 ;
      RECT 47.815 4.525 48.005 4.715 ;
      RECT 48.260 13.905 52.960 14.095 ;
      RECT 48.835 7.465 49.025 7.655 ;
      RECT 49.575 4.525 49.765 4.715 ;
      RECT 51.335 4.525 51.525 4.715 ;
      RECT 52.195 7.465 52.385 7.655 ;
      RECT 53.095 4.525 53.285 4.715 ;
      RECT 53.160 10.385 56.630 10.575 ;
      RECT 53.670 8.520 54.270 9.940 ;
      RECT 53.875 7.465 54.065 7.655 ;
      RECT 53.875 8.005 54.065 8.195 ;
      RECT 54.140 13.905 58.840 14.095 ;
      RECT 54.855 4.525 55.045 4.715 ;
      RECT 55.520 8.520 56.120 9.940 ;
      RECT 56.615 4.525 56.805 4.715 ;
      RECT 57.235 7.465 57.425 7.655 ;
      RECT 58.375 4.525 58.565 4.715 ;
      RECT 60.135 4.525 60.325 4.715 ;
      RECT 60.595 7.465 60.785 7.655 ;
      RECT 61.560 10.385 65.030 10.575 ;
      RECT 61.855 4.105 62.045 4.295 ;
      RECT 62.070 8.520 62.670 9.940 ;
      RECT 62.275 7.465 62.465 7.655 ;
      RECT 62.275 8.005 62.465 8.195 ;
      RECT 62.695 4.525 62.885 4.715 ;
      RECT 63.920 8.520 64.520 9.940 ;
      RECT 64.455 4.525 64.645 4.715 ;
      RECT 65.635 7.465 65.825 7.655 ;
      RECT 66.215 4.525 66.405 4.715 ;
      RECT 67.975 4.525 68.165 4.715 ;
      RECT 68.995 7.465 69.185 7.655 ;
      RECT 69.735 4.525 69.925 4.715 ;
      RECT 69.835 7.465 70.025 7.655 ;
      RECT 71.495 4.525 71.685 4.715 ;
      RECT 73.255 4.525 73.445 4.715 ;
      RECT 75.015 4.525 75.205 4.715 ;
      RECT 76.775 4.525 76.965 4.715 ;
      RECT 78.535 4.525 78.725 4.715 ;
      RECT 80.295 4.525 80.485 4.715 ;
    LAYER Cont ;
      RECT 0.690 6.835 0.850 12.095 ;
      RECT 0.845 6.380 8.145 6.540 ;
      RECT 0.845 12.390 8.145 12.550 ;
      RECT 1.350 1.750 1.510 3.610 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 2.230 1.750 2.390 3.610 ;
      RECT 2.745 10.290 4.395 10.450 ;
      RECT 2.810 8.020 4.330 8.180 ;
      RECT 2.820 13.920 7.680 14.080 ;
      RECT 2.820 18.100 7.680 18.260 ;
      RECT 3.110 1.750 3.270 3.610 ;
      RECT 3.990 1.750 4.150 3.610 ;
      RECT 4.595 10.290 6.245 10.450 ;
      RECT 4.660 8.020 6.180 8.180 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 7.510 1.750 7.670 3.610 ;
      RECT 8.140 6.835 8.300 12.095 ;
      RECT 8.390 1.750 8.550 3.610 ;
      RECT 8.700 13.920 13.560 14.080 ;
      RECT 8.700 18.100 13.560 18.260 ;
      RECT 9.090 6.835 9.250 12.095 ;
      RECT 9.245 6.380 16.545 6.540 ;
      RECT 9.245 12.390 16.545 12.550 ;
      RECT 9.270 1.750 9.430 3.610 ;
      RECT 10.150 1.750 10.310 3.610 ;
      RECT 11.030 1.750 11.190 3.610 ;
      RECT 11.145 10.290 12.795 10.450 ;
      RECT 11.210 8.020 12.730 8.180 ;
      RECT 11.910 1.750 12.070 3.610 ;
      RECT 12.790 1.750 12.950 3.610 ;
      RECT 12.995 10.290 14.645 10.450 ;
      RECT 13.060 8.020 14.580 8.180 ;
      RECT 13.670 1.750 13.830 3.610 ;
      RECT 14.550 1.750 14.710 3.610 ;
      RECT 14.580 13.920 19.440 14.080 ;
      RECT 14.580 18.100 19.440 18.260 ;
      RECT 15.430 1.750 15.590 3.610 ;
      RECT 16.310 1.750 16.470 3.610 ;
      RECT 16.540 6.835 16.700 12.095 ;
      RECT 17.190 1.750 17.350 3.610 ;
      RECT 17.490 6.835 17.650 12.095 ;
      RECT 17.645 6.380 24.945 6.540 ;
      RECT 17.645 12.390 24.945 12.550 ;
      RECT 18.070 1.750 18.230 3.610 ;
      RECT 18.950 1.750 19.110 3.610 ;
      RECT 19.545 10.290 21.195 10.450 ;
      RECT 19.610 8.020 21.130 8.180 ;
      RECT 19.830 1.750 19.990 3.610 ;
      RECT 20.460 13.920 25.320 14.080 ;
      RECT 20.460 18.100 25.320 18.260 ;
      RECT 20.710 1.750 20.870 3.610 ;
      RECT 21.395 10.290 23.045 10.450 ;
      RECT 21.460 8.020 22.980 8.180 ;
      RECT 21.510 1.750 21.670 3.610 ;
      RECT 21.970 4.120 22.130 4.280 ;
      RECT 22.390 1.750 22.550 3.610 ;
      RECT 23.270 1.750 23.430 3.610 ;
      RECT 24.150 1.750 24.310 3.610 ;
      RECT 24.940 6.835 25.100 12.095 ;
      RECT 25.030 1.750 25.190 3.610 ;
      RECT 25.890 6.835 26.050 12.095 ;
      RECT 25.910 1.750 26.070 3.610 ;
      RECT 26.045 6.380 33.345 6.540 ;
      RECT 26.045 12.390 33.345 12.550 ;
      RECT 26.790 1.750 26.950 3.610 ;
      RECT 27.670 1.750 27.830 3.610 ;
      RECT 27.945 10.290 29.595 10.450 ;
      RECT 28.010 8.020 29.530 8.180 ;
      RECT 28.550 1.750 28.710 3.610 ;
      RECT 29.430 1.750 29.590 3.610 ;
      RECT 29.795 10.290 31.445 10.450 ;
      RECT 29.860 8.020 31.380 8.180 ;
      RECT 30.310 1.750 30.470 3.610 ;
      RECT 31.190 1.750 31.350 3.610 ;
      RECT 32.070 1.750 32.230 3.610 ;
      RECT 32.950 1.750 33.110 3.610 ;
      RECT 33.340 6.835 33.500 12.095 ;
      RECT 33.830 1.750 33.990 3.610 ;
      RECT 34.290 6.835 34.450 12.095 ;
      RECT 34.445 6.380 41.745 6.540 ;
      RECT 34.445 12.390 41.745 12.550 ;
      RECT 34.710 1.750 34.870 3.610 ;
      RECT 35.590 1.750 35.750 3.610 ;
      RECT 36.345 10.290 37.995 10.450 ;
      RECT 36.410 8.020 37.930 8.180 ;
      RECT 36.420 13.920 41.280 14.080 ;
      RECT 36.420 18.100 41.280 18.260 ;
      RECT 36.470 1.750 36.630 3.610 ;
      RECT 37.350 1.750 37.510 3.610 ;
      RECT 38.195 10.290 39.845 10.450 ;
      RECT 38.230 1.750 38.390 3.610 ;
      RECT 38.260 8.020 39.780 8.180 ;
      RECT 39.110 1.750 39.270 3.610 ;
      RECT 39.990 1.750 40.150 3.610 ;
      RECT 40.870 1.750 41.030 3.610 ;
      RECT 41.670 1.750 41.830 3.610 ;
      RECT 41.740 6.835 41.900 12.095 ;
      RECT 42.130 4.120 42.290 4.280 ;
      RECT 42.300 13.920 47.160 14.080 ;
      RECT 42.300 18.100 47.160 18.260 ;
      RECT 42.550 1.750 42.710 3.610 ;
      RECT 42.690 6.835 42.850 12.095 ;
      RECT 42.845 6.380 50.145 6.540 ;
      RECT 42.845 12.390 50.145 12.550 ;
      RECT 43.430 1.750 43.590 3.610 ;
      RECT 44.310 1.750 44.470 3.610 ;
      RECT 44.745 10.290 46.395 10.450 ;
      RECT 44.810 8.020 46.330 8.180 ;
      RECT 45.190 1.750 45.350 3.610 ;
      RECT 46.070 1.750 46.230 3.610 ;
      RECT 46.595 10.290 48.245 10.450 ;
      RECT 46.660 8.020 48.180 8.180 ;
      RECT 46.950 1.750 47.110 3.610 ;
      RECT 47.830 1.750 47.990 3.610 ;
      RECT 48.180 13.920 53.040 14.080 ;
      RECT 48.180 18.100 53.040 18.260 ;
      RECT 48.710 1.750 48.870 3.610 ;
      RECT 49.590 1.750 49.750 3.610 ;
      RECT 50.140 6.835 50.300 12.095 ;
      RECT 50.470 1.750 50.630 3.610 ;
      RECT 51.090 6.835 51.250 12.095 ;
      RECT 51.245 6.380 58.545 6.540 ;
      RECT 51.245 12.390 58.545 12.550 ;
      RECT 51.350 1.750 51.510 3.610 ;
      RECT 52.230 1.750 52.390 3.610 ;
      RECT 53.110 1.750 53.270 3.610 ;
      RECT 53.145 10.290 54.795 10.450 ;
      RECT 53.210 8.020 54.730 8.180 ;
      RECT 53.990 1.750 54.150 3.610 ;
      RECT 54.060 13.920 58.920 14.080 ;
      RECT 54.060 18.100 58.920 18.260 ;
      RECT 54.870 1.750 55.030 3.610 ;
      RECT 54.995 10.290 56.645 10.450 ;
      RECT 55.060 8.020 56.580 8.180 ;
      RECT 55.750 1.750 55.910 3.610 ;
      RECT 56.630 1.750 56.790 3.610 ;
      RECT 57.510 1.750 57.670 3.610 ;
      RECT 58.390 1.750 58.550 3.610 ;
      RECT 58.540 6.835 58.700 12.095 ;
      RECT 59.270 1.750 59.430 3.610 ;
      RECT 59.490 6.835 59.650 12.095 ;
      RECT 59.645 6.380 66.945 6.540 ;
      RECT 59.645 12.390 66.945 12.550 ;
      RECT 60.150 1.750 60.310 3.610 ;
      RECT 61.030 1.750 61.190 3.610 ;
      RECT 61.545 10.290 63.195 10.450 ;
      RECT 61.610 8.020 63.130 8.180 ;
      RECT 61.830 1.750 61.990 3.610 ;
      RECT 62.290 4.120 62.450 4.280 ;
      RECT 62.710 1.750 62.870 3.610 ;
      RECT 63.395 10.290 65.045 10.450 ;
      RECT 63.460 8.020 64.980 8.180 ;
      RECT 63.590 1.750 63.750 3.610 ;
      RECT 64.470 1.750 64.630 3.610 ;
      RECT 65.350 1.750 65.510 3.610 ;
      RECT 66.230 1.750 66.390 3.610 ;
      RECT 66.940 6.835 67.100 12.095 ;
      RECT 67.110 1.750 67.270 3.610 ;
      RECT 67.990 1.750 68.150 3.610 ;
      RECT 68.870 1.750 69.030 3.610 ;
      RECT 69.750 1.750 69.910 3.610 ;
      RECT 70.630 1.750 70.790 3.610 ;
      RECT 71.510 1.750 71.670 3.610 ;
      RECT 72.390 1.750 72.550 3.610 ;
      RECT 73.270 1.750 73.430 3.610 ;
      RECT 74.150 1.750 74.310 3.610 ;
      RECT 75.030 1.750 75.190 3.610 ;
      RECT 75.910 1.750 76.070 3.610 ;
      RECT 76.790 1.750 76.950 3.610 ;
      RECT 77.670 1.750 77.830 3.610 ;
      RECT 78.550 1.750 78.710 3.610 ;
      RECT 79.430 1.750 79.590 3.610 ;
      RECT 80.310 1.750 80.470 3.610 ;
      RECT 81.190 1.750 81.350 3.610 ;
    LAYER Via2 ;
      RECT 2.635 11.245 6.185 13.955 ;
      RECT 2.760 8.725 6.230 9.735 ;
      RECT 3.475 7.465 3.665 7.655 ;
      RECT 8.515 4.945 12.065 6.815 ;
      RECT 8.515 8.305 10.385 10.175 ;
      RECT 10.195 12.085 12.905 13.955 ;
      RECT 11.160 8.725 14.630 9.735 ;
      RECT 11.875 7.465 12.065 7.655 ;
      RECT 16.075 12.085 17.945 13.955 ;
      RECT 19.435 12.085 21.305 13.955 ;
      RECT 19.560 8.725 23.030 9.735 ;
      RECT 20.275 7.465 20.465 7.655 ;
      RECT 21.535 4.105 21.725 4.295 ;
      RECT 21.955 12.085 23.825 13.955 ;
      RECT 27.835 12.085 29.705 13.955 ;
      RECT 27.835 14.605 29.705 16.475 ;
      RECT 27.960 8.725 31.430 9.735 ;
      RECT 28.675 7.465 28.865 7.655 ;
      RECT 30.355 4.945 33.905 6.815 ;
      RECT 32.035 8.305 35.585 10.595 ;
      RECT 36.235 12.085 39.785 13.955 ;
      RECT 36.360 8.725 39.830 9.735 ;
      RECT 40.435 7.885 40.625 8.075 ;
      RECT 41.695 4.105 41.885 4.295 ;
      RECT 43.795 7.885 43.985 8.075 ;
      RECT 43.795 12.085 46.505 13.955 ;
      RECT 44.760 8.725 48.230 9.735 ;
      RECT 48.835 7.885 49.025 8.075 ;
      RECT 49.675 4.945 52.385 6.815 ;
      RECT 49.675 8.725 51.545 10.595 ;
      RECT 49.675 12.085 51.545 13.955 ;
      RECT 52.195 7.885 52.385 8.075 ;
      RECT 53.035 12.085 54.905 13.955 ;
      RECT 53.160 8.725 56.630 9.735 ;
      RECT 55.555 12.085 57.425 13.955 ;
      RECT 57.235 7.885 57.425 8.075 ;
      RECT 58.075 4.945 59.945 6.815 ;
      RECT 58.075 8.725 59.945 10.595 ;
      RECT 60.595 7.885 60.785 8.075 ;
      RECT 61.435 12.085 63.305 13.955 ;
      RECT 61.560 8.725 65.030 9.735 ;
      RECT 61.855 4.105 62.045 4.295 ;
      RECT 65.635 7.885 65.825 8.075 ;
      RECT 65.635 12.085 67.505 13.955 ;
      RECT 68.155 7.885 68.345 8.075 ;
      RECT 68.155 9.145 68.345 9.335 ;
      RECT 68.995 7.465 69.185 7.655 ;
      RECT 70.675 4.945 72.545 6.815 ;
      RECT 71.515 9.145 71.705 9.335 ;
      RECT 73.195 14.605 75.065 16.475 ;
    LAYER Metal3 ;
      RECT 3.425 7.455 69.235 7.665 ;
      RECT 40.385 7.875 44.035 8.085 ;
      RECT 48.785 7.875 52.435 8.085 ;
      RECT 57.185 7.875 60.835 8.085 ;
      RECT 65.585 7.875 68.395 8.085 ;
      RECT 68.105 9.135 71.755 9.345 ;
    LAYER Metal1 ;
      RECT 2.205 4.475 2.415 4.765 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.485 ;
      RECT 2.595 7.980 6.395 8.220 ;
      RECT 3.965 4.475 4.175 4.765 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.485 ;
      RECT 5.725 4.475 5.935 4.765 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.485 ;
      RECT 7.485 4.475 7.695 4.765 ;
      RECT 7.510 1.680 7.670 3.680 ;
      RECT 7.510 3.670 7.670 4.485 ;
      RECT 9.245 4.475 9.455 4.765 ;
      RECT 9.270 1.680 9.430 3.680 ;
      RECT 9.270 3.670 9.430 4.485 ;
      RECT 10.995 7.980 14.795 8.220 ;
      RECT 11.005 4.475 11.215 4.765 ;
      RECT 11.030 1.680 11.190 3.680 ;
      RECT 11.030 3.670 11.190 4.485 ;
      RECT 12.765 4.475 12.975 4.765 ;
      RECT 12.790 1.680 12.950 3.680 ;
      RECT 12.790 3.670 12.950 4.485 ;
      RECT 14.525 4.475 14.735 4.765 ;
      RECT 14.550 1.680 14.710 3.680 ;
      RECT 14.550 3.670 14.710 4.485 ;
      RECT 16.285 4.475 16.495 4.765 ;
      RECT 16.310 1.680 16.470 3.680 ;
      RECT 16.310 3.670 16.470 4.485 ;
      RECT 18.045 4.475 18.255 4.765 ;
      RECT 18.070 1.680 18.230 3.680 ;
      RECT 18.070 3.670 18.230 4.485 ;
      RECT 19.395 7.980 23.195 8.220 ;
      RECT 19.805 4.475 20.015 4.765 ;
      RECT 19.830 1.680 19.990 3.680 ;
      RECT 19.830 3.670 19.990 4.485 ;
      RECT 22.365 4.475 22.575 4.765 ;
      RECT 22.390 1.680 22.550 3.680 ;
      RECT 22.390 3.670 22.550 4.485 ;
      RECT 24.125 4.475 24.335 4.765 ;
      RECT 24.150 1.680 24.310 3.680 ;
      RECT 24.150 3.670 24.310 4.485 ;
      RECT 25.885 4.475 26.095 4.765 ;
      RECT 25.910 1.680 26.070 3.680 ;
      RECT 25.910 3.670 26.070 4.485 ;
      RECT 27.645 4.475 27.855 4.765 ;
      RECT 27.670 1.680 27.830 3.680 ;
      RECT 27.670 3.670 27.830 4.485 ;
      RECT 27.795 7.980 31.595 8.220 ;
      RECT 29.405 4.475 29.615 4.765 ;
      RECT 29.430 1.680 29.590 3.680 ;
      RECT 29.430 3.670 29.590 4.485 ;
      RECT 31.165 4.475 31.375 4.765 ;
      RECT 31.190 1.680 31.350 3.680 ;
      RECT 31.190 3.670 31.350 4.485 ;
      RECT 32.925 4.475 33.135 4.765 ;
      RECT 32.950 1.680 33.110 3.680 ;
      RECT 32.950 3.670 33.110 4.485 ;
      RECT 34.685 4.475 34.895 4.765 ;
      RECT 34.710 1.680 34.870 3.680 ;
      RECT 34.710 3.670 34.870 4.485 ;
      RECT 36.195 7.980 39.995 8.220 ;
      RECT 36.445 4.475 36.655 4.765 ;
      RECT 36.470 1.680 36.630 3.680 ;
      RECT 36.470 3.670 36.630 4.485 ;
      RECT 37.025 7.455 40.675 7.665 ;
      RECT 38.205 4.475 38.415 4.765 ;
      RECT 38.230 1.680 38.390 3.680 ;
      RECT 38.230 3.670 38.390 4.485 ;
      RECT 39.965 4.475 40.175 4.765 ;
      RECT 39.990 1.680 40.150 3.680 ;
      RECT 39.990 3.670 40.150 4.485 ;
      RECT 42.525 4.475 42.735 4.765 ;
      RECT 42.550 1.680 42.710 3.680 ;
      RECT 42.550 3.670 42.710 4.485 ;
      RECT 43.745 7.455 49.075 7.665 ;
      RECT 44.285 4.475 44.495 4.765 ;
      RECT 44.310 1.680 44.470 3.680 ;
      RECT 44.310 3.670 44.470 4.485 ;
      RECT 44.595 7.980 48.395 8.220 ;
      RECT 46.045 4.475 46.255 4.765 ;
      RECT 46.070 1.680 46.230 3.680 ;
      RECT 46.070 3.670 46.230 4.485 ;
      RECT 47.805 4.475 48.015 4.765 ;
      RECT 47.830 1.680 47.990 3.680 ;
      RECT 47.830 3.670 47.990 4.485 ;
      RECT 49.565 4.475 49.775 4.765 ;
      RECT 49.590 1.680 49.750 3.680 ;
      RECT 49.590 3.670 49.750 4.485 ;
      RECT 51.325 4.475 51.535 4.765 ;
      RECT 51.350 1.680 51.510 3.680 ;
      RECT 51.350 3.670 51.510 4.485 ;
      RECT 52.145 7.455 57.475 7.665 ;
      RECT 52.995 7.980 56.795 8.220 ;
      RECT 53.085 4.475 53.295 4.765 ;
      RECT 53.110 1.680 53.270 3.680 ;
      RECT 53.110 3.670 53.270 4.485 ;
      RECT 54.845 4.475 55.055 4.765 ;
      RECT 54.870 1.680 55.030 3.680 ;
      RECT 54.870 3.670 55.030 4.485 ;
      RECT 56.605 4.475 56.815 4.765 ;
      RECT 56.630 1.680 56.790 3.680 ;
      RECT 56.630 3.670 56.790 4.485 ;
      RECT 58.365 4.475 58.575 4.765 ;
      RECT 58.390 1.680 58.550 3.680 ;
      RECT 58.390 3.670 58.550 4.485 ;
      RECT 60.125 4.475 60.335 4.765 ;
      RECT 60.150 1.680 60.310 3.680 ;
      RECT 60.150 3.670 60.310 4.485 ;
      RECT 60.545 7.455 65.875 7.665 ;
      RECT 61.395 7.980 65.195 8.220 ;
      RECT 62.685 4.475 62.895 4.765 ;
      RECT 62.710 1.680 62.870 3.680 ;
      RECT 62.710 3.670 62.870 4.485 ;
      RECT 64.445 4.475 64.655 4.765 ;
      RECT 64.470 1.680 64.630 3.680 ;
      RECT 64.470 3.670 64.630 4.485 ;
      RECT 66.205 4.475 66.415 4.765 ;
      RECT 66.230 1.680 66.390 3.680 ;
      RECT 66.230 3.670 66.390 4.485 ;
      RECT 67.965 4.475 68.175 4.765 ;
      RECT 67.990 1.680 68.150 3.680 ;
      RECT 67.990 3.670 68.150 4.485 ;
      RECT 68.945 7.455 70.075 7.665 ;
      RECT 69.725 4.475 69.935 4.765 ;
      RECT 69.750 1.680 69.910 3.680 ;
      RECT 69.750 3.670 69.910 4.485 ;
      RECT 71.485 4.475 71.695 4.765 ;
      RECT 71.510 1.680 71.670 3.680 ;
      RECT 71.510 3.670 71.670 4.485 ;
      RECT 73.245 4.475 73.455 4.765 ;
      RECT 73.270 1.680 73.430 3.680 ;
      RECT 73.270 3.670 73.430 4.485 ;
      RECT 75.005 4.475 75.215 4.765 ;
      RECT 75.030 1.680 75.190 3.680 ;
      RECT 75.030 3.670 75.190 4.485 ;
      RECT 76.765 4.475 76.975 4.765 ;
      RECT 76.790 1.680 76.950 3.680 ;
      RECT 76.790 3.670 76.950 4.485 ;
      RECT 78.525 4.475 78.735 4.765 ;
      RECT 78.550 1.680 78.710 3.680 ;
      RECT 78.550 3.670 78.710 4.485 ;
      RECT 80.285 4.475 80.495 4.765 ;
      RECT 80.310 1.680 80.470 3.680 ;
      RECT 80.310 3.670 80.470 4.485 ;
    LAYER Metal2 ;
      RECT 3.465 7.405 3.675 8.095 ;
      RECT 3.465 7.955 3.675 8.245 ;
      RECT 11.865 7.405 12.075 8.095 ;
      RECT 11.865 7.955 12.075 8.245 ;
      RECT 20.265 7.405 20.475 8.095 ;
      RECT 20.265 7.955 20.475 8.245 ;
      RECT 28.665 7.405 28.875 8.095 ;
      RECT 28.665 7.955 28.875 8.245 ;
      RECT 37.065 7.405 37.275 8.095 ;
      RECT 37.065 7.955 37.275 8.245 ;
      RECT 40.425 7.415 40.635 8.125 ;
      RECT 43.785 7.415 43.995 8.125 ;
      RECT 45.465 7.405 45.675 8.095 ;
      RECT 45.465 7.955 45.675 8.245 ;
      RECT 48.825 7.415 49.035 8.125 ;
      RECT 52.185 7.415 52.395 8.125 ;
      RECT 53.865 7.405 54.075 8.095 ;
      RECT 53.865 7.955 54.075 8.245 ;
      RECT 57.225 7.415 57.435 8.125 ;
      RECT 60.585 7.415 60.795 8.125 ;
      RECT 62.265 7.405 62.475 8.095 ;
      RECT 62.265 7.955 62.475 8.245 ;
      RECT 65.625 7.415 65.835 8.125 ;
      RECT 68.145 7.835 68.355 9.385 ;
      RECT 68.985 7.215 69.195 7.905 ;
      RECT 69.825 7.215 70.035 7.415 ;
      RECT 71.505 8.545 71.715 9.385 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 11.195 6.235 13.165 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.890 ;
      RECT 2.710 8.285 6.280 10.175 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 4.265 12.035 29.755 14.005 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 5.105 8.255 37.735 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 8.465 4.895 12.115 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 27.785 14.555 75.115 16.525 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 30.305 4.895 33.955 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 33.665 8.675 62.935 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 36.185 12.035 67.555 14.005 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.890 ;
      RECT 36.310 8.285 39.880 10.175 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.890 ;
      RECT 44.710 8.285 48.280 10.175 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 49.625 4.895 52.435 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.890 ;
      RECT 53.110 8.285 56.680 10.175 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 58.025 4.895 72.595 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.890 ;
      RECT 61.510 8.285 65.080 10.175 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 2.645 10.260 6.345 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 2.770 12.870 7.730 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 3.220 8.455 3.920 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 5.070 8.455 5.770 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 8.650 12.870 13.610 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 11.045 10.260 14.745 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 11.620 8.455 12.320 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 13.470 8.455 14.170 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 14.530 12.870 19.490 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 19.445 10.260 23.145 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 20.020 8.455 20.720 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 20.410 12.870 25.370 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 21.870 8.455 22.570 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 27.845 10.260 31.545 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 28.420 8.455 29.120 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 30.270 8.455 30.970 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 36.245 10.260 39.945 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 36.370 12.870 41.330 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 36.820 8.455 37.520 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 38.670 8.455 39.370 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 42.250 12.870 47.210 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 44.645 10.260 48.345 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 45.220 8.455 45.920 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 47.070 8.455 47.770 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 48.130 12.870 53.090 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 53.045 10.260 56.745 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 53.620 8.455 54.320 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 54.010 12.870 58.970 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 55.470 8.455 56.170 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.440 ;
      RECT 61.445 10.260 65.145 10.700 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 62.020 8.455 62.720 10.010 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 63.870 8.455 64.570 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 2.165 4.515 20.055 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 2.585 10.375 6.280 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 2.585 10.775 4.555 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 2.645 8.455 6.345 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 2.850 12.035 7.650 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 4.265 11.195 6.235 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 8.465 4.895 10.435 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 8.730 12.035 13.530 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 10.985 10.375 14.680 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 10.985 10.775 12.955 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 11.045 8.455 14.745 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 14.610 12.035 19.410 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 19.385 10.375 23.080 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 19.385 10.775 21.355 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 19.445 8.455 23.145 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 20.490 12.035 25.290 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 22.325 4.515 40.215 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 27.785 10.375 31.480 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 27.785 10.775 29.755 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 27.845 8.455 31.545 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 31.985 4.895 33.955 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 33.665 8.255 35.635 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 36.185 10.375 39.880 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 36.185 10.775 38.155 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 36.245 8.455 39.945 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 36.450 12.035 41.250 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 42.330 12.035 47.130 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 42.485 4.515 60.375 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 44.585 10.375 48.280 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 44.585 10.775 46.555 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 44.645 8.455 48.345 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 48.210 12.035 53.010 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 49.625 4.895 51.595 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 52.985 10.375 56.680 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 52.985 10.775 54.955 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 53.045 8.455 56.745 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 54.090 12.035 58.890 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 58.025 4.895 59.995 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.370 ;
      RECT 61.385 10.375 65.080 12.745 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 61.385 10.775 63.355 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 61.445 8.455 65.145 10.010 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 62.645 4.515 80.535 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 65.585 10.225 67.555 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 73.145 12.745 75.115 16.525 ;
  END
END rg_bufo50_1

END LIBRARY
