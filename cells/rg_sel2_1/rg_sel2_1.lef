VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_sel2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_sel2_1 0 0 ;
  SIZE 39.840 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.135 12.455 9.765 13.585 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.395 12.455 11.025 13.585 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.095 12.455 4.725 13.585 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.775 12.455 6.405 13.585 ;
    END
  END BN
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.315 7.415 0.945 8.545 ;
    END
  END S
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.935 6.575 26.565 7.705 ;
    END
  END SN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.405 14.975 34.375 16.105 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 26.945 14.135 28.075 16.105 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 13.925 4.515 14.595 4.725 ;
        RECT 14.385 4.490 14.595 4.750 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 39.840 17.325 ;
        RECT 13.965 4.475 14.175 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 39.840 19.120 ;
        RECT 23.680 16.810 27.140 17.110 ;
        RECT 23.680 17.100 27.140 17.980 ;
        RECT 34.600 16.810 38.060 17.110 ;
        RECT 34.600 17.100 38.060 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 39.840 0.930 ;
        RECT 13.190 0.920 13.550 6.890 ;
        RECT 13.190 6.700 13.550 13.070 ;
        RECT 13.190 6.700 19.150 7.060 ;
        RECT 13.190 12.710 19.150 13.070 ;
        RECT 13.950 0.920 14.110 2.110 ;
        RECT 13.950 2.100 14.110 4.100 ;
        RECT 15.710 0.920 15.870 2.110 ;
        RECT 15.710 2.100 15.870 4.100 ;
        RECT 17.470 0.920 17.630 2.110 ;
        RECT 17.470 2.100 17.630 4.100 ;
        RECT 18.790 6.700 19.150 13.070 ;
        RECT 18.970 6.700 19.670 7.060 ;
        RECT 18.970 12.710 19.670 13.070 ;
        RECT 19.230 0.920 19.390 2.110 ;
        RECT 19.230 2.100 19.390 4.100 ;
        RECT 19.490 6.700 19.850 13.070 ;
        RECT 19.490 6.700 25.450 7.060 ;
        RECT 19.490 12.710 25.450 13.070 ;
        RECT 20.990 0.920 21.150 2.110 ;
        RECT 20.990 2.100 21.150 4.100 ;
        RECT 22.750 0.920 22.910 2.110 ;
        RECT 22.750 2.100 22.910 4.100 ;
        RECT 24.510 0.920 24.670 2.110 ;
        RECT 24.510 2.100 24.670 4.100 ;
        RECT 25.090 6.700 25.450 13.070 ;
        RECT 25.270 6.700 25.970 7.060 ;
        RECT 25.270 12.710 25.970 13.070 ;
        RECT 25.790 6.700 26.150 13.070 ;
        RECT 25.790 6.700 31.750 7.060 ;
        RECT 25.790 12.710 31.750 13.070 ;
        RECT 26.270 0.920 26.430 2.110 ;
        RECT 26.270 2.100 26.430 4.100 ;
        RECT 31.390 6.700 31.750 13.070 ;
        RECT 31.570 6.700 32.270 7.060 ;
        RECT 31.570 12.710 32.270 13.070 ;
        RECT 32.090 6.700 32.450 13.070 ;
        RECT 32.090 6.700 38.050 7.060 ;
        RECT 32.090 12.710 38.050 13.070 ;
        RECT 37.690 6.700 38.050 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.535 3.685 0.725 3.875 ;
      RECT 1.285 1.585 1.475 1.775 ;
      RECT 1.795 4.105 1.985 4.295 ;
      RECT 2.305 1.585 2.495 1.775 ;
      RECT 2.815 4.105 3.005 4.295 ;
      RECT 3.325 1.585 3.515 1.775 ;
      RECT 3.835 4.105 4.025 4.295 ;
      RECT 4.345 1.585 4.535 1.775 ;
      RECT 4.855 4.105 5.045 4.295 ;
      RECT 5.365 1.585 5.555 1.775 ;
      RECT 5.875 4.105 6.065 4.295 ;
      RECT 6.385 1.585 6.575 1.775 ;
      RECT 6.895 4.105 7.085 4.295 ;
      RECT 7.405 1.585 7.595 1.775 ;
      RECT 7.915 4.105 8.105 4.295 ;
      RECT 8.425 1.585 8.615 1.775 ;
      RECT 8.935 4.105 9.125 4.295 ;
      RECT 9.445 1.585 9.635 1.775 ;
      RECT 9.955 4.105 10.145 4.295 ;
      RECT 10.465 1.585 10.655 1.775 ;
      RECT 10.975 4.105 11.165 4.295 ;
      RECT 11.485 1.585 11.675 1.775 ;
      RECT 11.995 4.105 12.185 4.295 ;
      RECT 12.505 1.585 12.695 1.775 ;
      RECT 13.975 4.525 14.165 4.715 ;
      RECT 14.395 7.885 14.585 8.075 ;
      RECT 14.815 4.945 15.005 5.135 ;
      RECT 15.460 10.695 16.880 11.295 ;
      RECT 15.870 8.940 16.470 10.360 ;
      RECT 16.075 7.885 16.265 8.075 ;
      RECT 16.075 8.425 16.265 8.615 ;
      RECT 16.575 4.945 16.765 5.135 ;
      RECT 18.335 4.945 18.525 5.135 ;
      RECT 20.095 4.945 20.285 5.135 ;
      RECT 21.760 10.695 23.180 11.295 ;
      RECT 21.855 4.945 22.045 5.135 ;
      RECT 22.170 8.940 22.770 10.360 ;
      RECT 22.375 8.425 22.565 8.615 ;
      RECT 23.615 4.945 23.805 5.135 ;
      RECT 23.880 14.325 26.940 14.515 ;
      RECT 25.375 4.945 25.565 5.135 ;
      RECT 27.415 3.685 27.605 3.875 ;
      RECT 27.745 1.585 27.935 1.775 ;
      RECT 28.060 10.695 29.480 11.295 ;
      RECT 28.255 4.105 28.445 4.295 ;
      RECT 28.470 8.940 29.070 10.360 ;
      RECT 28.675 8.425 28.865 8.615 ;
      RECT 28.765 1.585 28.955 1.775 ;
      RECT 29.275 4.105 29.465 4.295 ;
      RECT 29.785 1.585 29.975 1.775 ;
      RECT 30.295 4.105 30.485 4.295 ;
      RECT 30.805 1.585 30.995 1.775 ;
      RECT 31.315 4.105 31.505 4.295 ;
      RECT 31.825 1.585 32.015 1.775 ;
      RECT 32.335 4.105 32.525 4.295 ;
      RECT 32.845 1.585 33.035 1.775 ;
      RECT 33.355 4.105 33.545 4.295 ;
      RECT 33.865 1.585 34.055 1.775 ;
      RECT 34.360 10.695 35.780 11.295 ;
      RECT 34.375 4.105 34.565 4.295 ;
      RECT 34.770 8.940 35.370 10.360 ;
      RECT 34.800 14.325 37.860 14.515 ;
      RECT 34.885 1.585 35.075 1.775 ;
      RECT 34.975 8.425 35.165 8.615 ;
      RECT 35.395 4.105 35.585 4.295 ;
      RECT 35.905 1.585 36.095 1.775 ;
      RECT 36.415 4.105 36.605 4.295 ;
      RECT 36.925 1.585 37.115 1.775 ;
      RECT 37.435 4.105 37.625 4.295 ;
      RECT 37.945 1.585 38.135 1.775 ;
      RECT 38.455 4.105 38.645 4.295 ;
      RECT 38.965 1.585 39.155 1.775 ;
    LAYER Cont ;
      RECT 1.300 2.170 1.460 2.330 ;
      RECT 1.300 2.810 1.460 2.970 ;
      RECT 1.390 3.700 1.550 3.860 ;
      RECT 1.810 2.170 1.970 2.330 ;
      RECT 1.810 2.810 1.970 2.970 ;
      RECT 2.320 2.170 2.480 2.330 ;
      RECT 2.320 2.810 2.480 2.970 ;
      RECT 2.830 2.170 2.990 2.330 ;
      RECT 2.830 2.810 2.990 2.970 ;
      RECT 3.340 2.170 3.500 2.330 ;
      RECT 3.340 2.810 3.500 2.970 ;
      RECT 3.850 2.170 4.010 2.330 ;
      RECT 3.850 2.810 4.010 2.970 ;
      RECT 4.360 2.170 4.520 2.330 ;
      RECT 4.360 2.810 4.520 2.970 ;
      RECT 4.870 2.170 5.030 2.330 ;
      RECT 4.870 2.810 5.030 2.970 ;
      RECT 5.380 2.170 5.540 2.330 ;
      RECT 5.380 2.810 5.540 2.970 ;
      RECT 5.890 2.170 6.050 2.330 ;
      RECT 5.890 2.810 6.050 2.970 ;
      RECT 6.400 2.170 6.560 2.330 ;
      RECT 6.400 2.810 6.560 2.970 ;
      RECT 6.910 2.170 7.070 2.330 ;
      RECT 6.910 2.810 7.070 2.970 ;
      RECT 7.420 2.170 7.580 2.330 ;
      RECT 7.420 2.810 7.580 2.970 ;
      RECT 7.930 2.170 8.090 2.330 ;
      RECT 7.930 2.810 8.090 2.970 ;
      RECT 8.440 2.170 8.600 2.330 ;
      RECT 8.440 2.810 8.600 2.970 ;
      RECT 8.950 2.170 9.110 2.330 ;
      RECT 8.950 2.810 9.110 2.970 ;
      RECT 9.460 2.170 9.620 2.330 ;
      RECT 9.460 2.810 9.620 2.970 ;
      RECT 9.970 2.170 10.130 2.330 ;
      RECT 9.970 2.810 10.130 2.970 ;
      RECT 10.480 2.170 10.640 2.330 ;
      RECT 10.480 2.810 10.640 2.970 ;
      RECT 10.990 2.170 11.150 2.330 ;
      RECT 10.990 2.810 11.150 2.970 ;
      RECT 11.500 2.170 11.660 2.330 ;
      RECT 11.500 2.810 11.660 2.970 ;
      RECT 12.010 2.170 12.170 2.330 ;
      RECT 12.010 2.810 12.170 2.970 ;
      RECT 12.520 2.170 12.680 2.330 ;
      RECT 12.520 2.810 12.680 2.970 ;
      RECT 13.290 7.255 13.450 12.515 ;
      RECT 13.370 6.800 18.970 6.960 ;
      RECT 13.370 12.810 18.970 12.970 ;
      RECT 13.950 2.170 14.110 4.030 ;
      RECT 14.410 4.540 14.570 4.700 ;
      RECT 14.830 2.170 14.990 4.030 ;
      RECT 15.345 10.710 16.995 10.870 ;
      RECT 15.410 8.440 16.930 8.600 ;
      RECT 15.710 2.170 15.870 4.030 ;
      RECT 16.590 2.170 16.750 4.030 ;
      RECT 17.470 2.170 17.630 4.030 ;
      RECT 18.350 2.170 18.510 4.030 ;
      RECT 18.890 7.255 19.050 12.515 ;
      RECT 19.230 2.170 19.390 4.030 ;
      RECT 19.590 7.255 19.750 12.515 ;
      RECT 19.670 6.800 25.270 6.960 ;
      RECT 19.670 12.810 25.270 12.970 ;
      RECT 20.110 2.170 20.270 4.030 ;
      RECT 20.990 2.170 21.150 4.030 ;
      RECT 21.645 10.710 23.295 10.870 ;
      RECT 21.710 8.440 23.230 8.600 ;
      RECT 21.870 2.170 22.030 4.030 ;
      RECT 22.750 2.170 22.910 4.030 ;
      RECT 23.630 2.170 23.790 4.030 ;
      RECT 23.730 14.340 27.090 14.500 ;
      RECT 23.730 16.880 27.090 17.040 ;
      RECT 24.510 2.170 24.670 4.030 ;
      RECT 25.190 7.255 25.350 12.515 ;
      RECT 25.390 2.170 25.550 4.030 ;
      RECT 25.890 7.255 26.050 12.515 ;
      RECT 25.970 6.800 31.570 6.960 ;
      RECT 25.970 12.810 31.570 12.970 ;
      RECT 26.270 2.170 26.430 4.030 ;
      RECT 27.760 2.170 27.920 2.330 ;
      RECT 27.760 2.810 27.920 2.970 ;
      RECT 27.850 3.700 28.010 3.860 ;
      RECT 27.945 10.710 29.595 10.870 ;
      RECT 28.010 8.440 29.530 8.600 ;
      RECT 28.270 2.170 28.430 2.330 ;
      RECT 28.270 2.810 28.430 2.970 ;
      RECT 28.780 2.170 28.940 2.330 ;
      RECT 28.780 2.810 28.940 2.970 ;
      RECT 29.290 2.170 29.450 2.330 ;
      RECT 29.290 2.810 29.450 2.970 ;
      RECT 29.800 2.170 29.960 2.330 ;
      RECT 29.800 2.810 29.960 2.970 ;
      RECT 30.310 2.170 30.470 2.330 ;
      RECT 30.310 2.810 30.470 2.970 ;
      RECT 30.820 2.170 30.980 2.330 ;
      RECT 30.820 2.810 30.980 2.970 ;
      RECT 31.330 2.170 31.490 2.330 ;
      RECT 31.330 2.810 31.490 2.970 ;
      RECT 31.490 7.255 31.650 12.515 ;
      RECT 31.840 2.170 32.000 2.330 ;
      RECT 31.840 2.810 32.000 2.970 ;
      RECT 32.190 7.255 32.350 12.515 ;
      RECT 32.270 6.800 37.870 6.960 ;
      RECT 32.270 12.810 37.870 12.970 ;
      RECT 32.350 2.170 32.510 2.330 ;
      RECT 32.350 2.810 32.510 2.970 ;
      RECT 32.860 2.170 33.020 2.330 ;
      RECT 32.860 2.810 33.020 2.970 ;
      RECT 33.370 2.170 33.530 2.330 ;
      RECT 33.370 2.810 33.530 2.970 ;
      RECT 33.880 2.170 34.040 2.330 ;
      RECT 33.880 2.810 34.040 2.970 ;
      RECT 34.245 10.710 35.895 10.870 ;
      RECT 34.310 8.440 35.830 8.600 ;
      RECT 34.390 2.170 34.550 2.330 ;
      RECT 34.390 2.810 34.550 2.970 ;
      RECT 34.650 14.340 38.010 14.500 ;
      RECT 34.650 16.880 38.010 17.040 ;
      RECT 34.900 2.170 35.060 2.330 ;
      RECT 34.900 2.810 35.060 2.970 ;
      RECT 35.410 2.170 35.570 2.330 ;
      RECT 35.410 2.810 35.570 2.970 ;
      RECT 35.920 2.170 36.080 2.330 ;
      RECT 35.920 2.810 36.080 2.970 ;
      RECT 36.430 2.170 36.590 2.330 ;
      RECT 36.430 2.810 36.590 2.970 ;
      RECT 36.940 2.170 37.100 2.330 ;
      RECT 36.940 2.810 37.100 2.970 ;
      RECT 37.450 2.170 37.610 2.330 ;
      RECT 37.450 2.810 37.610 2.970 ;
      RECT 37.790 7.255 37.950 12.515 ;
      RECT 37.960 2.170 38.120 2.330 ;
      RECT 37.960 2.810 38.120 2.970 ;
      RECT 38.470 2.170 38.630 2.330 ;
      RECT 38.470 2.810 38.630 2.970 ;
      RECT 38.980 2.170 39.140 2.330 ;
      RECT 38.980 2.810 39.140 2.970 ;
    LAYER Via2 ;
      RECT 4.315 7.045 4.505 7.235 ;
      RECT 5.995 1.585 7.865 3.455 ;
      RECT 5.995 4.525 8.705 6.395 ;
      RECT 5.995 7.465 6.185 7.655 ;
      RECT 6.835 8.725 8.705 10.595 ;
      RECT 9.355 7.885 9.545 8.075 ;
      RECT 10.615 11.665 10.805 11.855 ;
      RECT 13.135 5.365 13.745 5.975 ;
      RECT 13.135 7.045 13.745 7.655 ;
      RECT 14.395 11.665 14.585 11.855 ;
      RECT 15.235 11.665 17.525 14.375 ;
      RECT 15.460 9.145 16.880 10.155 ;
      RECT 19.435 1.165 21.305 3.455 ;
      RECT 21.535 14.605 23.405 16.475 ;
      RECT 21.760 9.145 23.180 10.155 ;
      RECT 22.375 7.885 22.565 8.075 ;
      RECT 24.475 14.185 29.705 16.475 ;
      RECT 26.155 3.685 26.345 3.875 ;
      RECT 26.995 5.365 27.605 5.975 ;
      RECT 26.995 7.465 27.605 8.075 ;
      RECT 27.415 3.685 27.605 3.875 ;
      RECT 28.060 9.145 29.480 10.155 ;
      RECT 28.675 7.885 28.865 8.075 ;
      RECT 31.195 4.525 34.325 6.395 ;
      RECT 31.195 8.725 33.065 10.595 ;
      RECT 32.455 1.165 34.325 3.035 ;
      RECT 32.455 11.665 37.265 13.535 ;
      RECT 34.360 9.145 35.780 10.155 ;
      RECT 34.975 7.465 35.165 7.655 ;
    LAYER Metal3 ;
      RECT 4.265 7.035 13.795 7.245 ;
      RECT 5.945 7.455 13.375 7.665 ;
      RECT 9.305 7.875 22.615 8.085 ;
      RECT 10.565 11.655 14.635 11.865 ;
      RECT 13.085 5.355 27.235 5.565 ;
      RECT 13.505 5.775 27.655 5.985 ;
      RECT 26.105 3.675 27.655 3.885 ;
      RECT 26.945 7.455 35.215 7.665 ;
      RECT 27.365 7.875 28.915 8.085 ;
    LAYER Metal1 ;
      RECT 0.485 3.675 1.575 3.885 ;
      RECT 1.275 1.535 1.485 1.825 ;
      RECT 1.300 1.815 1.460 2.110 ;
      RECT 1.300 2.100 1.460 3.040 ;
      RECT 1.365 3.650 1.575 3.910 ;
      RECT 1.785 4.055 1.995 4.345 ;
      RECT 1.810 2.100 1.970 3.040 ;
      RECT 1.810 3.030 1.970 4.065 ;
      RECT 2.295 1.535 2.505 1.825 ;
      RECT 2.320 1.815 2.480 2.110 ;
      RECT 2.320 2.100 2.480 3.040 ;
      RECT 2.805 4.055 3.015 4.345 ;
      RECT 2.830 2.100 2.990 3.040 ;
      RECT 2.830 3.030 2.990 4.065 ;
      RECT 3.315 1.535 3.525 1.825 ;
      RECT 3.340 1.815 3.500 2.110 ;
      RECT 3.340 2.100 3.500 3.040 ;
      RECT 3.825 4.055 4.035 4.345 ;
      RECT 3.850 2.100 4.010 3.040 ;
      RECT 3.850 3.030 4.010 4.065 ;
      RECT 4.335 1.535 4.545 1.825 ;
      RECT 4.360 1.815 4.520 2.110 ;
      RECT 4.360 2.100 4.520 3.040 ;
      RECT 4.845 4.055 5.055 4.345 ;
      RECT 4.870 2.100 5.030 3.040 ;
      RECT 4.870 3.030 5.030 4.065 ;
      RECT 5.355 1.535 5.565 1.825 ;
      RECT 5.380 1.815 5.540 2.110 ;
      RECT 5.380 2.100 5.540 3.040 ;
      RECT 5.865 4.055 6.075 4.345 ;
      RECT 5.890 2.100 6.050 3.040 ;
      RECT 5.890 3.030 6.050 4.065 ;
      RECT 6.375 1.535 6.585 1.825 ;
      RECT 6.400 1.815 6.560 2.110 ;
      RECT 6.400 2.100 6.560 3.040 ;
      RECT 6.885 4.055 7.095 4.345 ;
      RECT 6.910 2.100 7.070 3.040 ;
      RECT 6.910 3.030 7.070 4.065 ;
      RECT 7.395 1.535 7.605 1.825 ;
      RECT 7.420 1.815 7.580 2.110 ;
      RECT 7.420 2.100 7.580 3.040 ;
      RECT 7.905 4.055 8.115 4.345 ;
      RECT 7.930 2.100 8.090 3.040 ;
      RECT 7.930 3.030 8.090 4.065 ;
      RECT 8.415 1.535 8.625 1.825 ;
      RECT 8.440 1.815 8.600 2.110 ;
      RECT 8.440 2.100 8.600 3.040 ;
      RECT 8.925 4.055 9.135 4.345 ;
      RECT 8.950 2.100 9.110 3.040 ;
      RECT 8.950 3.030 9.110 4.065 ;
      RECT 9.435 1.535 9.645 1.825 ;
      RECT 9.460 1.815 9.620 2.110 ;
      RECT 9.460 2.100 9.620 3.040 ;
      RECT 9.945 4.055 10.155 4.345 ;
      RECT 9.970 2.100 10.130 3.040 ;
      RECT 9.970 3.030 10.130 4.065 ;
      RECT 10.455 1.535 10.665 1.825 ;
      RECT 10.480 1.815 10.640 2.110 ;
      RECT 10.480 2.100 10.640 3.040 ;
      RECT 10.965 4.055 11.175 4.345 ;
      RECT 10.990 2.100 11.150 3.040 ;
      RECT 10.990 3.030 11.150 4.065 ;
      RECT 11.475 1.535 11.685 1.825 ;
      RECT 11.500 1.815 11.660 2.110 ;
      RECT 11.500 2.100 11.660 3.040 ;
      RECT 11.985 4.055 12.195 4.345 ;
      RECT 12.010 2.100 12.170 3.040 ;
      RECT 12.010 3.030 12.170 4.065 ;
      RECT 12.495 1.535 12.705 1.825 ;
      RECT 12.520 1.815 12.680 2.110 ;
      RECT 12.520 2.100 12.680 3.040 ;
      RECT 14.345 7.875 16.315 8.085 ;
      RECT 14.805 4.895 15.015 5.185 ;
      RECT 14.830 2.100 14.990 4.100 ;
      RECT 14.830 4.090 14.990 4.905 ;
      RECT 15.195 8.400 17.145 8.640 ;
      RECT 16.565 4.895 16.775 5.185 ;
      RECT 16.590 2.100 16.750 4.100 ;
      RECT 16.590 4.090 16.750 4.905 ;
      RECT 18.325 4.895 18.535 5.185 ;
      RECT 18.350 2.100 18.510 4.100 ;
      RECT 18.350 4.090 18.510 4.905 ;
      RECT 20.085 4.895 20.295 5.185 ;
      RECT 20.110 2.100 20.270 4.100 ;
      RECT 20.110 4.090 20.270 4.905 ;
      RECT 21.495 8.400 23.445 8.640 ;
      RECT 21.845 4.895 22.055 5.185 ;
      RECT 21.870 2.100 22.030 4.100 ;
      RECT 21.870 4.090 22.030 4.905 ;
      RECT 23.605 4.895 23.815 5.185 ;
      RECT 23.630 2.100 23.790 4.100 ;
      RECT 23.630 4.090 23.790 4.905 ;
      RECT 25.365 4.895 25.575 5.185 ;
      RECT 25.390 2.100 25.550 4.100 ;
      RECT 25.390 4.090 25.550 4.905 ;
      RECT 27.365 3.675 28.035 3.885 ;
      RECT 27.735 1.535 27.945 1.825 ;
      RECT 27.760 1.815 27.920 2.110 ;
      RECT 27.760 2.100 27.920 3.040 ;
      RECT 27.795 8.400 29.745 8.640 ;
      RECT 27.825 3.650 28.035 3.910 ;
      RECT 28.245 4.055 28.455 4.345 ;
      RECT 28.270 2.100 28.430 3.040 ;
      RECT 28.270 3.030 28.430 4.065 ;
      RECT 28.755 1.535 28.965 1.825 ;
      RECT 28.780 1.815 28.940 2.110 ;
      RECT 28.780 2.100 28.940 3.040 ;
      RECT 29.265 4.055 29.475 4.345 ;
      RECT 29.290 2.100 29.450 3.040 ;
      RECT 29.290 3.030 29.450 4.065 ;
      RECT 29.775 1.535 29.985 1.825 ;
      RECT 29.800 1.815 29.960 2.110 ;
      RECT 29.800 2.100 29.960 3.040 ;
      RECT 30.285 4.055 30.495 4.345 ;
      RECT 30.310 2.100 30.470 3.040 ;
      RECT 30.310 3.030 30.470 4.065 ;
      RECT 30.795 1.535 31.005 1.825 ;
      RECT 30.820 1.815 30.980 2.110 ;
      RECT 30.820 2.100 30.980 3.040 ;
      RECT 31.305 4.055 31.515 4.345 ;
      RECT 31.330 2.100 31.490 3.040 ;
      RECT 31.330 3.030 31.490 4.065 ;
      RECT 31.815 1.535 32.025 1.825 ;
      RECT 31.840 1.815 32.000 2.110 ;
      RECT 31.840 2.100 32.000 3.040 ;
      RECT 32.325 4.055 32.535 4.345 ;
      RECT 32.350 2.100 32.510 3.040 ;
      RECT 32.350 3.030 32.510 4.065 ;
      RECT 32.835 1.535 33.045 1.825 ;
      RECT 32.860 1.815 33.020 2.110 ;
      RECT 32.860 2.100 33.020 3.040 ;
      RECT 33.345 4.055 33.555 4.345 ;
      RECT 33.370 2.100 33.530 3.040 ;
      RECT 33.370 3.030 33.530 4.065 ;
      RECT 33.855 1.535 34.065 1.825 ;
      RECT 33.880 1.815 34.040 2.110 ;
      RECT 33.880 2.100 34.040 3.040 ;
      RECT 34.095 8.400 36.045 8.640 ;
      RECT 34.365 4.055 34.575 4.345 ;
      RECT 34.390 2.100 34.550 3.040 ;
      RECT 34.390 3.030 34.550 4.065 ;
      RECT 34.875 1.535 35.085 1.825 ;
      RECT 34.900 1.815 35.060 2.110 ;
      RECT 34.900 2.100 35.060 3.040 ;
      RECT 35.385 4.055 35.595 4.345 ;
      RECT 35.410 2.100 35.570 3.040 ;
      RECT 35.410 3.030 35.570 4.065 ;
      RECT 35.895 1.535 36.105 1.825 ;
      RECT 35.920 1.815 36.080 2.110 ;
      RECT 35.920 2.100 36.080 3.040 ;
      RECT 36.405 4.055 36.615 4.345 ;
      RECT 36.430 2.100 36.590 3.040 ;
      RECT 36.430 3.030 36.590 4.065 ;
      RECT 36.915 1.535 37.125 1.825 ;
      RECT 36.940 1.815 37.100 2.110 ;
      RECT 36.940 2.100 37.100 3.040 ;
      RECT 37.425 4.055 37.635 4.345 ;
      RECT 37.450 2.100 37.610 3.040 ;
      RECT 37.450 3.030 37.610 4.065 ;
      RECT 37.935 1.535 38.145 1.825 ;
      RECT 37.960 1.815 38.120 2.110 ;
      RECT 37.960 2.100 38.120 3.040 ;
      RECT 38.445 4.055 38.655 4.345 ;
      RECT 38.470 2.100 38.630 3.040 ;
      RECT 38.470 3.030 38.630 4.065 ;
      RECT 38.955 1.535 39.165 1.825 ;
      RECT 38.980 1.815 39.140 2.110 ;
      RECT 38.980 2.100 39.140 3.040 ;
    LAYER Metal2 ;
      RECT 0.525 3.635 0.735 7.415 ;
      RECT 4.305 6.995 4.515 12.455 ;
      RECT 5.985 7.415 6.195 12.455 ;
      RECT 9.345 7.835 9.555 12.455 ;
      RECT 10.605 11.615 10.815 12.455 ;
      RECT 13.125 5.315 13.335 7.705 ;
      RECT 13.545 5.735 13.755 7.285 ;
      RECT 14.385 7.835 14.595 11.905 ;
      RECT 16.065 7.825 16.275 8.515 ;
      RECT 16.065 8.375 16.275 8.665 ;
      RECT 22.365 7.825 22.575 8.515 ;
      RECT 22.365 8.375 22.575 8.665 ;
      RECT 26.145 3.635 26.355 6.575 ;
      RECT 26.985 5.315 27.195 7.705 ;
      RECT 27.405 3.435 27.615 4.125 ;
      RECT 27.405 5.735 27.615 8.125 ;
      RECT 28.665 7.825 28.875 8.515 ;
      RECT 28.665 8.375 28.875 8.665 ;
      RECT 34.965 7.415 35.175 8.505 ;
      RECT 34.965 8.375 35.175 8.665 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 1.535 21.355 3.505 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 4.475 8.755 6.445 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 6.785 8.675 23.035 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 15.185 12.455 17.575 14.425 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 15.605 11.615 37.315 13.585 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 19.385 1.115 34.375 3.085 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.550 ;
      RECT 21.485 14.555 26.945 16.105 ;
    LAYER Metal3 DESIGNRULEWIDTH 0.420 ;
      RECT 21.485 16.105 29.755 16.525 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 21.710 8.705 23.230 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 0.840 ;
      RECT 26.105 14.135 26.945 16.105 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 28.010 8.705 29.530 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.550 ;
      RECT 28.075 14.555 29.755 16.105 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 28.205 8.675 35.635 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 31.145 4.475 34.375 6.445 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 34.310 8.705 35.830 10.595 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 15.245 10.670 17.095 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 15.820 8.875 16.520 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 21.545 10.670 23.395 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 22.120 8.875 22.820 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 23.680 13.290 27.140 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 27.845 10.670 29.695 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 28.420 8.875 29.120 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 34.145 10.670 35.995 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 34.600 13.290 38.060 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 34.720 8.875 35.420 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 1.235 1.115 12.745 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 1.745 4.095 12.235 6.445 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 5.945 1.115 7.915 3.505 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 6.785 4.475 8.755 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 14.765 4.935 25.615 7.285 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 15.185 10.685 17.155 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 15.185 11.195 17.155 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 15.245 8.875 17.095 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 15.605 11.615 17.575 14.425 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 19.385 1.115 21.355 7.285 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 21.485 10.685 23.455 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 21.485 11.195 23.455 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 21.545 8.875 23.395 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 23.830 12.455 26.990 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 24.425 12.455 26.395 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 26.105 14.135 28.075 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 27.695 1.115 39.205 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 27.785 10.685 29.755 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 27.785 11.195 29.755 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 27.845 8.875 29.695 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 28.205 4.095 38.695 6.445 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 31.145 4.475 33.115 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 32.405 11.615 34.375 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.085 10.685 36.055 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 34.085 11.195 36.055 13.585 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 34.145 8.875 35.995 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 34.750 12.455 37.910 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 35.345 11.615 37.315 14.425 ;
  END
END rg_sel2_1

END LIBRARY
