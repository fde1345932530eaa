VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_latch_1 0 0 ;
  SIZE 57.600 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.095 12.455 25.725 13.585 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.775 12.455 27.405 13.585 ;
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
        RECT 17.535 6.995 18.165 8.125 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 48.785 14.975 50.755 16.105 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 52.565 14.975 54.535 16.105 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 57.600 17.325 ;
        RECT 0.105 16.875 0.315 17.565 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 57.600 19.120 ;
        RECT 34.090 16.810 36.050 17.110 ;
        RECT 34.090 17.100 36.050 17.980 ;
        RECT 41.230 16.810 43.190 17.110 ;
        RECT 41.230 17.100 43.190 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 57.600 0.930 ;
        RECT 11.830 0.920 13.790 1.260 ;
        RECT 11.830 1.250 13.790 1.550 ;
        RECT 26.630 0.920 26.990 6.890 ;
        RECT 26.630 6.700 26.990 13.070 ;
        RECT 26.630 6.700 32.590 7.060 ;
        RECT 26.630 12.710 32.590 13.070 ;
        RECT 32.230 6.700 32.590 13.070 ;
        RECT 32.410 6.700 33.110 7.060 ;
        RECT 32.410 12.710 33.110 13.070 ;
        RECT 32.930 6.700 33.290 13.070 ;
        RECT 32.930 6.700 38.890 7.060 ;
        RECT 32.930 12.710 38.890 13.070 ;
        RECT 38.530 6.700 38.890 13.070 ;
        RECT 38.710 6.700 39.410 7.060 ;
        RECT 38.710 12.710 39.410 13.070 ;
        RECT 39.230 6.700 39.590 13.070 ;
        RECT 39.230 6.700 45.190 7.060 ;
        RECT 39.230 12.710 45.190 13.070 ;
        RECT 44.830 6.700 45.190 13.070 ;
        RECT 45.010 6.700 45.710 7.060 ;
        RECT 45.010 12.710 45.710 13.070 ;
        RECT 45.530 6.700 45.890 13.070 ;
        RECT 45.530 6.700 51.490 7.060 ;
        RECT 45.530 12.710 51.490 13.070 ;
        RECT 51.130 6.700 51.490 13.070 ;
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
      RECT 11.895 8.870 13.725 9.060 ;
      RECT 17.755 4.105 17.945 4.295 ;
      RECT 18.085 2.005 18.275 2.195 ;
      RECT 18.595 4.525 18.785 4.715 ;
      RECT 19.105 2.005 19.295 2.195 ;
      RECT 19.615 4.525 19.805 4.715 ;
      RECT 20.125 2.005 20.315 2.195 ;
      RECT 20.635 4.525 20.825 4.715 ;
      RECT 21.145 2.005 21.335 2.195 ;
      RECT 21.655 4.525 21.845 4.715 ;
      RECT 22.165 2.005 22.355 2.195 ;
      RECT 22.675 4.525 22.865 4.715 ;
      RECT 23.185 2.005 23.375 2.195 ;
      RECT 23.695 4.525 23.885 4.715 ;
      RECT 24.205 2.005 24.395 2.195 ;
      RECT 28.900 10.695 30.320 11.295 ;
      RECT 29.310 8.940 29.910 10.360 ;
      RECT 29.515 8.425 29.705 8.615 ;
      RECT 34.155 14.325 35.985 14.515 ;
      RECT 35.200 10.695 36.620 11.295 ;
      RECT 35.610 8.940 36.210 10.360 ;
      RECT 35.815 8.425 36.005 8.615 ;
      RECT 41.295 14.325 43.125 14.515 ;
      RECT 41.500 10.695 42.920 11.295 ;
      RECT 41.910 8.940 42.510 10.360 ;
      RECT 42.115 8.425 42.305 8.615 ;
      RECT 42.115 13.345 42.305 13.535 ;
      RECT 45.895 14.605 47.765 16.475 ;
      RECT 46.735 13.345 46.925 13.535 ;
      RECT 47.800 10.695 49.220 11.295 ;
      RECT 48.210 8.940 48.810 10.360 ;
      RECT 48.415 8.425 48.605 8.615 ;
      RECT 52.615 14.605 54.485 16.475 ;
    LAYER Cont ;
      RECT 1.300 2.590 1.460 3.435 ;
      RECT 1.390 4.120 1.550 4.280 ;
      RECT 1.810 2.590 1.970 3.435 ;
      RECT 2.320 2.590 2.480 3.435 ;
      RECT 2.830 2.590 2.990 3.435 ;
      RECT 3.340 2.590 3.500 3.435 ;
      RECT 3.850 2.590 4.010 3.435 ;
      RECT 4.360 2.590 4.520 3.435 ;
      RECT 4.870 2.590 5.030 3.435 ;
      RECT 5.380 2.590 5.540 3.435 ;
      RECT 5.890 2.590 6.050 3.435 ;
      RECT 6.400 2.590 6.560 3.435 ;
      RECT 6.910 2.590 7.070 3.435 ;
      RECT 7.420 2.590 7.580 3.435 ;
      RECT 11.880 1.320 13.740 1.480 ;
      RECT 11.880 8.885 13.740 9.045 ;
      RECT 18.100 2.590 18.260 3.435 ;
      RECT 18.190 4.120 18.350 4.280 ;
      RECT 18.610 2.590 18.770 3.435 ;
      RECT 19.120 2.590 19.280 3.435 ;
      RECT 19.630 2.590 19.790 3.435 ;
      RECT 20.140 2.590 20.300 3.435 ;
      RECT 20.650 2.590 20.810 3.435 ;
      RECT 21.160 2.590 21.320 3.435 ;
      RECT 21.670 2.590 21.830 3.435 ;
      RECT 22.180 2.590 22.340 3.435 ;
      RECT 22.690 2.590 22.850 3.435 ;
      RECT 23.200 2.590 23.360 3.435 ;
      RECT 23.710 2.590 23.870 3.435 ;
      RECT 24.220 2.590 24.380 3.435 ;
      RECT 26.730 7.255 26.890 12.515 ;
      RECT 26.810 6.800 32.410 6.960 ;
      RECT 26.810 12.810 32.410 12.970 ;
      RECT 28.785 10.710 30.435 10.870 ;
      RECT 28.850 8.440 30.370 8.600 ;
      RECT 32.330 7.255 32.490 12.515 ;
      RECT 33.030 7.255 33.190 12.515 ;
      RECT 33.110 6.800 38.710 6.960 ;
      RECT 33.110 12.810 38.710 12.970 ;
      RECT 34.140 14.340 36.000 14.500 ;
      RECT 34.140 16.880 36.000 17.040 ;
      RECT 35.085 10.710 36.735 10.870 ;
      RECT 35.150 8.440 36.670 8.600 ;
      RECT 38.630 7.255 38.790 12.515 ;
      RECT 39.330 7.255 39.490 12.515 ;
      RECT 39.410 6.800 45.010 6.960 ;
      RECT 39.410 12.810 45.010 12.970 ;
      RECT 41.280 14.340 43.140 14.500 ;
      RECT 41.280 16.880 43.140 17.040 ;
      RECT 41.385 10.710 43.035 10.870 ;
      RECT 41.450 8.440 42.970 8.600 ;
      RECT 44.930 7.255 45.090 12.515 ;
      RECT 45.630 7.255 45.790 12.515 ;
      RECT 45.710 6.800 51.310 6.960 ;
      RECT 45.710 12.810 51.310 12.970 ;
      RECT 47.685 10.710 49.335 10.870 ;
      RECT 47.750 8.440 49.270 8.600 ;
      RECT 51.230 7.255 51.390 12.515 ;
    LAYER Via2 ;
      RECT 3.475 2.005 5.345 3.875 ;
      RECT 3.475 8.725 5.345 10.595 ;
      RECT 11.875 2.005 13.745 3.875 ;
      RECT 20.275 2.005 22.145 3.875 ;
      RECT 20.275 4.945 22.145 6.815 ;
      RECT 25.315 7.885 25.505 8.075 ;
      RECT 26.995 7.465 27.185 7.655 ;
      RECT 28.675 14.605 30.545 16.475 ;
      RECT 28.900 9.145 30.320 10.155 ;
      RECT 29.515 7.885 29.705 8.075 ;
      RECT 34.135 11.665 36.845 13.535 ;
      RECT 35.200 9.145 36.620 10.155 ;
      RECT 35.815 7.465 36.005 7.655 ;
      RECT 37.495 4.945 39.365 6.815 ;
      RECT 37.495 8.305 39.365 10.175 ;
      RECT 41.275 14.605 43.145 16.475 ;
      RECT 41.500 9.145 42.920 10.155 ;
      RECT 42.115 7.465 42.305 7.655 ;
      RECT 43.795 7.465 43.985 7.655 ;
      RECT 43.795 12.505 43.985 12.695 ;
      RECT 45.895 14.605 47.765 16.475 ;
      RECT 46.735 7.465 46.925 7.655 ;
      RECT 47.575 11.665 50.705 13.535 ;
      RECT 47.800 9.145 49.220 10.155 ;
      RECT 48.415 7.465 48.605 7.655 ;
    LAYER Metal3 ;
      RECT 4.265 9.555 35.595 9.765 ;
      RECT 25.265 7.875 29.755 8.085 ;
      RECT 26.945 7.455 36.055 7.665 ;
      RECT 38.285 9.135 48.195 9.345 ;
      RECT 42.065 7.455 44.035 7.665 ;
      RECT 46.685 7.455 48.655 7.665 ;
    LAYER Metal1 ;
      RECT 0.485 4.095 1.575 4.305 ;
      RECT 1.275 1.955 1.485 2.245 ;
      RECT 1.300 2.235 1.460 2.530 ;
      RECT 1.300 2.520 1.460 3.505 ;
      RECT 1.365 4.070 1.575 4.330 ;
      RECT 1.785 4.475 1.995 4.765 ;
      RECT 1.810 2.520 1.970 3.505 ;
      RECT 1.810 3.495 1.970 4.485 ;
      RECT 2.295 1.955 2.505 2.245 ;
      RECT 2.320 2.235 2.480 2.530 ;
      RECT 2.320 2.520 2.480 3.505 ;
      RECT 2.805 4.475 3.015 4.765 ;
      RECT 2.830 2.520 2.990 3.505 ;
      RECT 2.830 3.495 2.990 4.485 ;
      RECT 3.315 1.955 3.525 2.245 ;
      RECT 3.340 2.235 3.500 2.530 ;
      RECT 3.340 2.520 3.500 3.505 ;
      RECT 3.825 4.475 4.035 4.765 ;
      RECT 3.850 2.520 4.010 3.505 ;
      RECT 3.850 3.495 4.010 4.485 ;
      RECT 4.335 1.955 4.545 2.245 ;
      RECT 4.360 2.235 4.520 2.530 ;
      RECT 4.360 2.520 4.520 3.505 ;
      RECT 4.845 4.475 5.055 4.765 ;
      RECT 4.870 2.520 5.030 3.505 ;
      RECT 4.870 3.495 5.030 4.485 ;
      RECT 5.355 1.955 5.565 2.245 ;
      RECT 5.380 2.235 5.540 2.530 ;
      RECT 5.380 2.520 5.540 3.505 ;
      RECT 5.865 4.475 6.075 4.765 ;
      RECT 5.890 2.520 6.050 3.505 ;
      RECT 5.890 3.495 6.050 4.485 ;
      RECT 6.375 1.955 6.585 2.245 ;
      RECT 6.400 2.235 6.560 2.530 ;
      RECT 6.400 2.520 6.560 3.505 ;
      RECT 6.885 4.475 7.095 4.765 ;
      RECT 6.910 2.520 7.070 3.505 ;
      RECT 6.910 3.495 7.070 4.485 ;
      RECT 7.395 1.955 7.605 2.245 ;
      RECT 7.420 2.235 7.580 2.530 ;
      RECT 7.420 2.520 7.580 3.505 ;
      RECT 17.705 4.095 18.375 4.305 ;
      RECT 18.075 1.955 18.285 2.245 ;
      RECT 18.100 2.235 18.260 2.530 ;
      RECT 18.100 2.520 18.260 3.505 ;
      RECT 18.165 4.070 18.375 4.330 ;
      RECT 18.585 4.475 18.795 4.765 ;
      RECT 18.610 2.520 18.770 3.505 ;
      RECT 18.610 3.495 18.770 4.485 ;
      RECT 19.095 1.955 19.305 2.245 ;
      RECT 19.120 2.235 19.280 2.530 ;
      RECT 19.120 2.520 19.280 3.505 ;
      RECT 19.605 4.475 19.815 4.765 ;
      RECT 19.630 2.520 19.790 3.505 ;
      RECT 19.630 3.495 19.790 4.485 ;
      RECT 20.115 1.955 20.325 2.245 ;
      RECT 20.140 2.235 20.300 2.530 ;
      RECT 20.140 2.520 20.300 3.505 ;
      RECT 20.625 4.475 20.835 4.765 ;
      RECT 20.650 2.520 20.810 3.505 ;
      RECT 20.650 3.495 20.810 4.485 ;
      RECT 21.135 1.955 21.345 2.245 ;
      RECT 21.160 2.235 21.320 2.530 ;
      RECT 21.160 2.520 21.320 3.505 ;
      RECT 21.645 4.475 21.855 4.765 ;
      RECT 21.670 2.520 21.830 3.505 ;
      RECT 21.670 3.495 21.830 4.485 ;
      RECT 22.155 1.955 22.365 2.245 ;
      RECT 22.180 2.235 22.340 2.530 ;
      RECT 22.180 2.520 22.340 3.505 ;
      RECT 22.665 4.475 22.875 4.765 ;
      RECT 22.690 2.520 22.850 3.505 ;
      RECT 22.690 3.495 22.850 4.485 ;
      RECT 23.175 1.955 23.385 2.245 ;
      RECT 23.200 2.235 23.360 2.530 ;
      RECT 23.200 2.520 23.360 3.505 ;
      RECT 23.685 4.475 23.895 4.765 ;
      RECT 23.710 2.520 23.870 3.505 ;
      RECT 23.710 3.495 23.870 4.485 ;
      RECT 24.195 1.955 24.405 2.245 ;
      RECT 24.220 2.235 24.380 2.530 ;
      RECT 24.220 2.520 24.380 3.505 ;
      RECT 28.635 8.400 30.585 8.640 ;
      RECT 34.935 8.400 36.885 8.640 ;
      RECT 41.235 8.400 43.185 8.640 ;
      RECT 42.065 13.335 46.975 13.545 ;
      RECT 47.535 8.400 49.485 8.640 ;
    LAYER Metal2 ;
      RECT 0.525 4.055 0.735 6.575 ;
      RECT 17.745 4.055 17.955 6.995 ;
      RECT 25.305 7.835 25.515 12.455 ;
      RECT 26.985 7.415 27.195 12.455 ;
      RECT 29.505 7.825 29.715 8.515 ;
      RECT 29.505 8.375 29.715 8.665 ;
      RECT 35.805 7.415 36.015 8.505 ;
      RECT 35.805 8.375 36.015 8.665 ;
      RECT 42.105 7.415 42.315 8.505 ;
      RECT 42.105 8.375 42.315 8.665 ;
      RECT 43.785 7.415 43.995 12.745 ;
      RECT 46.725 7.415 46.935 13.585 ;
      RECT 48.405 7.415 48.615 8.505 ;
      RECT 48.405 8.375 48.615 8.665 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 3.425 1.955 22.195 3.925 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 3.425 8.675 30.175 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 20.225 4.895 39.415 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 28.625 14.555 47.815 16.525 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 28.850 8.705 30.370 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 29.045 8.675 36.475 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 34.085 11.615 50.755 13.585 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 35.150 8.705 36.670 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 37.445 8.255 42.775 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 41.450 8.705 42.970 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 41.645 8.255 49.075 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 47.750 8.705 49.270 10.595 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.770 ;
      RECT 11.830 8.815 13.790 10.585 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 28.685 10.670 30.535 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 29.260 8.875 29.960 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 34.090 13.290 36.050 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 34.985 10.670 36.835 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 35.560 8.875 36.260 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 41.230 13.290 43.190 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 41.285 10.670 43.135 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 41.860 8.875 42.560 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.970 ;
      RECT 45.845 14.555 54.535 16.525 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 47.585 10.670 49.435 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 48.160 8.875 48.860 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 1.235 1.115 7.645 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 1.745 4.515 7.135 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 3.425 1.115 5.395 3.925 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 3.425 4.895 5.395 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 11.825 1.955 13.795 11.065 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 18.035 1.115 24.445 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 18.545 4.515 23.935 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 20.225 1.115 22.195 3.925 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 28.625 10.685 30.595 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 28.625 11.195 30.595 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 28.685 8.875 30.535 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.085 11.615 36.055 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.085 12.455 36.055 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.925 10.685 36.895 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.925 11.195 36.895 13.585 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 34.985 8.875 36.835 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 37.445 4.895 39.415 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 41.225 10.685 43.195 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 41.225 11.195 43.195 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 41.285 8.875 43.135 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 45.845 14.555 47.815 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 47.525 10.685 49.495 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 47.525 11.195 49.495 13.585 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 47.585 8.875 49.435 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 48.785 11.615 50.755 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.420 ;
      RECT 52.565 14.555 54.535 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 0.420 ;
      RECT 52.565 16.105 54.535 16.525 ;
  END
END rg_latch_1

END LIBRARY
