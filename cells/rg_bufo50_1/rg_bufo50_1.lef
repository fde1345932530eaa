VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_bufo50_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_bufo50_1 0 0 ;
  SIZE 72.960 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 7.435 3.675 8.125 ;
        RECT 3.465 7.955 3.675 8.245 ;
        RECT 40.005 7.415 40.215 8.125 ;
        RECT 40.005 7.955 40.215 8.245 ;
        RECT 50.505 7.415 50.715 8.505 ;
        RECT 50.505 8.255 50.715 9.385 ;
      LAYER Metal3 ;
        RECT 3.425 7.875 40.255 8.085 ;
        RECT 39.965 7.455 50.755 7.665 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.645 7.405 15.855 8.095 ;
        RECT 15.645 7.955 15.855 8.245 ;
        RECT 27.825 6.995 28.035 8.085 ;
        RECT 27.825 7.955 28.035 8.245 ;
        RECT 51.345 6.995 51.555 8.505 ;
        RECT 51.345 8.255 51.555 9.385 ;
      LAYER Metal3 ;
        RECT 15.605 7.455 28.075 7.665 ;
        RECT 27.785 7.035 51.595 7.245 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.645 10.335 15.855 10.625 ;
        RECT 15.645 10.355 15.855 11.045 ;
        RECT 16.905 10.355 17.115 13.965 ;
        RECT 16.905 13.855 17.115 14.145 ;
        RECT 27.825 10.335 28.035 10.625 ;
        RECT 27.825 10.355 28.035 11.045 ;
        RECT 28.245 10.355 28.455 13.965 ;
        RECT 28.245 13.855 28.455 14.145 ;
        RECT 53.865 10.775 54.075 11.905 ;
        RECT 53.865 11.655 54.075 12.745 ;
      LAYER Metal3 ;
        RECT 15.605 10.395 28.495 10.605 ;
        RECT 28.205 12.495 54.115 12.705 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 10.335 3.675 10.625 ;
        RECT 3.465 10.355 3.675 11.045 ;
        RECT 5.985 10.355 6.195 14.005 ;
        RECT 5.985 13.855 6.195 14.145 ;
        RECT 39.165 13.515 39.375 14.205 ;
        RECT 40.005 10.335 40.215 10.625 ;
        RECT 40.005 10.395 40.215 14.005 ;
        RECT 57.225 10.775 57.435 11.905 ;
        RECT 57.225 11.655 57.435 13.165 ;
      LAYER Metal3 ;
        RECT 3.425 10.395 6.235 10.605 ;
        RECT 5.945 13.755 40.255 13.965 ;
        RECT 39.965 12.915 57.475 13.125 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.605 4.095 2.035 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
        RECT 37.725 4.095 38.155 4.305 ;
        RECT 37.905 4.070 38.115 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 72.960 17.325 ;
        RECT 1.785 4.055 1.995 17.325 ;
        RECT 37.905 3.855 38.115 4.545 ;
      LAYER Metal3 ;
        RECT 1.745 4.095 38.155 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 72.960 19.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 72.960 0.930 ;
        RECT 0.590 0.920 0.950 6.470 ;
        RECT 0.590 6.280 0.950 12.650 ;
        RECT 0.590 6.280 12.100 6.640 ;
        RECT 0.590 12.290 12.100 12.650 ;
        RECT 1.350 0.920 1.510 1.690 ;
        RECT 1.350 1.680 1.510 3.680 ;
        RECT 3.110 0.920 3.270 1.690 ;
        RECT 3.110 1.680 3.270 3.680 ;
        RECT 4.870 0.920 5.030 1.690 ;
        RECT 4.870 1.680 5.030 3.680 ;
        RECT 6.630 0.920 6.790 1.690 ;
        RECT 6.630 1.680 6.790 3.680 ;
        RECT 8.390 0.920 8.550 1.690 ;
        RECT 8.390 1.680 8.550 3.680 ;
        RECT 10.150 0.920 10.310 1.690 ;
        RECT 10.150 1.680 10.310 3.680 ;
        RECT 11.740 6.280 12.100 12.650 ;
        RECT 11.910 0.920 12.070 1.690 ;
        RECT 11.910 1.680 12.070 3.680 ;
        RECT 11.920 6.280 12.950 6.640 ;
        RECT 11.920 12.290 12.950 12.650 ;
        RECT 12.770 6.280 13.130 12.650 ;
        RECT 12.770 6.280 24.280 6.640 ;
        RECT 12.770 12.290 24.280 12.650 ;
        RECT 13.670 0.920 13.830 1.690 ;
        RECT 13.670 1.680 13.830 3.680 ;
        RECT 15.430 0.920 15.590 1.690 ;
        RECT 15.430 1.680 15.590 3.680 ;
        RECT 17.190 0.920 17.350 1.690 ;
        RECT 17.190 1.680 17.350 3.680 ;
        RECT 18.950 0.920 19.110 1.690 ;
        RECT 18.950 1.680 19.110 3.680 ;
        RECT 20.710 0.920 20.870 1.690 ;
        RECT 20.710 1.680 20.870 3.680 ;
        RECT 22.470 0.920 22.630 1.690 ;
        RECT 22.470 1.680 22.630 3.680 ;
        RECT 23.920 6.280 24.280 12.650 ;
        RECT 24.100 6.280 25.130 6.640 ;
        RECT 24.100 12.290 25.130 12.650 ;
        RECT 24.230 0.920 24.390 1.690 ;
        RECT 24.230 1.680 24.390 3.680 ;
        RECT 24.950 6.280 25.310 12.650 ;
        RECT 24.950 6.280 36.460 6.640 ;
        RECT 24.950 12.290 36.460 12.650 ;
        RECT 25.990 0.920 26.150 1.690 ;
        RECT 25.990 1.680 26.150 3.680 ;
        RECT 27.750 0.920 27.910 1.690 ;
        RECT 27.750 1.680 27.910 3.680 ;
        RECT 29.510 0.920 29.670 1.690 ;
        RECT 29.510 1.680 29.670 3.680 ;
        RECT 31.270 0.920 31.430 1.690 ;
        RECT 31.270 1.680 31.430 3.680 ;
        RECT 33.030 0.920 33.190 1.690 ;
        RECT 33.030 1.680 33.190 3.680 ;
        RECT 34.790 0.920 34.950 1.690 ;
        RECT 34.790 1.680 34.950 3.680 ;
        RECT 36.100 6.280 36.460 12.650 ;
        RECT 36.280 6.280 37.310 6.640 ;
        RECT 36.280 12.290 37.310 12.650 ;
        RECT 36.550 0.920 36.710 1.690 ;
        RECT 36.550 1.680 36.710 3.680 ;
        RECT 37.130 6.280 37.490 12.650 ;
        RECT 37.130 6.280 48.640 6.640 ;
        RECT 37.130 12.290 48.640 12.650 ;
        RECT 37.470 0.920 37.630 1.690 ;
        RECT 37.470 1.680 37.630 3.680 ;
        RECT 39.230 0.920 39.390 1.690 ;
        RECT 39.230 1.680 39.390 3.680 ;
        RECT 40.990 0.920 41.150 1.690 ;
        RECT 40.990 1.680 41.150 3.680 ;
        RECT 42.750 0.920 42.910 1.690 ;
        RECT 42.750 1.680 42.910 3.680 ;
        RECT 44.510 0.920 44.670 1.690 ;
        RECT 44.510 1.680 44.670 3.680 ;
        RECT 46.270 0.920 46.430 1.690 ;
        RECT 46.270 1.680 46.430 3.680 ;
        RECT 48.030 0.920 48.190 1.690 ;
        RECT 48.030 1.680 48.190 3.680 ;
        RECT 48.280 6.280 48.640 12.650 ;
        RECT 49.790 0.920 49.950 1.690 ;
        RECT 49.790 1.680 49.950 3.680 ;
        RECT 51.550 0.920 51.710 1.690 ;
        RECT 51.550 1.680 51.710 3.680 ;
        RECT 53.310 0.920 53.470 1.690 ;
        RECT 53.310 1.680 53.470 3.680 ;
        RECT 55.070 0.920 55.230 1.690 ;
        RECT 55.070 1.680 55.230 3.680 ;
        RECT 56.830 0.920 56.990 1.690 ;
        RECT 56.830 1.680 56.990 3.680 ;
        RECT 58.590 0.920 58.750 1.690 ;
        RECT 58.590 1.680 58.750 3.680 ;
        RECT 60.350 0.920 60.510 1.690 ;
        RECT 60.350 1.680 60.510 3.680 ;
        RECT 62.110 0.920 62.270 1.690 ;
        RECT 62.110 1.680 62.270 3.680 ;
        RECT 63.870 0.920 64.030 1.690 ;
        RECT 63.870 1.680 64.030 3.680 ;
        RECT 65.630 0.920 65.790 1.690 ;
        RECT 65.630 1.680 65.790 3.680 ;
        RECT 67.390 0.920 67.550 1.690 ;
        RECT 67.390 1.680 67.550 3.680 ;
        RECT 69.150 0.920 69.310 1.690 ;
        RECT 69.150 1.680 69.310 3.680 ;
        RECT 70.910 0.920 71.070 1.690 ;
        RECT 70.910 1.680 71.070 3.680 ;
        RECT 72.670 0.920 72.830 1.690 ;
        RECT 72.670 1.680 72.830 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.270 8.520 3.870 9.940 ;
      RECT 3.475 8.005 3.665 8.195 ;
      RECT 3.475 10.385 3.665 10.575 ;
      RECT 5.120 8.520 5.720 9.940 ;
      RECT 5.995 13.905 6.185 14.095 ;
      RECT 6.970 8.520 7.570 9.940 ;
      RECT 8.820 8.520 9.420 9.940 ;
      RECT 10.615 4.525 10.805 4.715 ;
      RECT 15.450 8.520 16.050 9.940 ;
      RECT 15.655 8.005 15.845 8.195 ;
      RECT 15.655 10.385 15.845 10.575 ;
      RECT 16.915 13.905 17.105 14.095 ;
      RECT 17.300 8.520 17.900 9.940 ;
      RECT 19.150 8.520 19.750 9.940 ;
      RECT 21.000 8.520 21.600 9.940 ;
      RECT 27.630 8.520 28.230 9.940 ;
      RECT 27.835 8.005 28.025 8.195 ;
      RECT 27.835 10.385 28.025 10.575 ;
      RECT 28.255 13.905 28.445 14.095 ;
      RECT 29.480 8.520 30.080 9.940 ;
      RECT 31.330 8.520 31.930 9.940 ;
      RECT 33.180 8.520 33.780 9.940 ;
      RECT 37.915 4.105 38.525 4.715 ;
      RECT 39.175 13.905 39.365 14.095 ;
      RECT 39.810 8.520 40.410 9.940 ;
      RECT 40.015 8.005 40.205 8.195 ;
      RECT 40.015 10.385 40.205 10.575 ;
      RECT 41.660 8.520 42.260 9.940 ;
      RECT 43.510 8.520 44.110 9.940 ;
      RECT 45.360 8.520 45.960 9.940 ;
    LAYER Cont ;
      RECT 0.690 6.835 0.850 12.095 ;
      RECT 0.825 6.380 11.865 6.540 ;
      RECT 0.825 12.390 11.865 12.550 ;
      RECT 1.160 13.920 11.020 14.080 ;
      RECT 1.160 18.100 11.020 18.260 ;
      RECT 1.350 1.750 1.510 3.610 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 2.230 1.750 2.390 3.610 ;
      RECT 2.745 10.290 4.395 10.450 ;
      RECT 2.810 8.020 4.330 8.180 ;
      RECT 3.110 1.750 3.270 3.610 ;
      RECT 3.990 1.750 4.150 3.610 ;
      RECT 4.595 10.290 6.245 10.450 ;
      RECT 4.660 8.020 6.180 8.180 ;
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.445 10.290 8.095 10.450 ;
      RECT 6.510 8.020 8.030 8.180 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 7.510 1.750 7.670 3.610 ;
      RECT 8.295 10.290 9.945 10.450 ;
      RECT 8.360 8.020 9.880 8.180 ;
      RECT 8.390 1.750 8.550 3.610 ;
      RECT 9.270 1.750 9.430 3.610 ;
      RECT 10.150 1.750 10.310 3.610 ;
      RECT 11.030 1.750 11.190 3.610 ;
      RECT 11.840 6.835 12.000 12.095 ;
      RECT 11.910 1.750 12.070 3.610 ;
      RECT 12.080 13.920 21.940 14.080 ;
      RECT 12.080 18.100 21.940 18.260 ;
      RECT 12.790 1.750 12.950 3.610 ;
      RECT 12.870 6.835 13.030 12.095 ;
      RECT 13.005 6.380 24.045 6.540 ;
      RECT 13.005 12.390 24.045 12.550 ;
      RECT 13.670 1.750 13.830 3.610 ;
      RECT 14.550 1.750 14.710 3.610 ;
      RECT 14.925 10.290 16.575 10.450 ;
      RECT 14.990 8.020 16.510 8.180 ;
      RECT 15.430 1.750 15.590 3.610 ;
      RECT 16.310 1.750 16.470 3.610 ;
      RECT 16.775 10.290 18.425 10.450 ;
      RECT 16.840 8.020 18.360 8.180 ;
      RECT 17.190 1.750 17.350 3.610 ;
      RECT 18.070 1.750 18.230 3.610 ;
      RECT 18.625 10.290 20.275 10.450 ;
      RECT 18.690 8.020 20.210 8.180 ;
      RECT 18.950 1.750 19.110 3.610 ;
      RECT 19.830 1.750 19.990 3.610 ;
      RECT 20.475 10.290 22.125 10.450 ;
      RECT 20.540 8.020 22.060 8.180 ;
      RECT 20.710 1.750 20.870 3.610 ;
      RECT 21.590 1.750 21.750 3.610 ;
      RECT 22.470 1.750 22.630 3.610 ;
      RECT 23.350 1.750 23.510 3.610 ;
      RECT 23.420 13.920 33.280 14.080 ;
      RECT 23.420 18.100 33.280 18.260 ;
      RECT 24.020 6.835 24.180 12.095 ;
      RECT 24.230 1.750 24.390 3.610 ;
      RECT 25.050 6.835 25.210 12.095 ;
      RECT 25.110 1.750 25.270 3.610 ;
      RECT 25.185 6.380 36.225 6.540 ;
      RECT 25.185 12.390 36.225 12.550 ;
      RECT 25.990 1.750 26.150 3.610 ;
      RECT 26.870 1.750 27.030 3.610 ;
      RECT 27.105 10.290 28.755 10.450 ;
      RECT 27.170 8.020 28.690 8.180 ;
      RECT 27.750 1.750 27.910 3.610 ;
      RECT 28.630 1.750 28.790 3.610 ;
      RECT 28.955 10.290 30.605 10.450 ;
      RECT 29.020 8.020 30.540 8.180 ;
      RECT 29.510 1.750 29.670 3.610 ;
      RECT 30.390 1.750 30.550 3.610 ;
      RECT 30.805 10.290 32.455 10.450 ;
      RECT 30.870 8.020 32.390 8.180 ;
      RECT 31.270 1.750 31.430 3.610 ;
      RECT 32.150 1.750 32.310 3.610 ;
      RECT 32.655 10.290 34.305 10.450 ;
      RECT 32.720 8.020 34.240 8.180 ;
      RECT 33.030 1.750 33.190 3.610 ;
      RECT 33.910 1.750 34.070 3.610 ;
      RECT 34.340 13.920 44.200 14.080 ;
      RECT 34.340 18.100 44.200 18.260 ;
      RECT 34.790 1.750 34.950 3.610 ;
      RECT 35.670 1.750 35.830 3.610 ;
      RECT 36.200 6.835 36.360 12.095 ;
      RECT 36.550 1.750 36.710 3.610 ;
      RECT 37.230 6.835 37.390 12.095 ;
      RECT 37.365 6.380 48.405 6.540 ;
      RECT 37.365 12.390 48.405 12.550 ;
      RECT 37.470 1.750 37.630 3.610 ;
      RECT 37.930 4.120 38.090 4.280 ;
      RECT 38.350 1.750 38.510 3.610 ;
      RECT 39.230 1.750 39.390 3.610 ;
      RECT 39.285 10.290 40.935 10.450 ;
      RECT 39.350 8.020 40.870 8.180 ;
      RECT 40.110 1.750 40.270 3.610 ;
      RECT 40.990 1.750 41.150 3.610 ;
      RECT 41.135 10.290 42.785 10.450 ;
      RECT 41.200 8.020 42.720 8.180 ;
      RECT 41.870 1.750 42.030 3.610 ;
      RECT 42.750 1.750 42.910 3.610 ;
      RECT 42.985 10.290 44.635 10.450 ;
      RECT 43.050 8.020 44.570 8.180 ;
      RECT 43.630 1.750 43.790 3.610 ;
      RECT 44.510 1.750 44.670 3.610 ;
      RECT 44.835 10.290 46.485 10.450 ;
      RECT 44.900 8.020 46.420 8.180 ;
      RECT 45.390 1.750 45.550 3.610 ;
      RECT 46.270 1.750 46.430 3.610 ;
      RECT 47.150 1.750 47.310 3.610 ;
      RECT 48.030 1.750 48.190 3.610 ;
      RECT 48.380 6.835 48.540 12.095 ;
      RECT 48.910 1.750 49.070 3.610 ;
      RECT 49.790 1.750 49.950 3.610 ;
      RECT 50.670 1.750 50.830 3.610 ;
      RECT 51.550 1.750 51.710 3.610 ;
      RECT 52.430 1.750 52.590 3.610 ;
      RECT 53.310 1.750 53.470 3.610 ;
      RECT 54.190 1.750 54.350 3.610 ;
      RECT 55.070 1.750 55.230 3.610 ;
      RECT 55.950 1.750 56.110 3.610 ;
      RECT 56.830 1.750 56.990 3.610 ;
      RECT 57.710 1.750 57.870 3.610 ;
      RECT 58.590 1.750 58.750 3.610 ;
      RECT 59.470 1.750 59.630 3.610 ;
      RECT 60.350 1.750 60.510 3.610 ;
      RECT 61.230 1.750 61.390 3.610 ;
      RECT 62.110 1.750 62.270 3.610 ;
      RECT 62.990 1.750 63.150 3.610 ;
      RECT 63.870 1.750 64.030 3.610 ;
      RECT 64.750 1.750 64.910 3.610 ;
      RECT 65.630 1.750 65.790 3.610 ;
      RECT 66.510 1.750 66.670 3.610 ;
      RECT 67.390 1.750 67.550 3.610 ;
      RECT 68.270 1.750 68.430 3.610 ;
      RECT 69.150 1.750 69.310 3.610 ;
      RECT 70.030 1.750 70.190 3.610 ;
      RECT 70.910 1.750 71.070 3.610 ;
      RECT 71.790 1.750 71.950 3.610 ;
      RECT 72.670 1.750 72.830 3.610 ;
    LAYER Metal1 ;
      RECT 1.110 13.850 11.070 14.150 ;
      RECT 2.205 4.515 36.015 4.725 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.620 ;
      RECT 2.595 7.980 10.095 8.220 ;
      RECT 2.645 10.260 10.045 10.700 ;
      RECT 3.220 8.455 3.920 10.010 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.620 ;
      RECT 5.070 8.455 5.770 10.010 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.620 ;
      RECT 6.920 8.455 7.620 10.010 ;
      RECT 7.510 1.680 7.670 3.680 ;
      RECT 7.510 3.670 7.670 4.620 ;
      RECT 8.770 8.455 9.470 10.010 ;
      RECT 9.270 1.680 9.430 3.680 ;
      RECT 9.270 3.670 9.430 4.620 ;
      RECT 11.030 1.680 11.190 3.680 ;
      RECT 11.030 3.670 11.190 4.620 ;
      RECT 12.030 13.850 21.990 14.150 ;
      RECT 12.790 1.680 12.950 3.680 ;
      RECT 12.790 3.670 12.950 4.620 ;
      RECT 14.550 1.680 14.710 3.680 ;
      RECT 14.550 3.670 14.710 4.620 ;
      RECT 14.775 7.980 22.275 8.220 ;
      RECT 14.825 10.260 22.225 10.700 ;
      RECT 15.400 8.455 16.100 10.010 ;
      RECT 16.310 1.680 16.470 3.680 ;
      RECT 16.310 3.670 16.470 4.620 ;
      RECT 17.250 8.455 17.950 10.010 ;
      RECT 18.070 1.680 18.230 3.680 ;
      RECT 18.070 3.670 18.230 4.620 ;
      RECT 19.100 8.455 19.800 10.010 ;
      RECT 19.830 1.680 19.990 3.680 ;
      RECT 19.830 3.670 19.990 4.620 ;
      RECT 20.950 8.455 21.650 10.010 ;
      RECT 21.590 1.680 21.750 3.680 ;
      RECT 21.590 3.670 21.750 4.620 ;
      RECT 23.350 1.680 23.510 3.680 ;
      RECT 23.350 3.670 23.510 4.620 ;
      RECT 23.370 13.850 33.330 14.150 ;
      RECT 25.110 1.680 25.270 3.680 ;
      RECT 25.110 3.670 25.270 4.620 ;
      RECT 26.870 1.680 27.030 3.680 ;
      RECT 26.870 3.670 27.030 4.620 ;
      RECT 26.955 7.980 34.455 8.220 ;
      RECT 27.005 10.260 34.405 10.700 ;
      RECT 27.580 8.455 28.280 10.010 ;
      RECT 28.630 1.680 28.790 3.680 ;
      RECT 28.630 3.670 28.790 4.620 ;
      RECT 29.430 8.455 30.130 10.010 ;
      RECT 30.390 1.680 30.550 3.680 ;
      RECT 30.390 3.670 30.550 4.620 ;
      RECT 31.280 8.455 31.980 10.010 ;
      RECT 32.150 1.680 32.310 3.680 ;
      RECT 32.150 3.670 32.310 4.620 ;
      RECT 33.130 8.455 33.830 10.010 ;
      RECT 33.910 1.680 34.070 3.680 ;
      RECT 33.910 3.670 34.070 4.620 ;
      RECT 34.290 13.850 44.250 14.150 ;
      RECT 35.670 1.680 35.830 3.680 ;
      RECT 35.670 3.670 35.830 4.620 ;
      RECT 38.215 4.515 38.645 4.725 ;
      RECT 38.325 4.515 72.135 4.725 ;
      RECT 38.350 1.680 38.510 3.680 ;
      RECT 38.350 3.670 38.510 4.620 ;
      RECT 39.135 7.980 46.635 8.220 ;
      RECT 39.185 10.260 46.585 10.700 ;
      RECT 39.760 8.455 40.460 10.010 ;
      RECT 40.110 1.680 40.270 3.680 ;
      RECT 40.110 3.670 40.270 4.620 ;
      RECT 41.610 8.455 42.310 10.010 ;
      RECT 41.870 1.680 42.030 3.680 ;
      RECT 41.870 3.670 42.030 4.620 ;
      RECT 43.460 8.455 44.160 10.010 ;
      RECT 43.630 1.680 43.790 3.680 ;
      RECT 43.630 3.670 43.790 4.620 ;
      RECT 45.310 8.455 46.010 10.010 ;
      RECT 45.390 1.680 45.550 3.680 ;
      RECT 45.390 3.670 45.550 4.620 ;
      RECT 47.150 1.680 47.310 3.680 ;
      RECT 47.150 3.670 47.310 4.620 ;
      RECT 48.910 1.680 49.070 3.680 ;
      RECT 48.910 3.670 49.070 4.620 ;
      RECT 50.670 1.680 50.830 3.680 ;
      RECT 50.670 3.670 50.830 4.620 ;
      RECT 52.430 1.680 52.590 3.680 ;
      RECT 52.430 3.670 52.590 4.620 ;
      RECT 54.190 1.680 54.350 3.680 ;
      RECT 54.190 3.670 54.350 4.620 ;
      RECT 55.950 1.680 56.110 3.680 ;
      RECT 55.950 3.670 56.110 4.620 ;
      RECT 57.710 1.680 57.870 3.680 ;
      RECT 57.710 3.670 57.870 4.620 ;
      RECT 59.470 1.680 59.630 3.680 ;
      RECT 59.470 3.670 59.630 4.620 ;
      RECT 61.230 1.680 61.390 3.680 ;
      RECT 61.230 3.670 61.390 4.620 ;
      RECT 62.990 1.680 63.150 3.680 ;
      RECT 62.990 3.670 63.150 4.620 ;
      RECT 64.750 1.680 64.910 3.680 ;
      RECT 64.750 3.670 64.910 4.620 ;
      RECT 66.510 1.680 66.670 3.680 ;
      RECT 66.510 3.670 66.670 4.620 ;
      RECT 68.270 1.680 68.430 3.680 ;
      RECT 68.270 3.670 68.430 4.620 ;
      RECT 70.030 1.680 70.190 3.680 ;
      RECT 70.030 3.670 70.190 4.620 ;
      RECT 71.790 1.680 71.950 3.680 ;
      RECT 71.790 3.670 71.950 4.620 ;
    LAYER Via2 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.475 7.885 3.665 8.075 ;
      RECT 3.475 10.405 3.665 10.595 ;
      RECT 5.995 10.405 6.185 10.595 ;
      RECT 5.995 13.765 6.185 13.955 ;
      RECT 9.775 8.725 9.965 8.915 ;
      RECT 10.615 8.725 10.805 8.915 ;
      RECT 15.235 8.725 22.145 8.915 ;
      RECT 15.655 7.465 15.845 7.655 ;
      RECT 15.655 10.405 15.845 10.595 ;
      RECT 16.915 10.405 17.105 10.595 ;
      RECT 27.415 8.725 34.325 8.915 ;
      RECT 27.835 7.045 28.025 7.655 ;
      RECT 27.835 10.405 28.445 10.595 ;
      RECT 28.255 12.505 28.445 12.695 ;
      RECT 37.915 4.105 38.105 4.295 ;
      RECT 38.335 8.725 38.525 8.915 ;
      RECT 39.175 13.765 39.365 13.955 ;
      RECT 39.595 8.725 39.785 8.915 ;
      RECT 40.015 7.465 40.205 8.075 ;
      RECT 40.015 12.925 40.205 13.115 ;
      RECT 40.015 13.765 40.205 13.955 ;
      RECT 50.515 7.465 50.705 7.655 ;
      RECT 51.355 7.045 51.545 7.235 ;
      RECT 53.875 12.505 54.065 12.695 ;
      RECT 57.235 12.925 57.425 13.115 ;
    LAYER Metal2 ;
      RECT 2.645 8.455 10.045 10.010 ;
      RECT 10.605 4.475 10.815 8.965 ;
      RECT 14.825 8.455 22.225 10.010 ;
      RECT 27.005 8.455 34.405 10.010 ;
      RECT 38.325 4.475 38.535 8.965 ;
      RECT 39.185 8.455 46.585 10.010 ;
    LAYER Metal3 ;
      RECT 9.725 8.715 39.835 8.925 ;
  END
END rg_bufo50_1

END LIBRARY
