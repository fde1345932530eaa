VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_xor2_1 0 0 ;
  SIZE 38.880 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.765 7.855 9.975 8.545 ;
        RECT 9.765 8.375 9.975 8.665 ;
        RECT 18.585 8.255 18.795 12.705 ;
        RECT 18.585 12.455 18.795 13.585 ;
        RECT 22.365 7.855 22.575 8.545 ;
        RECT 22.365 8.375 22.575 8.665 ;
      LAYER Metal3 ;
        RECT 9.725 8.295 22.615 8.505 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.065 7.825 16.275 8.515 ;
        RECT 16.065 8.375 16.275 8.665 ;
        RECT 19.425 7.835 19.635 12.705 ;
        RECT 19.425 12.455 19.635 13.585 ;
        RECT 28.665 7.825 28.875 8.515 ;
        RECT 28.665 8.375 28.875 8.665 ;
      LAYER Metal3 ;
        RECT 16.025 7.875 28.915 8.085 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.465 7.855 3.675 8.545 ;
        RECT 3.465 8.375 3.675 8.665 ;
        RECT 5.565 8.255 5.775 11.865 ;
        RECT 5.565 11.615 5.775 12.745 ;
      LAYER Metal3 ;
        RECT 3.425 8.295 5.815 8.505 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.865 8.255 33.075 11.865 ;
        RECT 32.865 11.615 33.075 12.745 ;
        RECT 34.965 7.855 35.175 8.545 ;
        RECT 34.965 8.375 35.175 8.665 ;
      LAYER Metal3 ;
        RECT 32.825 8.295 35.215 8.505 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.765 10.645 9.975 10.935 ;
        RECT 9.765 10.775 9.975 11.465 ;
        RECT 12.705 10.775 12.915 14.425 ;
        RECT 12.705 14.275 12.915 14.565 ;
        RECT 21.945 14.135 22.155 15.225 ;
        RECT 21.945 14.975 22.155 16.105 ;
        RECT 28.665 10.645 28.875 10.935 ;
        RECT 28.665 10.815 28.875 14.425 ;
      LAYER Metal3 ;
        RECT 9.725 10.815 12.955 11.025 ;
        RECT 12.665 14.175 28.915 14.385 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.065 10.645 16.275 10.935 ;
        RECT 16.065 10.775 16.275 11.465 ;
        RECT 22.365 10.645 22.575 10.935 ;
        RECT 22.365 10.775 22.575 14.005 ;
        RECT 22.785 13.715 22.995 15.225 ;
        RECT 22.785 14.975 22.995 16.105 ;
        RECT 26.145 13.705 26.355 14.395 ;
        RECT 26.145 14.275 26.355 14.565 ;
      LAYER Metal3 ;
        RECT 16.025 10.815 22.615 11.025 ;
        RECT 22.325 13.755 26.395 13.965 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.605 4.095 2.035 4.305 ;
        RECT 1.785 4.070 1.995 4.330 ;
        RECT 15.885 4.095 16.315 4.305 ;
        RECT 16.065 4.070 16.275 4.330 ;
        RECT 31.845 4.095 32.275 4.305 ;
        RECT 32.025 4.070 32.235 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 38.880 17.325 ;
        RECT 1.785 4.055 1.995 17.325 ;
        RECT 16.065 3.855 16.275 4.545 ;
        RECT 32.025 3.855 32.235 4.545 ;
      LAYER Metal3 ;
        RECT 1.745 4.095 32.275 4.305 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 38.880 19.120 ;
        RECT 3.465 13.715 3.675 14.005 ;
        RECT 3.465 13.995 3.675 17.980 ;
        RECT 11.830 16.700 13.790 17.000 ;
        RECT 11.830 16.990 13.790 17.980 ;
        RECT 25.270 16.700 27.230 17.000 ;
        RECT 25.270 16.990 27.230 17.980 ;
        RECT 34.965 13.715 35.175 14.005 ;
        RECT 34.965 13.995 35.175 17.980 ;
      LAYER Metal2 ;
        RECT 3.465 10.645 3.675 14.005 ;
        RECT 34.965 10.645 35.175 14.005 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 38.880 0.930 ;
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
        RECT 12.670 6.700 13.370 7.060 ;
        RECT 12.670 12.710 13.370 13.070 ;
        RECT 13.190 6.700 13.550 13.070 ;
        RECT 13.190 6.700 19.150 7.060 ;
        RECT 13.190 12.710 19.150 13.070 ;
        RECT 15.630 0.920 15.790 1.690 ;
        RECT 15.630 1.680 15.790 3.680 ;
        RECT 17.390 0.920 17.550 1.690 ;
        RECT 17.390 1.680 17.550 3.680 ;
        RECT 18.790 6.700 19.150 13.070 ;
        RECT 18.970 6.700 19.670 7.060 ;
        RECT 18.970 12.710 19.670 13.070 ;
        RECT 19.150 0.920 19.310 1.690 ;
        RECT 19.150 1.680 19.310 3.680 ;
        RECT 19.490 6.700 19.850 13.070 ;
        RECT 19.490 6.700 25.450 7.060 ;
        RECT 19.490 12.710 25.450 13.070 ;
        RECT 20.910 0.920 21.070 1.690 ;
        RECT 20.910 1.680 21.070 3.680 ;
        RECT 22.670 0.920 22.830 1.690 ;
        RECT 22.670 1.680 22.830 3.680 ;
        RECT 25.090 6.700 25.450 13.070 ;
        RECT 25.270 6.700 25.970 7.060 ;
        RECT 25.270 12.710 25.970 13.070 ;
        RECT 25.790 6.700 26.150 13.070 ;
        RECT 25.790 6.700 31.750 7.060 ;
        RECT 25.790 12.710 31.750 13.070 ;
        RECT 31.390 6.700 31.750 13.070 ;
        RECT 31.570 6.700 32.270 7.060 ;
        RECT 31.570 12.710 32.270 13.070 ;
        RECT 31.590 0.920 31.750 1.690 ;
        RECT 31.590 1.680 31.750 3.680 ;
        RECT 32.090 6.700 32.450 13.070 ;
        RECT 32.090 6.700 38.050 7.060 ;
        RECT 32.090 12.710 38.050 13.070 ;
        RECT 33.350 0.920 33.510 1.690 ;
        RECT 33.350 1.680 33.510 3.680 ;
        RECT 35.110 0.920 35.270 1.690 ;
        RECT 35.110 1.680 35.270 3.680 ;
        RECT 36.870 0.920 37.030 1.690 ;
        RECT 36.870 1.680 37.030 3.680 ;
        RECT 37.690 6.700 38.050 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.270 8.940 3.870 10.360 ;
      RECT 3.475 8.425 3.665 8.615 ;
      RECT 3.475 10.695 3.665 10.885 ;
      RECT 3.475 13.765 3.665 13.955 ;
      RECT 5.155 4.525 5.345 4.715 ;
      RECT 8.095 3.265 8.285 3.455 ;
      RECT 9.570 8.940 10.170 10.360 ;
      RECT 9.775 8.425 9.965 8.615 ;
      RECT 9.775 10.695 9.965 10.885 ;
      RECT 11.455 3.685 11.645 3.875 ;
      RECT 12.715 14.325 12.905 14.515 ;
      RECT 13.975 1.165 14.165 1.355 ;
      RECT 15.870 8.940 16.470 10.360 ;
      RECT 16.075 4.105 16.685 4.715 ;
      RECT 16.075 8.425 16.265 8.615 ;
      RECT 16.075 10.695 16.265 10.885 ;
      RECT 22.170 8.940 22.770 10.360 ;
      RECT 22.375 8.425 22.565 8.615 ;
      RECT 22.375 10.695 22.565 10.885 ;
      RECT 24.055 1.165 24.245 1.355 ;
      RECT 24.055 3.265 24.665 3.875 ;
      RECT 26.155 14.325 26.345 14.515 ;
      RECT 28.470 8.940 29.070 10.360 ;
      RECT 28.675 8.425 28.865 8.615 ;
      RECT 28.675 10.695 28.865 10.885 ;
      RECT 32.035 4.105 32.225 4.295 ;
      RECT 33.295 4.525 33.485 4.715 ;
      RECT 34.770 8.940 35.370 10.360 ;
      RECT 34.975 8.425 35.165 8.615 ;
      RECT 34.975 10.695 35.165 10.885 ;
      RECT 34.975 13.765 35.165 13.955 ;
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
      RECT 4.870 1.750 5.030 3.610 ;
      RECT 5.750 1.750 5.910 3.610 ;
      RECT 6.290 7.255 6.450 12.515 ;
      RECT 6.630 1.750 6.790 3.610 ;
      RECT 6.990 7.255 7.150 12.515 ;
      RECT 7.070 6.800 12.670 6.960 ;
      RECT 7.070 12.810 12.670 12.970 ;
      RECT 8.020 1.750 8.180 2.595 ;
      RECT 8.110 3.280 8.270 3.440 ;
      RECT 8.530 1.750 8.690 2.595 ;
      RECT 9.040 1.750 9.200 2.595 ;
      RECT 9.045 10.710 10.695 10.870 ;
      RECT 9.110 8.440 10.630 8.600 ;
      RECT 9.550 1.750 9.710 2.595 ;
      RECT 10.060 1.750 10.220 2.595 ;
      RECT 10.570 1.750 10.730 2.595 ;
      RECT 11.080 1.750 11.240 2.595 ;
      RECT 11.590 1.750 11.750 2.595 ;
      RECT 11.880 14.340 13.740 14.500 ;
      RECT 11.880 16.770 13.740 16.930 ;
      RECT 12.100 1.750 12.260 2.595 ;
      RECT 12.590 7.255 12.750 12.515 ;
      RECT 12.610 1.750 12.770 2.595 ;
      RECT 13.120 1.750 13.280 2.595 ;
      RECT 13.290 7.255 13.450 12.515 ;
      RECT 13.370 6.800 18.970 6.960 ;
      RECT 13.370 12.810 18.970 12.970 ;
      RECT 13.630 1.750 13.790 2.595 ;
      RECT 14.140 1.750 14.300 2.595 ;
      RECT 15.345 10.710 16.995 10.870 ;
      RECT 15.410 8.440 16.930 8.600 ;
      RECT 15.630 1.750 15.790 3.610 ;
      RECT 16.090 4.120 16.250 4.280 ;
      RECT 16.510 1.750 16.670 3.610 ;
      RECT 17.390 1.750 17.550 3.610 ;
      RECT 18.270 1.750 18.430 3.610 ;
      RECT 18.890 7.255 19.050 12.515 ;
      RECT 19.150 1.750 19.310 3.610 ;
      RECT 19.590 7.255 19.750 12.515 ;
      RECT 19.670 6.800 25.270 6.960 ;
      RECT 19.670 12.810 25.270 12.970 ;
      RECT 20.030 1.750 20.190 3.610 ;
      RECT 20.910 1.750 21.070 3.610 ;
      RECT 21.645 10.710 23.295 10.870 ;
      RECT 21.710 8.440 23.230 8.600 ;
      RECT 21.790 1.750 21.950 3.610 ;
      RECT 22.670 1.750 22.830 3.610 ;
      RECT 23.980 1.750 24.140 2.595 ;
      RECT 24.070 3.280 24.230 3.440 ;
      RECT 24.490 1.750 24.650 2.595 ;
      RECT 25.000 1.750 25.160 2.595 ;
      RECT 25.190 7.255 25.350 12.515 ;
      RECT 25.320 14.340 27.180 14.500 ;
      RECT 25.320 16.770 27.180 16.930 ;
      RECT 25.510 1.750 25.670 2.595 ;
      RECT 25.890 7.255 26.050 12.515 ;
      RECT 25.970 6.800 31.570 6.960 ;
      RECT 25.970 12.810 31.570 12.970 ;
      RECT 26.020 1.750 26.180 2.595 ;
      RECT 26.530 1.750 26.690 2.595 ;
      RECT 27.040 1.750 27.200 2.595 ;
      RECT 27.550 1.750 27.710 2.595 ;
      RECT 27.945 10.710 29.595 10.870 ;
      RECT 28.010 8.440 29.530 8.600 ;
      RECT 28.060 1.750 28.220 2.595 ;
      RECT 28.570 1.750 28.730 2.595 ;
      RECT 29.080 1.750 29.240 2.595 ;
      RECT 29.590 1.750 29.750 2.595 ;
      RECT 30.100 1.750 30.260 2.595 ;
      RECT 31.490 7.255 31.650 12.515 ;
      RECT 31.590 1.750 31.750 3.610 ;
      RECT 32.050 4.120 32.210 4.280 ;
      RECT 32.190 7.255 32.350 12.515 ;
      RECT 32.270 6.800 37.870 6.960 ;
      RECT 32.270 12.810 37.870 12.970 ;
      RECT 32.470 1.750 32.630 3.610 ;
      RECT 33.350 1.750 33.510 3.610 ;
      RECT 34.230 1.750 34.390 3.610 ;
      RECT 34.245 10.710 35.895 10.870 ;
      RECT 34.310 8.440 35.830 8.600 ;
      RECT 35.110 1.750 35.270 3.610 ;
      RECT 35.990 1.750 36.150 3.610 ;
      RECT 36.870 1.750 37.030 3.610 ;
      RECT 37.790 7.255 37.950 12.515 ;
    LAYER Metal1 ;
      RECT 2.205 4.515 5.910 4.725 ;
      RECT 2.230 1.680 2.390 3.680 ;
      RECT 2.230 3.670 2.390 4.620 ;
      RECT 2.595 8.400 4.545 8.640 ;
      RECT 2.645 10.670 4.495 10.910 ;
      RECT 3.220 8.875 3.920 10.430 ;
      RECT 3.990 1.680 4.150 3.680 ;
      RECT 3.990 3.670 4.150 4.620 ;
      RECT 5.750 1.680 5.910 3.680 ;
      RECT 5.750 3.670 5.910 4.620 ;
      RECT 7.905 3.255 8.335 3.465 ;
      RECT 8.020 1.155 14.300 1.365 ;
      RECT 8.020 1.260 8.180 1.690 ;
      RECT 8.020 1.680 8.180 2.665 ;
      RECT 8.085 3.230 8.295 3.490 ;
      RECT 8.505 3.675 13.790 3.885 ;
      RECT 8.530 1.680 8.690 2.665 ;
      RECT 8.530 2.655 8.690 3.780 ;
      RECT 8.895 8.400 10.845 8.640 ;
      RECT 8.945 10.670 10.795 10.910 ;
      RECT 9.040 1.260 9.200 1.690 ;
      RECT 9.040 1.680 9.200 2.665 ;
      RECT 9.520 8.875 10.220 10.430 ;
      RECT 9.550 1.680 9.710 2.665 ;
      RECT 9.550 2.655 9.710 3.780 ;
      RECT 10.060 1.260 10.220 1.690 ;
      RECT 10.060 1.680 10.220 2.665 ;
      RECT 10.570 1.680 10.730 2.665 ;
      RECT 10.570 2.655 10.730 3.780 ;
      RECT 11.080 1.260 11.240 1.690 ;
      RECT 11.080 1.680 11.240 2.665 ;
      RECT 11.590 1.680 11.750 2.665 ;
      RECT 11.590 2.655 11.750 3.780 ;
      RECT 11.830 14.270 13.790 14.570 ;
      RECT 12.100 1.260 12.260 1.690 ;
      RECT 12.100 1.680 12.260 2.665 ;
      RECT 12.610 1.680 12.770 2.665 ;
      RECT 12.610 2.655 12.770 3.780 ;
      RECT 13.120 1.260 13.280 1.690 ;
      RECT 13.120 1.680 13.280 2.665 ;
      RECT 13.630 1.680 13.790 2.665 ;
      RECT 13.630 2.655 13.790 3.780 ;
      RECT 14.140 1.260 14.300 1.690 ;
      RECT 14.140 1.680 14.300 2.665 ;
      RECT 15.195 8.400 17.145 8.640 ;
      RECT 15.245 10.670 17.095 10.910 ;
      RECT 15.820 8.875 16.520 10.430 ;
      RECT 16.375 4.515 16.805 4.725 ;
      RECT 16.485 4.515 22.155 4.725 ;
      RECT 16.510 1.680 16.670 3.680 ;
      RECT 16.510 3.670 16.670 4.620 ;
      RECT 18.270 1.680 18.430 3.680 ;
      RECT 18.270 3.670 18.430 4.620 ;
      RECT 20.030 1.680 20.190 3.680 ;
      RECT 20.030 3.670 20.190 4.620 ;
      RECT 21.495 8.400 23.445 8.640 ;
      RECT 21.545 10.670 23.395 10.910 ;
      RECT 21.790 1.680 21.950 3.680 ;
      RECT 21.790 3.670 21.950 4.620 ;
      RECT 22.120 8.875 22.820 10.430 ;
      RECT 23.865 3.255 24.295 3.465 ;
      RECT 23.935 1.155 24.365 1.365 ;
      RECT 23.980 1.155 30.260 1.365 ;
      RECT 23.980 1.260 24.140 1.690 ;
      RECT 23.980 1.680 24.140 2.665 ;
      RECT 24.045 3.230 24.255 3.490 ;
      RECT 24.355 3.675 24.785 3.885 ;
      RECT 24.465 3.675 29.750 3.885 ;
      RECT 24.490 1.680 24.650 2.665 ;
      RECT 24.490 2.655 24.650 3.780 ;
      RECT 25.000 1.260 25.160 1.690 ;
      RECT 25.000 1.680 25.160 2.665 ;
      RECT 25.270 14.270 27.230 14.570 ;
      RECT 25.510 1.680 25.670 2.665 ;
      RECT 25.510 2.655 25.670 3.780 ;
      RECT 26.020 1.260 26.180 1.690 ;
      RECT 26.020 1.680 26.180 2.665 ;
      RECT 26.530 1.680 26.690 2.665 ;
      RECT 26.530 2.655 26.690 3.780 ;
      RECT 27.040 1.260 27.200 1.690 ;
      RECT 27.040 1.680 27.200 2.665 ;
      RECT 27.550 1.680 27.710 2.665 ;
      RECT 27.550 2.655 27.710 3.780 ;
      RECT 27.795 8.400 29.745 8.640 ;
      RECT 27.845 10.670 29.695 10.910 ;
      RECT 28.060 1.260 28.220 1.690 ;
      RECT 28.060 1.680 28.220 2.665 ;
      RECT 28.420 8.875 29.120 10.430 ;
      RECT 28.570 1.680 28.730 2.665 ;
      RECT 28.570 2.655 28.730 3.780 ;
      RECT 29.080 1.260 29.240 1.690 ;
      RECT 29.080 1.680 29.240 2.665 ;
      RECT 29.590 1.680 29.750 2.665 ;
      RECT 29.590 2.655 29.750 3.780 ;
      RECT 30.100 1.260 30.260 1.690 ;
      RECT 30.100 1.680 30.260 2.665 ;
      RECT 32.445 4.515 36.150 4.725 ;
      RECT 32.470 1.680 32.630 3.680 ;
      RECT 32.470 3.670 32.630 4.620 ;
      RECT 34.095 8.400 36.045 8.640 ;
      RECT 34.145 10.670 35.995 10.910 ;
      RECT 34.230 1.680 34.390 3.680 ;
      RECT 34.230 3.670 34.390 4.620 ;
      RECT 34.720 8.875 35.420 10.430 ;
      RECT 35.990 1.680 36.150 3.680 ;
      RECT 35.990 3.670 36.150 4.620 ;
    LAYER Via2 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 3.475 8.305 3.665 8.495 ;
      RECT 3.895 9.145 4.085 9.335 ;
      RECT 5.155 3.265 5.345 3.455 ;
      RECT 5.155 9.145 5.345 9.335 ;
      RECT 5.575 8.305 5.765 8.495 ;
      RECT 8.095 3.265 8.285 3.455 ;
      RECT 9.775 8.305 9.965 8.495 ;
      RECT 9.775 10.825 9.965 11.015 ;
      RECT 10.195 9.145 10.385 9.335 ;
      RECT 11.455 9.145 11.645 9.335 ;
      RECT 12.715 10.825 12.905 11.015 ;
      RECT 12.715 14.185 12.905 14.375 ;
      RECT 13.975 1.165 14.165 1.355 ;
      RECT 13.975 4.525 14.165 4.715 ;
      RECT 15.655 9.145 15.845 9.335 ;
      RECT 16.075 4.105 16.685 4.715 ;
      RECT 16.075 7.885 16.265 8.075 ;
      RECT 16.075 10.825 16.265 11.015 ;
      RECT 18.595 8.305 18.785 8.495 ;
      RECT 19.435 7.885 19.625 8.075 ;
      RECT 21.955 13.765 22.985 14.375 ;
      RECT 22.375 8.305 22.565 8.495 ;
      RECT 22.375 10.825 22.565 11.015 ;
      RECT 22.795 9.145 22.985 9.335 ;
      RECT 24.055 1.165 24.245 1.355 ;
      RECT 24.055 3.265 24.245 3.455 ;
      RECT 24.475 9.145 24.665 9.335 ;
      RECT 26.155 13.765 26.345 13.955 ;
      RECT 28.255 9.145 28.445 9.335 ;
      RECT 28.675 7.885 28.865 8.075 ;
      RECT 28.675 14.185 28.865 14.375 ;
      RECT 32.035 4.105 32.225 4.295 ;
      RECT 32.875 8.305 33.065 8.495 ;
      RECT 33.295 3.265 33.485 3.455 ;
      RECT 33.295 9.145 33.485 9.335 ;
      RECT 34.555 9.145 34.745 9.335 ;
      RECT 34.975 8.305 35.165 8.495 ;
    LAYER Metal2 ;
      RECT 2.645 8.875 4.495 10.430 ;
      RECT 5.145 3.215 5.355 9.385 ;
      RECT 8.085 3.015 8.295 3.705 ;
      RECT 8.945 8.875 10.795 10.430 ;
      RECT 11.445 3.635 11.655 9.385 ;
      RECT 13.965 1.115 14.175 4.765 ;
      RECT 15.245 8.875 17.095 10.430 ;
      RECT 16.485 4.275 16.695 4.965 ;
      RECT 21.545 8.875 23.395 10.430 ;
      RECT 24.045 0.915 24.255 1.605 ;
      RECT 24.045 3.015 24.255 3.705 ;
      RECT 24.465 3.635 24.675 9.385 ;
      RECT 27.845 8.875 29.695 10.430 ;
      RECT 33.285 3.215 33.495 9.385 ;
      RECT 34.145 8.875 35.995 10.430 ;
    LAYER Metal3 ;
      RECT 3.845 9.135 5.395 9.345 ;
      RECT 5.105 3.255 8.335 3.465 ;
      RECT 10.145 9.135 15.895 9.345 ;
      RECT 13.925 1.155 24.295 1.365 ;
      RECT 13.925 4.515 16.735 4.725 ;
      RECT 22.745 9.135 28.495 9.345 ;
      RECT 24.005 3.255 33.535 3.465 ;
      RECT 33.245 9.135 34.795 9.345 ;
  END
END rg_xor2_1

END LIBRARY
