VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_latcht_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_latcht_1 0 0 ;
  SIZE 65.940 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.305 12.390 25.515 12.810 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.145 12.390 26.355 12.810 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.505 2.310 8.715 2.730 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 50.505 2.310 50.715 2.730 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 58.905 15.750 59.115 16.170 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 59.745 15.750 59.955 16.170 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 65.940 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 18.270 65.940 19.530 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.630 65.940 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 33.705 14.275 33.915 14.565 ;
      RECT 33.705 14.280 33.915 14.420 ;
      RECT 46.305 14.275 46.515 14.565 ;
      RECT 46.305 14.280 46.515 14.420 ;
      RECT 28.245 10.645 28.455 10.935 ;
      RECT 28.245 10.790 28.455 10.920 ;
      RECT 28.245 8.375 28.455 8.665 ;
      RECT 28.245 8.400 28.455 8.520 ;
      RECT 27.425 8.875 29.275 10.430 ;
      RECT 34.545 10.645 34.755 10.935 ;
      RECT 34.545 10.790 34.755 10.920 ;
      RECT 34.545 8.375 34.755 8.665 ;
      RECT 34.545 8.400 34.755 8.520 ;
      RECT 33.725 8.875 35.575 10.430 ;
      RECT 40.845 10.645 41.055 10.935 ;
      RECT 40.845 10.790 41.055 10.920 ;
      RECT 40.845 8.375 41.055 8.665 ;
      RECT 40.845 8.400 41.055 8.520 ;
      RECT 40.025 8.875 41.875 10.430 ;
      RECT 47.145 10.645 47.355 10.935 ;
      RECT 47.145 10.790 47.355 10.920 ;
      RECT 47.145 8.375 47.355 8.665 ;
      RECT 47.145 8.400 47.355 8.520 ;
      RECT 46.325 8.875 48.175 10.430 ;
      RECT 1.365 2.375 1.575 3.505 ;
      RECT 8.505 2.175 8.715 2.865 ;
      RECT 41.265 2.375 41.475 3.505 ;
      RECT 50.505 2.175 50.715 2.865 ;
      RECT 25.305 8.255 25.515 12.705 ;
      RECT 28.245 7.855 28.455 8.545 ;
      RECT 26.145 7.835 26.355 12.705 ;
      RECT 34.545 7.825 34.755 8.515 ;
      RECT 24.045 3.635 24.255 9.385 ;
      RECT 42.525 3.635 42.735 9.385 ;
      RECT 33.705 10.775 33.915 14.385 ;
      RECT 34.545 10.775 34.755 11.465 ;
      RECT 39.165 8.255 39.375 11.065 ;
      RECT 40.845 7.855 41.055 8.545 ;
      RECT 47.145 10.775 47.355 11.465 ;
      RECT 58.905 10.775 59.115 16.065 ;
      RECT 28.245 10.805 28.455 11.495 ;
      RECT 40.845 10.805 41.055 11.495 ;
      RECT 45.465 8.255 45.675 11.485 ;
      RECT 46.305 11.195 46.515 16.105 ;
      RECT 47.145 7.855 47.355 8.545 ;
      RECT 59.745 15.615 59.955 16.305 ;
      RECT 24.885 1.115 25.095 6.445 ;
      RECT 26.985 5.955 27.195 6.645 ;
      RECT 41.265 0.915 41.475 1.605 ;
    LAYER Metal1 ;
      RECT 30.580 14.270 37.040 14.570 ;
      RECT 30.580 16.525 37.040 16.825 ;
      RECT 43.180 14.270 49.640 14.570 ;
      RECT 43.180 16.525 49.640 16.825 ;
      RECT 27.375 8.400 29.325 8.640 ;
      RECT 27.425 10.670 29.275 10.910 ;
      RECT 28.000 8.875 28.700 10.430 ;
      RECT 33.675 8.400 35.625 8.640 ;
      RECT 33.725 10.670 35.575 10.910 ;
      RECT 34.300 8.875 35.000 10.430 ;
      RECT 39.975 8.400 41.925 8.640 ;
      RECT 40.025 10.670 41.875 10.910 ;
      RECT 40.600 8.875 41.300 10.430 ;
      RECT 46.275 8.400 48.225 8.640 ;
      RECT 46.325 10.670 48.175 10.910 ;
      RECT 46.900 8.875 47.600 10.430 ;
      RECT 1.365 3.230 1.575 3.490 ;
      RECT 1.810 2.670 1.970 3.780 ;
      RECT 2.830 2.670 2.990 3.780 ;
      RECT 3.850 2.670 4.010 3.780 ;
      RECT 4.870 2.670 5.030 3.780 ;
      RECT 5.890 2.670 6.050 3.780 ;
      RECT 6.910 2.670 7.070 3.780 ;
      RECT 7.930 2.670 8.090 3.780 ;
      RECT 8.950 2.670 9.110 3.780 ;
      RECT 9.970 2.670 10.130 3.780 ;
      RECT 10.990 2.670 11.150 3.780 ;
      RECT 12.010 2.670 12.170 3.780 ;
      RECT 13.030 2.670 13.190 3.780 ;
      RECT 14.050 2.670 14.210 3.780 ;
      RECT 15.070 2.670 15.230 3.780 ;
      RECT 16.090 2.670 16.250 3.780 ;
      RECT 17.110 2.670 17.270 3.780 ;
      RECT 18.130 2.670 18.290 3.780 ;
      RECT 19.150 2.670 19.310 3.780 ;
      RECT 20.170 2.670 20.330 3.780 ;
      RECT 21.190 2.670 21.350 3.780 ;
      RECT 22.210 2.670 22.370 3.780 ;
      RECT 23.230 2.670 23.390 3.780 ;
      RECT 24.250 2.670 24.410 3.780 ;
      RECT 1.785 3.675 24.410 3.885 ;
      RECT 1.300 1.260 1.460 1.690 ;
      RECT 2.320 1.260 2.480 1.690 ;
      RECT 3.340 1.260 3.500 1.690 ;
      RECT 4.360 1.260 4.520 1.690 ;
      RECT 5.380 1.260 5.540 1.690 ;
      RECT 6.400 1.260 6.560 1.690 ;
      RECT 7.420 1.260 7.580 1.690 ;
      RECT 8.440 1.260 8.600 1.690 ;
      RECT 9.460 1.260 9.620 1.690 ;
      RECT 10.480 1.260 10.640 1.690 ;
      RECT 11.500 1.260 11.660 1.690 ;
      RECT 12.520 1.260 12.680 1.690 ;
      RECT 13.540 1.260 13.700 1.690 ;
      RECT 14.560 1.260 14.720 1.690 ;
      RECT 15.580 1.260 15.740 1.690 ;
      RECT 16.600 1.260 16.760 1.690 ;
      RECT 17.620 1.260 17.780 1.690 ;
      RECT 18.640 1.260 18.800 1.690 ;
      RECT 19.660 1.260 19.820 1.690 ;
      RECT 20.680 1.260 20.840 1.690 ;
      RECT 21.700 1.260 21.860 1.690 ;
      RECT 22.720 1.260 22.880 1.690 ;
      RECT 23.740 1.260 23.900 1.690 ;
      RECT 24.760 1.260 24.920 1.690 ;
      RECT 1.300 1.155 25.095 1.365 ;
      RECT 1.300 1.680 1.460 2.680 ;
      RECT 1.810 1.680 1.970 2.680 ;
      RECT 2.320 1.680 2.480 2.680 ;
      RECT 2.830 1.680 2.990 2.680 ;
      RECT 3.340 1.680 3.500 2.680 ;
      RECT 3.850 1.680 4.010 2.680 ;
      RECT 4.360 1.680 4.520 2.680 ;
      RECT 4.870 1.680 5.030 2.680 ;
      RECT 5.380 1.680 5.540 2.680 ;
      RECT 5.890 1.680 6.050 2.680 ;
      RECT 6.400 1.680 6.560 2.680 ;
      RECT 6.910 1.680 7.070 2.680 ;
      RECT 7.420 1.680 7.580 2.680 ;
      RECT 7.930 1.680 8.090 2.680 ;
      RECT 8.440 1.680 8.600 2.680 ;
      RECT 8.950 1.680 9.110 2.680 ;
      RECT 9.460 1.680 9.620 2.680 ;
      RECT 9.970 1.680 10.130 2.680 ;
      RECT 10.480 1.680 10.640 2.680 ;
      RECT 10.990 1.680 11.150 2.680 ;
      RECT 11.500 1.680 11.660 2.680 ;
      RECT 12.010 1.680 12.170 2.680 ;
      RECT 12.520 1.680 12.680 2.680 ;
      RECT 13.030 1.680 13.190 2.680 ;
      RECT 13.540 1.680 13.700 2.680 ;
      RECT 14.050 1.680 14.210 2.680 ;
      RECT 14.560 1.680 14.720 2.680 ;
      RECT 15.070 1.680 15.230 2.680 ;
      RECT 15.580 1.680 15.740 2.680 ;
      RECT 16.090 1.680 16.250 2.680 ;
      RECT 16.600 1.680 16.760 2.680 ;
      RECT 17.110 1.680 17.270 2.680 ;
      RECT 17.620 1.680 17.780 2.680 ;
      RECT 18.130 1.680 18.290 2.680 ;
      RECT 18.640 1.680 18.800 2.680 ;
      RECT 19.150 1.680 19.310 2.680 ;
      RECT 19.660 1.680 19.820 2.680 ;
      RECT 20.170 1.680 20.330 2.680 ;
      RECT 20.680 1.680 20.840 2.680 ;
      RECT 21.190 1.680 21.350 2.680 ;
      RECT 21.700 1.680 21.860 2.680 ;
      RECT 22.210 1.680 22.370 2.680 ;
      RECT 22.720 1.680 22.880 2.680 ;
      RECT 23.230 1.680 23.390 2.680 ;
      RECT 23.740 1.680 23.900 2.680 ;
      RECT 24.250 1.680 24.410 2.680 ;
      RECT 24.760 1.680 24.920 2.680 ;
      RECT 27.010 5.525 27.170 6.300 ;
      RECT 28.770 5.525 28.930 6.300 ;
      RECT 30.530 5.525 30.690 6.300 ;
      RECT 32.290 5.525 32.450 6.300 ;
      RECT 34.050 5.525 34.210 6.300 ;
      RECT 35.810 5.525 35.970 6.300 ;
      RECT 37.570 5.525 37.730 6.300 ;
      RECT 39.330 5.525 39.490 6.300 ;
      RECT 26.985 6.195 39.490 6.405 ;
      RECT 26.130 1.680 26.290 5.535 ;
      RECT 27.010 1.680 27.170 5.535 ;
      RECT 27.890 1.680 28.050 5.535 ;
      RECT 28.770 1.680 28.930 5.535 ;
      RECT 29.650 1.680 29.810 5.535 ;
      RECT 30.530 1.680 30.690 5.535 ;
      RECT 31.410 1.680 31.570 5.535 ;
      RECT 32.290 1.680 32.450 5.535 ;
      RECT 33.170 1.680 33.330 5.535 ;
      RECT 34.050 1.680 34.210 5.535 ;
      RECT 34.930 1.680 35.090 5.535 ;
      RECT 35.810 1.680 35.970 5.535 ;
      RECT 36.690 1.680 36.850 5.535 ;
      RECT 37.570 1.680 37.730 5.535 ;
      RECT 38.450 1.680 38.610 5.535 ;
      RECT 39.330 1.680 39.490 5.535 ;
      RECT 40.210 1.680 40.370 5.535 ;
      RECT 41.265 3.230 41.475 3.490 ;
      RECT 41.710 2.670 41.870 3.780 ;
      RECT 42.730 2.670 42.890 3.780 ;
      RECT 43.750 2.670 43.910 3.780 ;
      RECT 44.770 2.670 44.930 3.780 ;
      RECT 45.790 2.670 45.950 3.780 ;
      RECT 46.810 2.670 46.970 3.780 ;
      RECT 47.830 2.670 47.990 3.780 ;
      RECT 48.850 2.670 49.010 3.780 ;
      RECT 49.870 2.670 50.030 3.780 ;
      RECT 50.890 2.670 51.050 3.780 ;
      RECT 51.910 2.670 52.070 3.780 ;
      RECT 52.930 2.670 53.090 3.780 ;
      RECT 53.950 2.670 54.110 3.780 ;
      RECT 54.970 2.670 55.130 3.780 ;
      RECT 55.990 2.670 56.150 3.780 ;
      RECT 57.010 2.670 57.170 3.780 ;
      RECT 58.030 2.670 58.190 3.780 ;
      RECT 59.050 2.670 59.210 3.780 ;
      RECT 60.070 2.670 60.230 3.780 ;
      RECT 61.090 2.670 61.250 3.780 ;
      RECT 62.110 2.670 62.270 3.780 ;
      RECT 63.130 2.670 63.290 3.780 ;
      RECT 64.150 2.670 64.310 3.780 ;
      RECT 41.685 3.675 64.310 3.885 ;
      RECT 41.200 1.260 41.360 1.690 ;
      RECT 42.220 1.260 42.380 1.690 ;
      RECT 43.240 1.260 43.400 1.690 ;
      RECT 44.260 1.260 44.420 1.690 ;
      RECT 45.280 1.260 45.440 1.690 ;
      RECT 46.300 1.260 46.460 1.690 ;
      RECT 47.320 1.260 47.480 1.690 ;
      RECT 48.340 1.260 48.500 1.690 ;
      RECT 49.360 1.260 49.520 1.690 ;
      RECT 50.380 1.260 50.540 1.690 ;
      RECT 51.400 1.260 51.560 1.690 ;
      RECT 52.420 1.260 52.580 1.690 ;
      RECT 53.440 1.260 53.600 1.690 ;
      RECT 54.460 1.260 54.620 1.690 ;
      RECT 55.480 1.260 55.640 1.690 ;
      RECT 56.500 1.260 56.660 1.690 ;
      RECT 57.520 1.260 57.680 1.690 ;
      RECT 58.540 1.260 58.700 1.690 ;
      RECT 59.560 1.260 59.720 1.690 ;
      RECT 60.580 1.260 60.740 1.690 ;
      RECT 61.600 1.260 61.760 1.690 ;
      RECT 62.620 1.260 62.780 1.690 ;
      RECT 63.640 1.260 63.800 1.690 ;
      RECT 64.660 1.260 64.820 1.690 ;
      RECT 41.200 1.155 64.995 1.365 ;
      RECT 41.200 1.680 41.360 2.680 ;
      RECT 41.710 1.680 41.870 2.680 ;
      RECT 42.220 1.680 42.380 2.680 ;
      RECT 42.730 1.680 42.890 2.680 ;
      RECT 43.240 1.680 43.400 2.680 ;
      RECT 43.750 1.680 43.910 2.680 ;
      RECT 44.260 1.680 44.420 2.680 ;
      RECT 44.770 1.680 44.930 2.680 ;
      RECT 45.280 1.680 45.440 2.680 ;
      RECT 45.790 1.680 45.950 2.680 ;
      RECT 46.300 1.680 46.460 2.680 ;
      RECT 46.810 1.680 46.970 2.680 ;
      RECT 47.320 1.680 47.480 2.680 ;
      RECT 47.830 1.680 47.990 2.680 ;
      RECT 48.340 1.680 48.500 2.680 ;
      RECT 48.850 1.680 49.010 2.680 ;
      RECT 49.360 1.680 49.520 2.680 ;
      RECT 49.870 1.680 50.030 2.680 ;
      RECT 50.380 1.680 50.540 2.680 ;
      RECT 50.890 1.680 51.050 2.680 ;
      RECT 51.400 1.680 51.560 2.680 ;
      RECT 51.910 1.680 52.070 2.680 ;
      RECT 52.420 1.680 52.580 2.680 ;
      RECT 52.930 1.680 53.090 2.680 ;
      RECT 53.440 1.680 53.600 2.680 ;
      RECT 53.950 1.680 54.110 2.680 ;
      RECT 54.460 1.680 54.620 2.680 ;
      RECT 54.970 1.680 55.130 2.680 ;
      RECT 55.480 1.680 55.640 2.680 ;
      RECT 55.990 1.680 56.150 2.680 ;
      RECT 56.500 1.680 56.660 2.680 ;
      RECT 57.010 1.680 57.170 2.680 ;
      RECT 57.520 1.680 57.680 2.680 ;
      RECT 58.030 1.680 58.190 2.680 ;
      RECT 58.540 1.680 58.700 2.680 ;
      RECT 59.050 1.680 59.210 2.680 ;
      RECT 59.560 1.680 59.720 2.680 ;
      RECT 60.070 1.680 60.230 2.680 ;
      RECT 60.580 1.680 60.740 2.680 ;
      RECT 61.090 1.680 61.250 2.680 ;
      RECT 61.600 1.680 61.760 2.680 ;
      RECT 62.110 1.680 62.270 2.680 ;
      RECT 62.620 1.680 62.780 2.680 ;
      RECT 63.130 1.680 63.290 2.680 ;
      RECT 63.640 1.680 63.800 2.680 ;
      RECT 64.150 1.680 64.310 2.680 ;
      RECT 64.660 1.680 64.820 2.680 ;
      RECT 1.185 3.255 1.615 3.465 ;
      RECT 41.085 3.255 41.515 3.465 ;
      RECT 23.935 3.675 24.365 3.885 ;
      RECT 42.415 3.675 42.845 3.885 ;
      RECT 24.705 1.155 25.135 1.365 ;
      RECT 41.155 1.155 41.585 1.365 ;
      RECT 26.875 6.195 27.305 6.405 ;
    LAYER Metal3 ;
      RECT 1.325 2.415 8.755 2.625 ;
      RECT 41.225 2.415 50.755 2.625 ;
      RECT 25.265 8.295 28.495 8.505 ;
      RECT 26.105 7.875 34.795 8.085 ;
      RECT 24.005 9.135 34.375 9.345 ;
      RECT 41.225 9.135 46.975 9.345 ;
      RECT 39.125 8.295 41.095 8.505 ;
      RECT 33.665 10.815 59.155 11.025 ;
      RECT 45.425 8.295 47.395 8.505 ;
      RECT 28.205 11.235 46.555 11.445 ;
      RECT 46.265 15.855 59.995 16.065 ;
      RECT 24.845 1.155 41.515 1.365 ;
      RECT 24.845 6.195 27.235 6.405 ;
  END
END rg_latcht_1

END LIBRARY
