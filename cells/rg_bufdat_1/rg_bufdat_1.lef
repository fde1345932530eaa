VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufdat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufdat_1 0 0 ;
  SIZE 68.160 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 7.415 3.675 8.505 ;
        RECT 3.465 8.375 3.675 8.665 ;
        RECT 42.105 7.415 42.315 8.505 ;
        RECT 42.105 8.255 42.315 9.385 ;
      LAYER Metal3 ;
        RECT 3.425 7.455 42.355 7.665 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.765 6.995 9.975 8.505 ;
        RECT 9.765 8.375 9.975 8.665 ;
        RECT 42.945 6.995 43.155 8.505 ;
        RECT 42.945 8.255 43.155 9.385 ;
      LAYER Metal3 ;
        RECT 9.725 7.035 43.195 7.245 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.085 4.515 36.435 4.725 ;
        RECT 8.110 1.680 8.270 3.680 ;
        RECT 8.110 3.670 8.270 4.620 ;
        RECT 9.870 1.680 10.030 3.680 ;
        RECT 9.870 3.670 10.030 4.620 ;
        RECT 11.630 1.680 11.790 3.680 ;
        RECT 11.630 3.670 11.790 4.620 ;
        RECT 13.390 1.680 13.550 3.680 ;
        RECT 13.390 3.670 13.550 4.620 ;
        RECT 15.150 1.680 15.310 3.680 ;
        RECT 15.150 3.670 15.310 4.620 ;
        RECT 16.910 1.680 17.070 3.680 ;
        RECT 16.910 3.670 17.070 4.620 ;
        RECT 18.670 1.680 18.830 3.680 ;
        RECT 18.670 3.670 18.830 4.620 ;
        RECT 20.430 1.680 20.590 3.680 ;
        RECT 20.430 3.670 20.590 4.620 ;
        RECT 22.190 1.680 22.350 3.680 ;
        RECT 22.190 3.670 22.350 4.620 ;
        RECT 23.950 1.680 24.110 3.680 ;
        RECT 23.950 3.670 24.110 4.620 ;
        RECT 25.710 1.680 25.870 3.680 ;
        RECT 25.710 3.670 25.870 4.620 ;
        RECT 27.470 1.680 27.630 3.680 ;
        RECT 27.470 3.670 27.630 4.620 ;
        RECT 29.230 1.680 29.390 3.680 ;
        RECT 29.230 3.670 29.390 4.620 ;
        RECT 30.990 1.680 31.150 3.680 ;
        RECT 30.990 3.670 31.150 4.620 ;
        RECT 32.750 1.680 32.910 3.680 ;
        RECT 32.750 3.670 32.910 4.620 ;
        RECT 34.510 1.680 34.670 3.680 ;
        RECT 34.510 3.670 34.670 4.620 ;
        RECT 36.270 1.680 36.430 3.680 ;
        RECT 36.270 3.670 36.430 4.620 ;
      LAYER Metal2 ;
        RECT 19.845 4.475 20.055 9.385 ;
        RECT 41.265 8.675 41.475 10.225 ;
        RECT 44.625 9.935 44.835 11.025 ;
        RECT 44.625 10.775 44.835 11.905 ;
      LAYER Metal3 ;
        RECT 18.965 9.135 20.095 9.345 ;
        RECT 19.805 8.715 41.515 8.925 ;
        RECT 41.225 9.975 44.875 10.185 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 38.635 4.515 39.065 4.725 ;
        RECT 38.745 4.515 67.095 4.725 ;
        RECT 38.770 1.680 38.930 3.680 ;
        RECT 38.770 3.670 38.930 4.620 ;
        RECT 40.530 1.680 40.690 3.680 ;
        RECT 40.530 3.670 40.690 4.620 ;
        RECT 42.290 1.680 42.450 3.680 ;
        RECT 42.290 3.670 42.450 4.620 ;
        RECT 44.050 1.680 44.210 3.680 ;
        RECT 44.050 3.670 44.210 4.620 ;
        RECT 45.810 1.680 45.970 3.680 ;
        RECT 45.810 3.670 45.970 4.620 ;
        RECT 47.570 1.680 47.730 3.680 ;
        RECT 47.570 3.670 47.730 4.620 ;
        RECT 49.330 1.680 49.490 3.680 ;
        RECT 49.330 3.670 49.490 4.620 ;
        RECT 51.090 1.680 51.250 3.680 ;
        RECT 51.090 3.670 51.250 4.620 ;
        RECT 52.850 1.680 53.010 3.680 ;
        RECT 52.850 3.670 53.010 4.620 ;
        RECT 54.610 1.680 54.770 3.680 ;
        RECT 54.610 3.670 54.770 4.620 ;
        RECT 56.370 1.680 56.530 3.680 ;
        RECT 56.370 3.670 56.530 4.620 ;
        RECT 58.130 1.680 58.290 3.680 ;
        RECT 58.130 3.670 58.290 4.620 ;
        RECT 59.890 1.680 60.050 3.680 ;
        RECT 59.890 3.670 60.050 4.620 ;
        RECT 61.650 1.680 61.810 3.680 ;
        RECT 61.650 3.670 61.810 4.620 ;
        RECT 63.410 1.680 63.570 3.680 ;
        RECT 63.410 3.670 63.570 4.620 ;
        RECT 65.170 1.680 65.330 3.680 ;
        RECT 65.170 3.670 65.330 4.620 ;
        RECT 66.930 1.680 67.090 3.680 ;
        RECT 66.930 3.670 67.090 4.620 ;
      LAYER Metal2 ;
        RECT 38.745 4.475 38.955 9.385 ;
        RECT 45.465 6.575 45.675 11.025 ;
        RECT 45.465 10.775 45.675 11.905 ;
      LAYER Metal3 ;
        RECT 36.185 9.135 38.995 9.345 ;
        RECT 38.705 6.615 45.715 6.825 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.605 4.095 2.035 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
        RECT 7.485 4.095 7.915 4.305 ;
        RECT 7.665 4.070 7.875 4.330 ;
        RECT 38.145 4.095 38.575 4.305 ;
        RECT 38.325 4.070 38.535 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 68.160 17.325 ;
        RECT 1.785 4.055 1.995 17.325 ;
        RECT 7.665 3.855 7.875 4.545 ;
        RECT 38.325 3.855 38.535 4.545 ;
      LAYER Metal3 ;
        RECT 1.745 4.095 38.575 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 68.160 19.120 ;
        RECT 4.520 17.495 5.980 17.795 ;
        RECT 4.520 17.785 5.980 17.980 ;
        RECT 7.460 17.495 8.920 17.795 ;
        RECT 7.460 17.785 8.920 17.980 ;
        RECT 16.485 13.715 16.695 14.005 ;
        RECT 16.485 13.995 16.695 17.980 ;
        RECT 33.705 13.715 33.915 14.005 ;
        RECT 33.705 13.995 33.915 17.980 ;
      LAYER Metal2 ;
        RECT 16.485 10.755 16.695 14.005 ;
        RECT 33.705 10.755 33.915 14.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 68.160 0.930 ;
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
        RECT 7.230 0.920 7.390 1.690 ;
        RECT 7.230 1.680 7.390 3.680 ;
        RECT 8.990 0.920 9.150 1.690 ;
        RECT 8.990 1.680 9.150 3.680 ;
        RECT 10.750 0.920 10.910 1.690 ;
        RECT 10.750 1.680 10.910 3.680 ;
        RECT 12.490 6.700 12.850 13.070 ;
        RECT 12.510 0.920 12.670 1.690 ;
        RECT 12.510 1.680 12.670 3.680 ;
        RECT 12.670 6.700 13.790 7.060 ;
        RECT 12.670 12.710 13.790 13.070 ;
        RECT 13.610 6.700 13.970 13.070 ;
        RECT 13.610 6.700 21.420 7.060 ;
        RECT 13.610 12.710 21.420 13.070 ;
        RECT 14.270 0.920 14.430 1.690 ;
        RECT 14.270 1.680 14.430 3.680 ;
        RECT 16.030 0.920 16.190 1.690 ;
        RECT 16.030 1.680 16.190 3.680 ;
        RECT 17.790 0.920 17.950 1.690 ;
        RECT 17.790 1.680 17.950 3.680 ;
        RECT 19.550 0.920 19.710 1.690 ;
        RECT 19.550 1.680 19.710 3.680 ;
        RECT 21.060 6.700 21.420 13.070 ;
        RECT 21.240 6.700 31.010 7.060 ;
        RECT 21.240 12.710 31.010 13.070 ;
        RECT 21.310 0.920 21.470 1.690 ;
        RECT 21.310 1.680 21.470 3.680 ;
        RECT 23.070 0.920 23.230 1.690 ;
        RECT 23.070 1.680 23.230 3.680 ;
        RECT 24.830 0.920 24.990 1.690 ;
        RECT 24.830 1.680 24.990 3.680 ;
        RECT 26.590 0.920 26.750 1.690 ;
        RECT 26.590 1.680 26.750 3.680 ;
        RECT 28.350 0.920 28.510 1.690 ;
        RECT 28.350 1.680 28.510 3.680 ;
        RECT 30.110 0.920 30.270 1.690 ;
        RECT 30.110 1.680 30.270 3.680 ;
        RECT 30.830 6.700 31.190 13.070 ;
        RECT 30.830 6.700 38.640 7.060 ;
        RECT 30.830 12.710 38.640 13.070 ;
        RECT 31.870 0.920 32.030 1.690 ;
        RECT 31.870 1.680 32.030 3.680 ;
        RECT 33.630 0.920 33.790 1.690 ;
        RECT 33.630 1.680 33.790 3.680 ;
        RECT 35.390 0.920 35.550 1.690 ;
        RECT 35.390 1.680 35.550 3.680 ;
        RECT 37.150 0.920 37.310 1.690 ;
        RECT 37.150 1.680 37.310 3.680 ;
        RECT 37.890 0.920 38.050 1.690 ;
        RECT 37.890 1.680 38.050 3.680 ;
        RECT 38.280 6.700 38.640 13.070 ;
        RECT 39.650 0.920 39.810 1.690 ;
        RECT 39.650 1.680 39.810 3.680 ;
        RECT 41.410 0.920 41.570 1.690 ;
        RECT 41.410 1.680 41.570 3.680 ;
        RECT 43.170 0.920 43.330 1.690 ;
        RECT 43.170 1.680 43.330 3.680 ;
        RECT 44.930 0.920 45.090 1.690 ;
        RECT 44.930 1.680 45.090 3.680 ;
        RECT 46.690 0.920 46.850 1.690 ;
        RECT 46.690 1.680 46.850 3.680 ;
        RECT 48.450 0.920 48.610 1.690 ;
        RECT 48.450 1.680 48.610 3.680 ;
        RECT 50.210 0.920 50.370 1.690 ;
        RECT 50.210 1.680 50.370 3.680 ;
        RECT 51.970 0.920 52.130 1.690 ;
        RECT 51.970 1.680 52.130 3.680 ;
        RECT 53.730 0.920 53.890 1.690 ;
        RECT 53.730 1.680 53.890 3.680 ;
        RECT 55.490 0.920 55.650 1.690 ;
        RECT 55.490 1.680 55.650 3.680 ;
        RECT 57.250 0.920 57.410 1.690 ;
        RECT 57.250 1.680 57.410 3.680 ;
        RECT 59.010 0.920 59.170 1.690 ;
        RECT 59.010 1.680 59.170 3.680 ;
        RECT 60.770 0.920 60.930 1.690 ;
        RECT 60.770 1.680 60.930 3.680 ;
        RECT 62.530 0.920 62.690 1.690 ;
        RECT 62.530 1.680 62.690 3.680 ;
        RECT 64.290 0.920 64.450 1.690 ;
        RECT 64.290 1.680 64.450 3.680 ;
        RECT 66.050 0.920 66.210 1.690 ;
        RECT 66.050 1.680 66.210 3.680 ;
        RECT 67.810 0.920 67.970 1.690 ;
        RECT 67.810 1.680 67.970 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.270 8.940 3.870 10.360 ;
      RECT 3.475 8.425 3.665 8.615 ;
      RECT 3.475 10.695 3.665 10.885 ;
      RECT 5.155 4.525 5.345 4.715 ;
      RECT 5.155 14.325 5.345 14.515 ;
      RECT 7.675 4.105 7.865 4.295 ;
      RECT 8.095 14.325 8.285 14.515 ;
      RECT 9.570 8.940 10.170 10.360 ;
      RECT 9.775 8.425 9.965 8.615 ;
      RECT 9.775 10.695 9.965 10.885 ;
      RECT 16.290 8.940 16.890 10.360 ;
      RECT 16.495 8.425 16.685 8.615 ;
      RECT 16.495 10.805 16.685 10.995 ;
      RECT 16.495 13.765 16.685 13.955 ;
      RECT 18.140 8.940 18.740 10.360 ;
      RECT 19.855 4.525 20.045 4.715 ;
      RECT 33.510 8.940 34.110 10.360 ;
      RECT 33.715 8.425 33.905 8.615 ;
      RECT 33.715 10.805 33.905 10.995 ;
      RECT 33.715 13.765 33.905 13.955 ;
      RECT 35.360 8.940 35.960 10.360 ;
      RECT 38.335 4.105 38.945 4.715 ;
    LAYER Metal2 ;
      RECT 2.645 8.875 4.495 10.430 ;
      RECT 3.465 10.645 3.675 10.935 ;
      RECT 3.465 10.775 3.675 11.465 ;
      RECT 5.145 4.475 5.355 9.385 ;
      RECT 5.145 10.355 5.355 14.385 ;
      RECT 5.145 14.275 5.355 14.565 ;
      RECT 8.085 10.775 8.295 14.385 ;
      RECT 8.085 14.275 8.295 14.565 ;
      RECT 8.945 8.875 10.795 10.430 ;
      RECT 9.765 10.645 9.975 10.935 ;
      RECT 9.765 10.775 9.975 11.465 ;
      RECT 14.805 8.255 15.015 11.065 ;
      RECT 15.665 8.875 19.365 10.430 ;
      RECT 16.485 7.855 16.695 8.545 ;
      RECT 16.485 8.375 16.695 8.665 ;
      RECT 32.025 8.255 32.235 10.645 ;
      RECT 32.885 8.875 36.585 10.430 ;
      RECT 33.705 7.855 33.915 8.545 ;
      RECT 33.705 8.375 33.915 8.665 ;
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
      RECT 4.570 17.565 5.930 17.725 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.290 7.255 6.450 12.515 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 6.990 7.255 7.150 12.515 ;
      RECT 7.070 6.800 12.670 6.960 ;
      RECT 7.070 12.810 12.670 12.970 ;
      RECT 7.230 1.750 7.390 3.610 ;
      RECT 7.510 14.340 8.870 14.500 ;
      RECT 7.510 17.565 8.870 17.725 ;
      RECT 7.690 4.120 7.850 4.280 ;
      RECT 8.110 1.750 8.270 3.610 ;
      RECT 8.990 1.750 9.150 3.610 ;
      RECT 9.045 10.710 10.695 10.870 ;
      RECT 9.110 8.440 10.630 8.600 ;
      RECT 9.870 1.750 10.030 3.610 ;
      RECT 10.750 1.750 10.910 3.610 ;
      RECT 11.630 1.750 11.790 3.610 ;
      RECT 12.510 1.750 12.670 3.610 ;
      RECT 12.590 7.255 12.750 12.515 ;
      RECT 13.390 1.750 13.550 3.610 ;
      RECT 13.710 7.255 13.870 12.515 ;
      RECT 13.865 6.800 21.165 6.960 ;
      RECT 13.865 12.810 21.165 12.970 ;
      RECT 14.270 1.750 14.430 3.610 ;
      RECT 15.150 1.750 15.310 3.610 ;
      RECT 15.765 10.710 17.415 10.870 ;
      RECT 15.830 8.440 17.350 8.600 ;
      RECT 16.030 1.750 16.190 3.610 ;
      RECT 16.910 1.750 17.070 3.610 ;
      RECT 17.615 10.710 19.265 10.870 ;
      RECT 17.680 8.440 19.200 8.600 ;
      RECT 17.790 1.750 17.950 3.610 ;
      RECT 18.670 1.750 18.830 3.610 ;
      RECT 19.550 1.750 19.710 3.610 ;
      RECT 20.430 1.750 20.590 3.610 ;
      RECT 21.160 7.255 21.320 12.515 ;
      RECT 21.310 1.750 21.470 3.610 ;
      RECT 22.190 1.750 22.350 3.610 ;
      RECT 23.070 1.750 23.230 3.610 ;
      RECT 23.950 1.750 24.110 3.610 ;
      RECT 24.830 1.750 24.990 3.610 ;
      RECT 25.710 1.750 25.870 3.610 ;
      RECT 26.590 1.750 26.750 3.610 ;
      RECT 27.470 1.750 27.630 3.610 ;
      RECT 28.350 1.750 28.510 3.610 ;
      RECT 29.230 1.750 29.390 3.610 ;
      RECT 30.110 1.750 30.270 3.610 ;
      RECT 30.930 7.255 31.090 12.515 ;
      RECT 30.990 1.750 31.150 3.610 ;
      RECT 31.085 6.800 38.385 6.960 ;
      RECT 31.085 12.810 38.385 12.970 ;
      RECT 31.870 1.750 32.030 3.610 ;
      RECT 32.750 1.750 32.910 3.610 ;
      RECT 32.985 10.710 34.635 10.870 ;
      RECT 33.050 8.440 34.570 8.600 ;
      RECT 33.630 1.750 33.790 3.610 ;
      RECT 34.510 1.750 34.670 3.610 ;
      RECT 34.835 10.710 36.485 10.870 ;
      RECT 34.900 8.440 36.420 8.600 ;
      RECT 35.390 1.750 35.550 3.610 ;
      RECT 36.270 1.750 36.430 3.610 ;
      RECT 37.150 1.750 37.310 3.610 ;
      RECT 37.890 1.750 38.050 3.610 ;
      RECT 38.350 4.120 38.510 4.280 ;
      RECT 38.380 7.255 38.540 12.515 ;
      RECT 38.770 1.750 38.930 3.610 ;
      RECT 39.650 1.750 39.810 3.610 ;
      RECT 40.530 1.750 40.690 3.610 ;
      RECT 41.410 1.750 41.570 3.610 ;
      RECT 42.290 1.750 42.450 3.610 ;
      RECT 43.170 1.750 43.330 3.610 ;
      RECT 44.050 1.750 44.210 3.610 ;
      RECT 44.930 1.750 45.090 3.610 ;
      RECT 45.810 1.750 45.970 3.610 ;
      RECT 46.690 1.750 46.850 3.610 ;
      RECT 47.570 1.750 47.730 3.610 ;
      RECT 48.450 1.750 48.610 3.610 ;
      RECT 49.330 1.750 49.490 3.610 ;
      RECT 50.210 1.750 50.370 3.610 ;
      RECT 51.090 1.750 51.250 3.610 ;
      RECT 51.970 1.750 52.130 3.610 ;
      RECT 52.850 1.750 53.010 3.610 ;
      RECT 53.730 1.750 53.890 3.610 ;
      RECT 54.610 1.750 54.770 3.610 ;
      RECT 55.490 1.750 55.650 3.610 ;
      RECT 56.370 1.750 56.530 3.610 ;
      RECT 57.250 1.750 57.410 3.610 ;
      RECT 58.130 1.750 58.290 3.610 ;
      RECT 59.010 1.750 59.170 3.610 ;
      RECT 59.890 1.750 60.050 3.610 ;
      RECT 60.770 1.750 60.930 3.610 ;
      RECT 61.650 1.750 61.810 3.610 ;
      RECT 62.530 1.750 62.690 3.610 ;
      RECT 63.410 1.750 63.570 3.610 ;
      RECT 64.290 1.750 64.450 3.610 ;
      RECT 65.170 1.750 65.330 3.610 ;
      RECT 66.050 1.750 66.210 3.610 ;
      RECT 66.930 1.750 67.090 3.610 ;
      RECT 67.810 1.750 67.970 3.610 ;
    LAYER Metal1 ;
      RECT 2.205 4.515 5.910 4.725 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.620 ;
      RECT 2.595 8.400 4.545 8.640 ;
      RECT 2.645 10.670 4.495 10.910 ;
      RECT 3.220 8.875 3.920 10.430 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.620 ;
      RECT 4.520 14.270 5.980 14.570 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.620 ;
      RECT 7.460 14.270 8.920 14.570 ;
      RECT 8.895 8.400 10.845 8.640 ;
      RECT 8.945 10.670 10.795 10.910 ;
      RECT 9.520 8.875 10.220 10.430 ;
      RECT 15.615 8.400 19.415 8.640 ;
      RECT 15.665 10.680 19.365 11.120 ;
      RECT 16.240 8.875 16.940 10.430 ;
      RECT 18.090 8.875 18.790 10.430 ;
      RECT 32.835 8.400 36.635 8.640 ;
      RECT 32.885 10.680 36.585 11.120 ;
      RECT 33.460 8.875 34.160 10.430 ;
      RECT 35.310 8.875 36.010 10.430 ;
    LAYER Via2 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.475 7.465 3.665 7.655 ;
      RECT 3.475 10.825 3.665 11.015 ;
      RECT 3.895 9.145 4.085 9.335 ;
      RECT 5.155 9.145 5.345 9.335 ;
      RECT 5.155 10.405 5.345 11.015 ;
      RECT 7.675 4.105 7.865 4.295 ;
      RECT 8.095 10.825 8.285 11.015 ;
      RECT 9.355 9.145 9.545 9.335 ;
      RECT 9.775 7.045 9.965 7.235 ;
      RECT 9.775 10.825 9.965 11.015 ;
      RECT 14.815 8.305 15.005 8.495 ;
      RECT 14.815 10.825 15.005 11.015 ;
      RECT 16.495 8.305 16.685 8.495 ;
      RECT 19.015 9.145 19.205 9.335 ;
      RECT 19.855 8.725 20.045 9.335 ;
      RECT 32.035 8.305 32.225 8.495 ;
      RECT 32.035 10.405 32.225 10.595 ;
      RECT 33.715 8.305 33.905 8.495 ;
      RECT 36.235 9.145 36.425 9.335 ;
      RECT 38.335 4.105 38.525 4.295 ;
      RECT 38.755 6.625 38.945 6.815 ;
      RECT 38.755 9.145 38.945 9.335 ;
      RECT 41.275 8.725 41.465 8.915 ;
      RECT 41.275 9.985 41.465 10.175 ;
      RECT 42.115 7.465 42.305 7.655 ;
      RECT 42.955 7.045 43.145 7.235 ;
      RECT 44.635 9.985 44.825 10.175 ;
      RECT 45.475 6.625 45.665 6.815 ;
    LAYER Metal3 ;
      RECT 3.425 10.815 5.395 11.025 ;
      RECT 3.845 9.135 9.595 9.345 ;
      RECT 5.105 10.395 32.275 10.605 ;
      RECT 8.045 10.815 15.055 11.025 ;
      RECT 14.765 8.295 16.735 8.505 ;
      RECT 31.985 8.295 33.955 8.505 ;
  END
END rg_bufdat_1

END LIBRARY
