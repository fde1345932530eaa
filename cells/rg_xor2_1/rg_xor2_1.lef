VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_xor2_1 0 0 ;
  SIZE 41.280 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.355 14.975 5.985 16.105 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.035 14.975 7.665 16.105 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.735 14.975 1.365 16.105 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.255 14.975 24.885 16.105 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.885 14.975 31.015 16.105 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.805 14.975 20.935 16.105 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.745 4.095 2.415 4.305 ;
        RECT 2.205 4.070 2.415 4.330 ;
        RECT 17.285 4.095 17.955 4.305 ;
        RECT 17.745 4.070 17.955 4.330 ;
        RECT 25.685 4.095 26.355 4.305 ;
        RECT 26.145 4.070 26.355 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 41.280 17.325 ;
        RECT 1.785 4.055 1.995 17.325 ;
        RECT 17.325 3.855 17.535 4.545 ;
        RECT 25.725 4.055 25.935 17.325 ;
      LAYER Metal3 ;
        RECT 17.285 4.095 25.975 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 41.280 19.120 ;
        RECT 3.230 13.715 4.750 14.005 ;
        RECT 3.230 13.995 4.750 17.980 ;
        RECT 18.550 16.810 20.510 17.110 ;
        RECT 18.550 17.100 20.510 17.980 ;
        RECT 22.130 13.715 23.650 14.005 ;
        RECT 22.130 13.995 23.650 17.980 ;
        RECT 31.570 16.810 33.530 17.110 ;
        RECT 31.570 17.100 33.530 17.980 ;
      LAYER Metal2 ;
        RECT 3.230 10.645 4.750 14.005 ;
        RECT 22.130 10.645 23.650 14.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 41.280 0.930 ;
        RECT 1.010 0.920 1.370 6.890 ;
        RECT 1.010 6.700 1.370 13.070 ;
        RECT 1.010 6.700 6.970 7.060 ;
        RECT 1.010 12.710 6.970 13.070 ;
        RECT 1.770 0.920 1.930 1.690 ;
        RECT 1.770 1.680 1.930 3.680 ;
        RECT 3.530 0.920 3.690 1.690 ;
        RECT 3.530 1.680 3.690 3.680 ;
        RECT 5.290 0.920 5.450 1.690 ;
        RECT 5.290 1.680 5.450 3.680 ;
        RECT 6.610 6.700 6.970 13.070 ;
        RECT 6.790 6.700 7.490 7.060 ;
        RECT 6.790 12.710 7.490 13.070 ;
        RECT 7.050 0.920 7.210 1.690 ;
        RECT 7.050 1.680 7.210 3.680 ;
        RECT 7.310 6.700 7.670 13.070 ;
        RECT 7.310 6.700 13.270 7.060 ;
        RECT 7.310 12.710 13.270 13.070 ;
        RECT 8.810 0.920 8.970 1.690 ;
        RECT 8.810 1.680 8.970 3.680 ;
        RECT 12.910 6.700 13.270 13.070 ;
        RECT 13.090 6.700 13.790 7.060 ;
        RECT 13.090 12.710 13.790 13.070 ;
        RECT 13.610 6.700 13.970 13.070 ;
        RECT 13.610 6.700 19.570 7.060 ;
        RECT 13.610 12.710 19.570 13.070 ;
        RECT 17.310 0.920 17.470 1.690 ;
        RECT 17.310 1.680 17.470 3.680 ;
        RECT 19.070 0.920 19.230 1.690 ;
        RECT 19.070 1.680 19.230 3.680 ;
        RECT 19.210 6.700 19.570 13.070 ;
        RECT 19.390 6.700 20.090 7.060 ;
        RECT 19.390 12.710 20.090 13.070 ;
        RECT 19.910 6.700 20.270 13.070 ;
        RECT 19.910 6.700 25.870 7.060 ;
        RECT 19.910 12.710 25.870 13.070 ;
        RECT 20.830 0.920 20.990 1.690 ;
        RECT 20.830 1.680 20.990 3.680 ;
        RECT 22.590 0.920 22.750 1.690 ;
        RECT 22.590 1.680 22.750 3.680 ;
        RECT 24.350 0.920 24.510 1.690 ;
        RECT 24.350 1.680 24.510 3.680 ;
        RECT 25.510 6.700 25.870 13.070 ;
        RECT 25.690 6.700 26.390 7.060 ;
        RECT 25.690 12.710 26.390 13.070 ;
        RECT 25.710 0.920 25.870 1.690 ;
        RECT 25.710 1.680 25.870 3.680 ;
        RECT 26.210 6.700 26.570 13.070 ;
        RECT 26.210 6.700 32.170 7.060 ;
        RECT 26.210 12.710 32.170 13.070 ;
        RECT 27.470 0.920 27.630 1.690 ;
        RECT 27.470 1.680 27.630 3.680 ;
        RECT 29.230 0.920 29.390 1.690 ;
        RECT 29.230 1.680 29.390 3.680 ;
        RECT 30.990 0.920 31.150 1.690 ;
        RECT 30.990 1.680 31.150 3.680 ;
        RECT 31.810 6.700 32.170 13.070 ;
        RECT 31.990 6.700 32.690 7.060 ;
        RECT 31.990 12.710 32.690 13.070 ;
        RECT 32.510 6.700 32.870 13.070 ;
        RECT 32.510 6.700 38.470 7.060 ;
        RECT 32.510 12.710 38.470 13.070 ;
        RECT 32.750 0.920 32.910 1.690 ;
        RECT 32.750 1.680 32.910 3.680 ;
        RECT 38.110 6.700 38.470 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 2.635 4.525 2.825 4.715 ;
      RECT 3.280 10.695 4.700 10.885 ;
      RECT 3.280 13.765 4.700 13.955 ;
      RECT 3.690 8.940 4.290 10.360 ;
      RECT 3.895 8.425 4.085 8.615 ;
      RECT 4.395 4.525 4.585 4.715 ;
      RECT 6.155 4.525 6.345 4.715 ;
      RECT 7.915 4.525 8.105 4.715 ;
      RECT 9.580 10.695 11.000 10.885 ;
      RECT 9.775 3.265 9.965 3.455 ;
      RECT 9.990 8.940 10.590 10.360 ;
      RECT 10.105 1.165 10.295 1.355 ;
      RECT 10.195 8.425 10.385 8.615 ;
      RECT 10.615 3.685 10.805 3.875 ;
      RECT 11.125 1.165 11.315 1.355 ;
      RECT 11.635 3.685 11.825 3.875 ;
      RECT 12.145 1.165 12.335 1.355 ;
      RECT 12.655 3.685 12.845 3.875 ;
      RECT 13.165 1.165 13.355 1.355 ;
      RECT 13.675 3.685 13.865 3.875 ;
      RECT 14.185 1.165 14.375 1.355 ;
      RECT 14.695 3.685 14.885 3.875 ;
      RECT 15.205 1.165 15.395 1.355 ;
      RECT 15.715 3.685 15.905 3.875 ;
      RECT 15.880 10.695 17.300 10.885 ;
      RECT 16.225 1.165 16.415 1.355 ;
      RECT 16.290 8.940 16.890 10.360 ;
      RECT 16.495 8.425 16.685 8.615 ;
      RECT 17.335 4.105 17.525 4.295 ;
      RECT 18.175 4.525 18.365 4.715 ;
      RECT 18.615 14.325 20.445 14.515 ;
      RECT 19.935 4.525 20.125 4.715 ;
      RECT 21.695 4.525 21.885 4.715 ;
      RECT 22.180 10.695 23.600 10.885 ;
      RECT 22.180 13.765 23.600 13.955 ;
      RECT 22.590 8.940 23.190 10.360 ;
      RECT 22.795 8.425 22.985 8.615 ;
      RECT 23.455 4.525 23.645 4.715 ;
      RECT 25.735 4.105 25.925 4.295 ;
      RECT 26.575 4.525 26.765 4.715 ;
      RECT 28.335 4.525 28.525 4.715 ;
      RECT 28.480 10.695 29.900 10.885 ;
      RECT 28.890 8.940 29.490 10.360 ;
      RECT 29.095 8.425 29.285 8.615 ;
      RECT 30.095 4.525 30.285 4.715 ;
      RECT 31.635 14.325 33.465 14.515 ;
      RECT 31.855 4.525 32.045 4.715 ;
      RECT 33.715 3.265 33.905 3.455 ;
      RECT 34.045 1.165 34.235 1.355 ;
      RECT 34.555 3.685 34.745 3.875 ;
      RECT 34.780 10.695 36.200 10.885 ;
      RECT 35.065 1.165 35.255 1.355 ;
      RECT 35.190 8.940 35.790 10.360 ;
      RECT 35.395 8.425 35.585 8.615 ;
      RECT 35.575 3.685 35.765 3.875 ;
      RECT 36.085 1.165 36.275 1.355 ;
      RECT 36.595 3.685 36.785 3.875 ;
      RECT 37.105 1.165 37.295 1.355 ;
      RECT 37.615 3.685 37.805 3.875 ;
      RECT 38.125 1.165 38.315 1.355 ;
      RECT 38.635 3.685 38.825 3.875 ;
      RECT 39.145 1.165 39.335 1.355 ;
      RECT 39.655 3.685 39.845 3.875 ;
      RECT 40.165 1.165 40.355 1.355 ;
    LAYER Cont ;
      RECT 1.110 7.255 1.270 12.515 ;
      RECT 1.190 6.800 6.790 6.960 ;
      RECT 1.190 12.810 6.790 12.970 ;
      RECT 1.770 1.750 1.930 3.610 ;
      RECT 2.230 4.120 2.390 4.280 ;
      RECT 2.650 1.750 2.810 3.610 ;
      RECT 3.165 10.710 4.815 10.870 ;
      RECT 3.230 8.440 4.750 8.600 ;
      RECT 3.530 1.750 3.690 3.610 ;
      RECT 4.410 1.750 4.570 3.610 ;
      RECT 5.290 1.750 5.450 3.610 ;
      RECT 6.170 1.750 6.330 3.610 ;
      RECT 6.710 7.255 6.870 12.515 ;
      RECT 7.050 1.750 7.210 3.610 ;
      RECT 7.410 7.255 7.570 12.515 ;
      RECT 7.490 6.800 13.090 6.960 ;
      RECT 7.490 12.810 13.090 12.970 ;
      RECT 7.930 1.750 8.090 3.610 ;
      RECT 8.810 1.750 8.970 3.610 ;
      RECT 9.465 10.710 11.115 10.870 ;
      RECT 9.530 8.440 11.050 8.600 ;
      RECT 10.120 1.750 10.280 2.595 ;
      RECT 10.210 3.280 10.370 3.440 ;
      RECT 10.630 1.750 10.790 2.595 ;
      RECT 11.140 1.750 11.300 2.595 ;
      RECT 11.650 1.750 11.810 2.595 ;
      RECT 12.160 1.750 12.320 2.595 ;
      RECT 12.670 1.750 12.830 2.595 ;
      RECT 13.010 7.255 13.170 12.515 ;
      RECT 13.180 1.750 13.340 2.595 ;
      RECT 13.690 1.750 13.850 2.595 ;
      RECT 13.710 7.255 13.870 12.515 ;
      RECT 13.790 6.800 19.390 6.960 ;
      RECT 13.790 12.810 19.390 12.970 ;
      RECT 14.200 1.750 14.360 2.595 ;
      RECT 14.710 1.750 14.870 2.595 ;
      RECT 15.220 1.750 15.380 2.595 ;
      RECT 15.730 1.750 15.890 2.595 ;
      RECT 15.765 10.710 17.415 10.870 ;
      RECT 15.830 8.440 17.350 8.600 ;
      RECT 16.240 1.750 16.400 2.595 ;
      RECT 17.310 1.750 17.470 3.610 ;
      RECT 17.770 4.120 17.930 4.280 ;
      RECT 18.190 1.750 18.350 3.610 ;
      RECT 18.600 14.340 20.460 14.500 ;
      RECT 18.600 16.880 20.460 17.040 ;
      RECT 19.070 1.750 19.230 3.610 ;
      RECT 19.310 7.255 19.470 12.515 ;
      RECT 19.950 1.750 20.110 3.610 ;
      RECT 20.010 7.255 20.170 12.515 ;
      RECT 20.090 6.800 25.690 6.960 ;
      RECT 20.090 12.810 25.690 12.970 ;
      RECT 20.830 1.750 20.990 3.610 ;
      RECT 21.710 1.750 21.870 3.610 ;
      RECT 22.065 10.710 23.715 10.870 ;
      RECT 22.130 8.440 23.650 8.600 ;
      RECT 22.590 1.750 22.750 3.610 ;
      RECT 23.470 1.750 23.630 3.610 ;
      RECT 24.350 1.750 24.510 3.610 ;
      RECT 25.610 7.255 25.770 12.515 ;
      RECT 25.710 1.750 25.870 3.610 ;
      RECT 26.170 4.120 26.330 4.280 ;
      RECT 26.310 7.255 26.470 12.515 ;
      RECT 26.390 6.800 31.990 6.960 ;
      RECT 26.390 12.810 31.990 12.970 ;
      RECT 26.590 1.750 26.750 3.610 ;
      RECT 27.470 1.750 27.630 3.610 ;
      RECT 28.350 1.750 28.510 3.610 ;
      RECT 28.365 10.710 30.015 10.870 ;
      RECT 28.430 8.440 29.950 8.600 ;
      RECT 29.230 1.750 29.390 3.610 ;
      RECT 30.110 1.750 30.270 3.610 ;
      RECT 30.990 1.750 31.150 3.610 ;
      RECT 31.620 14.340 33.480 14.500 ;
      RECT 31.620 16.880 33.480 17.040 ;
      RECT 31.870 1.750 32.030 3.610 ;
      RECT 31.910 7.255 32.070 12.515 ;
      RECT 32.610 7.255 32.770 12.515 ;
      RECT 32.690 6.800 38.290 6.960 ;
      RECT 32.690 12.810 38.290 12.970 ;
      RECT 32.750 1.750 32.910 3.610 ;
      RECT 34.060 1.750 34.220 2.595 ;
      RECT 34.150 3.280 34.310 3.440 ;
      RECT 34.570 1.750 34.730 2.595 ;
      RECT 34.665 10.710 36.315 10.870 ;
      RECT 34.730 8.440 36.250 8.600 ;
      RECT 35.080 1.750 35.240 2.595 ;
      RECT 35.590 1.750 35.750 2.595 ;
      RECT 36.100 1.750 36.260 2.595 ;
      RECT 36.610 1.750 36.770 2.595 ;
      RECT 37.120 1.750 37.280 2.595 ;
      RECT 37.630 1.750 37.790 2.595 ;
      RECT 38.140 1.750 38.300 2.595 ;
      RECT 38.210 7.255 38.370 12.515 ;
      RECT 38.650 1.750 38.810 2.595 ;
      RECT 39.160 1.750 39.320 2.595 ;
      RECT 39.670 1.750 39.830 2.595 ;
      RECT 40.180 1.750 40.340 2.595 ;
    LAYER Via2 ;
      RECT 0.955 8.305 1.145 8.495 ;
      RECT 3.280 9.145 4.700 10.155 ;
      RECT 3.895 8.305 4.085 8.495 ;
      RECT 4.735 4.945 6.605 5.975 ;
      RECT 5.575 9.145 6.605 10.175 ;
      RECT 5.575 10.825 5.765 11.015 ;
      RECT 5.995 6.625 6.185 6.815 ;
      RECT 7.255 7.885 7.445 8.075 ;
      RECT 8.515 8.305 8.705 8.495 ;
      RECT 8.515 10.825 8.705 11.015 ;
      RECT 9.580 9.145 11.000 10.155 ;
      RECT 9.775 6.625 9.965 6.815 ;
      RECT 9.775 13.345 10.805 14.375 ;
      RECT 10.195 8.305 10.385 8.495 ;
      RECT 12.715 2.005 13.745 3.035 ;
      RECT 12.715 9.145 13.745 10.175 ;
      RECT 15.880 9.145 17.300 10.155 ;
      RECT 16.075 11.245 17.105 12.275 ;
      RECT 16.495 7.885 16.685 8.075 ;
      RECT 17.335 4.105 17.525 4.295 ;
      RECT 19.015 11.245 20.885 12.275 ;
      RECT 20.275 2.005 21.305 3.035 ;
      RECT 22.180 9.145 23.600 10.155 ;
      RECT 22.795 7.465 22.985 7.655 ;
      RECT 24.475 7.465 24.665 7.655 ;
      RECT 25.735 4.105 25.925 4.295 ;
      RECT 26.575 4.945 27.605 5.975 ;
      RECT 26.575 9.145 27.605 10.175 ;
      RECT 28.255 3.685 28.445 3.875 ;
      RECT 28.255 4.945 29.705 5.975 ;
      RECT 28.480 9.145 29.900 10.155 ;
      RECT 28.675 11.245 29.705 12.275 ;
      RECT 29.095 8.305 29.285 8.495 ;
      RECT 29.935 13.345 30.965 14.375 ;
      RECT 32.035 13.345 33.065 14.375 ;
      RECT 33.715 3.685 33.905 3.875 ;
      RECT 34.780 9.145 36.200 10.155 ;
      RECT 34.975 13.345 36.005 14.375 ;
      RECT 35.395 7.885 35.585 8.075 ;
      RECT 36.655 2.005 37.685 3.035 ;
      RECT 36.655 4.105 38.105 5.135 ;
      RECT 37.075 9.145 38.105 10.175 ;
    LAYER Metal3 ;
      RECT 0.905 8.295 4.135 8.505 ;
      RECT 5.525 10.815 8.755 11.025 ;
      RECT 5.945 6.615 10.015 6.825 ;
      RECT 7.205 7.875 35.635 8.085 ;
      RECT 8.465 8.295 29.335 8.505 ;
      RECT 22.745 7.455 24.715 7.665 ;
      RECT 28.205 3.675 33.955 3.885 ;
    LAYER Metal1 ;
      RECT 2.625 4.475 2.835 4.765 ;
      RECT 2.650 1.680 2.810 3.680 ;
      RECT 2.650 3.670 2.810 4.485 ;
      RECT 3.015 8.400 4.965 8.640 ;
      RECT 3.065 10.670 4.915 10.910 ;
      RECT 4.385 4.475 4.595 4.765 ;
      RECT 4.410 1.680 4.570 3.680 ;
      RECT 4.410 3.670 4.570 4.485 ;
      RECT 6.145 4.475 6.355 4.765 ;
      RECT 6.170 1.680 6.330 3.680 ;
      RECT 6.170 3.670 6.330 4.485 ;
      RECT 7.905 4.475 8.115 4.765 ;
      RECT 7.930 1.680 8.090 3.680 ;
      RECT 7.930 3.670 8.090 4.485 ;
      RECT 9.315 8.400 11.265 8.640 ;
      RECT 9.365 10.670 11.215 10.910 ;
      RECT 9.725 3.255 10.395 3.465 ;
      RECT 10.095 1.115 10.305 1.405 ;
      RECT 10.120 1.395 10.280 1.690 ;
      RECT 10.120 1.680 10.280 2.665 ;
      RECT 10.185 3.230 10.395 3.490 ;
      RECT 10.605 3.635 10.815 3.925 ;
      RECT 10.630 1.680 10.790 2.665 ;
      RECT 10.630 2.655 10.790 3.645 ;
      RECT 11.115 1.115 11.325 1.405 ;
      RECT 11.140 1.395 11.300 1.690 ;
      RECT 11.140 1.680 11.300 2.665 ;
      RECT 11.625 3.635 11.835 3.925 ;
      RECT 11.650 1.680 11.810 2.665 ;
      RECT 11.650 2.655 11.810 3.645 ;
      RECT 12.135 1.115 12.345 1.405 ;
      RECT 12.160 1.395 12.320 1.690 ;
      RECT 12.160 1.680 12.320 2.665 ;
      RECT 12.645 3.635 12.855 3.925 ;
      RECT 12.670 1.680 12.830 2.665 ;
      RECT 12.670 2.655 12.830 3.645 ;
      RECT 13.155 1.115 13.365 1.405 ;
      RECT 13.180 1.395 13.340 1.690 ;
      RECT 13.180 1.680 13.340 2.665 ;
      RECT 13.665 3.635 13.875 3.925 ;
      RECT 13.690 1.680 13.850 2.665 ;
      RECT 13.690 2.655 13.850 3.645 ;
      RECT 14.175 1.115 14.385 1.405 ;
      RECT 14.200 1.395 14.360 1.690 ;
      RECT 14.200 1.680 14.360 2.665 ;
      RECT 14.685 3.635 14.895 3.925 ;
      RECT 14.710 1.680 14.870 2.665 ;
      RECT 14.710 2.655 14.870 3.645 ;
      RECT 15.195 1.115 15.405 1.405 ;
      RECT 15.220 1.395 15.380 1.690 ;
      RECT 15.220 1.680 15.380 2.665 ;
      RECT 15.615 8.400 17.565 8.640 ;
      RECT 15.665 10.670 17.515 10.910 ;
      RECT 15.705 3.635 15.915 3.925 ;
      RECT 15.730 1.680 15.890 2.665 ;
      RECT 15.730 2.655 15.890 3.645 ;
      RECT 16.215 1.115 16.425 1.405 ;
      RECT 16.240 1.395 16.400 1.690 ;
      RECT 16.240 1.680 16.400 2.665 ;
      RECT 18.165 4.475 18.375 4.765 ;
      RECT 18.190 1.680 18.350 3.680 ;
      RECT 18.190 3.670 18.350 4.485 ;
      RECT 19.925 4.475 20.135 4.765 ;
      RECT 19.950 1.680 20.110 3.680 ;
      RECT 19.950 3.670 20.110 4.485 ;
      RECT 21.685 4.475 21.895 4.765 ;
      RECT 21.710 1.680 21.870 3.680 ;
      RECT 21.710 3.670 21.870 4.485 ;
      RECT 21.915 8.400 23.865 8.640 ;
      RECT 21.965 10.670 23.815 10.910 ;
      RECT 23.445 4.475 23.655 4.765 ;
      RECT 23.470 1.680 23.630 3.680 ;
      RECT 23.470 3.670 23.630 4.485 ;
      RECT 26.565 4.475 26.775 4.765 ;
      RECT 26.590 1.680 26.750 3.680 ;
      RECT 26.590 3.670 26.750 4.485 ;
      RECT 28.215 8.400 30.165 8.640 ;
      RECT 28.265 10.670 30.115 10.910 ;
      RECT 28.325 4.475 28.535 4.765 ;
      RECT 28.350 1.680 28.510 3.680 ;
      RECT 28.350 3.670 28.510 4.485 ;
      RECT 30.085 4.475 30.295 4.765 ;
      RECT 30.110 1.680 30.270 3.680 ;
      RECT 30.110 3.670 30.270 4.485 ;
      RECT 31.845 4.475 32.055 4.765 ;
      RECT 31.870 1.680 32.030 3.680 ;
      RECT 31.870 3.670 32.030 4.485 ;
      RECT 33.665 3.255 34.335 3.465 ;
      RECT 34.035 1.115 34.245 1.405 ;
      RECT 34.060 1.395 34.220 1.690 ;
      RECT 34.060 1.680 34.220 2.665 ;
      RECT 34.125 3.230 34.335 3.490 ;
      RECT 34.515 8.400 36.465 8.640 ;
      RECT 34.545 3.635 34.755 3.925 ;
      RECT 34.565 10.670 36.415 10.910 ;
      RECT 34.570 1.680 34.730 2.665 ;
      RECT 34.570 2.655 34.730 3.645 ;
      RECT 35.055 1.115 35.265 1.405 ;
      RECT 35.080 1.395 35.240 1.690 ;
      RECT 35.080 1.680 35.240 2.665 ;
      RECT 35.565 3.635 35.775 3.925 ;
      RECT 35.590 1.680 35.750 2.665 ;
      RECT 35.590 2.655 35.750 3.645 ;
      RECT 36.075 1.115 36.285 1.405 ;
      RECT 36.100 1.395 36.260 1.690 ;
      RECT 36.100 1.680 36.260 2.665 ;
      RECT 36.585 3.635 36.795 3.925 ;
      RECT 36.610 1.680 36.770 2.665 ;
      RECT 36.610 2.655 36.770 3.645 ;
      RECT 37.095 1.115 37.305 1.405 ;
      RECT 37.120 1.395 37.280 1.690 ;
      RECT 37.120 1.680 37.280 2.665 ;
      RECT 37.605 3.635 37.815 3.925 ;
      RECT 37.630 1.680 37.790 2.665 ;
      RECT 37.630 2.655 37.790 3.645 ;
      RECT 38.115 1.115 38.325 1.405 ;
      RECT 38.140 1.395 38.300 1.690 ;
      RECT 38.140 1.680 38.300 2.665 ;
      RECT 38.625 3.635 38.835 3.925 ;
      RECT 38.650 1.680 38.810 2.665 ;
      RECT 38.650 2.655 38.810 3.645 ;
      RECT 39.135 1.115 39.345 1.405 ;
      RECT 39.160 1.395 39.320 1.690 ;
      RECT 39.160 1.680 39.320 2.665 ;
      RECT 39.645 3.635 39.855 3.925 ;
      RECT 39.670 1.680 39.830 2.665 ;
      RECT 39.670 2.655 39.830 3.645 ;
      RECT 40.155 1.115 40.365 1.405 ;
      RECT 40.180 1.395 40.340 1.690 ;
      RECT 40.180 1.680 40.340 2.665 ;
    LAYER Metal2 ;
      RECT 0.945 8.255 1.155 14.975 ;
      RECT 3.885 7.855 4.095 8.545 ;
      RECT 3.885 8.375 4.095 8.665 ;
      RECT 5.565 10.775 5.775 14.975 ;
      RECT 7.245 7.835 7.455 14.975 ;
      RECT 8.505 8.255 8.715 11.065 ;
      RECT 9.765 3.215 9.975 6.865 ;
      RECT 10.185 7.855 10.395 8.545 ;
      RECT 10.185 8.375 10.395 8.665 ;
      RECT 16.485 7.825 16.695 8.515 ;
      RECT 16.485 8.375 16.695 8.665 ;
      RECT 22.785 7.415 22.995 8.505 ;
      RECT 22.785 8.375 22.995 8.665 ;
      RECT 24.465 7.415 24.675 14.975 ;
      RECT 28.245 3.635 28.455 5.605 ;
      RECT 29.085 7.855 29.295 8.545 ;
      RECT 29.085 8.375 29.295 8.665 ;
      RECT 33.705 3.215 33.915 3.925 ;
      RECT 35.385 7.825 35.595 8.515 ;
      RECT 35.385 8.375 35.595 8.665 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 3.230 9.095 4.750 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 3.845 9.095 6.655 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 4.685 4.895 6.655 6.025 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 9.530 9.095 11.050 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 9.725 13.295 36.055 14.425 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 10.145 9.095 16.735 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 12.665 1.955 37.735 3.085 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 15.830 9.095 17.350 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 16.025 11.195 29.755 12.325 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 22.130 9.095 23.650 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 22.745 9.095 27.655 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 26.525 4.895 29.755 6.025 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 28.430 9.095 29.950 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 29.045 9.095 38.155 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 36.605 4.055 38.155 5.185 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 3.640 8.875 4.340 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 9.940 8.875 10.640 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 16.240 8.875 16.940 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.170 ;
      RECT 18.550 13.400 20.510 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 22.540 8.875 23.240 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 28.840 8.875 29.540 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.170 ;
      RECT 31.570 13.400 33.530 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 35.140 8.875 35.840 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 2.585 4.515 8.155 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 3.065 8.875 4.915 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 5.525 4.895 6.655 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 9.365 8.875 11.215 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 9.530 10.685 11.050 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 9.725 10.775 10.855 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 10.055 1.115 16.465 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 10.565 3.675 15.955 5.185 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 12.665 1.115 13.795 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 12.665 4.055 13.795 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 15.665 8.875 17.515 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 15.830 10.685 17.350 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 16.025 10.775 17.155 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 18.125 4.515 23.695 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.230 ;
      RECT 18.565 13.295 20.495 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 18.965 11.195 20.095 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 19.805 11.195 20.935 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 20.225 1.955 21.355 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 21.965 8.875 23.815 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 26.525 4.515 32.095 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 26.525 4.895 27.655 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 28.265 8.875 30.115 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 28.430 10.685 29.950 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 28.625 10.775 29.755 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 29.885 13.295 31.015 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.230 ;
      RECT 31.585 13.295 33.515 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 33.995 1.115 40.405 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 34.505 3.675 39.895 5.185 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 34.565 8.875 36.415 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 34.730 10.685 36.250 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 34.925 10.775 36.055 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 36.605 1.115 37.735 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 37.025 4.055 38.155 10.225 ;
  END
END rg_xor2_1

END LIBRARY
