VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_latcht_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_latcht_1 0 0 ;
  SIZE 66.240 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 25.305 8.255 25.515 12.705 ;
        RECT 25.305 12.455 25.515 13.585 ;
        RECT 28.245 7.855 28.455 8.545 ;
        RECT 28.245 8.375 28.455 8.665 ;
      LAYER Metal3 ;
        RECT 25.265 8.295 28.495 8.505 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 26.145 7.835 26.355 12.705 ;
        RECT 26.145 12.455 26.355 13.585 ;
        RECT 34.545 7.825 34.755 8.515 ;
        RECT 34.545 8.375 34.755 8.665 ;
      LAYER Metal3 ;
        RECT 26.105 7.875 34.795 8.085 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.185 3.255 1.615 3.465 ;
        RECT 1.365 3.230 1.575 3.490 ;
      LAYER Metal2 ;
        RECT 1.365 3.215 1.575 4.345 ;
        RECT 8.505 2.375 8.715 3.505 ;
        RECT 8.505 3.255 8.715 4.345 ;
      LAYER Metal3 ;
        RECT 1.325 4.095 8.755 4.305 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.085 3.255 41.515 3.465 ;
        RECT 41.265 3.230 41.475 3.490 ;
      LAYER Metal2 ;
        RECT 41.265 3.215 41.475 4.345 ;
        RECT 50.505 2.375 50.715 3.505 ;
        RECT 50.505 3.255 50.715 4.345 ;
      LAYER Metal3 ;
        RECT 41.225 4.095 50.755 4.305 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.705 10.775 33.915 14.385 ;
        RECT 33.705 14.275 33.915 14.565 ;
        RECT 34.545 10.645 34.755 10.935 ;
        RECT 34.545 10.775 34.755 11.465 ;
        RECT 39.165 8.255 39.375 11.065 ;
        RECT 40.845 7.855 41.055 8.545 ;
        RECT 40.845 8.375 41.055 8.665 ;
        RECT 47.145 10.645 47.355 10.935 ;
        RECT 47.145 10.775 47.355 11.465 ;
        RECT 58.905 10.775 59.115 15.225 ;
        RECT 58.905 14.975 59.115 16.105 ;
      LAYER Metal3 ;
        RECT 33.665 10.815 59.155 11.025 ;
        RECT 39.125 8.295 41.095 8.505 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.245 10.645 28.455 10.935 ;
        RECT 28.245 10.805 28.455 11.495 ;
        RECT 40.845 10.645 41.055 10.935 ;
        RECT 40.845 10.805 41.055 11.495 ;
        RECT 45.465 8.255 45.675 11.485 ;
        RECT 46.305 11.195 46.515 14.425 ;
        RECT 46.305 14.275 46.515 14.565 ;
        RECT 47.145 7.855 47.355 8.545 ;
        RECT 47.145 8.375 47.355 8.665 ;
        RECT 59.745 14.135 59.955 15.225 ;
        RECT 59.745 14.975 59.955 16.105 ;
      LAYER Metal3 ;
        RECT 28.205 11.235 46.555 11.445 ;
        RECT 45.425 8.295 47.395 8.505 ;
        RECT 46.265 14.175 59.995 14.385 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 26.385 5.775 26.815 5.985 ;
        RECT 26.565 5.750 26.775 6.010 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 66.240 17.325 ;
        RECT 26.565 5.735 26.775 11.905 ;
        RECT 26.985 11.615 27.195 17.325 ;
      LAYER Metal3 ;
        RECT 26.525 11.655 27.235 11.865 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 66.240 19.120 ;
        RECT 30.580 16.815 37.040 17.980 ;
        RECT 43.180 16.815 49.640 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 66.240 0.930 ;
        RECT 25.370 0.920 25.730 6.890 ;
        RECT 25.370 6.700 25.730 13.070 ;
        RECT 25.370 6.700 31.330 7.060 ;
        RECT 25.370 12.710 31.330 13.070 ;
        RECT 26.130 0.920 26.290 1.690 ;
        RECT 27.890 0.920 28.050 1.690 ;
        RECT 29.650 0.920 29.810 1.690 ;
        RECT 30.970 6.700 31.330 13.070 ;
        RECT 31.150 6.700 31.850 7.060 ;
        RECT 31.150 12.710 31.850 13.070 ;
        RECT 31.410 0.920 31.570 1.690 ;
        RECT 31.670 6.700 32.030 13.070 ;
        RECT 31.670 6.700 37.630 7.060 ;
        RECT 31.670 12.710 37.630 13.070 ;
        RECT 33.170 0.920 33.330 1.690 ;
        RECT 34.930 0.920 35.090 1.690 ;
        RECT 36.690 0.920 36.850 1.690 ;
        RECT 37.270 6.700 37.630 13.070 ;
        RECT 37.450 6.700 38.150 7.060 ;
        RECT 37.450 12.710 38.150 13.070 ;
        RECT 37.970 6.700 38.330 13.070 ;
        RECT 37.970 6.700 43.930 7.060 ;
        RECT 37.970 12.710 43.930 13.070 ;
        RECT 38.450 0.920 38.610 1.690 ;
        RECT 40.210 0.920 40.370 1.690 ;
        RECT 43.570 6.700 43.930 13.070 ;
        RECT 43.750 6.700 44.450 7.060 ;
        RECT 43.750 12.710 44.450 13.070 ;
        RECT 44.270 6.700 44.630 13.070 ;
        RECT 44.270 6.700 50.230 7.060 ;
        RECT 44.270 12.710 50.230 13.070 ;
        RECT 49.870 6.700 50.230 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 1.375 3.265 1.565 3.455 ;
      RECT 24.055 3.685 24.245 3.875 ;
      RECT 24.895 1.165 25.085 1.355 ;
      RECT 26.575 5.785 27.185 6.395 ;
      RECT 28.050 8.940 28.650 10.360 ;
      RECT 28.255 8.425 28.445 8.615 ;
      RECT 28.255 10.695 28.445 10.885 ;
      RECT 33.715 14.325 33.905 14.515 ;
      RECT 34.350 8.940 34.950 10.360 ;
      RECT 34.555 8.425 34.745 8.615 ;
      RECT 34.555 10.695 34.745 10.885 ;
      RECT 40.650 8.940 41.250 10.360 ;
      RECT 40.855 8.425 41.045 8.615 ;
      RECT 40.855 10.695 41.045 10.885 ;
      RECT 41.275 1.165 41.465 1.355 ;
      RECT 41.275 3.265 41.465 3.455 ;
      RECT 42.535 3.685 42.725 3.875 ;
      RECT 46.315 14.325 46.505 14.515 ;
      RECT 46.950 8.940 47.550 10.360 ;
      RECT 47.155 8.425 47.345 8.615 ;
      RECT 47.155 10.695 47.345 10.885 ;
    LAYER Cont ;
      RECT 1.300 1.750 1.460 2.610 ;
      RECT 1.390 3.280 1.550 3.440 ;
      RECT 1.810 1.750 1.970 2.610 ;
      RECT 2.320 1.750 2.480 2.610 ;
      RECT 2.830 1.750 2.990 2.610 ;
      RECT 3.340 1.750 3.500 2.610 ;
      RECT 3.850 1.750 4.010 2.610 ;
      RECT 4.360 1.750 4.520 2.610 ;
      RECT 4.870 1.750 5.030 2.610 ;
      RECT 5.380 1.750 5.540 2.610 ;
      RECT 5.890 1.750 6.050 2.610 ;
      RECT 6.400 1.750 6.560 2.610 ;
      RECT 6.910 1.750 7.070 2.610 ;
      RECT 7.420 1.750 7.580 2.610 ;
      RECT 7.930 1.750 8.090 2.610 ;
      RECT 8.440 1.750 8.600 2.610 ;
      RECT 8.950 1.750 9.110 2.610 ;
      RECT 9.460 1.750 9.620 2.610 ;
      RECT 9.970 1.750 10.130 2.610 ;
      RECT 10.480 1.750 10.640 2.610 ;
      RECT 10.990 1.750 11.150 2.610 ;
      RECT 11.500 1.750 11.660 2.610 ;
      RECT 12.010 1.750 12.170 2.610 ;
      RECT 12.520 1.750 12.680 2.610 ;
      RECT 13.030 1.750 13.190 2.610 ;
      RECT 13.540 1.750 13.700 2.610 ;
      RECT 14.050 1.750 14.210 2.610 ;
      RECT 14.560 1.750 14.720 2.610 ;
      RECT 15.070 1.750 15.230 2.610 ;
      RECT 15.580 1.750 15.740 2.610 ;
      RECT 16.090 1.750 16.250 2.610 ;
      RECT 16.600 1.750 16.760 2.610 ;
      RECT 17.110 1.750 17.270 2.610 ;
      RECT 17.620 1.750 17.780 2.610 ;
      RECT 18.130 1.750 18.290 2.610 ;
      RECT 18.640 1.750 18.800 2.610 ;
      RECT 19.150 1.750 19.310 2.610 ;
      RECT 19.660 1.750 19.820 2.610 ;
      RECT 20.170 1.750 20.330 2.610 ;
      RECT 20.680 1.750 20.840 2.610 ;
      RECT 21.190 1.750 21.350 2.610 ;
      RECT 21.700 1.750 21.860 2.610 ;
      RECT 22.210 1.750 22.370 2.610 ;
      RECT 22.720 1.750 22.880 2.610 ;
      RECT 23.230 1.750 23.390 2.610 ;
      RECT 23.740 1.750 23.900 2.610 ;
      RECT 24.250 1.750 24.410 2.610 ;
      RECT 24.760 1.750 24.920 2.610 ;
      RECT 25.470 7.255 25.630 12.515 ;
      RECT 25.550 6.800 31.150 6.960 ;
      RECT 25.550 12.810 31.150 12.970 ;
      RECT 26.130 1.750 26.290 1.910 ;
      RECT 26.130 2.105 26.290 2.265 ;
      RECT 26.130 2.460 26.290 2.620 ;
      RECT 26.130 2.815 26.290 2.975 ;
      RECT 26.130 3.170 26.290 3.330 ;
      RECT 26.130 3.525 26.290 3.685 ;
      RECT 26.130 3.880 26.290 4.040 ;
      RECT 26.130 4.235 26.290 4.395 ;
      RECT 26.130 4.590 26.290 4.750 ;
      RECT 26.130 4.945 26.290 5.105 ;
      RECT 26.130 5.305 26.290 5.465 ;
      RECT 26.590 5.800 26.750 5.960 ;
      RECT 27.010 1.750 27.170 1.910 ;
      RECT 27.010 2.105 27.170 2.265 ;
      RECT 27.010 2.460 27.170 2.620 ;
      RECT 27.010 2.815 27.170 2.975 ;
      RECT 27.010 3.170 27.170 3.330 ;
      RECT 27.010 3.525 27.170 3.685 ;
      RECT 27.010 3.880 27.170 4.040 ;
      RECT 27.010 4.235 27.170 4.395 ;
      RECT 27.010 4.590 27.170 4.750 ;
      RECT 27.010 4.945 27.170 5.105 ;
      RECT 27.010 5.305 27.170 5.465 ;
      RECT 27.525 10.710 29.175 10.870 ;
      RECT 27.590 8.440 29.110 8.600 ;
      RECT 27.890 1.750 28.050 1.910 ;
      RECT 27.890 2.105 28.050 2.265 ;
      RECT 27.890 2.460 28.050 2.620 ;
      RECT 27.890 2.815 28.050 2.975 ;
      RECT 27.890 3.170 28.050 3.330 ;
      RECT 27.890 3.525 28.050 3.685 ;
      RECT 27.890 3.880 28.050 4.040 ;
      RECT 27.890 4.235 28.050 4.395 ;
      RECT 27.890 4.590 28.050 4.750 ;
      RECT 27.890 4.945 28.050 5.105 ;
      RECT 27.890 5.305 28.050 5.465 ;
      RECT 28.770 1.750 28.930 1.910 ;
      RECT 28.770 2.105 28.930 2.265 ;
      RECT 28.770 2.460 28.930 2.620 ;
      RECT 28.770 2.815 28.930 2.975 ;
      RECT 28.770 3.170 28.930 3.330 ;
      RECT 28.770 3.525 28.930 3.685 ;
      RECT 28.770 3.880 28.930 4.040 ;
      RECT 28.770 4.235 28.930 4.395 ;
      RECT 28.770 4.590 28.930 4.750 ;
      RECT 28.770 4.945 28.930 5.105 ;
      RECT 28.770 5.305 28.930 5.465 ;
      RECT 29.650 1.750 29.810 1.910 ;
      RECT 29.650 2.105 29.810 2.265 ;
      RECT 29.650 2.460 29.810 2.620 ;
      RECT 29.650 2.815 29.810 2.975 ;
      RECT 29.650 3.170 29.810 3.330 ;
      RECT 29.650 3.525 29.810 3.685 ;
      RECT 29.650 3.880 29.810 4.040 ;
      RECT 29.650 4.235 29.810 4.395 ;
      RECT 29.650 4.590 29.810 4.750 ;
      RECT 29.650 4.945 29.810 5.105 ;
      RECT 29.650 5.305 29.810 5.465 ;
      RECT 30.530 1.750 30.690 1.910 ;
      RECT 30.530 2.105 30.690 2.265 ;
      RECT 30.530 2.460 30.690 2.620 ;
      RECT 30.530 2.815 30.690 2.975 ;
      RECT 30.530 3.170 30.690 3.330 ;
      RECT 30.530 3.525 30.690 3.685 ;
      RECT 30.530 3.880 30.690 4.040 ;
      RECT 30.530 4.235 30.690 4.395 ;
      RECT 30.530 4.590 30.690 4.750 ;
      RECT 30.530 4.945 30.690 5.105 ;
      RECT 30.530 5.305 30.690 5.465 ;
      RECT 30.630 14.340 36.990 14.500 ;
      RECT 30.630 16.595 36.990 16.755 ;
      RECT 31.070 7.255 31.230 12.515 ;
      RECT 31.410 1.750 31.570 1.910 ;
      RECT 31.410 2.105 31.570 2.265 ;
      RECT 31.410 2.460 31.570 2.620 ;
      RECT 31.410 2.815 31.570 2.975 ;
      RECT 31.410 3.170 31.570 3.330 ;
      RECT 31.410 3.525 31.570 3.685 ;
      RECT 31.410 3.880 31.570 4.040 ;
      RECT 31.410 4.235 31.570 4.395 ;
      RECT 31.410 4.590 31.570 4.750 ;
      RECT 31.410 4.945 31.570 5.105 ;
      RECT 31.410 5.305 31.570 5.465 ;
      RECT 31.770 7.255 31.930 12.515 ;
      RECT 31.850 6.800 37.450 6.960 ;
      RECT 31.850 12.810 37.450 12.970 ;
      RECT 32.290 1.750 32.450 1.910 ;
      RECT 32.290 2.105 32.450 2.265 ;
      RECT 32.290 2.460 32.450 2.620 ;
      RECT 32.290 2.815 32.450 2.975 ;
      RECT 32.290 3.170 32.450 3.330 ;
      RECT 32.290 3.525 32.450 3.685 ;
      RECT 32.290 3.880 32.450 4.040 ;
      RECT 32.290 4.235 32.450 4.395 ;
      RECT 32.290 4.590 32.450 4.750 ;
      RECT 32.290 4.945 32.450 5.105 ;
      RECT 32.290 5.305 32.450 5.465 ;
      RECT 33.170 1.750 33.330 1.910 ;
      RECT 33.170 2.105 33.330 2.265 ;
      RECT 33.170 2.460 33.330 2.620 ;
      RECT 33.170 2.815 33.330 2.975 ;
      RECT 33.170 3.170 33.330 3.330 ;
      RECT 33.170 3.525 33.330 3.685 ;
      RECT 33.170 3.880 33.330 4.040 ;
      RECT 33.170 4.235 33.330 4.395 ;
      RECT 33.170 4.590 33.330 4.750 ;
      RECT 33.170 4.945 33.330 5.105 ;
      RECT 33.170 5.305 33.330 5.465 ;
      RECT 33.825 10.710 35.475 10.870 ;
      RECT 33.890 8.440 35.410 8.600 ;
      RECT 34.050 1.750 34.210 1.910 ;
      RECT 34.050 2.105 34.210 2.265 ;
      RECT 34.050 2.460 34.210 2.620 ;
      RECT 34.050 2.815 34.210 2.975 ;
      RECT 34.050 3.170 34.210 3.330 ;
      RECT 34.050 3.525 34.210 3.685 ;
      RECT 34.050 3.880 34.210 4.040 ;
      RECT 34.050 4.235 34.210 4.395 ;
      RECT 34.050 4.590 34.210 4.750 ;
      RECT 34.050 4.945 34.210 5.105 ;
      RECT 34.050 5.305 34.210 5.465 ;
      RECT 34.930 1.750 35.090 1.910 ;
      RECT 34.930 2.105 35.090 2.265 ;
      RECT 34.930 2.460 35.090 2.620 ;
      RECT 34.930 2.815 35.090 2.975 ;
      RECT 34.930 3.170 35.090 3.330 ;
      RECT 34.930 3.525 35.090 3.685 ;
      RECT 34.930 3.880 35.090 4.040 ;
      RECT 34.930 4.235 35.090 4.395 ;
      RECT 34.930 4.590 35.090 4.750 ;
      RECT 34.930 4.945 35.090 5.105 ;
      RECT 34.930 5.305 35.090 5.465 ;
      RECT 35.810 1.750 35.970 1.910 ;
      RECT 35.810 2.105 35.970 2.265 ;
      RECT 35.810 2.460 35.970 2.620 ;
      RECT 35.810 2.815 35.970 2.975 ;
      RECT 35.810 3.170 35.970 3.330 ;
      RECT 35.810 3.525 35.970 3.685 ;
      RECT 35.810 3.880 35.970 4.040 ;
      RECT 35.810 4.235 35.970 4.395 ;
      RECT 35.810 4.590 35.970 4.750 ;
      RECT 35.810 4.945 35.970 5.105 ;
      RECT 35.810 5.305 35.970 5.465 ;
      RECT 36.690 1.750 36.850 1.910 ;
      RECT 36.690 2.105 36.850 2.265 ;
      RECT 36.690 2.460 36.850 2.620 ;
      RECT 36.690 2.815 36.850 2.975 ;
      RECT 36.690 3.170 36.850 3.330 ;
      RECT 36.690 3.525 36.850 3.685 ;
      RECT 36.690 3.880 36.850 4.040 ;
      RECT 36.690 4.235 36.850 4.395 ;
      RECT 36.690 4.590 36.850 4.750 ;
      RECT 36.690 4.945 36.850 5.105 ;
      RECT 36.690 5.305 36.850 5.465 ;
      RECT 37.370 7.255 37.530 12.515 ;
      RECT 37.570 1.750 37.730 1.910 ;
      RECT 37.570 2.105 37.730 2.265 ;
      RECT 37.570 2.460 37.730 2.620 ;
      RECT 37.570 2.815 37.730 2.975 ;
      RECT 37.570 3.170 37.730 3.330 ;
      RECT 37.570 3.525 37.730 3.685 ;
      RECT 37.570 3.880 37.730 4.040 ;
      RECT 37.570 4.235 37.730 4.395 ;
      RECT 37.570 4.590 37.730 4.750 ;
      RECT 37.570 4.945 37.730 5.105 ;
      RECT 37.570 5.305 37.730 5.465 ;
      RECT 38.070 7.255 38.230 12.515 ;
      RECT 38.150 6.800 43.750 6.960 ;
      RECT 38.150 12.810 43.750 12.970 ;
      RECT 38.450 1.750 38.610 1.910 ;
      RECT 38.450 2.105 38.610 2.265 ;
      RECT 38.450 2.460 38.610 2.620 ;
      RECT 38.450 2.815 38.610 2.975 ;
      RECT 38.450 3.170 38.610 3.330 ;
      RECT 38.450 3.525 38.610 3.685 ;
      RECT 38.450 3.880 38.610 4.040 ;
      RECT 38.450 4.235 38.610 4.395 ;
      RECT 38.450 4.590 38.610 4.750 ;
      RECT 38.450 4.945 38.610 5.105 ;
      RECT 38.450 5.305 38.610 5.465 ;
      RECT 39.330 1.750 39.490 1.910 ;
      RECT 39.330 2.105 39.490 2.265 ;
      RECT 39.330 2.460 39.490 2.620 ;
      RECT 39.330 2.815 39.490 2.975 ;
      RECT 39.330 3.170 39.490 3.330 ;
      RECT 39.330 3.525 39.490 3.685 ;
      RECT 39.330 3.880 39.490 4.040 ;
      RECT 39.330 4.235 39.490 4.395 ;
      RECT 39.330 4.590 39.490 4.750 ;
      RECT 39.330 4.945 39.490 5.105 ;
      RECT 39.330 5.305 39.490 5.465 ;
      RECT 40.125 10.710 41.775 10.870 ;
      RECT 40.190 8.440 41.710 8.600 ;
      RECT 40.210 1.750 40.370 1.910 ;
      RECT 40.210 2.105 40.370 2.265 ;
      RECT 40.210 2.460 40.370 2.620 ;
      RECT 40.210 2.815 40.370 2.975 ;
      RECT 40.210 3.170 40.370 3.330 ;
      RECT 40.210 3.525 40.370 3.685 ;
      RECT 40.210 3.880 40.370 4.040 ;
      RECT 40.210 4.235 40.370 4.395 ;
      RECT 40.210 4.590 40.370 4.750 ;
      RECT 40.210 4.945 40.370 5.105 ;
      RECT 40.210 5.305 40.370 5.465 ;
      RECT 41.200 1.750 41.360 2.610 ;
      RECT 41.290 3.280 41.450 3.440 ;
      RECT 41.710 1.750 41.870 2.610 ;
      RECT 42.220 1.750 42.380 2.610 ;
      RECT 42.730 1.750 42.890 2.610 ;
      RECT 43.230 14.340 49.590 14.500 ;
      RECT 43.230 16.595 49.590 16.755 ;
      RECT 43.240 1.750 43.400 2.610 ;
      RECT 43.670 7.255 43.830 12.515 ;
      RECT 43.750 1.750 43.910 2.610 ;
      RECT 44.260 1.750 44.420 2.610 ;
      RECT 44.370 7.255 44.530 12.515 ;
      RECT 44.450 6.800 50.050 6.960 ;
      RECT 44.450 12.810 50.050 12.970 ;
      RECT 44.770 1.750 44.930 2.610 ;
      RECT 45.280 1.750 45.440 2.610 ;
      RECT 45.790 1.750 45.950 2.610 ;
      RECT 46.300 1.750 46.460 2.610 ;
      RECT 46.425 10.710 48.075 10.870 ;
      RECT 46.490 8.440 48.010 8.600 ;
      RECT 46.810 1.750 46.970 2.610 ;
      RECT 47.320 1.750 47.480 2.610 ;
      RECT 47.830 1.750 47.990 2.610 ;
      RECT 48.340 1.750 48.500 2.610 ;
      RECT 48.850 1.750 49.010 2.610 ;
      RECT 49.360 1.750 49.520 2.610 ;
      RECT 49.870 1.750 50.030 2.610 ;
      RECT 49.970 7.255 50.130 12.515 ;
      RECT 50.380 1.750 50.540 2.610 ;
      RECT 50.890 1.750 51.050 2.610 ;
      RECT 51.400 1.750 51.560 2.610 ;
      RECT 51.910 1.750 52.070 2.610 ;
      RECT 52.420 1.750 52.580 2.610 ;
      RECT 52.930 1.750 53.090 2.610 ;
      RECT 53.440 1.750 53.600 2.610 ;
      RECT 53.950 1.750 54.110 2.610 ;
      RECT 54.460 1.750 54.620 2.610 ;
      RECT 54.970 1.750 55.130 2.610 ;
      RECT 55.480 1.750 55.640 2.610 ;
      RECT 55.990 1.750 56.150 2.610 ;
      RECT 56.500 1.750 56.660 2.610 ;
      RECT 57.010 1.750 57.170 2.610 ;
      RECT 57.520 1.750 57.680 2.610 ;
      RECT 58.030 1.750 58.190 2.610 ;
      RECT 58.540 1.750 58.700 2.610 ;
      RECT 59.050 1.750 59.210 2.610 ;
      RECT 59.560 1.750 59.720 2.610 ;
      RECT 60.070 1.750 60.230 2.610 ;
      RECT 60.580 1.750 60.740 2.610 ;
      RECT 61.090 1.750 61.250 2.610 ;
      RECT 61.600 1.750 61.760 2.610 ;
      RECT 62.110 1.750 62.270 2.610 ;
      RECT 62.620 1.750 62.780 2.610 ;
      RECT 63.130 1.750 63.290 2.610 ;
      RECT 63.640 1.750 63.800 2.610 ;
      RECT 64.150 1.750 64.310 2.610 ;
      RECT 64.660 1.750 64.820 2.610 ;
    LAYER Metal1 ;
      RECT 1.300 1.155 25.095 1.365 ;
      RECT 1.300 1.260 1.460 1.690 ;
      RECT 1.300 1.680 1.460 2.680 ;
      RECT 1.785 3.675 24.410 3.885 ;
      RECT 1.810 1.680 1.970 2.680 ;
      RECT 1.810 2.670 1.970 3.780 ;
      RECT 2.320 1.260 2.480 1.690 ;
      RECT 2.320 1.680 2.480 2.680 ;
      RECT 2.830 1.680 2.990 2.680 ;
      RECT 2.830 2.670 2.990 3.780 ;
      RECT 3.340 1.260 3.500 1.690 ;
      RECT 3.340 1.680 3.500 2.680 ;
      RECT 3.850 1.680 4.010 2.680 ;
      RECT 3.850 2.670 4.010 3.780 ;
      RECT 4.360 1.260 4.520 1.690 ;
      RECT 4.360 1.680 4.520 2.680 ;
      RECT 4.870 1.680 5.030 2.680 ;
      RECT 4.870 2.670 5.030 3.780 ;
      RECT 5.380 1.260 5.540 1.690 ;
      RECT 5.380 1.680 5.540 2.680 ;
      RECT 5.890 1.680 6.050 2.680 ;
      RECT 5.890 2.670 6.050 3.780 ;
      RECT 6.400 1.260 6.560 1.690 ;
      RECT 6.400 1.680 6.560 2.680 ;
      RECT 6.910 1.680 7.070 2.680 ;
      RECT 6.910 2.670 7.070 3.780 ;
      RECT 7.420 1.260 7.580 1.690 ;
      RECT 7.420 1.680 7.580 2.680 ;
      RECT 7.930 1.680 8.090 2.680 ;
      RECT 7.930 2.670 8.090 3.780 ;
      RECT 8.440 1.260 8.600 1.690 ;
      RECT 8.440 1.680 8.600 2.680 ;
      RECT 8.950 1.680 9.110 2.680 ;
      RECT 8.950 2.670 9.110 3.780 ;
      RECT 9.460 1.260 9.620 1.690 ;
      RECT 9.460 1.680 9.620 2.680 ;
      RECT 9.970 1.680 10.130 2.680 ;
      RECT 9.970 2.670 10.130 3.780 ;
      RECT 10.480 1.260 10.640 1.690 ;
      RECT 10.480 1.680 10.640 2.680 ;
      RECT 10.990 1.680 11.150 2.680 ;
      RECT 10.990 2.670 11.150 3.780 ;
      RECT 11.500 1.260 11.660 1.690 ;
      RECT 11.500 1.680 11.660 2.680 ;
      RECT 12.010 1.680 12.170 2.680 ;
      RECT 12.010 2.670 12.170 3.780 ;
      RECT 12.520 1.260 12.680 1.690 ;
      RECT 12.520 1.680 12.680 2.680 ;
      RECT 13.030 1.680 13.190 2.680 ;
      RECT 13.030 2.670 13.190 3.780 ;
      RECT 13.540 1.260 13.700 1.690 ;
      RECT 13.540 1.680 13.700 2.680 ;
      RECT 14.050 1.680 14.210 2.680 ;
      RECT 14.050 2.670 14.210 3.780 ;
      RECT 14.560 1.260 14.720 1.690 ;
      RECT 14.560 1.680 14.720 2.680 ;
      RECT 15.070 1.680 15.230 2.680 ;
      RECT 15.070 2.670 15.230 3.780 ;
      RECT 15.580 1.260 15.740 1.690 ;
      RECT 15.580 1.680 15.740 2.680 ;
      RECT 16.090 1.680 16.250 2.680 ;
      RECT 16.090 2.670 16.250 3.780 ;
      RECT 16.600 1.260 16.760 1.690 ;
      RECT 16.600 1.680 16.760 2.680 ;
      RECT 17.110 1.680 17.270 2.680 ;
      RECT 17.110 2.670 17.270 3.780 ;
      RECT 17.620 1.260 17.780 1.690 ;
      RECT 17.620 1.680 17.780 2.680 ;
      RECT 18.130 1.680 18.290 2.680 ;
      RECT 18.130 2.670 18.290 3.780 ;
      RECT 18.640 1.260 18.800 1.690 ;
      RECT 18.640 1.680 18.800 2.680 ;
      RECT 19.150 1.680 19.310 2.680 ;
      RECT 19.150 2.670 19.310 3.780 ;
      RECT 19.660 1.260 19.820 1.690 ;
      RECT 19.660 1.680 19.820 2.680 ;
      RECT 20.170 1.680 20.330 2.680 ;
      RECT 20.170 2.670 20.330 3.780 ;
      RECT 20.680 1.260 20.840 1.690 ;
      RECT 20.680 1.680 20.840 2.680 ;
      RECT 21.190 1.680 21.350 2.680 ;
      RECT 21.190 2.670 21.350 3.780 ;
      RECT 21.700 1.260 21.860 1.690 ;
      RECT 21.700 1.680 21.860 2.680 ;
      RECT 22.210 1.680 22.370 2.680 ;
      RECT 22.210 2.670 22.370 3.780 ;
      RECT 22.720 1.260 22.880 1.690 ;
      RECT 22.720 1.680 22.880 2.680 ;
      RECT 23.230 1.680 23.390 2.680 ;
      RECT 23.230 2.670 23.390 3.780 ;
      RECT 23.740 1.260 23.900 1.690 ;
      RECT 23.740 1.680 23.900 2.680 ;
      RECT 24.250 1.680 24.410 2.680 ;
      RECT 24.250 2.670 24.410 3.780 ;
      RECT 24.705 1.155 25.135 1.365 ;
      RECT 24.760 1.260 24.920 1.690 ;
      RECT 24.760 1.680 24.920 2.680 ;
      RECT 26.130 1.680 26.290 5.535 ;
      RECT 26.875 6.195 27.305 6.405 ;
      RECT 26.985 6.195 39.490 6.405 ;
      RECT 27.010 1.680 27.170 5.535 ;
      RECT 27.010 5.525 27.170 6.300 ;
      RECT 27.375 8.400 29.325 8.640 ;
      RECT 27.425 10.670 29.275 10.910 ;
      RECT 27.890 1.680 28.050 5.535 ;
      RECT 28.000 8.875 28.700 10.430 ;
      RECT 28.770 1.680 28.930 5.535 ;
      RECT 28.770 5.525 28.930 6.300 ;
      RECT 29.650 1.680 29.810 5.535 ;
      RECT 30.530 1.680 30.690 5.535 ;
      RECT 30.530 5.525 30.690 6.300 ;
      RECT 30.580 14.270 37.040 14.570 ;
      RECT 30.580 16.525 37.040 16.825 ;
      RECT 31.410 1.680 31.570 5.535 ;
      RECT 32.290 1.680 32.450 5.535 ;
      RECT 32.290 5.525 32.450 6.300 ;
      RECT 33.170 1.680 33.330 5.535 ;
      RECT 33.675 8.400 35.625 8.640 ;
      RECT 33.725 10.670 35.575 10.910 ;
      RECT 34.050 1.680 34.210 5.535 ;
      RECT 34.050 5.525 34.210 6.300 ;
      RECT 34.300 8.875 35.000 10.430 ;
      RECT 34.930 1.680 35.090 5.535 ;
      RECT 35.810 1.680 35.970 5.535 ;
      RECT 35.810 5.525 35.970 6.300 ;
      RECT 36.690 1.680 36.850 5.535 ;
      RECT 37.570 1.680 37.730 5.535 ;
      RECT 37.570 5.525 37.730 6.300 ;
      RECT 38.450 1.680 38.610 5.535 ;
      RECT 39.330 1.680 39.490 5.535 ;
      RECT 39.330 5.525 39.490 6.300 ;
      RECT 39.975 8.400 41.925 8.640 ;
      RECT 40.025 10.670 41.875 10.910 ;
      RECT 40.210 1.680 40.370 5.535 ;
      RECT 40.600 8.875 41.300 10.430 ;
      RECT 41.155 1.155 41.585 1.365 ;
      RECT 41.200 1.155 64.995 1.365 ;
      RECT 41.200 1.260 41.360 1.690 ;
      RECT 41.200 1.680 41.360 2.680 ;
      RECT 41.685 3.675 64.310 3.885 ;
      RECT 41.710 1.680 41.870 2.680 ;
      RECT 41.710 2.670 41.870 3.780 ;
      RECT 42.220 1.260 42.380 1.690 ;
      RECT 42.220 1.680 42.380 2.680 ;
      RECT 42.730 1.680 42.890 2.680 ;
      RECT 42.730 2.670 42.890 3.780 ;
      RECT 43.180 14.270 49.640 14.570 ;
      RECT 43.180 16.525 49.640 16.825 ;
      RECT 43.240 1.260 43.400 1.690 ;
      RECT 43.240 1.680 43.400 2.680 ;
      RECT 43.750 1.680 43.910 2.680 ;
      RECT 43.750 2.670 43.910 3.780 ;
      RECT 44.260 1.260 44.420 1.690 ;
      RECT 44.260 1.680 44.420 2.680 ;
      RECT 44.770 1.680 44.930 2.680 ;
      RECT 44.770 2.670 44.930 3.780 ;
      RECT 45.280 1.260 45.440 1.690 ;
      RECT 45.280 1.680 45.440 2.680 ;
      RECT 45.790 1.680 45.950 2.680 ;
      RECT 45.790 2.670 45.950 3.780 ;
      RECT 46.275 8.400 48.225 8.640 ;
      RECT 46.300 1.260 46.460 1.690 ;
      RECT 46.300 1.680 46.460 2.680 ;
      RECT 46.325 10.670 48.175 10.910 ;
      RECT 46.810 1.680 46.970 2.680 ;
      RECT 46.810 2.670 46.970 3.780 ;
      RECT 46.900 8.875 47.600 10.430 ;
      RECT 47.320 1.260 47.480 1.690 ;
      RECT 47.320 1.680 47.480 2.680 ;
      RECT 47.830 1.680 47.990 2.680 ;
      RECT 47.830 2.670 47.990 3.780 ;
      RECT 48.340 1.260 48.500 1.690 ;
      RECT 48.340 1.680 48.500 2.680 ;
      RECT 48.850 1.680 49.010 2.680 ;
      RECT 48.850 2.670 49.010 3.780 ;
      RECT 49.360 1.260 49.520 1.690 ;
      RECT 49.360 1.680 49.520 2.680 ;
      RECT 49.870 1.680 50.030 2.680 ;
      RECT 49.870 2.670 50.030 3.780 ;
      RECT 50.380 1.260 50.540 1.690 ;
      RECT 50.380 1.680 50.540 2.680 ;
      RECT 50.890 1.680 51.050 2.680 ;
      RECT 50.890 2.670 51.050 3.780 ;
      RECT 51.400 1.260 51.560 1.690 ;
      RECT 51.400 1.680 51.560 2.680 ;
      RECT 51.910 1.680 52.070 2.680 ;
      RECT 51.910 2.670 52.070 3.780 ;
      RECT 52.420 1.260 52.580 1.690 ;
      RECT 52.420 1.680 52.580 2.680 ;
      RECT 52.930 1.680 53.090 2.680 ;
      RECT 52.930 2.670 53.090 3.780 ;
      RECT 53.440 1.260 53.600 1.690 ;
      RECT 53.440 1.680 53.600 2.680 ;
      RECT 53.950 1.680 54.110 2.680 ;
      RECT 53.950 2.670 54.110 3.780 ;
      RECT 54.460 1.260 54.620 1.690 ;
      RECT 54.460 1.680 54.620 2.680 ;
      RECT 54.970 1.680 55.130 2.680 ;
      RECT 54.970 2.670 55.130 3.780 ;
      RECT 55.480 1.260 55.640 1.690 ;
      RECT 55.480 1.680 55.640 2.680 ;
      RECT 55.990 1.680 56.150 2.680 ;
      RECT 55.990 2.670 56.150 3.780 ;
      RECT 56.500 1.260 56.660 1.690 ;
      RECT 56.500 1.680 56.660 2.680 ;
      RECT 57.010 1.680 57.170 2.680 ;
      RECT 57.010 2.670 57.170 3.780 ;
      RECT 57.520 1.260 57.680 1.690 ;
      RECT 57.520 1.680 57.680 2.680 ;
      RECT 58.030 1.680 58.190 2.680 ;
      RECT 58.030 2.670 58.190 3.780 ;
      RECT 58.540 1.260 58.700 1.690 ;
      RECT 58.540 1.680 58.700 2.680 ;
      RECT 59.050 1.680 59.210 2.680 ;
      RECT 59.050 2.670 59.210 3.780 ;
      RECT 59.560 1.260 59.720 1.690 ;
      RECT 59.560 1.680 59.720 2.680 ;
      RECT 60.070 1.680 60.230 2.680 ;
      RECT 60.070 2.670 60.230 3.780 ;
      RECT 60.580 1.260 60.740 1.690 ;
      RECT 60.580 1.680 60.740 2.680 ;
      RECT 61.090 1.680 61.250 2.680 ;
      RECT 61.090 2.670 61.250 3.780 ;
      RECT 61.600 1.260 61.760 1.690 ;
      RECT 61.600 1.680 61.760 2.680 ;
      RECT 62.110 1.680 62.270 2.680 ;
      RECT 62.110 2.670 62.270 3.780 ;
      RECT 62.620 1.260 62.780 1.690 ;
      RECT 62.620 1.680 62.780 2.680 ;
      RECT 63.130 1.680 63.290 2.680 ;
      RECT 63.130 2.670 63.290 3.780 ;
      RECT 63.640 1.260 63.800 1.690 ;
      RECT 63.640 1.680 63.800 2.680 ;
      RECT 64.150 1.680 64.310 2.680 ;
      RECT 64.150 2.670 64.310 3.780 ;
      RECT 64.660 1.260 64.820 1.690 ;
      RECT 64.660 1.680 64.820 2.680 ;
    LAYER Metal2 ;
      RECT 24.045 3.635 24.255 9.385 ;
      RECT 24.885 1.115 25.095 6.445 ;
      RECT 26.985 5.955 27.195 6.645 ;
      RECT 27.425 8.875 29.275 10.430 ;
      RECT 33.725 8.875 35.575 10.430 ;
      RECT 40.025 8.875 41.875 10.430 ;
      RECT 41.265 0.915 41.475 1.605 ;
      RECT 42.525 3.635 42.735 9.385 ;
      RECT 46.325 8.875 48.175 10.430 ;
    LAYER Via2 ;
      RECT 1.375 4.105 1.565 4.295 ;
      RECT 8.515 4.105 8.705 4.295 ;
      RECT 24.055 9.145 24.245 9.335 ;
      RECT 24.895 1.165 25.085 1.355 ;
      RECT 24.895 6.205 25.085 6.395 ;
      RECT 25.315 8.305 25.505 8.495 ;
      RECT 26.155 7.885 26.345 8.075 ;
      RECT 26.575 11.665 27.185 11.855 ;
      RECT 26.995 6.205 27.185 6.395 ;
      RECT 27.835 9.145 28.025 9.335 ;
      RECT 28.255 8.305 28.445 8.495 ;
      RECT 28.255 11.245 28.445 11.435 ;
      RECT 28.675 9.145 28.865 9.335 ;
      RECT 33.715 10.825 33.905 11.015 ;
      RECT 34.135 9.145 34.325 9.335 ;
      RECT 34.555 7.885 34.745 8.075 ;
      RECT 34.555 10.825 34.745 11.015 ;
      RECT 39.175 8.305 39.365 8.495 ;
      RECT 39.175 10.825 39.365 11.015 ;
      RECT 40.855 8.305 41.045 8.495 ;
      RECT 40.855 11.245 41.045 11.435 ;
      RECT 41.275 1.165 41.465 1.355 ;
      RECT 41.275 4.105 41.465 4.295 ;
      RECT 41.275 9.145 41.465 9.335 ;
      RECT 42.535 9.145 42.725 9.335 ;
      RECT 45.475 8.305 45.665 8.495 ;
      RECT 45.475 11.245 45.665 11.435 ;
      RECT 46.315 11.245 46.505 11.435 ;
      RECT 46.315 14.185 46.505 14.375 ;
      RECT 46.735 9.145 46.925 9.335 ;
      RECT 47.155 8.305 47.345 8.495 ;
      RECT 47.155 10.825 47.345 11.015 ;
      RECT 50.515 4.105 50.705 4.295 ;
      RECT 58.915 10.825 59.105 11.015 ;
      RECT 59.755 14.185 59.945 14.375 ;
    LAYER Metal3 ;
      RECT 24.005 9.135 34.375 9.345 ;
      RECT 24.845 1.155 41.515 1.365 ;
      RECT 24.845 6.195 27.235 6.405 ;
      RECT 41.225 9.135 46.975 9.345 ;
  END
END rg_latcht_1

END LIBRARY
