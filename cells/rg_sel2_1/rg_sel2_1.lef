VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_sel2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_sel2_1 0 0 ;
  SIZE 38.880 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.505 8.255 8.715 12.705 ;
        RECT 8.505 12.455 8.715 13.585 ;
        RECT 15.225 7.855 15.435 8.545 ;
        RECT 15.225 8.375 15.435 8.665 ;
      LAYER Metal3 ;
        RECT 8.465 8.295 15.475 8.505 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.345 7.835 9.555 12.705 ;
        RECT 9.345 12.455 9.555 13.585 ;
        RECT 21.525 7.825 21.735 8.515 ;
        RECT 21.525 8.375 21.735 8.665 ;
      LAYER Metal3 ;
        RECT 9.305 7.875 21.775 8.085 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.825 7.855 28.035 8.545 ;
        RECT 27.825 8.375 28.035 8.665 ;
        RECT 36.225 8.255 36.435 12.705 ;
        RECT 36.225 12.455 36.435 13.585 ;
      LAYER Metal3 ;
        RECT 27.785 8.295 36.475 8.505 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.125 7.825 34.335 8.515 ;
        RECT 34.125 8.375 34.335 8.665 ;
        RECT 37.065 7.835 37.275 12.705 ;
        RECT 37.065 12.455 37.275 13.585 ;
      LAYER Metal3 ;
        RECT 34.085 7.875 37.315 8.085 ;
    END
  END BN
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 2.835 0.775 3.045 ;
        RECT 0.525 2.810 0.735 3.070 ;
      LAYER Metal2 ;
        RECT 0.525 2.795 0.735 4.345 ;
        RECT 1.365 4.055 1.575 5.145 ;
        RECT 1.365 4.895 1.575 6.025 ;
      LAYER Metal3 ;
        RECT 0.485 4.095 1.615 4.305 ;
    END
  END S
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.805 2.835 27.235 3.045 ;
        RECT 26.985 2.810 27.195 3.070 ;
      LAYER Metal2 ;
        RECT 26.145 4.055 26.355 5.145 ;
        RECT 26.145 4.895 26.355 6.025 ;
        RECT 26.985 2.795 27.195 4.345 ;
      LAYER Metal3 ;
        RECT 26.105 4.095 27.235 4.305 ;
    END
  END SN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.005 10.775 19.215 14.425 ;
        RECT 19.005 14.275 19.215 14.565 ;
        RECT 21.525 10.645 21.735 10.935 ;
        RECT 21.525 10.775 21.735 11.465 ;
        RECT 24.465 14.135 24.675 15.225 ;
        RECT 24.465 14.975 24.675 16.105 ;
        RECT 34.125 10.645 34.335 10.935 ;
        RECT 34.125 10.775 34.335 11.465 ;
      LAYER Metal3 ;
        RECT 18.965 10.815 34.375 11.025 ;
        RECT 18.965 14.175 24.715 14.385 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.225 10.645 15.435 10.935 ;
        RECT 15.225 10.805 15.435 11.495 ;
        RECT 25.305 11.195 25.515 15.225 ;
        RECT 25.305 14.975 25.515 16.105 ;
        RECT 27.825 10.645 28.035 10.935 ;
        RECT 27.825 10.805 28.035 11.495 ;
        RECT 30.345 11.195 30.555 14.385 ;
        RECT 30.345 14.275 30.555 14.565 ;
      LAYER Metal3 ;
        RECT 15.185 11.235 30.595 11.445 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 13.365 4.095 13.795 4.305 ;
        RECT 13.545 4.070 13.755 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 38.880 17.325 ;
        RECT 13.545 4.055 13.755 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 38.880 19.120 ;
        RECT 17.380 16.700 20.840 17.000 ;
        RECT 17.380 16.990 20.840 17.980 ;
        RECT 28.720 16.700 32.180 17.000 ;
        RECT 28.720 16.990 32.180 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 38.880 0.930 ;
        RECT 12.350 0.920 12.710 6.890 ;
        RECT 12.350 6.700 12.710 13.070 ;
        RECT 12.350 6.700 18.310 7.060 ;
        RECT 12.350 12.710 18.310 13.070 ;
        RECT 13.110 0.920 13.270 1.690 ;
        RECT 13.110 1.680 13.270 3.680 ;
        RECT 14.870 0.920 15.030 1.690 ;
        RECT 14.870 1.680 15.030 3.680 ;
        RECT 16.630 0.920 16.790 1.690 ;
        RECT 16.630 1.680 16.790 3.680 ;
        RECT 17.950 6.700 18.310 13.070 ;
        RECT 18.130 6.700 18.830 7.060 ;
        RECT 18.130 12.710 18.830 13.070 ;
        RECT 18.390 0.920 18.550 1.690 ;
        RECT 18.390 1.680 18.550 3.680 ;
        RECT 18.650 6.700 19.010 13.070 ;
        RECT 18.650 6.700 24.610 7.060 ;
        RECT 18.650 12.710 24.610 13.070 ;
        RECT 20.150 0.920 20.310 1.690 ;
        RECT 20.150 1.680 20.310 3.680 ;
        RECT 21.910 0.920 22.070 1.690 ;
        RECT 21.910 1.680 22.070 3.680 ;
        RECT 23.670 0.920 23.830 1.690 ;
        RECT 23.670 1.680 23.830 3.680 ;
        RECT 24.250 6.700 24.610 13.070 ;
        RECT 24.430 6.700 25.130 7.060 ;
        RECT 24.430 12.710 25.130 13.070 ;
        RECT 24.950 6.700 25.310 13.070 ;
        RECT 24.950 6.700 30.910 7.060 ;
        RECT 24.950 12.710 30.910 13.070 ;
        RECT 25.430 0.920 25.590 1.690 ;
        RECT 25.430 1.680 25.590 3.680 ;
        RECT 30.550 6.700 30.910 13.070 ;
        RECT 30.730 6.700 31.430 7.060 ;
        RECT 30.730 12.710 31.430 13.070 ;
        RECT 31.250 6.700 31.610 13.070 ;
        RECT 31.250 6.700 37.210 7.060 ;
        RECT 31.250 12.710 37.210 13.070 ;
        RECT 36.850 6.700 37.210 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 0.535 2.845 0.725 3.035 ;
      RECT 11.035 3.265 11.225 3.455 ;
      RECT 11.875 1.165 12.065 1.355 ;
      RECT 13.555 4.105 14.165 4.715 ;
      RECT 15.030 8.940 15.630 10.360 ;
      RECT 15.235 8.425 15.425 8.615 ;
      RECT 15.235 10.695 15.425 10.885 ;
      RECT 19.015 14.325 19.205 14.515 ;
      RECT 21.330 8.940 21.930 10.360 ;
      RECT 21.535 8.425 21.725 8.615 ;
      RECT 21.535 10.695 21.725 10.885 ;
      RECT 26.995 1.165 27.185 1.355 ;
      RECT 26.995 2.845 27.185 3.035 ;
      RECT 27.630 8.940 28.230 10.360 ;
      RECT 27.835 8.425 28.025 8.615 ;
      RECT 27.835 10.695 28.025 10.885 ;
      RECT 29.515 3.265 29.705 3.455 ;
      RECT 30.355 14.325 30.545 14.515 ;
      RECT 33.930 8.940 34.530 10.360 ;
      RECT 34.135 8.425 34.325 8.615 ;
      RECT 34.135 10.695 34.325 10.885 ;
    LAYER Cont ;
      RECT 0.460 1.750 0.620 1.910 ;
      RECT 0.460 2.390 0.620 2.550 ;
      RECT 0.550 2.860 0.710 3.020 ;
      RECT 0.970 1.750 1.130 1.910 ;
      RECT 0.970 2.390 1.130 2.550 ;
      RECT 1.480 1.750 1.640 1.910 ;
      RECT 1.480 2.390 1.640 2.550 ;
      RECT 1.990 1.750 2.150 1.910 ;
      RECT 1.990 2.390 2.150 2.550 ;
      RECT 2.500 1.750 2.660 1.910 ;
      RECT 2.500 2.390 2.660 2.550 ;
      RECT 3.010 1.750 3.170 1.910 ;
      RECT 3.010 2.390 3.170 2.550 ;
      RECT 3.520 1.750 3.680 1.910 ;
      RECT 3.520 2.390 3.680 2.550 ;
      RECT 4.030 1.750 4.190 1.910 ;
      RECT 4.030 2.390 4.190 2.550 ;
      RECT 4.540 1.750 4.700 1.910 ;
      RECT 4.540 2.390 4.700 2.550 ;
      RECT 5.050 1.750 5.210 1.910 ;
      RECT 5.050 2.390 5.210 2.550 ;
      RECT 5.560 1.750 5.720 1.910 ;
      RECT 5.560 2.390 5.720 2.550 ;
      RECT 6.070 1.750 6.230 1.910 ;
      RECT 6.070 2.390 6.230 2.550 ;
      RECT 6.580 1.750 6.740 1.910 ;
      RECT 6.580 2.390 6.740 2.550 ;
      RECT 7.090 1.750 7.250 1.910 ;
      RECT 7.090 2.390 7.250 2.550 ;
      RECT 7.600 1.750 7.760 1.910 ;
      RECT 7.600 2.390 7.760 2.550 ;
      RECT 8.110 1.750 8.270 1.910 ;
      RECT 8.110 2.390 8.270 2.550 ;
      RECT 8.620 1.750 8.780 1.910 ;
      RECT 8.620 2.390 8.780 2.550 ;
      RECT 9.130 1.750 9.290 1.910 ;
      RECT 9.130 2.390 9.290 2.550 ;
      RECT 9.640 1.750 9.800 1.910 ;
      RECT 9.640 2.390 9.800 2.550 ;
      RECT 10.150 1.750 10.310 1.910 ;
      RECT 10.150 2.390 10.310 2.550 ;
      RECT 10.660 1.750 10.820 1.910 ;
      RECT 10.660 2.390 10.820 2.550 ;
      RECT 11.170 1.750 11.330 1.910 ;
      RECT 11.170 2.390 11.330 2.550 ;
      RECT 11.680 1.750 11.840 1.910 ;
      RECT 11.680 2.390 11.840 2.550 ;
      RECT 12.450 7.255 12.610 12.515 ;
      RECT 12.530 6.800 18.130 6.960 ;
      RECT 12.530 12.810 18.130 12.970 ;
      RECT 13.110 1.750 13.270 3.610 ;
      RECT 13.570 4.120 13.730 4.280 ;
      RECT 13.990 1.750 14.150 3.610 ;
      RECT 14.505 10.710 16.155 10.870 ;
      RECT 14.570 8.440 16.090 8.600 ;
      RECT 14.870 1.750 15.030 3.610 ;
      RECT 15.750 1.750 15.910 3.610 ;
      RECT 16.630 1.750 16.790 3.610 ;
      RECT 17.430 14.340 20.790 14.500 ;
      RECT 17.430 16.770 20.790 16.930 ;
      RECT 17.510 1.750 17.670 3.610 ;
      RECT 18.050 7.255 18.210 12.515 ;
      RECT 18.390 1.750 18.550 3.610 ;
      RECT 18.750 7.255 18.910 12.515 ;
      RECT 18.830 6.800 24.430 6.960 ;
      RECT 18.830 12.810 24.430 12.970 ;
      RECT 19.270 1.750 19.430 3.610 ;
      RECT 20.150 1.750 20.310 3.610 ;
      RECT 20.805 10.710 22.455 10.870 ;
      RECT 20.870 8.440 22.390 8.600 ;
      RECT 21.030 1.750 21.190 3.610 ;
      RECT 21.910 1.750 22.070 3.610 ;
      RECT 22.790 1.750 22.950 3.610 ;
      RECT 23.670 1.750 23.830 3.610 ;
      RECT 24.350 7.255 24.510 12.515 ;
      RECT 24.550 1.750 24.710 3.610 ;
      RECT 25.050 7.255 25.210 12.515 ;
      RECT 25.130 6.800 30.730 6.960 ;
      RECT 25.130 12.810 30.730 12.970 ;
      RECT 25.430 1.750 25.590 3.610 ;
      RECT 26.920 1.750 27.080 1.910 ;
      RECT 26.920 2.390 27.080 2.550 ;
      RECT 27.010 2.860 27.170 3.020 ;
      RECT 27.105 10.710 28.755 10.870 ;
      RECT 27.170 8.440 28.690 8.600 ;
      RECT 27.430 1.750 27.590 1.910 ;
      RECT 27.430 2.390 27.590 2.550 ;
      RECT 27.940 1.750 28.100 1.910 ;
      RECT 27.940 2.390 28.100 2.550 ;
      RECT 28.450 1.750 28.610 1.910 ;
      RECT 28.450 2.390 28.610 2.550 ;
      RECT 28.770 14.340 32.130 14.500 ;
      RECT 28.770 16.770 32.130 16.930 ;
      RECT 28.960 1.750 29.120 1.910 ;
      RECT 28.960 2.390 29.120 2.550 ;
      RECT 29.470 1.750 29.630 1.910 ;
      RECT 29.470 2.390 29.630 2.550 ;
      RECT 29.980 1.750 30.140 1.910 ;
      RECT 29.980 2.390 30.140 2.550 ;
      RECT 30.490 1.750 30.650 1.910 ;
      RECT 30.490 2.390 30.650 2.550 ;
      RECT 30.650 7.255 30.810 12.515 ;
      RECT 31.000 1.750 31.160 1.910 ;
      RECT 31.000 2.390 31.160 2.550 ;
      RECT 31.350 7.255 31.510 12.515 ;
      RECT 31.430 6.800 37.030 6.960 ;
      RECT 31.430 12.810 37.030 12.970 ;
      RECT 31.510 1.750 31.670 1.910 ;
      RECT 31.510 2.390 31.670 2.550 ;
      RECT 32.020 1.750 32.180 1.910 ;
      RECT 32.020 2.390 32.180 2.550 ;
      RECT 32.530 1.750 32.690 1.910 ;
      RECT 32.530 2.390 32.690 2.550 ;
      RECT 33.040 1.750 33.200 1.910 ;
      RECT 33.040 2.390 33.200 2.550 ;
      RECT 33.405 10.710 35.055 10.870 ;
      RECT 33.470 8.440 34.990 8.600 ;
      RECT 33.550 1.750 33.710 1.910 ;
      RECT 33.550 2.390 33.710 2.550 ;
      RECT 34.060 1.750 34.220 1.910 ;
      RECT 34.060 2.390 34.220 2.550 ;
      RECT 34.570 1.750 34.730 1.910 ;
      RECT 34.570 2.390 34.730 2.550 ;
      RECT 35.080 1.750 35.240 1.910 ;
      RECT 35.080 2.390 35.240 2.550 ;
      RECT 35.590 1.750 35.750 1.910 ;
      RECT 35.590 2.390 35.750 2.550 ;
      RECT 36.100 1.750 36.260 1.910 ;
      RECT 36.100 2.390 36.260 2.550 ;
      RECT 36.610 1.750 36.770 1.910 ;
      RECT 36.610 2.390 36.770 2.550 ;
      RECT 36.950 7.255 37.110 12.515 ;
      RECT 37.120 1.750 37.280 1.910 ;
      RECT 37.120 2.390 37.280 2.550 ;
      RECT 37.630 1.750 37.790 1.910 ;
      RECT 37.630 2.390 37.790 2.550 ;
      RECT 38.140 1.750 38.300 1.910 ;
      RECT 38.140 2.390 38.300 2.550 ;
    LAYER Metal1 ;
      RECT 0.460 1.155 12.075 1.365 ;
      RECT 0.460 1.260 0.620 1.690 ;
      RECT 0.460 1.680 0.620 2.620 ;
      RECT 0.945 3.255 11.330 3.465 ;
      RECT 0.970 1.680 1.130 2.620 ;
      RECT 0.970 2.610 1.130 3.360 ;
      RECT 1.480 1.260 1.640 1.690 ;
      RECT 1.480 1.680 1.640 2.620 ;
      RECT 1.990 1.680 2.150 2.620 ;
      RECT 1.990 2.610 2.150 3.360 ;
      RECT 2.500 1.260 2.660 1.690 ;
      RECT 2.500 1.680 2.660 2.620 ;
      RECT 3.010 1.680 3.170 2.620 ;
      RECT 3.010 2.610 3.170 3.360 ;
      RECT 3.520 1.260 3.680 1.690 ;
      RECT 3.520 1.680 3.680 2.620 ;
      RECT 4.030 1.680 4.190 2.620 ;
      RECT 4.030 2.610 4.190 3.360 ;
      RECT 4.540 1.260 4.700 1.690 ;
      RECT 4.540 1.680 4.700 2.620 ;
      RECT 5.050 1.680 5.210 2.620 ;
      RECT 5.050 2.610 5.210 3.360 ;
      RECT 5.560 1.260 5.720 1.690 ;
      RECT 5.560 1.680 5.720 2.620 ;
      RECT 6.070 1.680 6.230 2.620 ;
      RECT 6.070 2.610 6.230 3.360 ;
      RECT 6.580 1.260 6.740 1.690 ;
      RECT 6.580 1.680 6.740 2.620 ;
      RECT 7.090 1.680 7.250 2.620 ;
      RECT 7.090 2.610 7.250 3.360 ;
      RECT 7.600 1.260 7.760 1.690 ;
      RECT 7.600 1.680 7.760 2.620 ;
      RECT 8.110 1.680 8.270 2.620 ;
      RECT 8.110 2.610 8.270 3.360 ;
      RECT 8.620 1.260 8.780 1.690 ;
      RECT 8.620 1.680 8.780 2.620 ;
      RECT 9.130 1.680 9.290 2.620 ;
      RECT 9.130 2.610 9.290 3.360 ;
      RECT 9.640 1.260 9.800 1.690 ;
      RECT 9.640 1.680 9.800 2.620 ;
      RECT 10.150 1.680 10.310 2.620 ;
      RECT 10.150 2.610 10.310 3.360 ;
      RECT 10.660 1.260 10.820 1.690 ;
      RECT 10.660 1.680 10.820 2.620 ;
      RECT 10.915 3.255 11.345 3.465 ;
      RECT 11.170 1.680 11.330 2.620 ;
      RECT 11.170 2.610 11.330 3.360 ;
      RECT 11.680 1.260 11.840 1.690 ;
      RECT 11.680 1.680 11.840 2.620 ;
      RECT 11.685 1.155 12.115 1.365 ;
      RECT 13.855 4.515 14.285 4.725 ;
      RECT 13.965 4.515 24.710 4.725 ;
      RECT 13.990 1.680 14.150 3.680 ;
      RECT 13.990 3.670 14.150 4.620 ;
      RECT 14.355 8.400 16.305 8.640 ;
      RECT 14.405 10.670 16.255 10.910 ;
      RECT 14.980 8.875 15.680 10.430 ;
      RECT 15.750 1.680 15.910 3.680 ;
      RECT 15.750 3.670 15.910 4.620 ;
      RECT 17.380 14.270 20.840 14.570 ;
      RECT 17.510 1.680 17.670 3.680 ;
      RECT 17.510 3.670 17.670 4.620 ;
      RECT 19.270 1.680 19.430 3.680 ;
      RECT 19.270 3.670 19.430 4.620 ;
      RECT 20.655 8.400 22.605 8.640 ;
      RECT 20.705 10.670 22.555 10.910 ;
      RECT 21.030 1.680 21.190 3.680 ;
      RECT 21.030 3.670 21.190 4.620 ;
      RECT 21.280 8.875 21.980 10.430 ;
      RECT 22.790 1.680 22.950 3.680 ;
      RECT 22.790 3.670 22.950 4.620 ;
      RECT 24.550 1.680 24.710 3.680 ;
      RECT 24.550 3.670 24.710 4.620 ;
      RECT 26.875 1.155 27.305 1.365 ;
      RECT 26.920 1.155 38.535 1.365 ;
      RECT 26.920 1.260 27.080 1.690 ;
      RECT 26.920 1.680 27.080 2.620 ;
      RECT 26.955 8.400 28.905 8.640 ;
      RECT 27.005 10.670 28.855 10.910 ;
      RECT 27.405 3.255 37.790 3.465 ;
      RECT 27.430 1.680 27.590 2.620 ;
      RECT 27.430 2.610 27.590 3.360 ;
      RECT 27.580 8.875 28.280 10.430 ;
      RECT 27.940 1.260 28.100 1.690 ;
      RECT 27.940 1.680 28.100 2.620 ;
      RECT 28.450 1.680 28.610 2.620 ;
      RECT 28.450 2.610 28.610 3.360 ;
      RECT 28.720 14.270 32.180 14.570 ;
      RECT 28.960 1.260 29.120 1.690 ;
      RECT 28.960 1.680 29.120 2.620 ;
      RECT 29.470 1.680 29.630 2.620 ;
      RECT 29.470 2.610 29.630 3.360 ;
      RECT 29.980 1.260 30.140 1.690 ;
      RECT 29.980 1.680 30.140 2.620 ;
      RECT 30.490 1.680 30.650 2.620 ;
      RECT 30.490 2.610 30.650 3.360 ;
      RECT 31.000 1.260 31.160 1.690 ;
      RECT 31.000 1.680 31.160 2.620 ;
      RECT 31.510 1.680 31.670 2.620 ;
      RECT 31.510 2.610 31.670 3.360 ;
      RECT 32.020 1.260 32.180 1.690 ;
      RECT 32.020 1.680 32.180 2.620 ;
      RECT 32.530 1.680 32.690 2.620 ;
      RECT 32.530 2.610 32.690 3.360 ;
      RECT 33.040 1.260 33.200 1.690 ;
      RECT 33.040 1.680 33.200 2.620 ;
      RECT 33.255 8.400 35.205 8.640 ;
      RECT 33.305 10.670 35.155 10.910 ;
      RECT 33.550 1.680 33.710 2.620 ;
      RECT 33.550 2.610 33.710 3.360 ;
      RECT 33.880 8.875 34.580 10.430 ;
      RECT 34.060 1.260 34.220 1.690 ;
      RECT 34.060 1.680 34.220 2.620 ;
      RECT 34.570 1.680 34.730 2.620 ;
      RECT 34.570 2.610 34.730 3.360 ;
      RECT 35.080 1.260 35.240 1.690 ;
      RECT 35.080 1.680 35.240 2.620 ;
      RECT 35.590 1.680 35.750 2.620 ;
      RECT 35.590 2.610 35.750 3.360 ;
      RECT 36.100 1.260 36.260 1.690 ;
      RECT 36.100 1.680 36.260 2.620 ;
      RECT 36.610 1.680 36.770 2.620 ;
      RECT 36.610 2.610 36.770 3.360 ;
      RECT 37.120 1.260 37.280 1.690 ;
      RECT 37.120 1.680 37.280 2.620 ;
      RECT 37.630 1.680 37.790 2.620 ;
      RECT 37.630 2.610 37.790 3.360 ;
      RECT 38.140 1.260 38.300 1.690 ;
      RECT 38.140 1.680 38.300 2.620 ;
    LAYER Via2 ;
      RECT 0.535 4.105 0.725 4.295 ;
      RECT 1.375 4.105 1.565 4.295 ;
      RECT 8.515 8.305 8.705 8.495 ;
      RECT 9.355 7.885 9.545 8.075 ;
      RECT 11.035 9.145 11.225 9.335 ;
      RECT 11.875 1.165 12.065 1.355 ;
      RECT 11.875 4.525 12.065 4.715 ;
      RECT 13.975 4.525 14.165 4.715 ;
      RECT 14.815 9.145 15.005 9.335 ;
      RECT 15.235 8.305 15.425 8.495 ;
      RECT 15.235 11.245 15.425 11.435 ;
      RECT 15.655 9.145 15.845 9.335 ;
      RECT 19.015 10.825 19.205 11.015 ;
      RECT 19.015 14.185 19.205 14.375 ;
      RECT 21.115 9.145 21.305 9.335 ;
      RECT 21.535 7.885 21.725 8.075 ;
      RECT 21.535 10.825 21.725 11.015 ;
      RECT 24.475 14.185 24.665 14.375 ;
      RECT 25.315 11.245 25.505 11.435 ;
      RECT 26.155 4.105 26.345 4.295 ;
      RECT 26.995 1.165 27.185 1.355 ;
      RECT 26.995 4.105 27.185 4.295 ;
      RECT 27.835 8.305 28.025 8.495 ;
      RECT 27.835 11.245 28.025 11.435 ;
      RECT 28.255 9.145 28.445 9.335 ;
      RECT 29.515 9.145 29.705 9.335 ;
      RECT 30.355 11.245 30.545 11.435 ;
      RECT 33.715 9.145 33.905 9.335 ;
      RECT 34.135 7.885 34.325 8.075 ;
      RECT 34.135 10.825 34.325 11.015 ;
      RECT 36.235 8.305 36.425 8.495 ;
      RECT 37.075 7.885 37.265 8.075 ;
    LAYER Metal2 ;
      RECT 11.025 3.215 11.235 9.385 ;
      RECT 11.865 1.115 12.075 4.765 ;
      RECT 13.965 4.275 14.175 4.965 ;
      RECT 14.405 8.875 16.255 10.430 ;
      RECT 20.705 8.875 22.555 10.430 ;
      RECT 26.985 0.915 27.195 1.605 ;
      RECT 27.005 8.875 28.855 10.430 ;
      RECT 29.505 3.215 29.715 9.385 ;
      RECT 33.305 8.875 35.155 10.430 ;
    LAYER Metal3 ;
      RECT 10.985 9.135 21.355 9.345 ;
      RECT 11.825 1.155 27.235 1.365 ;
      RECT 11.825 4.515 14.215 4.725 ;
      RECT 28.205 9.135 33.955 9.345 ;
  END
END rg_sel2_1

END LIBRARY
