VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_dff_1 0 0 ;
  SIZE 101.760 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.695 12.455 17.325 13.585 ;
        RECT 16.905 8.255 17.115 12.705 ;
        RECT 23.205 7.855 23.415 8.545 ;
        RECT 23.205 8.375 23.415 8.665 ;
      LAYER Metal3 ;
        RECT 16.865 8.295 23.455 8.505 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.955 12.455 18.585 13.585 ;
        RECT 18.165 7.835 18.375 12.705 ;
        RECT 29.505 7.825 29.715 8.515 ;
        RECT 29.505 8.375 29.715 8.665 ;
      LAYER Metal3 ;
        RECT 18.125 7.875 29.755 8.085 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.725 7.855 4.935 8.545 ;
        RECT 4.725 8.375 4.935 8.665 ;
        RECT 10.815 12.455 11.445 13.585 ;
        RECT 11.025 8.255 11.235 12.705 ;
      LAYER Metal3 ;
        RECT 4.685 8.295 11.275 8.505 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 91.035 12.455 91.665 13.585 ;
        RECT 91.245 10.775 91.455 12.705 ;
        RECT 93.345 7.415 93.555 11.065 ;
        RECT 95.025 7.415 95.235 8.505 ;
        RECT 95.025 8.375 95.235 8.665 ;
      LAYER Metal3 ;
        RECT 91.205 10.815 93.595 11.025 ;
        RECT 93.305 7.455 95.275 7.665 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 56.765 10.685 58.735 13.165 ;
        RECT 63.105 7.835 63.315 12.325 ;
        RECT 64.785 7.825 64.995 8.515 ;
        RECT 64.785 8.375 64.995 8.665 ;
        RECT 71.045 10.685 73.015 13.165 ;
        RECT 76.330 12.035 79.490 14.105 ;
        RECT 76.925 11.195 78.895 14.005 ;
        RECT 78.895 11.195 79.025 13.165 ;
        RECT 79.025 9.935 80.995 13.165 ;
        RECT 85.325 9.935 87.295 13.585 ;
      LAYER Metal1 ;
        RECT 56.825 10.670 58.675 11.305 ;
        RECT 63.065 7.875 65.035 8.085 ;
        RECT 71.105 10.670 72.955 11.305 ;
        RECT 76.180 13.290 79.640 14.150 ;
      LAYER Metal3 ;
        RECT 56.765 11.195 80.995 13.165 ;
        RECT 79.025 9.935 87.295 11.905 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 49.625 10.685 51.595 13.165 ;
        RECT 49.625 11.195 51.595 16.105 ;
        RECT 63.905 10.685 65.875 13.165 ;
        RECT 63.905 11.195 65.875 16.105 ;
        RECT 68.985 13.295 69.195 15.265 ;
        RECT 69.825 7.835 70.035 13.585 ;
        RECT 71.925 7.825 72.135 8.515 ;
        RECT 71.925 8.375 72.135 8.665 ;
        RECT 81.370 12.035 84.530 14.105 ;
        RECT 81.965 12.035 83.935 16.105 ;
        RECT 88.265 12.455 90.235 16.105 ;
      LAYER Metal1 ;
        RECT 49.685 10.670 51.535 11.305 ;
        RECT 63.965 10.670 65.815 11.305 ;
        RECT 68.945 13.335 70.075 13.545 ;
        RECT 69.785 7.875 72.175 8.085 ;
        RECT 81.220 13.290 84.680 14.150 ;
      LAYER Metal3 ;
        RECT 49.625 14.135 90.235 16.105 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 3.005 4.095 4.095 4.305 ;
        RECT 3.885 4.070 4.095 4.330 ;
        RECT 28.205 4.095 28.875 4.305 ;
        RECT 28.665 4.070 28.875 4.330 ;
        RECT 55.925 4.095 57.435 4.305 ;
        RECT 57.225 4.070 57.435 4.330 ;
        RECT 83.225 4.095 83.895 4.305 ;
        RECT 83.685 4.070 83.895 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 101.760 17.325 ;
        RECT 3.045 4.055 3.255 17.325 ;
        RECT 27.825 5.735 28.035 17.325 ;
        RECT 28.245 4.055 28.455 6.025 ;
        RECT 55.965 4.055 56.175 17.325 ;
        RECT 74.865 6.575 75.075 17.325 ;
        RECT 83.265 4.055 83.475 6.865 ;
      LAYER Metal3 ;
        RECT 27.785 5.775 28.495 5.985 ;
        RECT 74.825 6.615 83.515 6.825 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 3.970 10.755 7.540 14.005 ;
        RECT 94.270 10.755 97.840 14.005 ;
      LAYER Metal1 ;
        RECT 0.000 17.970 101.760 19.120 ;
        RECT 3.970 13.715 7.540 14.005 ;
        RECT 3.970 13.995 7.540 17.980 ;
        RECT 25.270 16.700 27.230 17.000 ;
        RECT 25.270 16.990 27.230 17.980 ;
        RECT 37.870 16.700 39.830 17.000 ;
        RECT 37.870 16.990 39.830 17.980 ;
        RECT 76.180 17.350 79.640 17.650 ;
        RECT 76.180 17.640 79.640 17.980 ;
        RECT 81.220 17.350 84.680 17.650 ;
        RECT 81.220 17.640 84.680 17.980 ;
        RECT 94.270 13.715 97.840 14.005 ;
        RECT 94.270 13.995 97.840 17.980 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 101.760 0.930 ;
        RECT 1.850 0.920 2.210 6.890 ;
        RECT 1.850 6.700 2.210 13.070 ;
        RECT 1.850 6.700 9.660 7.060 ;
        RECT 1.850 12.710 9.660 13.070 ;
        RECT 3.450 0.920 3.610 1.690 ;
        RECT 3.450 1.680 3.610 3.680 ;
        RECT 5.210 0.920 5.370 1.690 ;
        RECT 5.210 1.680 5.370 3.680 ;
        RECT 6.970 0.920 7.130 1.690 ;
        RECT 6.970 1.680 7.130 3.680 ;
        RECT 8.730 0.920 8.890 1.690 ;
        RECT 8.730 1.680 8.890 3.680 ;
        RECT 9.300 6.700 9.660 13.070 ;
        RECT 9.480 6.700 20.510 7.060 ;
        RECT 9.480 12.710 20.510 13.070 ;
        RECT 10.490 0.920 10.650 1.690 ;
        RECT 10.490 1.680 10.650 3.680 ;
        RECT 12.250 0.920 12.410 1.690 ;
        RECT 12.250 1.680 12.410 3.680 ;
        RECT 14.010 0.920 14.170 1.690 ;
        RECT 14.010 1.680 14.170 3.680 ;
        RECT 15.770 0.920 15.930 1.690 ;
        RECT 15.770 1.680 15.930 3.680 ;
        RECT 17.530 0.920 17.690 1.690 ;
        RECT 17.530 1.680 17.690 3.680 ;
        RECT 19.290 0.920 19.450 1.690 ;
        RECT 19.290 1.680 19.450 3.680 ;
        RECT 20.330 6.700 20.690 13.070 ;
        RECT 20.330 6.700 26.290 7.060 ;
        RECT 20.330 12.710 26.290 13.070 ;
        RECT 25.930 6.700 26.290 13.070 ;
        RECT 26.110 6.700 26.810 7.060 ;
        RECT 26.110 12.710 26.810 13.070 ;
        RECT 26.630 6.700 26.990 13.070 ;
        RECT 26.630 6.700 32.590 7.060 ;
        RECT 26.630 12.710 32.590 13.070 ;
        RECT 28.230 0.920 28.390 1.690 ;
        RECT 28.230 1.680 28.390 3.680 ;
        RECT 29.990 0.920 30.150 1.690 ;
        RECT 29.990 1.680 30.150 3.680 ;
        RECT 31.750 0.920 31.910 1.690 ;
        RECT 31.750 1.680 31.910 3.680 ;
        RECT 32.230 6.700 32.590 13.070 ;
        RECT 32.410 6.700 33.110 7.060 ;
        RECT 32.410 12.710 33.110 13.070 ;
        RECT 32.930 6.700 33.290 13.070 ;
        RECT 32.930 6.700 38.890 7.060 ;
        RECT 32.930 12.710 38.890 13.070 ;
        RECT 33.510 0.920 33.670 1.690 ;
        RECT 33.510 1.680 33.670 3.680 ;
        RECT 35.270 0.920 35.430 1.690 ;
        RECT 35.270 1.680 35.430 3.680 ;
        RECT 38.530 6.700 38.890 13.070 ;
        RECT 38.710 6.700 39.410 7.060 ;
        RECT 38.710 12.710 39.410 13.070 ;
        RECT 39.230 6.700 39.590 13.070 ;
        RECT 39.230 6.700 45.190 7.060 ;
        RECT 39.230 12.710 45.190 13.070 ;
        RECT 44.830 6.700 45.190 13.070 ;
        RECT 45.010 6.700 47.810 7.060 ;
        RECT 45.010 12.710 47.810 13.070 ;
        RECT 47.630 6.700 47.990 13.070 ;
        RECT 47.630 6.700 53.590 7.060 ;
        RECT 47.630 12.710 53.590 13.070 ;
        RECT 53.230 6.700 53.590 13.070 ;
        RECT 53.410 6.700 54.950 7.060 ;
        RECT 53.410 12.710 54.950 13.070 ;
        RECT 54.770 6.700 55.130 13.070 ;
        RECT 54.770 6.700 60.730 7.060 ;
        RECT 54.770 12.710 60.730 13.070 ;
        RECT 56.790 0.920 56.950 1.690 ;
        RECT 56.790 1.680 56.950 3.680 ;
        RECT 58.550 0.920 58.710 1.690 ;
        RECT 58.550 1.680 58.710 3.680 ;
        RECT 60.310 0.920 60.470 1.690 ;
        RECT 60.310 1.680 60.470 3.680 ;
        RECT 60.370 6.700 60.730 13.070 ;
        RECT 60.550 6.700 62.090 7.060 ;
        RECT 60.550 12.710 62.090 13.070 ;
        RECT 61.910 6.700 62.270 13.070 ;
        RECT 61.910 6.700 67.870 7.060 ;
        RECT 61.910 12.710 67.870 13.070 ;
        RECT 62.070 0.920 62.230 1.690 ;
        RECT 62.070 1.680 62.230 3.680 ;
        RECT 63.830 0.920 63.990 1.690 ;
        RECT 63.830 1.680 63.990 3.680 ;
        RECT 65.590 0.920 65.750 1.690 ;
        RECT 65.590 1.680 65.750 3.680 ;
        RECT 67.350 0.920 67.510 1.690 ;
        RECT 67.350 1.680 67.510 3.680 ;
        RECT 67.510 6.700 67.870 13.070 ;
        RECT 67.690 6.700 69.230 7.060 ;
        RECT 67.690 12.710 69.230 13.070 ;
        RECT 69.050 6.700 69.410 13.070 ;
        RECT 69.050 6.700 75.010 7.060 ;
        RECT 69.050 12.710 75.010 13.070 ;
        RECT 69.110 0.920 69.270 1.690 ;
        RECT 69.110 1.680 69.270 3.680 ;
        RECT 74.650 6.700 75.010 13.070 ;
        RECT 74.830 6.700 92.330 7.060 ;
        RECT 74.830 12.710 92.330 13.070 ;
        RECT 83.250 0.920 83.410 1.690 ;
        RECT 83.250 1.680 83.410 3.680 ;
        RECT 85.010 0.920 85.170 1.690 ;
        RECT 85.010 1.680 85.170 3.680 ;
        RECT 86.770 0.920 86.930 1.690 ;
        RECT 86.770 1.680 86.930 3.680 ;
        RECT 88.530 0.920 88.690 1.690 ;
        RECT 88.530 1.680 88.690 3.680 ;
        RECT 90.290 0.920 90.450 1.690 ;
        RECT 90.290 1.680 90.450 3.680 ;
        RECT 92.050 0.920 92.210 1.690 ;
        RECT 92.050 1.680 92.210 3.680 ;
        RECT 92.150 6.700 92.510 13.070 ;
        RECT 92.150 6.700 99.960 7.060 ;
        RECT 92.150 12.710 99.960 13.070 ;
        RECT 93.810 0.920 93.970 1.690 ;
        RECT 93.810 1.680 93.970 3.680 ;
        RECT 95.570 0.920 95.730 1.690 ;
        RECT 95.570 1.680 95.730 3.680 ;
        RECT 97.330 0.920 97.490 1.690 ;
        RECT 97.330 1.680 97.490 3.680 ;
        RECT 99.090 0.920 99.250 1.690 ;
        RECT 99.090 1.680 99.250 3.680 ;
        RECT 99.600 6.700 99.960 13.070 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.055 4.105 3.245 4.295 ;
      RECT 4.020 10.805 7.490 10.995 ;
      RECT 4.020 13.765 7.490 13.955 ;
      RECT 4.315 4.525 4.505 4.715 ;
      RECT 4.530 8.940 5.130 10.360 ;
      RECT 4.735 8.425 4.925 8.615 ;
      RECT 6.075 4.525 6.265 4.715 ;
      RECT 6.380 8.940 6.980 10.360 ;
      RECT 7.835 4.525 8.025 4.715 ;
      RECT 9.595 4.525 9.785 4.715 ;
      RECT 11.355 4.525 11.545 4.715 ;
      RECT 13.115 4.525 13.305 4.715 ;
      RECT 14.875 4.525 15.065 4.715 ;
      RECT 16.635 4.525 16.825 4.715 ;
      RECT 18.395 4.525 18.585 4.715 ;
      RECT 20.695 3.265 20.885 3.455 ;
      RECT 20.695 5.365 20.885 5.555 ;
      RECT 21.025 1.165 21.215 1.355 ;
      RECT 21.535 3.685 21.725 3.875 ;
      RECT 21.535 5.785 21.725 5.975 ;
      RECT 22.045 1.165 22.235 1.355 ;
      RECT 22.555 3.685 22.745 3.875 ;
      RECT 22.600 10.695 24.020 10.885 ;
      RECT 23.010 8.940 23.610 10.360 ;
      RECT 23.065 1.165 23.255 1.355 ;
      RECT 23.215 8.425 23.405 8.615 ;
      RECT 23.575 3.685 23.765 3.875 ;
      RECT 24.085 1.165 24.275 1.355 ;
      RECT 24.595 3.685 24.785 3.875 ;
      RECT 25.105 1.165 25.295 1.355 ;
      RECT 25.335 14.325 27.165 14.515 ;
      RECT 25.615 3.685 25.805 3.875 ;
      RECT 26.125 1.165 26.315 1.355 ;
      RECT 26.635 3.685 26.825 3.875 ;
      RECT 27.145 1.165 27.335 1.355 ;
      RECT 28.255 4.105 28.445 4.295 ;
      RECT 28.900 10.695 30.320 10.885 ;
      RECT 29.095 4.525 29.285 4.715 ;
      RECT 29.310 8.940 29.910 10.360 ;
      RECT 29.515 8.425 29.705 8.615 ;
      RECT 30.855 4.525 31.045 4.715 ;
      RECT 32.615 4.525 32.805 4.715 ;
      RECT 33.715 7.885 33.905 8.075 ;
      RECT 34.375 4.525 34.565 4.715 ;
      RECT 35.200 10.695 36.620 10.885 ;
      RECT 35.610 8.940 36.210 10.360 ;
      RECT 35.815 7.885 36.005 8.075 ;
      RECT 35.815 8.425 36.005 8.615 ;
      RECT 36.655 3.265 36.845 3.455 ;
      RECT 36.655 4.525 36.845 4.715 ;
      RECT 36.655 5.785 36.845 5.975 ;
      RECT 36.985 1.165 37.175 1.355 ;
      RECT 37.495 3.685 37.685 3.875 ;
      RECT 37.935 14.325 39.765 14.515 ;
      RECT 38.005 1.165 38.195 1.355 ;
      RECT 38.515 3.685 38.705 3.875 ;
      RECT 39.025 1.165 39.215 1.355 ;
      RECT 39.535 3.685 39.725 3.875 ;
      RECT 40.045 1.165 40.235 1.355 ;
      RECT 40.555 3.685 40.745 3.875 ;
      RECT 41.065 1.165 41.255 1.355 ;
      RECT 41.500 10.695 42.920 10.885 ;
      RECT 41.575 3.685 41.765 3.875 ;
      RECT 41.910 8.940 42.510 10.360 ;
      RECT 42.085 1.165 42.275 1.355 ;
      RECT 42.115 8.425 42.305 8.615 ;
      RECT 42.595 3.685 42.785 3.875 ;
      RECT 43.105 1.165 43.295 1.355 ;
      RECT 43.375 3.265 43.565 3.455 ;
      RECT 43.375 4.525 43.565 4.715 ;
      RECT 44.545 1.165 44.735 1.355 ;
      RECT 45.055 3.685 45.245 3.875 ;
      RECT 45.565 1.165 45.755 1.355 ;
      RECT 46.075 3.685 46.265 3.875 ;
      RECT 46.585 1.165 46.775 1.355 ;
      RECT 47.095 3.685 47.285 3.875 ;
      RECT 47.605 1.165 47.795 1.355 ;
      RECT 48.115 3.685 48.305 3.875 ;
      RECT 48.625 1.165 48.815 1.355 ;
      RECT 48.835 7.885 49.025 8.075 ;
      RECT 49.135 3.685 49.325 3.875 ;
      RECT 49.645 1.165 49.835 1.355 ;
      RECT 49.900 10.695 51.320 11.295 ;
      RECT 50.155 3.685 50.345 3.875 ;
      RECT 50.310 8.940 50.910 10.360 ;
      RECT 50.515 7.885 50.705 8.075 ;
      RECT 50.515 8.425 50.705 8.615 ;
      RECT 50.665 1.165 50.855 1.355 ;
      RECT 51.175 3.685 51.365 3.875 ;
      RECT 51.685 1.165 51.875 1.355 ;
      RECT 52.195 3.685 52.385 3.875 ;
      RECT 52.705 1.165 52.895 1.355 ;
      RECT 53.215 3.685 53.405 3.875 ;
      RECT 53.725 1.165 53.915 1.355 ;
      RECT 54.235 3.685 54.425 3.875 ;
      RECT 54.745 1.165 54.935 1.355 ;
      RECT 55.135 13.345 55.325 13.535 ;
      RECT 55.255 3.685 55.445 3.875 ;
      RECT 55.765 1.165 55.955 1.355 ;
      RECT 55.975 4.105 56.165 4.295 ;
      RECT 57.040 10.695 58.460 11.295 ;
      RECT 57.450 8.940 58.050 10.360 ;
      RECT 57.655 4.525 57.845 4.715 ;
      RECT 57.655 7.885 57.845 8.075 ;
      RECT 57.655 8.425 57.845 8.615 ;
      RECT 59.335 7.885 59.525 8.075 ;
      RECT 59.335 13.345 59.525 13.535 ;
      RECT 59.415 4.525 59.605 4.715 ;
      RECT 61.175 4.525 61.365 4.715 ;
      RECT 62.935 4.525 63.125 4.715 ;
      RECT 63.115 7.885 63.305 8.075 ;
      RECT 64.180 10.695 65.600 11.295 ;
      RECT 64.590 8.940 65.190 10.360 ;
      RECT 64.695 4.525 64.885 4.715 ;
      RECT 64.795 7.885 64.985 8.075 ;
      RECT 64.795 8.425 64.985 8.615 ;
      RECT 66.455 4.525 66.645 4.715 ;
      RECT 68.215 4.525 68.405 4.715 ;
      RECT 68.995 13.345 69.185 13.535 ;
      RECT 69.835 7.885 70.025 8.075 ;
      RECT 69.835 13.345 70.025 13.535 ;
      RECT 70.255 3.265 70.865 3.875 ;
      RECT 70.675 4.525 70.865 4.715 ;
      RECT 70.675 5.365 70.865 5.555 ;
      RECT 71.005 1.165 71.195 1.355 ;
      RECT 71.320 10.695 72.740 11.295 ;
      RECT 71.515 3.685 71.705 3.875 ;
      RECT 71.730 8.940 72.330 10.360 ;
      RECT 71.935 7.885 72.125 8.075 ;
      RECT 71.935 8.425 72.125 8.615 ;
      RECT 72.025 1.165 72.215 1.355 ;
      RECT 72.535 3.685 72.725 3.875 ;
      RECT 73.045 1.165 73.235 1.355 ;
      RECT 73.555 3.685 73.745 3.875 ;
      RECT 74.065 1.165 74.255 1.355 ;
      RECT 74.575 3.685 74.765 3.875 ;
      RECT 75.085 1.165 75.275 1.355 ;
      RECT 75.595 3.685 75.785 3.875 ;
      RECT 76.105 1.165 76.295 1.355 ;
      RECT 76.380 13.905 79.440 14.095 ;
      RECT 76.615 3.685 76.805 3.875 ;
      RECT 77.125 1.165 77.315 1.355 ;
      RECT 77.635 3.685 77.825 3.875 ;
      RECT 78.145 1.165 78.335 1.355 ;
      RECT 78.655 3.685 78.845 3.875 ;
      RECT 79.165 1.165 79.355 1.355 ;
      RECT 79.675 3.685 79.865 3.875 ;
      RECT 80.185 1.165 80.375 1.355 ;
      RECT 80.695 3.685 80.885 3.875 ;
      RECT 81.205 1.165 81.395 1.355 ;
      RECT 81.420 13.905 84.480 14.095 ;
      RECT 81.715 3.685 81.905 3.875 ;
      RECT 82.225 1.165 82.415 1.355 ;
      RECT 82.435 4.525 82.625 4.715 ;
      RECT 83.275 4.105 83.465 4.295 ;
      RECT 84.115 4.525 84.305 4.715 ;
      RECT 85.875 4.525 86.065 4.715 ;
      RECT 87.635 4.525 87.825 4.715 ;
      RECT 89.395 4.525 89.585 4.715 ;
      RECT 91.155 4.525 91.345 4.715 ;
      RECT 92.915 4.525 93.105 4.715 ;
      RECT 94.320 10.805 97.790 10.995 ;
      RECT 94.320 13.765 97.790 13.955 ;
      RECT 94.675 4.525 94.865 4.715 ;
      RECT 94.830 8.940 95.430 10.360 ;
      RECT 95.035 8.425 95.225 8.615 ;
      RECT 96.435 4.525 96.625 4.715 ;
      RECT 96.680 8.940 97.280 10.360 ;
      RECT 98.195 4.525 98.385 4.715 ;
    LAYER Via2 ;
      RECT 4.020 9.145 7.490 10.155 ;
      RECT 4.735 8.305 4.925 8.495 ;
      RECT 8.515 4.945 12.485 6.815 ;
      RECT 8.515 9.145 10.385 11.015 ;
      RECT 11.035 8.305 11.225 8.495 ;
      RECT 16.915 8.305 17.105 8.495 ;
      RECT 18.175 7.885 18.365 8.075 ;
      RECT 21.535 5.785 21.725 5.975 ;
      RECT 22.600 9.145 24.020 10.155 ;
      RECT 22.795 13.345 23.825 14.375 ;
      RECT 23.215 8.305 23.405 8.495 ;
      RECT 23.635 2.005 24.665 3.035 ;
      RECT 23.635 4.105 25.925 5.135 ;
      RECT 24.895 9.145 25.925 10.175 ;
      RECT 25.735 11.245 26.765 12.275 ;
      RECT 27.835 5.785 28.445 5.975 ;
      RECT 28.900 9.145 30.320 10.155 ;
      RECT 29.095 11.245 30.125 12.275 ;
      RECT 29.515 7.885 29.705 8.075 ;
      RECT 31.195 2.005 32.225 3.035 ;
      RECT 33.715 11.665 33.905 11.855 ;
      RECT 35.200 9.145 36.620 10.155 ;
      RECT 35.395 13.345 36.425 14.375 ;
      RECT 37.915 7.045 38.105 7.235 ;
      RECT 37.915 13.345 39.365 14.375 ;
      RECT 39.595 2.005 40.625 3.035 ;
      RECT 39.595 8.725 40.625 9.755 ;
      RECT 41.500 9.145 42.920 10.155 ;
      RECT 41.695 11.245 42.725 12.275 ;
      RECT 42.115 7.045 42.305 7.235 ;
      RECT 47.575 12.925 47.765 13.115 ;
      RECT 47.575 13.765 47.765 13.955 ;
      RECT 48.835 11.665 49.025 11.855 ;
      RECT 49.255 1.165 51.125 3.035 ;
      RECT 49.255 4.105 51.125 5.975 ;
      RECT 49.675 14.185 51.545 16.055 ;
      RECT 49.900 9.145 51.320 10.155 ;
      RECT 52.195 4.105 54.065 5.975 ;
      RECT 52.195 8.305 54.065 10.175 ;
      RECT 55.135 12.925 55.325 13.115 ;
      RECT 56.815 11.245 58.685 13.115 ;
      RECT 57.040 9.145 58.460 10.155 ;
      RECT 62.275 1.165 64.145 3.035 ;
      RECT 63.115 12.085 63.305 12.275 ;
      RECT 63.955 14.185 65.825 16.055 ;
      RECT 64.180 9.145 65.600 10.155 ;
      RECT 68.995 15.025 69.185 15.215 ;
      RECT 71.095 11.245 72.965 13.115 ;
      RECT 71.320 9.145 72.740 10.155 ;
      RECT 74.875 6.625 75.065 6.815 ;
      RECT 75.715 1.165 77.585 3.035 ;
      RECT 75.715 8.305 80.945 13.115 ;
      RECT 82.015 14.185 83.885 16.055 ;
      RECT 82.435 4.525 82.625 4.715 ;
      RECT 83.275 6.625 83.465 6.815 ;
      RECT 85.375 9.985 87.245 11.855 ;
      RECT 88.315 14.185 90.185 16.055 ;
      RECT 90.415 8.305 92.285 10.175 ;
      RECT 91.255 4.525 91.445 4.715 ;
      RECT 91.255 10.825 91.445 11.015 ;
      RECT 93.355 7.465 93.545 7.655 ;
      RECT 93.355 10.825 93.545 11.015 ;
      RECT 94.320 9.145 97.790 10.155 ;
      RECT 95.035 7.465 95.225 7.655 ;
    LAYER Metal3 ;
      RECT 3.970 9.095 7.540 10.225 ;
      RECT 6.365 9.095 10.435 11.065 ;
      RECT 8.465 4.895 12.535 6.865 ;
      RECT 9.305 5.775 21.775 5.985 ;
      RECT 22.550 9.095 24.070 10.225 ;
      RECT 22.745 13.295 39.415 14.425 ;
      RECT 23.165 9.095 29.755 10.225 ;
      RECT 23.165 13.755 47.815 13.965 ;
      RECT 23.585 1.955 40.675 3.085 ;
      RECT 23.585 4.055 25.975 5.185 ;
      RECT 25.685 11.195 42.775 12.325 ;
      RECT 26.105 11.655 49.075 11.865 ;
      RECT 28.850 9.095 30.370 10.225 ;
      RECT 35.150 9.095 36.670 10.225 ;
      RECT 35.765 8.675 42.355 9.805 ;
      RECT 37.865 7.035 42.355 7.245 ;
      RECT 41.450 9.095 42.970 10.225 ;
      RECT 47.525 12.915 55.375 13.125 ;
      RECT 49.205 1.115 77.635 3.085 ;
      RECT 49.205 4.055 54.115 6.025 ;
      RECT 49.850 9.095 51.370 10.225 ;
      RECT 50.045 8.255 58.315 10.225 ;
      RECT 56.990 9.095 58.510 10.225 ;
      RECT 64.130 9.095 65.650 10.225 ;
      RECT 64.325 8.255 77.635 10.225 ;
      RECT 82.385 4.515 91.495 4.725 ;
      RECT 90.365 8.255 95.695 10.225 ;
      RECT 94.270 9.095 97.840 10.225 ;
    LAYER Cont ;
      RECT 1.950 7.255 2.110 12.515 ;
      RECT 2.105 6.800 9.405 6.960 ;
      RECT 2.105 12.810 9.405 12.970 ;
      RECT 3.450 1.750 3.610 3.610 ;
      RECT 3.910 4.120 4.070 4.280 ;
      RECT 4.005 10.710 5.655 10.870 ;
      RECT 4.070 8.440 5.590 8.600 ;
      RECT 4.330 1.750 4.490 3.610 ;
      RECT 5.210 1.750 5.370 3.610 ;
      RECT 5.855 10.710 7.505 10.870 ;
      RECT 5.920 8.440 7.440 8.600 ;
      RECT 6.090 1.750 6.250 3.610 ;
      RECT 6.970 1.750 7.130 3.610 ;
      RECT 7.850 1.750 8.010 3.610 ;
      RECT 8.730 1.750 8.890 3.610 ;
      RECT 9.400 7.255 9.560 12.515 ;
      RECT 9.610 1.750 9.770 3.610 ;
      RECT 10.490 1.750 10.650 3.610 ;
      RECT 11.370 1.750 11.530 3.610 ;
      RECT 12.250 1.750 12.410 3.610 ;
      RECT 13.130 1.750 13.290 3.610 ;
      RECT 14.010 1.750 14.170 3.610 ;
      RECT 14.890 1.750 15.050 3.610 ;
      RECT 15.770 1.750 15.930 3.610 ;
      RECT 16.650 1.750 16.810 3.610 ;
      RECT 17.530 1.750 17.690 3.610 ;
      RECT 18.410 1.750 18.570 3.610 ;
      RECT 19.290 1.750 19.450 3.610 ;
      RECT 20.430 7.255 20.590 12.515 ;
      RECT 20.510 6.800 26.110 6.960 ;
      RECT 20.510 12.810 26.110 12.970 ;
      RECT 21.040 1.750 21.200 2.595 ;
      RECT 21.130 3.280 21.290 3.440 ;
      RECT 21.550 1.750 21.710 2.595 ;
      RECT 22.060 1.750 22.220 2.595 ;
      RECT 22.485 10.710 24.135 10.870 ;
      RECT 22.550 8.440 24.070 8.600 ;
      RECT 22.570 1.750 22.730 2.595 ;
      RECT 23.080 1.750 23.240 2.595 ;
      RECT 23.590 1.750 23.750 2.595 ;
      RECT 24.100 1.750 24.260 2.595 ;
      RECT 24.610 1.750 24.770 2.595 ;
      RECT 25.120 1.750 25.280 2.595 ;
      RECT 25.320 14.340 27.180 14.500 ;
      RECT 25.320 16.770 27.180 16.930 ;
      RECT 25.630 1.750 25.790 2.595 ;
      RECT 26.030 7.255 26.190 12.515 ;
      RECT 26.140 1.750 26.300 2.595 ;
      RECT 26.650 1.750 26.810 2.595 ;
      RECT 26.730 7.255 26.890 12.515 ;
      RECT 26.810 6.800 32.410 6.960 ;
      RECT 26.810 12.810 32.410 12.970 ;
      RECT 27.160 1.750 27.320 2.595 ;
      RECT 28.230 1.750 28.390 3.610 ;
      RECT 28.690 4.120 28.850 4.280 ;
      RECT 28.785 10.710 30.435 10.870 ;
      RECT 28.850 8.440 30.370 8.600 ;
      RECT 29.110 1.750 29.270 3.610 ;
      RECT 29.990 1.750 30.150 3.610 ;
      RECT 30.870 1.750 31.030 3.610 ;
      RECT 31.750 1.750 31.910 3.610 ;
      RECT 32.330 7.255 32.490 12.515 ;
      RECT 32.630 1.750 32.790 3.610 ;
      RECT 33.030 7.255 33.190 12.515 ;
      RECT 33.110 6.800 38.710 6.960 ;
      RECT 33.110 12.810 38.710 12.970 ;
      RECT 33.510 1.750 33.670 3.610 ;
      RECT 34.390 1.750 34.550 3.610 ;
      RECT 35.085 10.710 36.735 10.870 ;
      RECT 35.150 8.440 36.670 8.600 ;
      RECT 35.270 1.750 35.430 3.610 ;
      RECT 37.000 1.750 37.160 2.595 ;
      RECT 37.090 3.280 37.250 3.440 ;
      RECT 37.510 1.750 37.670 2.595 ;
      RECT 37.920 14.340 39.780 14.500 ;
      RECT 37.920 16.770 39.780 16.930 ;
      RECT 38.020 1.750 38.180 2.595 ;
      RECT 38.530 1.750 38.690 2.595 ;
      RECT 38.630 7.255 38.790 12.515 ;
      RECT 39.040 1.750 39.200 2.595 ;
      RECT 39.330 7.255 39.490 12.515 ;
      RECT 39.410 6.800 45.010 6.960 ;
      RECT 39.410 12.810 45.010 12.970 ;
      RECT 39.550 1.750 39.710 2.595 ;
      RECT 40.060 1.750 40.220 2.595 ;
      RECT 40.570 1.750 40.730 2.595 ;
      RECT 41.080 1.750 41.240 2.595 ;
      RECT 41.385 10.710 43.035 10.870 ;
      RECT 41.450 8.440 42.970 8.600 ;
      RECT 41.590 1.750 41.750 2.595 ;
      RECT 42.100 1.750 42.260 2.595 ;
      RECT 42.610 1.750 42.770 2.595 ;
      RECT 43.120 1.750 43.280 2.595 ;
      RECT 44.560 1.750 44.720 1.910 ;
      RECT 44.560 2.390 44.720 2.550 ;
      RECT 44.650 3.280 44.810 3.440 ;
      RECT 44.930 7.255 45.090 12.515 ;
      RECT 45.070 1.750 45.230 1.910 ;
      RECT 45.070 2.390 45.230 2.550 ;
      RECT 45.580 1.750 45.740 1.910 ;
      RECT 45.580 2.390 45.740 2.550 ;
      RECT 46.090 1.750 46.250 1.910 ;
      RECT 46.090 2.390 46.250 2.550 ;
      RECT 46.600 1.750 46.760 1.910 ;
      RECT 46.600 2.390 46.760 2.550 ;
      RECT 47.110 1.750 47.270 1.910 ;
      RECT 47.110 2.390 47.270 2.550 ;
      RECT 47.620 1.750 47.780 1.910 ;
      RECT 47.620 2.390 47.780 2.550 ;
      RECT 47.730 7.255 47.890 12.515 ;
      RECT 47.810 6.800 53.410 6.960 ;
      RECT 47.810 12.810 53.410 12.970 ;
      RECT 48.130 1.750 48.290 1.910 ;
      RECT 48.130 2.390 48.290 2.550 ;
      RECT 48.640 1.750 48.800 1.910 ;
      RECT 48.640 2.390 48.800 2.550 ;
      RECT 49.150 1.750 49.310 1.910 ;
      RECT 49.150 2.390 49.310 2.550 ;
      RECT 49.660 1.750 49.820 1.910 ;
      RECT 49.660 2.390 49.820 2.550 ;
      RECT 49.785 10.710 51.435 10.870 ;
      RECT 49.850 8.440 51.370 8.600 ;
      RECT 50.170 1.750 50.330 1.910 ;
      RECT 50.170 2.390 50.330 2.550 ;
      RECT 50.680 1.750 50.840 1.910 ;
      RECT 50.680 2.390 50.840 2.550 ;
      RECT 51.190 1.750 51.350 1.910 ;
      RECT 51.190 2.390 51.350 2.550 ;
      RECT 51.700 1.750 51.860 1.910 ;
      RECT 51.700 2.390 51.860 2.550 ;
      RECT 52.210 1.750 52.370 1.910 ;
      RECT 52.210 2.390 52.370 2.550 ;
      RECT 52.720 1.750 52.880 1.910 ;
      RECT 52.720 2.390 52.880 2.550 ;
      RECT 53.230 1.750 53.390 1.910 ;
      RECT 53.230 2.390 53.390 2.550 ;
      RECT 53.330 7.255 53.490 12.515 ;
      RECT 53.740 1.750 53.900 1.910 ;
      RECT 53.740 2.390 53.900 2.550 ;
      RECT 54.250 1.750 54.410 1.910 ;
      RECT 54.250 2.390 54.410 2.550 ;
      RECT 54.760 1.750 54.920 1.910 ;
      RECT 54.760 2.390 54.920 2.550 ;
      RECT 54.870 7.255 55.030 12.515 ;
      RECT 54.950 6.800 60.550 6.960 ;
      RECT 54.950 12.810 60.550 12.970 ;
      RECT 55.270 1.750 55.430 1.910 ;
      RECT 55.270 2.390 55.430 2.550 ;
      RECT 55.780 1.750 55.940 1.910 ;
      RECT 55.780 2.390 55.940 2.550 ;
      RECT 56.790 1.750 56.950 3.610 ;
      RECT 56.925 10.710 58.575 10.870 ;
      RECT 56.990 8.440 58.510 8.600 ;
      RECT 57.250 4.120 57.410 4.280 ;
      RECT 57.670 1.750 57.830 3.610 ;
      RECT 58.550 1.750 58.710 3.610 ;
      RECT 59.430 1.750 59.590 3.610 ;
      RECT 60.310 1.750 60.470 3.610 ;
      RECT 60.470 7.255 60.630 12.515 ;
      RECT 61.190 1.750 61.350 3.610 ;
      RECT 62.010 7.255 62.170 12.515 ;
      RECT 62.070 1.750 62.230 3.610 ;
      RECT 62.090 6.800 67.690 6.960 ;
      RECT 62.090 12.810 67.690 12.970 ;
      RECT 62.950 1.750 63.110 3.610 ;
      RECT 63.830 1.750 63.990 3.610 ;
      RECT 64.065 10.710 65.715 10.870 ;
      RECT 64.130 8.440 65.650 8.600 ;
      RECT 64.710 1.750 64.870 3.610 ;
      RECT 65.590 1.750 65.750 3.610 ;
      RECT 66.470 1.750 66.630 3.610 ;
      RECT 67.350 1.750 67.510 3.610 ;
      RECT 67.610 7.255 67.770 12.515 ;
      RECT 68.230 1.750 68.390 3.610 ;
      RECT 69.110 1.750 69.270 3.610 ;
      RECT 69.150 7.255 69.310 12.515 ;
      RECT 69.230 6.800 74.830 6.960 ;
      RECT 69.230 12.810 74.830 12.970 ;
      RECT 71.020 1.750 71.180 1.910 ;
      RECT 71.020 2.390 71.180 2.550 ;
      RECT 71.110 3.280 71.270 3.440 ;
      RECT 71.205 10.710 72.855 10.870 ;
      RECT 71.270 8.440 72.790 8.600 ;
      RECT 71.530 1.750 71.690 1.910 ;
      RECT 71.530 2.390 71.690 2.550 ;
      RECT 72.040 1.750 72.200 1.910 ;
      RECT 72.040 2.390 72.200 2.550 ;
      RECT 72.550 1.750 72.710 1.910 ;
      RECT 72.550 2.390 72.710 2.550 ;
      RECT 73.060 1.750 73.220 1.910 ;
      RECT 73.060 2.390 73.220 2.550 ;
      RECT 73.570 1.750 73.730 1.910 ;
      RECT 73.570 2.390 73.730 2.550 ;
      RECT 74.080 1.750 74.240 1.910 ;
      RECT 74.080 2.390 74.240 2.550 ;
      RECT 74.590 1.750 74.750 1.910 ;
      RECT 74.590 2.390 74.750 2.550 ;
      RECT 74.750 7.255 74.910 12.515 ;
      RECT 75.100 1.750 75.260 1.910 ;
      RECT 75.100 2.390 75.260 2.550 ;
      RECT 75.610 1.750 75.770 1.910 ;
      RECT 75.610 2.390 75.770 2.550 ;
      RECT 76.120 1.750 76.280 1.910 ;
      RECT 76.120 2.390 76.280 2.550 ;
      RECT 76.230 13.920 79.590 14.080 ;
      RECT 76.230 17.420 79.590 17.580 ;
      RECT 76.630 1.750 76.790 1.910 ;
      RECT 76.630 2.390 76.790 2.550 ;
      RECT 77.140 1.750 77.300 1.910 ;
      RECT 77.140 2.390 77.300 2.550 ;
      RECT 77.650 1.750 77.810 1.910 ;
      RECT 77.650 2.390 77.810 2.550 ;
      RECT 78.160 1.750 78.320 1.910 ;
      RECT 78.160 2.390 78.320 2.550 ;
      RECT 78.670 1.750 78.830 1.910 ;
      RECT 78.670 2.390 78.830 2.550 ;
      RECT 79.180 1.750 79.340 1.910 ;
      RECT 79.180 2.390 79.340 2.550 ;
      RECT 79.690 1.750 79.850 1.910 ;
      RECT 79.690 2.390 79.850 2.550 ;
      RECT 80.200 1.750 80.360 1.910 ;
      RECT 80.200 2.390 80.360 2.550 ;
      RECT 80.710 1.750 80.870 1.910 ;
      RECT 80.710 2.390 80.870 2.550 ;
      RECT 81.220 1.750 81.380 1.910 ;
      RECT 81.220 2.390 81.380 2.550 ;
      RECT 81.270 13.920 84.630 14.080 ;
      RECT 81.270 17.420 84.630 17.580 ;
      RECT 81.730 1.750 81.890 1.910 ;
      RECT 81.730 2.390 81.890 2.550 ;
      RECT 82.240 1.750 82.400 1.910 ;
      RECT 82.240 2.390 82.400 2.550 ;
      RECT 83.250 1.750 83.410 3.610 ;
      RECT 83.710 4.120 83.870 4.280 ;
      RECT 84.130 1.750 84.290 3.610 ;
      RECT 85.010 1.750 85.170 3.610 ;
      RECT 85.890 1.750 86.050 3.610 ;
      RECT 86.770 1.750 86.930 3.610 ;
      RECT 87.650 1.750 87.810 3.610 ;
      RECT 88.530 1.750 88.690 3.610 ;
      RECT 89.410 1.750 89.570 3.610 ;
      RECT 90.290 1.750 90.450 3.610 ;
      RECT 91.170 1.750 91.330 3.610 ;
      RECT 92.050 1.750 92.210 3.610 ;
      RECT 92.250 7.255 92.410 12.515 ;
      RECT 92.405 6.800 99.705 6.960 ;
      RECT 92.405 12.810 99.705 12.970 ;
      RECT 92.930 1.750 93.090 3.610 ;
      RECT 93.810 1.750 93.970 3.610 ;
      RECT 94.305 10.710 95.955 10.870 ;
      RECT 94.370 8.440 95.890 8.600 ;
      RECT 94.690 1.750 94.850 3.610 ;
      RECT 95.570 1.750 95.730 3.610 ;
      RECT 96.155 10.710 97.805 10.870 ;
      RECT 96.220 8.440 97.740 8.600 ;
      RECT 96.450 1.750 96.610 3.610 ;
      RECT 97.330 1.750 97.490 3.610 ;
      RECT 98.210 1.750 98.370 3.610 ;
      RECT 99.090 1.750 99.250 3.610 ;
      RECT 99.700 7.255 99.860 12.515 ;
    LAYER Metal1 ;
      RECT 3.855 8.400 7.655 8.640 ;
      RECT 3.905 10.680 7.605 11.120 ;
      RECT 4.305 4.475 4.515 4.765 ;
      RECT 4.330 1.680 4.490 3.680 ;
      RECT 4.330 3.670 4.490 4.485 ;
      RECT 4.480 8.875 5.180 10.430 ;
      RECT 6.065 4.475 6.275 4.765 ;
      RECT 6.090 1.680 6.250 3.680 ;
      RECT 6.090 3.670 6.250 4.485 ;
      RECT 6.330 8.875 7.030 10.430 ;
      RECT 7.825 4.475 8.035 4.765 ;
      RECT 7.850 1.680 8.010 3.680 ;
      RECT 7.850 3.670 8.010 4.485 ;
      RECT 9.585 4.475 9.795 4.765 ;
      RECT 9.610 1.680 9.770 3.680 ;
      RECT 9.610 3.670 9.770 4.485 ;
      RECT 11.345 4.475 11.555 4.765 ;
      RECT 11.370 1.680 11.530 3.680 ;
      RECT 11.370 3.670 11.530 4.485 ;
      RECT 13.105 4.475 13.315 4.765 ;
      RECT 13.130 1.680 13.290 3.680 ;
      RECT 13.130 3.670 13.290 4.485 ;
      RECT 14.865 4.475 15.075 4.765 ;
      RECT 14.890 1.680 15.050 3.680 ;
      RECT 14.890 3.670 15.050 4.485 ;
      RECT 16.625 4.475 16.835 4.765 ;
      RECT 16.650 1.680 16.810 3.680 ;
      RECT 16.650 3.670 16.810 4.485 ;
      RECT 18.385 4.475 18.595 4.765 ;
      RECT 18.410 1.680 18.570 3.680 ;
      RECT 18.410 3.670 18.570 4.485 ;
      RECT 20.645 3.255 21.315 3.465 ;
      RECT 20.645 5.355 70.915 5.565 ;
      RECT 21.015 1.115 21.225 1.405 ;
      RECT 21.040 1.395 21.200 1.690 ;
      RECT 21.040 1.680 21.200 2.665 ;
      RECT 21.105 3.230 21.315 3.490 ;
      RECT 21.485 5.775 36.895 5.985 ;
      RECT 21.525 3.635 21.735 3.925 ;
      RECT 21.550 1.680 21.710 2.665 ;
      RECT 21.550 2.655 21.710 3.645 ;
      RECT 22.035 1.115 22.245 1.405 ;
      RECT 22.060 1.395 22.220 1.690 ;
      RECT 22.060 1.680 22.220 2.665 ;
      RECT 22.335 8.400 24.285 8.640 ;
      RECT 22.385 10.670 24.235 10.910 ;
      RECT 22.545 3.635 22.755 3.925 ;
      RECT 22.570 1.680 22.730 2.665 ;
      RECT 22.570 2.655 22.730 3.645 ;
      RECT 22.960 8.875 23.660 10.430 ;
      RECT 23.055 1.115 23.265 1.405 ;
      RECT 23.080 1.395 23.240 1.690 ;
      RECT 23.080 1.680 23.240 2.665 ;
      RECT 23.565 3.635 23.775 3.925 ;
      RECT 23.590 1.680 23.750 2.665 ;
      RECT 23.590 2.655 23.750 3.645 ;
      RECT 24.075 1.115 24.285 1.405 ;
      RECT 24.100 1.395 24.260 1.690 ;
      RECT 24.100 1.680 24.260 2.665 ;
      RECT 24.585 3.635 24.795 3.925 ;
      RECT 24.610 1.680 24.770 2.665 ;
      RECT 24.610 2.655 24.770 3.645 ;
      RECT 25.095 1.115 25.305 1.405 ;
      RECT 25.120 1.395 25.280 1.690 ;
      RECT 25.120 1.680 25.280 2.665 ;
      RECT 25.270 13.400 27.230 14.570 ;
      RECT 25.605 3.635 25.815 3.925 ;
      RECT 25.630 1.680 25.790 2.665 ;
      RECT 25.630 2.655 25.790 3.645 ;
      RECT 26.115 1.115 26.325 1.405 ;
      RECT 26.140 1.395 26.300 1.690 ;
      RECT 26.140 1.680 26.300 2.665 ;
      RECT 26.625 3.635 26.835 3.925 ;
      RECT 26.650 1.680 26.810 2.665 ;
      RECT 26.650 2.655 26.810 3.645 ;
      RECT 27.135 1.115 27.345 1.405 ;
      RECT 27.160 1.395 27.320 1.690 ;
      RECT 27.160 1.680 27.320 2.665 ;
      RECT 28.635 8.400 30.585 8.640 ;
      RECT 28.685 10.670 30.535 10.910 ;
      RECT 29.085 4.475 29.295 4.765 ;
      RECT 29.110 1.680 29.270 3.680 ;
      RECT 29.110 3.670 29.270 4.485 ;
      RECT 29.260 8.875 29.960 10.430 ;
      RECT 30.845 4.475 31.055 4.765 ;
      RECT 30.870 1.680 31.030 3.680 ;
      RECT 30.870 3.670 31.030 4.485 ;
      RECT 32.605 4.475 32.815 4.765 ;
      RECT 32.630 1.680 32.790 3.680 ;
      RECT 32.630 3.670 32.790 4.485 ;
      RECT 33.665 7.875 36.055 8.085 ;
      RECT 34.365 4.475 34.575 4.765 ;
      RECT 34.390 1.680 34.550 3.680 ;
      RECT 34.390 3.670 34.550 4.485 ;
      RECT 34.935 8.400 36.885 8.640 ;
      RECT 34.985 10.670 36.835 10.910 ;
      RECT 35.560 8.875 36.260 10.430 ;
      RECT 36.605 3.255 37.275 3.465 ;
      RECT 36.605 4.515 43.615 4.725 ;
      RECT 36.975 1.115 37.185 1.405 ;
      RECT 37.000 1.395 37.160 1.690 ;
      RECT 37.000 1.680 37.160 2.665 ;
      RECT 37.065 3.230 37.275 3.490 ;
      RECT 37.485 3.635 37.695 3.925 ;
      RECT 37.510 1.680 37.670 2.665 ;
      RECT 37.510 2.655 37.670 3.645 ;
      RECT 37.870 13.400 39.830 14.570 ;
      RECT 37.995 1.115 38.205 1.405 ;
      RECT 38.020 1.395 38.180 1.690 ;
      RECT 38.020 1.680 38.180 2.665 ;
      RECT 38.505 3.635 38.715 3.925 ;
      RECT 38.530 1.680 38.690 2.665 ;
      RECT 38.530 2.655 38.690 3.645 ;
      RECT 39.015 1.115 39.225 1.405 ;
      RECT 39.040 1.395 39.200 1.690 ;
      RECT 39.040 1.680 39.200 2.665 ;
      RECT 39.525 3.635 39.735 3.925 ;
      RECT 39.550 1.680 39.710 2.665 ;
      RECT 39.550 2.655 39.710 3.645 ;
      RECT 40.035 1.115 40.245 1.405 ;
      RECT 40.060 1.395 40.220 1.690 ;
      RECT 40.060 1.680 40.220 2.665 ;
      RECT 40.545 3.635 40.755 3.925 ;
      RECT 40.570 1.680 40.730 2.665 ;
      RECT 40.570 2.655 40.730 3.645 ;
      RECT 41.055 1.115 41.265 1.405 ;
      RECT 41.080 1.395 41.240 1.690 ;
      RECT 41.080 1.680 41.240 2.665 ;
      RECT 41.235 8.400 43.185 8.640 ;
      RECT 41.285 10.670 43.135 10.910 ;
      RECT 41.565 3.635 41.775 3.925 ;
      RECT 41.590 1.680 41.750 2.665 ;
      RECT 41.590 2.655 41.750 3.645 ;
      RECT 41.860 8.875 42.560 10.430 ;
      RECT 42.075 1.115 42.285 1.405 ;
      RECT 42.100 1.395 42.260 1.690 ;
      RECT 42.100 1.680 42.260 2.665 ;
      RECT 42.585 3.635 42.795 3.925 ;
      RECT 42.610 1.680 42.770 2.665 ;
      RECT 42.610 2.655 42.770 3.645 ;
      RECT 43.095 1.115 43.305 1.405 ;
      RECT 43.120 1.395 43.280 1.690 ;
      RECT 43.120 1.680 43.280 2.665 ;
      RECT 43.325 3.255 44.835 3.465 ;
      RECT 44.535 1.115 44.745 1.405 ;
      RECT 44.560 1.395 44.720 1.690 ;
      RECT 44.560 1.680 44.720 2.620 ;
      RECT 44.625 3.230 44.835 3.490 ;
      RECT 45.045 3.635 45.255 3.925 ;
      RECT 45.070 1.680 45.230 2.620 ;
      RECT 45.070 2.610 45.230 3.645 ;
      RECT 45.555 1.115 45.765 1.405 ;
      RECT 45.580 1.395 45.740 1.690 ;
      RECT 45.580 1.680 45.740 2.620 ;
      RECT 46.065 3.635 46.275 3.925 ;
      RECT 46.090 1.680 46.250 2.620 ;
      RECT 46.090 2.610 46.250 3.645 ;
      RECT 46.575 1.115 46.785 1.405 ;
      RECT 46.600 1.395 46.760 1.690 ;
      RECT 46.600 1.680 46.760 2.620 ;
      RECT 47.085 3.635 47.295 3.925 ;
      RECT 47.110 1.680 47.270 2.620 ;
      RECT 47.110 2.610 47.270 3.645 ;
      RECT 47.595 1.115 47.805 1.405 ;
      RECT 47.620 1.395 47.780 1.690 ;
      RECT 47.620 1.680 47.780 2.620 ;
      RECT 48.105 3.635 48.315 3.925 ;
      RECT 48.130 1.680 48.290 2.620 ;
      RECT 48.130 2.610 48.290 3.645 ;
      RECT 48.615 1.115 48.825 1.405 ;
      RECT 48.640 1.395 48.800 1.690 ;
      RECT 48.640 1.680 48.800 2.620 ;
      RECT 48.785 7.875 50.755 8.085 ;
      RECT 49.125 3.635 49.335 3.925 ;
      RECT 49.150 1.680 49.310 2.620 ;
      RECT 49.150 2.610 49.310 3.645 ;
      RECT 49.635 1.115 49.845 1.405 ;
      RECT 49.635 8.400 51.585 8.640 ;
      RECT 49.660 1.395 49.820 1.690 ;
      RECT 49.660 1.680 49.820 2.620 ;
      RECT 50.145 3.635 50.355 3.925 ;
      RECT 50.170 1.680 50.330 2.620 ;
      RECT 50.170 2.610 50.330 3.645 ;
      RECT 50.260 8.875 50.960 10.430 ;
      RECT 50.655 1.115 50.865 1.405 ;
      RECT 50.680 1.395 50.840 1.690 ;
      RECT 50.680 1.680 50.840 2.620 ;
      RECT 51.165 3.635 51.375 3.925 ;
      RECT 51.190 1.680 51.350 2.620 ;
      RECT 51.190 2.610 51.350 3.645 ;
      RECT 51.675 1.115 51.885 1.405 ;
      RECT 51.700 1.395 51.860 1.690 ;
      RECT 51.700 1.680 51.860 2.620 ;
      RECT 52.185 3.635 52.395 3.925 ;
      RECT 52.210 1.680 52.370 2.620 ;
      RECT 52.210 2.610 52.370 3.645 ;
      RECT 52.695 1.115 52.905 1.405 ;
      RECT 52.720 1.395 52.880 1.690 ;
      RECT 52.720 1.680 52.880 2.620 ;
      RECT 53.205 3.635 53.415 3.925 ;
      RECT 53.230 1.680 53.390 2.620 ;
      RECT 53.230 2.610 53.390 3.645 ;
      RECT 53.715 1.115 53.925 1.405 ;
      RECT 53.740 1.395 53.900 1.690 ;
      RECT 53.740 1.680 53.900 2.620 ;
      RECT 54.225 3.635 54.435 3.925 ;
      RECT 54.250 1.680 54.410 2.620 ;
      RECT 54.250 2.610 54.410 3.645 ;
      RECT 54.735 1.115 54.945 1.405 ;
      RECT 54.760 1.395 54.920 1.690 ;
      RECT 54.760 1.680 54.920 2.620 ;
      RECT 55.085 13.335 59.575 13.545 ;
      RECT 55.245 3.635 55.455 3.925 ;
      RECT 55.270 1.680 55.430 2.620 ;
      RECT 55.270 2.610 55.430 3.645 ;
      RECT 55.755 1.115 55.965 1.405 ;
      RECT 55.780 1.395 55.940 1.690 ;
      RECT 55.780 1.680 55.940 2.620 ;
      RECT 56.775 8.400 58.725 8.640 ;
      RECT 57.400 8.875 58.100 10.430 ;
      RECT 57.605 7.875 59.575 8.085 ;
      RECT 57.645 4.475 57.855 4.765 ;
      RECT 57.670 1.680 57.830 3.680 ;
      RECT 57.670 3.670 57.830 4.485 ;
      RECT 59.405 4.475 59.615 4.765 ;
      RECT 59.430 1.680 59.590 3.680 ;
      RECT 59.430 3.670 59.590 4.485 ;
      RECT 61.165 4.475 61.375 4.765 ;
      RECT 61.190 1.680 61.350 3.680 ;
      RECT 61.190 3.670 61.350 4.485 ;
      RECT 62.925 4.475 63.135 4.765 ;
      RECT 62.950 1.680 63.110 3.680 ;
      RECT 62.950 3.670 63.110 4.485 ;
      RECT 63.915 8.400 65.865 8.640 ;
      RECT 64.540 8.875 65.240 10.430 ;
      RECT 64.685 4.475 64.895 4.765 ;
      RECT 64.710 1.680 64.870 3.680 ;
      RECT 64.710 3.670 64.870 4.485 ;
      RECT 66.445 4.475 66.655 4.765 ;
      RECT 66.470 1.680 66.630 3.680 ;
      RECT 66.470 3.670 66.630 4.485 ;
      RECT 68.205 4.475 68.415 4.765 ;
      RECT 68.230 1.680 68.390 3.680 ;
      RECT 68.230 3.670 68.390 4.485 ;
      RECT 70.205 3.255 71.295 3.465 ;
      RECT 70.205 3.675 70.915 3.885 ;
      RECT 70.625 4.515 82.675 4.725 ;
      RECT 70.995 1.115 71.205 1.405 ;
      RECT 71.020 1.395 71.180 1.690 ;
      RECT 71.020 1.680 71.180 2.620 ;
      RECT 71.055 8.400 73.005 8.640 ;
      RECT 71.085 3.230 71.295 3.490 ;
      RECT 71.505 3.635 71.715 3.925 ;
      RECT 71.530 1.680 71.690 2.620 ;
      RECT 71.530 2.610 71.690 3.645 ;
      RECT 71.680 8.875 72.380 10.430 ;
      RECT 72.015 1.115 72.225 1.405 ;
      RECT 72.040 1.395 72.200 1.690 ;
      RECT 72.040 1.680 72.200 2.620 ;
      RECT 72.525 3.635 72.735 3.925 ;
      RECT 72.550 1.680 72.710 2.620 ;
      RECT 72.550 2.610 72.710 3.645 ;
      RECT 73.035 1.115 73.245 1.405 ;
      RECT 73.060 1.395 73.220 1.690 ;
      RECT 73.060 1.680 73.220 2.620 ;
      RECT 73.545 3.635 73.755 3.925 ;
      RECT 73.570 1.680 73.730 2.620 ;
      RECT 73.570 2.610 73.730 3.645 ;
      RECT 74.055 1.115 74.265 1.405 ;
      RECT 74.080 1.395 74.240 1.690 ;
      RECT 74.080 1.680 74.240 2.620 ;
      RECT 74.565 3.635 74.775 3.925 ;
      RECT 74.590 1.680 74.750 2.620 ;
      RECT 74.590 2.610 74.750 3.645 ;
      RECT 75.075 1.115 75.285 1.405 ;
      RECT 75.100 1.395 75.260 1.690 ;
      RECT 75.100 1.680 75.260 2.620 ;
      RECT 75.585 3.635 75.795 3.925 ;
      RECT 75.610 1.680 75.770 2.620 ;
      RECT 75.610 2.610 75.770 3.645 ;
      RECT 76.095 1.115 76.305 1.405 ;
      RECT 76.120 1.395 76.280 1.690 ;
      RECT 76.120 1.680 76.280 2.620 ;
      RECT 76.605 3.635 76.815 3.925 ;
      RECT 76.630 1.680 76.790 2.620 ;
      RECT 76.630 2.610 76.790 3.645 ;
      RECT 77.115 1.115 77.325 1.405 ;
      RECT 77.140 1.395 77.300 1.690 ;
      RECT 77.140 1.680 77.300 2.620 ;
      RECT 77.625 3.635 77.835 3.925 ;
      RECT 77.650 1.680 77.810 2.620 ;
      RECT 77.650 2.610 77.810 3.645 ;
      RECT 78.135 1.115 78.345 1.405 ;
      RECT 78.160 1.395 78.320 1.690 ;
      RECT 78.160 1.680 78.320 2.620 ;
      RECT 78.645 3.635 78.855 3.925 ;
      RECT 78.670 1.680 78.830 2.620 ;
      RECT 78.670 2.610 78.830 3.645 ;
      RECT 79.155 1.115 79.365 1.405 ;
      RECT 79.180 1.395 79.340 1.690 ;
      RECT 79.180 1.680 79.340 2.620 ;
      RECT 79.665 3.635 79.875 3.925 ;
      RECT 79.690 1.680 79.850 2.620 ;
      RECT 79.690 2.610 79.850 3.645 ;
      RECT 80.175 1.115 80.385 1.405 ;
      RECT 80.200 1.395 80.360 1.690 ;
      RECT 80.200 1.680 80.360 2.620 ;
      RECT 80.685 3.635 80.895 3.925 ;
      RECT 80.710 1.680 80.870 2.620 ;
      RECT 80.710 2.610 80.870 3.645 ;
      RECT 81.195 1.115 81.405 1.405 ;
      RECT 81.220 1.395 81.380 1.690 ;
      RECT 81.220 1.680 81.380 2.620 ;
      RECT 81.705 3.635 81.915 3.925 ;
      RECT 81.730 1.680 81.890 2.620 ;
      RECT 81.730 2.610 81.890 3.645 ;
      RECT 82.215 1.115 82.425 1.405 ;
      RECT 82.240 1.395 82.400 1.690 ;
      RECT 82.240 1.680 82.400 2.620 ;
      RECT 84.105 4.475 84.315 4.765 ;
      RECT 84.130 1.680 84.290 3.680 ;
      RECT 84.130 3.670 84.290 4.485 ;
      RECT 85.865 4.475 86.075 4.765 ;
      RECT 85.890 1.680 86.050 3.680 ;
      RECT 85.890 3.670 86.050 4.485 ;
      RECT 87.625 4.475 87.835 4.765 ;
      RECT 87.650 1.680 87.810 3.680 ;
      RECT 87.650 3.670 87.810 4.485 ;
      RECT 89.385 4.475 89.595 4.765 ;
      RECT 89.410 1.680 89.570 3.680 ;
      RECT 89.410 3.670 89.570 4.485 ;
      RECT 91.145 4.475 91.355 4.765 ;
      RECT 91.170 1.680 91.330 3.680 ;
      RECT 91.170 3.670 91.330 4.485 ;
      RECT 92.905 4.475 93.115 4.765 ;
      RECT 92.930 1.680 93.090 3.680 ;
      RECT 92.930 3.670 93.090 4.485 ;
      RECT 94.155 8.400 97.955 8.640 ;
      RECT 94.205 10.680 97.905 11.120 ;
      RECT 94.665 4.475 94.875 4.765 ;
      RECT 94.690 1.680 94.850 3.680 ;
      RECT 94.690 3.670 94.850 4.485 ;
      RECT 94.780 8.875 95.480 10.430 ;
      RECT 96.425 4.475 96.635 4.765 ;
      RECT 96.450 1.680 96.610 3.680 ;
      RECT 96.450 3.670 96.610 4.485 ;
      RECT 96.630 8.875 97.330 10.430 ;
      RECT 98.185 4.475 98.395 4.765 ;
      RECT 98.210 1.680 98.370 3.680 ;
      RECT 98.210 3.670 98.370 4.485 ;
    LAYER Metal2 ;
      RECT 3.905 8.875 7.605 10.430 ;
      RECT 4.265 4.515 18.635 6.865 ;
      RECT 8.465 4.895 10.435 11.065 ;
      RECT 20.685 3.215 20.895 5.605 ;
      RECT 20.975 1.115 27.385 2.245 ;
      RECT 21.485 3.675 26.875 5.185 ;
      RECT 21.525 5.535 21.735 6.225 ;
      RECT 22.385 8.875 24.235 10.430 ;
      RECT 22.550 10.685 24.070 11.905 ;
      RECT 22.745 10.775 23.875 14.425 ;
      RECT 23.585 1.115 24.715 3.085 ;
      RECT 24.845 4.055 25.975 10.225 ;
      RECT 25.285 13.295 27.215 14.525 ;
      RECT 25.685 11.195 26.815 14.425 ;
      RECT 28.685 8.875 30.535 10.430 ;
      RECT 28.850 10.685 30.370 11.905 ;
      RECT 29.045 4.515 34.615 6.025 ;
      RECT 29.045 10.775 30.175 12.325 ;
      RECT 31.145 1.955 32.275 6.025 ;
      RECT 33.705 7.835 33.915 11.905 ;
      RECT 34.985 8.875 36.835 10.430 ;
      RECT 35.150 10.685 36.670 11.905 ;
      RECT 35.345 10.775 36.475 14.425 ;
      RECT 35.805 7.825 36.015 8.515 ;
      RECT 35.805 8.375 36.015 8.665 ;
      RECT 36.645 3.215 36.855 6.025 ;
      RECT 36.935 1.115 43.345 2.245 ;
      RECT 37.445 3.675 42.835 5.185 ;
      RECT 37.885 13.295 39.815 14.525 ;
      RECT 37.905 6.995 38.115 14.005 ;
      RECT 39.545 1.115 40.675 3.085 ;
      RECT 39.545 4.055 40.675 9.805 ;
      RECT 41.285 8.875 43.135 10.430 ;
      RECT 41.450 10.685 42.970 11.905 ;
      RECT 41.645 10.775 42.775 12.325 ;
      RECT 42.105 6.995 42.315 8.505 ;
      RECT 42.105 8.375 42.315 8.665 ;
      RECT 43.365 3.215 43.575 4.765 ;
      RECT 44.495 1.115 56.005 3.085 ;
      RECT 45.005 3.675 55.495 6.025 ;
      RECT 47.565 12.875 47.775 14.005 ;
      RECT 48.825 7.835 49.035 11.905 ;
      RECT 49.685 8.875 51.535 10.430 ;
      RECT 50.505 7.825 50.715 8.515 ;
      RECT 50.505 8.375 50.715 8.665 ;
      RECT 52.145 4.055 54.115 10.225 ;
      RECT 55.125 12.875 55.335 13.585 ;
      RECT 56.825 8.875 58.675 10.430 ;
      RECT 57.605 4.515 68.455 6.865 ;
      RECT 57.645 7.825 57.855 8.515 ;
      RECT 57.645 8.375 57.855 8.665 ;
      RECT 59.325 7.835 59.535 13.585 ;
      RECT 62.225 1.115 64.195 6.865 ;
      RECT 63.965 8.875 65.815 10.430 ;
      RECT 70.245 3.215 70.455 3.925 ;
      RECT 70.665 3.635 70.875 5.605 ;
      RECT 70.955 1.115 82.465 3.085 ;
      RECT 71.105 8.875 72.955 10.430 ;
      RECT 71.465 3.675 81.955 6.025 ;
      RECT 75.665 4.055 77.635 10.225 ;
      RECT 82.425 4.275 82.635 4.965 ;
      RECT 84.065 4.515 98.435 6.865 ;
      RECT 90.365 4.895 92.335 10.225 ;
      RECT 91.245 4.475 91.455 9.385 ;
      RECT 94.205 8.875 97.905 10.430 ;
  END
END rg_dff_1

END LIBRARY
