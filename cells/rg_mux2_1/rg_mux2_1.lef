VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_mux2_1 0 0 ;
  SIZE 97.920 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.315 12.455 21.945 13.585 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 22.575 12.455 23.205 13.585 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 80.115 12.455 80.745 13.585 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 81.375 12.455 82.005 13.585 ;
    END
  END BN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.815 12.455 11.445 13.585 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 86.415 12.455 87.045 13.585 ;
    END
  END CKN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 75.245 14.975 77.215 16.105 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.825 14.975 55.795 16.105 ;
    END
  END ZN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 3.005 4.095 4.095 4.305 ;
        RECT 3.885 4.070 4.095 4.330 ;
        RECT 22.745 4.095 23.835 4.305 ;
        RECT 23.625 4.070 23.835 4.330 ;
        RECT 52.985 4.095 54.075 4.305 ;
        RECT 53.865 4.070 54.075 4.330 ;
        RECT 84.485 4.095 85.155 4.305 ;
        RECT 84.945 4.070 85.155 4.330 ;
      LAYER Metal2 ;
        RECT 0.000 17.115 97.920 17.325 ;
        RECT 3.045 4.055 3.255 17.325 ;
        RECT 22.785 4.055 22.995 6.865 ;
        RECT 23.625 6.575 23.835 17.325 ;
        RECT 51.765 6.575 51.975 17.325 ;
        RECT 53.025 4.055 53.235 6.865 ;
        RECT 84.525 4.055 84.735 17.325 ;
      LAYER Metal3 ;
        RECT 22.745 6.615 23.875 6.825 ;
        RECT 51.725 6.615 53.275 6.825 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 17.970 97.920 19.120 ;
        RECT 3.890 13.715 5.770 14.415 ;
        RECT 3.890 14.405 5.770 17.980 ;
        RECT 3.905 10.670 5.755 11.305 ;
        RECT 44.590 17.515 46.550 17.815 ;
        RECT 44.590 17.805 46.550 17.980 ;
        RECT 47.950 17.935 49.910 18.235 ;
        RECT 53.080 16.810 56.540 17.110 ;
        RECT 53.080 17.100 56.540 17.980 ;
        RECT 74.500 16.810 77.960 17.110 ;
        RECT 74.500 17.100 77.960 17.980 ;
        RECT 89.150 13.715 91.030 14.415 ;
        RECT 89.150 14.405 91.030 17.980 ;
        RECT 89.165 10.670 91.015 11.305 ;
      LAYER Metal2 ;
        RECT 4.070 10.645 5.590 14.415 ;
        RECT 89.330 10.645 90.850 14.415 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 97.920 0.930 ;
        RECT 1.850 0.920 2.210 6.890 ;
        RECT 1.850 6.700 2.210 13.070 ;
        RECT 1.850 6.700 7.810 7.060 ;
        RECT 1.850 12.710 7.810 13.070 ;
        RECT 3.450 0.920 3.610 1.690 ;
        RECT 3.450 1.680 3.610 3.680 ;
        RECT 5.210 0.920 5.370 1.690 ;
        RECT 5.210 1.680 5.370 3.680 ;
        RECT 6.970 0.920 7.130 1.690 ;
        RECT 6.970 1.680 7.130 3.680 ;
        RECT 7.450 6.700 7.810 13.070 ;
        RECT 7.630 6.700 16.310 7.060 ;
        RECT 7.630 12.710 16.310 13.070 ;
        RECT 8.730 0.920 8.890 1.690 ;
        RECT 8.730 1.680 8.890 3.680 ;
        RECT 10.490 0.920 10.650 1.690 ;
        RECT 10.490 1.680 10.650 3.680 ;
        RECT 12.250 0.920 12.410 1.690 ;
        RECT 12.250 1.680 12.410 3.680 ;
        RECT 14.010 0.920 14.170 1.690 ;
        RECT 14.010 1.680 14.170 3.680 ;
        RECT 16.130 6.700 16.490 13.070 ;
        RECT 16.130 6.700 22.090 7.060 ;
        RECT 16.130 12.710 22.090 13.070 ;
        RECT 21.730 6.700 22.090 13.070 ;
        RECT 21.910 6.700 23.450 7.060 ;
        RECT 21.910 12.710 23.450 13.070 ;
        RECT 23.190 0.920 23.350 1.690 ;
        RECT 23.190 1.680 23.350 3.680 ;
        RECT 23.270 6.700 23.630 13.070 ;
        RECT 23.270 6.700 29.230 7.060 ;
        RECT 23.270 12.710 29.230 13.070 ;
        RECT 24.950 0.920 25.110 1.690 ;
        RECT 24.950 1.680 25.110 3.680 ;
        RECT 26.710 0.920 26.870 1.690 ;
        RECT 26.710 1.680 26.870 3.680 ;
        RECT 28.470 0.920 28.630 1.690 ;
        RECT 28.470 1.680 28.630 3.680 ;
        RECT 28.870 6.700 29.230 13.070 ;
        RECT 29.050 6.700 30.590 7.060 ;
        RECT 29.050 12.710 30.590 13.070 ;
        RECT 30.230 0.920 30.390 1.690 ;
        RECT 30.230 1.680 30.390 3.680 ;
        RECT 30.410 6.700 30.770 13.070 ;
        RECT 30.410 6.700 36.370 7.060 ;
        RECT 30.410 12.710 36.370 13.070 ;
        RECT 36.010 6.700 36.370 13.070 ;
        RECT 36.190 6.700 37.730 7.060 ;
        RECT 36.190 12.710 37.730 13.070 ;
        RECT 37.550 6.700 37.910 13.070 ;
        RECT 37.550 6.700 43.510 7.060 ;
        RECT 37.550 12.710 43.510 13.070 ;
        RECT 43.150 6.700 43.510 13.070 ;
        RECT 43.330 6.700 52.010 7.060 ;
        RECT 43.330 12.710 52.010 13.070 ;
        RECT 51.830 6.700 52.190 13.070 ;
        RECT 51.830 6.700 57.790 7.060 ;
        RECT 51.830 12.710 57.790 13.070 ;
        RECT 53.430 0.920 53.590 1.690 ;
        RECT 53.430 1.680 53.590 3.680 ;
        RECT 55.190 0.920 55.350 1.690 ;
        RECT 55.190 1.680 55.350 3.680 ;
        RECT 56.950 0.920 57.110 1.690 ;
        RECT 56.950 1.680 57.110 3.680 ;
        RECT 57.430 6.700 57.790 13.070 ;
        RECT 57.610 6.700 59.150 7.060 ;
        RECT 57.610 12.710 59.150 13.070 ;
        RECT 58.710 0.920 58.870 1.690 ;
        RECT 58.710 1.680 58.870 3.680 ;
        RECT 58.970 6.700 59.330 13.070 ;
        RECT 58.970 6.700 64.930 7.060 ;
        RECT 58.970 12.710 64.930 13.070 ;
        RECT 60.470 0.920 60.630 1.690 ;
        RECT 60.470 1.680 60.630 3.680 ;
        RECT 62.230 0.920 62.390 1.690 ;
        RECT 62.230 1.680 62.390 3.680 ;
        RECT 63.990 0.920 64.150 1.690 ;
        RECT 63.990 1.680 64.150 3.680 ;
        RECT 64.570 6.700 64.930 13.070 ;
        RECT 64.750 6.700 66.290 7.060 ;
        RECT 64.750 12.710 66.290 13.070 ;
        RECT 65.750 0.920 65.910 1.690 ;
        RECT 65.750 1.680 65.910 3.680 ;
        RECT 66.110 6.700 66.470 13.070 ;
        RECT 66.110 6.700 72.070 7.060 ;
        RECT 66.110 12.710 72.070 13.070 ;
        RECT 71.710 6.700 72.070 13.070 ;
        RECT 71.890 6.700 73.430 7.060 ;
        RECT 71.890 12.710 73.430 13.070 ;
        RECT 73.250 6.700 73.610 13.070 ;
        RECT 73.250 6.700 79.210 7.060 ;
        RECT 73.250 12.710 79.210 13.070 ;
        RECT 78.850 6.700 79.210 13.070 ;
        RECT 79.030 6.700 87.290 7.060 ;
        RECT 79.030 12.710 87.290 13.070 ;
        RECT 84.510 0.920 84.670 1.690 ;
        RECT 84.510 1.680 84.670 3.680 ;
        RECT 86.270 0.920 86.430 1.690 ;
        RECT 86.270 1.680 86.430 3.680 ;
        RECT 87.110 6.700 87.470 13.070 ;
        RECT 87.110 6.700 93.070 7.060 ;
        RECT 87.110 12.710 93.070 13.070 ;
        RECT 88.030 0.920 88.190 1.690 ;
        RECT 88.030 1.680 88.190 3.680 ;
        RECT 89.790 0.920 89.950 1.690 ;
        RECT 89.790 1.680 89.950 3.680 ;
        RECT 91.550 0.920 91.710 1.690 ;
        RECT 91.550 1.680 91.710 3.680 ;
        RECT 92.710 6.700 93.070 13.070 ;
        RECT 93.310 0.920 93.470 1.690 ;
        RECT 93.310 1.680 93.470 3.680 ;
        RECT 95.070 0.920 95.230 1.690 ;
        RECT 95.070 1.680 95.230 3.680 ;
    END
  END VSS
  OBS
    LAYER Via1 ;
      RECT 3.055 4.105 3.245 4.295 ;
      RECT 4.120 10.695 5.540 11.295 ;
      RECT 4.120 13.765 5.540 14.365 ;
      RECT 4.315 4.525 4.505 4.715 ;
      RECT 4.530 8.940 5.130 10.360 ;
      RECT 4.735 8.425 4.925 8.615 ;
      RECT 6.075 4.525 6.265 4.715 ;
      RECT 7.835 4.525 8.025 4.715 ;
      RECT 9.595 4.525 9.785 4.715 ;
      RECT 11.355 4.525 11.545 4.715 ;
      RECT 13.115 4.525 13.305 4.715 ;
      RECT 14.395 5.785 14.585 5.975 ;
      RECT 15.235 3.265 15.425 3.455 ;
      RECT 15.235 6.205 15.425 6.395 ;
      RECT 15.565 1.165 15.755 1.355 ;
      RECT 16.075 3.685 16.265 3.875 ;
      RECT 16.585 1.165 16.775 1.355 ;
      RECT 17.095 3.685 17.285 3.875 ;
      RECT 17.605 1.165 17.795 1.355 ;
      RECT 18.115 3.685 18.305 3.875 ;
      RECT 18.400 10.695 19.820 10.885 ;
      RECT 18.625 1.165 18.815 1.355 ;
      RECT 18.810 8.940 19.410 10.360 ;
      RECT 19.015 8.425 19.205 8.615 ;
      RECT 19.135 3.685 19.325 3.875 ;
      RECT 19.645 1.165 19.835 1.355 ;
      RECT 20.155 3.685 20.345 3.875 ;
      RECT 20.665 1.165 20.855 1.355 ;
      RECT 21.175 3.685 21.365 3.875 ;
      RECT 21.685 1.165 21.875 1.355 ;
      RECT 22.795 4.105 22.985 4.295 ;
      RECT 24.055 4.525 24.245 4.715 ;
      RECT 25.540 10.695 26.960 10.885 ;
      RECT 25.815 4.525 26.005 4.715 ;
      RECT 25.950 8.940 26.550 10.360 ;
      RECT 26.155 8.425 26.345 8.615 ;
      RECT 27.575 4.525 27.765 4.715 ;
      RECT 29.335 4.525 29.525 4.715 ;
      RECT 31.195 7.885 31.385 8.075 ;
      RECT 32.455 3.265 32.645 3.455 ;
      RECT 32.455 4.525 32.645 4.715 ;
      RECT 32.455 5.785 32.645 5.975 ;
      RECT 32.680 10.695 34.100 10.885 ;
      RECT 32.785 1.165 32.975 1.355 ;
      RECT 33.090 8.940 33.690 10.360 ;
      RECT 33.295 3.685 33.485 3.875 ;
      RECT 33.295 7.885 33.485 8.075 ;
      RECT 33.295 8.425 33.485 8.615 ;
      RECT 33.805 1.165 33.995 1.355 ;
      RECT 34.315 3.685 34.505 3.875 ;
      RECT 34.825 1.165 35.015 1.355 ;
      RECT 35.335 3.685 35.525 3.875 ;
      RECT 35.845 1.165 36.035 1.355 ;
      RECT 36.355 3.685 36.545 3.875 ;
      RECT 36.865 1.165 37.055 1.355 ;
      RECT 37.375 3.685 37.565 3.875 ;
      RECT 37.885 1.165 38.075 1.355 ;
      RECT 38.395 3.685 38.585 3.875 ;
      RECT 38.905 1.165 39.095 1.355 ;
      RECT 39.175 3.265 39.365 3.455 ;
      RECT 39.175 4.525 39.365 4.715 ;
      RECT 39.820 10.695 41.240 10.885 ;
      RECT 40.230 8.940 40.830 10.360 ;
      RECT 40.435 7.885 40.625 8.075 ;
      RECT 40.435 8.425 40.625 8.615 ;
      RECT 40.765 1.165 40.955 1.355 ;
      RECT 41.275 3.685 41.465 3.875 ;
      RECT 41.785 1.165 41.975 1.355 ;
      RECT 42.295 3.685 42.485 3.875 ;
      RECT 42.535 7.885 42.725 8.075 ;
      RECT 42.805 1.165 42.995 1.355 ;
      RECT 43.315 3.685 43.505 3.875 ;
      RECT 43.825 1.165 44.015 1.355 ;
      RECT 44.335 3.685 44.525 3.875 ;
      RECT 44.655 13.905 46.485 14.095 ;
      RECT 44.845 1.165 45.035 1.355 ;
      RECT 45.355 3.685 45.545 3.875 ;
      RECT 45.475 13.345 45.665 13.535 ;
      RECT 45.865 1.165 46.055 1.355 ;
      RECT 46.315 13.345 46.505 13.535 ;
      RECT 46.375 3.685 46.565 3.875 ;
      RECT 46.885 1.165 47.075 1.355 ;
      RECT 47.395 3.685 47.585 3.875 ;
      RECT 47.905 1.165 48.095 1.355 ;
      RECT 48.015 14.325 49.845 14.515 ;
      RECT 48.415 3.685 48.605 3.875 ;
      RECT 48.925 1.165 49.115 1.355 ;
      RECT 49.435 3.685 49.625 3.875 ;
      RECT 49.945 1.165 50.135 1.355 ;
      RECT 50.455 3.685 50.645 3.875 ;
      RECT 50.935 15.445 51.125 15.635 ;
      RECT 50.965 1.165 51.155 1.355 ;
      RECT 51.475 3.685 51.665 3.875 ;
      RECT 51.985 1.165 52.175 1.355 ;
      RECT 52.195 15.025 52.805 15.215 ;
      RECT 52.615 11.665 52.805 11.855 ;
      RECT 53.035 4.105 53.225 4.295 ;
      RECT 53.280 14.325 56.340 14.515 ;
      RECT 54.100 10.695 55.520 11.295 ;
      RECT 54.295 4.525 54.485 4.715 ;
      RECT 54.510 8.940 55.110 10.360 ;
      RECT 54.715 7.885 54.905 8.075 ;
      RECT 54.715 8.425 54.905 8.615 ;
      RECT 56.055 4.525 56.245 4.715 ;
      RECT 56.395 7.885 56.585 8.075 ;
      RECT 56.395 11.665 56.585 11.855 ;
      RECT 57.815 4.525 58.005 4.715 ;
      RECT 59.575 4.525 59.765 4.715 ;
      RECT 61.240 10.695 62.660 11.295 ;
      RECT 61.335 4.525 61.525 4.715 ;
      RECT 61.650 8.940 62.250 10.360 ;
      RECT 61.855 7.885 62.045 8.075 ;
      RECT 61.855 8.425 62.045 8.615 ;
      RECT 63.095 4.525 63.285 4.715 ;
      RECT 63.955 7.885 64.145 8.075 ;
      RECT 64.855 4.525 65.045 4.715 ;
      RECT 66.895 7.885 67.085 8.075 ;
      RECT 67.315 3.265 67.505 3.455 ;
      RECT 67.315 5.785 67.505 6.395 ;
      RECT 68.065 1.165 68.255 1.355 ;
      RECT 68.380 10.695 69.800 11.295 ;
      RECT 68.575 3.685 68.765 3.875 ;
      RECT 68.790 8.940 69.390 10.360 ;
      RECT 68.995 8.425 69.185 8.615 ;
      RECT 69.085 1.165 69.275 1.355 ;
      RECT 69.595 3.685 69.785 3.875 ;
      RECT 70.105 1.165 70.295 1.355 ;
      RECT 70.615 3.685 70.805 3.875 ;
      RECT 70.675 7.885 70.865 8.075 ;
      RECT 70.675 13.345 70.865 13.535 ;
      RECT 71.125 1.165 71.315 1.355 ;
      RECT 71.515 13.345 71.705 13.535 ;
      RECT 71.515 15.445 71.705 15.635 ;
      RECT 71.635 3.685 71.825 3.875 ;
      RECT 72.145 1.165 72.335 1.355 ;
      RECT 72.655 3.685 72.845 3.875 ;
      RECT 73.165 1.165 73.355 1.355 ;
      RECT 73.675 3.685 73.865 3.875 ;
      RECT 74.185 1.165 74.375 1.355 ;
      RECT 74.695 3.685 74.885 3.875 ;
      RECT 74.700 14.325 77.760 14.515 ;
      RECT 75.205 1.165 75.395 1.355 ;
      RECT 75.520 10.695 76.940 11.295 ;
      RECT 75.715 3.685 75.905 3.875 ;
      RECT 75.930 8.940 76.530 10.360 ;
      RECT 76.135 8.425 76.325 8.615 ;
      RECT 76.225 1.165 76.415 1.355 ;
      RECT 76.735 3.685 76.925 3.875 ;
      RECT 77.245 1.165 77.435 1.355 ;
      RECT 77.755 3.685 77.945 3.875 ;
      RECT 78.265 1.165 78.455 1.355 ;
      RECT 78.775 3.685 78.965 3.875 ;
      RECT 79.285 1.165 79.475 1.355 ;
      RECT 84.535 4.105 84.725 4.295 ;
      RECT 85.375 4.525 85.565 4.715 ;
      RECT 87.135 4.525 87.325 4.715 ;
      RECT 87.475 5.785 87.665 5.975 ;
      RECT 88.895 4.525 89.085 4.715 ;
      RECT 89.380 10.695 90.800 11.295 ;
      RECT 89.380 13.765 90.800 14.365 ;
      RECT 89.790 8.940 90.390 10.360 ;
      RECT 89.995 8.425 90.185 8.615 ;
      RECT 90.655 4.525 90.845 4.715 ;
      RECT 92.415 4.525 92.605 4.715 ;
      RECT 94.175 4.525 94.365 4.715 ;
    LAYER Via2 ;
      RECT 4.120 9.145 5.540 10.155 ;
      RECT 4.735 7.885 4.925 8.075 ;
      RECT 7.675 8.725 9.545 10.595 ;
      RECT 8.515 5.785 8.705 5.975 ;
      RECT 11.035 7.885 11.225 8.075 ;
      RECT 14.395 5.785 14.585 5.975 ;
      RECT 16.495 4.105 17.525 5.135 ;
      RECT 16.495 9.145 17.525 10.175 ;
      RECT 18.175 2.005 19.205 3.035 ;
      RECT 18.175 4.105 19.205 5.135 ;
      RECT 18.400 9.145 19.820 10.155 ;
      RECT 18.595 14.185 19.625 15.215 ;
      RECT 19.015 8.305 19.205 8.495 ;
      RECT 21.535 8.305 21.725 8.495 ;
      RECT 22.795 6.625 22.985 6.815 ;
      RECT 22.795 8.305 22.985 8.495 ;
      RECT 23.635 6.625 23.825 6.815 ;
      RECT 25.540 9.145 26.960 10.155 ;
      RECT 25.735 11.245 26.765 12.275 ;
      RECT 26.155 2.005 27.185 3.035 ;
      RECT 26.155 8.305 26.345 8.495 ;
      RECT 31.195 11.665 31.385 11.855 ;
      RECT 32.680 9.145 34.100 10.155 ;
      RECT 32.875 13.345 33.905 15.215 ;
      RECT 35.395 2.005 36.425 3.035 ;
      RECT 35.395 8.725 36.425 9.755 ;
      RECT 39.820 9.145 41.240 10.155 ;
      RECT 40.015 11.245 41.045 12.275 ;
      RECT 42.535 13.765 42.725 13.955 ;
      RECT 45.055 11.245 46.085 12.275 ;
      RECT 45.475 1.165 47.345 3.035 ;
      RECT 45.475 8.305 47.345 10.175 ;
      RECT 46.315 16.285 46.505 16.475 ;
      RECT 47.995 13.345 49.445 14.375 ;
      RECT 47.995 15.025 48.185 15.215 ;
      RECT 50.935 15.025 51.125 15.215 ;
      RECT 51.775 6.625 51.965 6.815 ;
      RECT 52.195 16.285 52.385 16.475 ;
      RECT 53.035 6.625 53.225 6.815 ;
      RECT 53.875 12.505 55.745 14.375 ;
      RECT 54.100 9.145 55.520 10.155 ;
      RECT 58.075 12.505 59.945 16.475 ;
      RECT 58.915 1.165 60.785 3.035 ;
      RECT 61.015 11.665 62.885 13.535 ;
      RECT 61.240 9.145 62.660 10.155 ;
      RECT 63.955 7.885 64.145 8.075 ;
      RECT 66.895 7.885 67.085 8.075 ;
      RECT 68.155 14.605 70.025 16.475 ;
      RECT 68.380 9.145 69.800 10.155 ;
      RECT 68.995 7.885 69.185 8.075 ;
      RECT 72.775 1.165 74.645 3.035 ;
      RECT 72.775 8.725 74.645 10.595 ;
      RECT 75.295 11.665 77.165 13.535 ;
      RECT 75.520 9.145 76.940 10.155 ;
      RECT 76.135 7.465 76.325 7.655 ;
      RECT 80.335 7.885 80.525 8.075 ;
      RECT 81.595 7.465 81.785 7.655 ;
      RECT 85.795 7.465 85.985 7.655 ;
      RECT 85.795 10.825 85.985 11.015 ;
      RECT 86.635 4.945 90.605 6.815 ;
      RECT 86.635 8.305 88.505 10.175 ;
      RECT 86.635 10.825 86.825 11.015 ;
      RECT 89.380 9.145 90.800 10.155 ;
      RECT 89.995 7.465 90.185 7.655 ;
    LAYER Metal3 ;
      RECT 4.685 7.875 11.275 8.085 ;
      RECT 8.465 5.775 14.635 5.985 ;
      RECT 16.865 9.555 25.935 9.765 ;
      RECT 18.965 8.295 21.775 8.505 ;
      RECT 22.745 8.295 26.395 8.505 ;
      RECT 46.265 9.135 61.635 9.345 ;
      RECT 46.265 16.275 52.435 16.485 ;
      RECT 47.945 15.015 51.175 15.225 ;
      RECT 58.025 14.425 59.995 14.555 ;
      RECT 63.905 7.875 67.135 8.085 ;
      RECT 68.945 7.875 80.575 8.085 ;
      RECT 76.085 7.455 81.835 7.665 ;
      RECT 85.745 7.455 90.235 7.665 ;
      RECT 85.745 10.815 86.875 11.025 ;
    LAYER Cont ;
      RECT 1.950 7.255 2.110 12.515 ;
      RECT 2.030 6.800 7.630 6.960 ;
      RECT 2.030 12.810 7.630 12.970 ;
      RECT 3.450 1.750 3.610 3.610 ;
      RECT 3.910 4.120 4.070 4.280 ;
      RECT 4.005 10.710 5.655 10.870 ;
      RECT 4.070 8.440 5.590 8.600 ;
      RECT 4.330 1.750 4.490 3.610 ;
      RECT 5.210 1.750 5.370 3.610 ;
      RECT 6.090 1.750 6.250 3.610 ;
      RECT 6.970 1.750 7.130 3.610 ;
      RECT 7.550 7.255 7.710 12.515 ;
      RECT 7.850 1.750 8.010 3.610 ;
      RECT 8.730 1.750 8.890 3.610 ;
      RECT 9.610 1.750 9.770 3.610 ;
      RECT 10.490 1.750 10.650 3.610 ;
      RECT 11.370 1.750 11.530 3.610 ;
      RECT 12.250 1.750 12.410 3.610 ;
      RECT 13.130 1.750 13.290 3.610 ;
      RECT 14.010 1.750 14.170 3.610 ;
      RECT 15.580 1.750 15.740 2.595 ;
      RECT 15.670 3.280 15.830 3.440 ;
      RECT 16.090 1.750 16.250 2.595 ;
      RECT 16.230 7.255 16.390 12.515 ;
      RECT 16.310 6.800 21.910 6.960 ;
      RECT 16.310 12.810 21.910 12.970 ;
      RECT 16.600 1.750 16.760 2.595 ;
      RECT 17.110 1.750 17.270 2.595 ;
      RECT 17.620 1.750 17.780 2.595 ;
      RECT 18.130 1.750 18.290 2.595 ;
      RECT 18.285 10.710 19.935 10.870 ;
      RECT 18.350 8.440 19.870 8.600 ;
      RECT 18.640 1.750 18.800 2.595 ;
      RECT 19.150 1.750 19.310 2.595 ;
      RECT 19.660 1.750 19.820 2.595 ;
      RECT 20.170 1.750 20.330 2.595 ;
      RECT 20.680 1.750 20.840 2.595 ;
      RECT 21.190 1.750 21.350 2.595 ;
      RECT 21.700 1.750 21.860 2.595 ;
      RECT 21.830 7.255 21.990 12.515 ;
      RECT 23.190 1.750 23.350 3.610 ;
      RECT 23.370 7.255 23.530 12.515 ;
      RECT 23.450 6.800 29.050 6.960 ;
      RECT 23.450 12.810 29.050 12.970 ;
      RECT 23.650 4.120 23.810 4.280 ;
      RECT 24.070 1.750 24.230 3.610 ;
      RECT 24.950 1.750 25.110 3.610 ;
      RECT 25.425 10.710 27.075 10.870 ;
      RECT 25.490 8.440 27.010 8.600 ;
      RECT 25.830 1.750 25.990 3.610 ;
      RECT 26.710 1.750 26.870 3.610 ;
      RECT 27.590 1.750 27.750 3.610 ;
      RECT 28.470 1.750 28.630 3.610 ;
      RECT 28.970 7.255 29.130 12.515 ;
      RECT 29.350 1.750 29.510 3.610 ;
      RECT 30.230 1.750 30.390 3.610 ;
      RECT 30.510 7.255 30.670 12.515 ;
      RECT 30.590 6.800 36.190 6.960 ;
      RECT 30.590 12.810 36.190 12.970 ;
      RECT 32.565 10.710 34.215 10.870 ;
      RECT 32.630 8.440 34.150 8.600 ;
      RECT 32.800 1.750 32.960 2.595 ;
      RECT 32.890 3.280 33.050 3.440 ;
      RECT 33.310 1.750 33.470 2.595 ;
      RECT 33.820 1.750 33.980 2.595 ;
      RECT 34.330 1.750 34.490 2.595 ;
      RECT 34.840 1.750 35.000 2.595 ;
      RECT 35.350 1.750 35.510 2.595 ;
      RECT 35.860 1.750 36.020 2.595 ;
      RECT 36.110 7.255 36.270 12.515 ;
      RECT 36.370 1.750 36.530 2.595 ;
      RECT 36.880 1.750 37.040 2.595 ;
      RECT 37.390 1.750 37.550 2.595 ;
      RECT 37.650 7.255 37.810 12.515 ;
      RECT 37.730 6.800 43.330 6.960 ;
      RECT 37.730 12.810 43.330 12.970 ;
      RECT 37.900 1.750 38.060 2.595 ;
      RECT 38.410 1.750 38.570 2.595 ;
      RECT 38.920 1.750 39.080 2.595 ;
      RECT 39.705 10.710 41.355 10.870 ;
      RECT 39.770 8.440 41.290 8.600 ;
      RECT 40.780 1.750 40.940 1.910 ;
      RECT 40.780 2.390 40.940 2.550 ;
      RECT 40.870 3.280 41.030 3.440 ;
      RECT 41.290 1.750 41.450 1.910 ;
      RECT 41.290 2.390 41.450 2.550 ;
      RECT 41.800 1.750 41.960 1.910 ;
      RECT 41.800 2.390 41.960 2.550 ;
      RECT 42.310 1.750 42.470 1.910 ;
      RECT 42.310 2.390 42.470 2.550 ;
      RECT 42.820 1.750 42.980 1.910 ;
      RECT 42.820 2.390 42.980 2.550 ;
      RECT 43.250 7.255 43.410 12.515 ;
      RECT 43.330 1.750 43.490 1.910 ;
      RECT 43.330 2.390 43.490 2.550 ;
      RECT 43.840 1.750 44.000 1.910 ;
      RECT 43.840 2.390 44.000 2.550 ;
      RECT 44.350 1.750 44.510 1.910 ;
      RECT 44.350 2.390 44.510 2.550 ;
      RECT 44.640 13.920 46.500 14.080 ;
      RECT 44.640 17.585 46.500 17.745 ;
      RECT 44.860 1.750 45.020 1.910 ;
      RECT 44.860 2.390 45.020 2.550 ;
      RECT 45.370 1.750 45.530 1.910 ;
      RECT 45.370 2.390 45.530 2.550 ;
      RECT 45.880 1.750 46.040 1.910 ;
      RECT 45.880 2.390 46.040 2.550 ;
      RECT 46.390 1.750 46.550 1.910 ;
      RECT 46.390 2.390 46.550 2.550 ;
      RECT 46.900 1.750 47.060 1.910 ;
      RECT 46.900 2.390 47.060 2.550 ;
      RECT 47.410 1.750 47.570 1.910 ;
      RECT 47.410 2.390 47.570 2.550 ;
      RECT 47.920 1.750 48.080 1.910 ;
      RECT 47.920 2.390 48.080 2.550 ;
      RECT 48.000 14.340 49.860 14.500 ;
      RECT 48.000 18.005 49.860 18.165 ;
      RECT 48.430 1.750 48.590 1.910 ;
      RECT 48.430 2.390 48.590 2.550 ;
      RECT 48.940 1.750 49.100 1.910 ;
      RECT 48.940 2.390 49.100 2.550 ;
      RECT 49.450 1.750 49.610 1.910 ;
      RECT 49.450 2.390 49.610 2.550 ;
      RECT 49.960 1.750 50.120 1.910 ;
      RECT 49.960 2.390 50.120 2.550 ;
      RECT 50.470 1.750 50.630 1.910 ;
      RECT 50.470 2.390 50.630 2.550 ;
      RECT 50.980 1.750 51.140 1.910 ;
      RECT 50.980 2.390 51.140 2.550 ;
      RECT 51.490 1.750 51.650 1.910 ;
      RECT 51.490 2.390 51.650 2.550 ;
      RECT 51.930 7.255 52.090 12.515 ;
      RECT 52.000 1.750 52.160 1.910 ;
      RECT 52.000 2.390 52.160 2.550 ;
      RECT 52.010 6.800 57.610 6.960 ;
      RECT 52.010 12.810 57.610 12.970 ;
      RECT 53.130 14.340 56.490 14.500 ;
      RECT 53.130 16.880 56.490 17.040 ;
      RECT 53.430 1.750 53.590 3.610 ;
      RECT 53.890 4.120 54.050 4.280 ;
      RECT 53.985 10.710 55.635 10.870 ;
      RECT 54.050 8.440 55.570 8.600 ;
      RECT 54.310 1.750 54.470 3.610 ;
      RECT 55.190 1.750 55.350 3.610 ;
      RECT 56.070 1.750 56.230 3.610 ;
      RECT 56.950 1.750 57.110 3.610 ;
      RECT 57.530 7.255 57.690 12.515 ;
      RECT 57.830 1.750 57.990 3.610 ;
      RECT 58.710 1.750 58.870 3.610 ;
      RECT 59.070 7.255 59.230 12.515 ;
      RECT 59.150 6.800 64.750 6.960 ;
      RECT 59.150 12.810 64.750 12.970 ;
      RECT 59.590 1.750 59.750 3.610 ;
      RECT 60.470 1.750 60.630 3.610 ;
      RECT 61.125 10.710 62.775 10.870 ;
      RECT 61.190 8.440 62.710 8.600 ;
      RECT 61.350 1.750 61.510 3.610 ;
      RECT 62.230 1.750 62.390 3.610 ;
      RECT 63.110 1.750 63.270 3.610 ;
      RECT 63.990 1.750 64.150 3.610 ;
      RECT 64.670 7.255 64.830 12.515 ;
      RECT 64.870 1.750 65.030 3.610 ;
      RECT 65.750 1.750 65.910 3.610 ;
      RECT 66.210 7.255 66.370 12.515 ;
      RECT 66.290 6.800 71.890 6.960 ;
      RECT 66.290 12.810 71.890 12.970 ;
      RECT 68.080 1.750 68.240 1.910 ;
      RECT 68.080 2.390 68.240 2.550 ;
      RECT 68.170 3.280 68.330 3.440 ;
      RECT 68.265 10.710 69.915 10.870 ;
      RECT 68.330 8.440 69.850 8.600 ;
      RECT 68.590 1.750 68.750 1.910 ;
      RECT 68.590 2.390 68.750 2.550 ;
      RECT 69.100 1.750 69.260 1.910 ;
      RECT 69.100 2.390 69.260 2.550 ;
      RECT 69.610 1.750 69.770 1.910 ;
      RECT 69.610 2.390 69.770 2.550 ;
      RECT 70.120 1.750 70.280 1.910 ;
      RECT 70.120 2.390 70.280 2.550 ;
      RECT 70.630 1.750 70.790 1.910 ;
      RECT 70.630 2.390 70.790 2.550 ;
      RECT 71.140 1.750 71.300 1.910 ;
      RECT 71.140 2.390 71.300 2.550 ;
      RECT 71.650 1.750 71.810 1.910 ;
      RECT 71.650 2.390 71.810 2.550 ;
      RECT 71.810 7.255 71.970 12.515 ;
      RECT 72.160 1.750 72.320 1.910 ;
      RECT 72.160 2.390 72.320 2.550 ;
      RECT 72.670 1.750 72.830 1.910 ;
      RECT 72.670 2.390 72.830 2.550 ;
      RECT 73.180 1.750 73.340 1.910 ;
      RECT 73.180 2.390 73.340 2.550 ;
      RECT 73.350 7.255 73.510 12.515 ;
      RECT 73.430 6.800 79.030 6.960 ;
      RECT 73.430 12.810 79.030 12.970 ;
      RECT 73.690 1.750 73.850 1.910 ;
      RECT 73.690 2.390 73.850 2.550 ;
      RECT 74.200 1.750 74.360 1.910 ;
      RECT 74.200 2.390 74.360 2.550 ;
      RECT 74.550 14.340 77.910 14.500 ;
      RECT 74.550 16.880 77.910 17.040 ;
      RECT 74.710 1.750 74.870 1.910 ;
      RECT 74.710 2.390 74.870 2.550 ;
      RECT 75.220 1.750 75.380 1.910 ;
      RECT 75.220 2.390 75.380 2.550 ;
      RECT 75.405 10.710 77.055 10.870 ;
      RECT 75.470 8.440 76.990 8.600 ;
      RECT 75.730 1.750 75.890 1.910 ;
      RECT 75.730 2.390 75.890 2.550 ;
      RECT 76.240 1.750 76.400 1.910 ;
      RECT 76.240 2.390 76.400 2.550 ;
      RECT 76.750 1.750 76.910 1.910 ;
      RECT 76.750 2.390 76.910 2.550 ;
      RECT 77.260 1.750 77.420 1.910 ;
      RECT 77.260 2.390 77.420 2.550 ;
      RECT 77.770 1.750 77.930 1.910 ;
      RECT 77.770 2.390 77.930 2.550 ;
      RECT 78.280 1.750 78.440 1.910 ;
      RECT 78.280 2.390 78.440 2.550 ;
      RECT 78.790 1.750 78.950 1.910 ;
      RECT 78.790 2.390 78.950 2.550 ;
      RECT 78.950 7.255 79.110 12.515 ;
      RECT 79.300 1.750 79.460 1.910 ;
      RECT 79.300 2.390 79.460 2.550 ;
      RECT 84.510 1.750 84.670 3.610 ;
      RECT 84.970 4.120 85.130 4.280 ;
      RECT 85.390 1.750 85.550 3.610 ;
      RECT 86.270 1.750 86.430 3.610 ;
      RECT 87.150 1.750 87.310 3.610 ;
      RECT 87.210 7.255 87.370 12.515 ;
      RECT 87.290 6.800 92.890 6.960 ;
      RECT 87.290 12.810 92.890 12.970 ;
      RECT 88.030 1.750 88.190 3.610 ;
      RECT 88.910 1.750 89.070 3.610 ;
      RECT 89.265 10.710 90.915 10.870 ;
      RECT 89.330 8.440 90.850 8.600 ;
      RECT 89.790 1.750 89.950 3.610 ;
      RECT 90.670 1.750 90.830 3.610 ;
      RECT 91.550 1.750 91.710 3.610 ;
      RECT 92.430 1.750 92.590 3.610 ;
      RECT 92.810 7.255 92.970 12.515 ;
      RECT 93.310 1.750 93.470 3.610 ;
      RECT 94.190 1.750 94.350 3.610 ;
      RECT 95.070 1.750 95.230 3.610 ;
    LAYER Metal1 ;
      RECT 3.855 8.400 5.805 8.640 ;
      RECT 4.305 4.475 4.515 4.765 ;
      RECT 4.330 1.680 4.490 3.680 ;
      RECT 4.330 3.670 4.490 4.485 ;
      RECT 6.065 4.475 6.275 4.765 ;
      RECT 6.090 1.680 6.250 3.680 ;
      RECT 6.090 3.670 6.250 4.485 ;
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
      RECT 14.345 5.775 32.695 5.985 ;
      RECT 15.185 3.255 15.855 3.465 ;
      RECT 15.185 6.195 67.555 6.405 ;
      RECT 15.555 1.115 15.765 1.405 ;
      RECT 15.580 1.395 15.740 1.690 ;
      RECT 15.580 1.680 15.740 2.665 ;
      RECT 15.645 3.230 15.855 3.490 ;
      RECT 16.065 3.635 16.275 3.925 ;
      RECT 16.090 1.680 16.250 2.665 ;
      RECT 16.090 2.655 16.250 3.645 ;
      RECT 16.575 1.115 16.785 1.405 ;
      RECT 16.600 1.395 16.760 1.690 ;
      RECT 16.600 1.680 16.760 2.665 ;
      RECT 17.085 3.635 17.295 3.925 ;
      RECT 17.110 1.680 17.270 2.665 ;
      RECT 17.110 2.655 17.270 3.645 ;
      RECT 17.595 1.115 17.805 1.405 ;
      RECT 17.620 1.395 17.780 1.690 ;
      RECT 17.620 1.680 17.780 2.665 ;
      RECT 18.105 3.635 18.315 3.925 ;
      RECT 18.130 1.680 18.290 2.665 ;
      RECT 18.130 2.655 18.290 3.645 ;
      RECT 18.135 8.400 20.085 8.640 ;
      RECT 18.185 10.670 20.035 10.910 ;
      RECT 18.615 1.115 18.825 1.405 ;
      RECT 18.640 1.395 18.800 1.690 ;
      RECT 18.640 1.680 18.800 2.665 ;
      RECT 19.125 3.635 19.335 3.925 ;
      RECT 19.150 1.680 19.310 2.665 ;
      RECT 19.150 2.655 19.310 3.645 ;
      RECT 19.635 1.115 19.845 1.405 ;
      RECT 19.660 1.395 19.820 1.690 ;
      RECT 19.660 1.680 19.820 2.665 ;
      RECT 20.145 3.635 20.355 3.925 ;
      RECT 20.170 1.680 20.330 2.665 ;
      RECT 20.170 2.655 20.330 3.645 ;
      RECT 20.655 1.115 20.865 1.405 ;
      RECT 20.680 1.395 20.840 1.690 ;
      RECT 20.680 1.680 20.840 2.665 ;
      RECT 21.165 3.635 21.375 3.925 ;
      RECT 21.190 1.680 21.350 2.665 ;
      RECT 21.190 2.655 21.350 3.645 ;
      RECT 21.675 1.115 21.885 1.405 ;
      RECT 21.700 1.395 21.860 1.690 ;
      RECT 21.700 1.680 21.860 2.665 ;
      RECT 24.045 4.475 24.255 4.765 ;
      RECT 24.070 1.680 24.230 3.680 ;
      RECT 24.070 3.670 24.230 4.485 ;
      RECT 25.275 8.400 27.225 8.640 ;
      RECT 25.325 10.670 27.175 10.910 ;
      RECT 25.805 4.475 26.015 4.765 ;
      RECT 25.830 1.680 25.990 3.680 ;
      RECT 25.830 3.670 25.990 4.485 ;
      RECT 27.565 4.475 27.775 4.765 ;
      RECT 27.590 1.680 27.750 3.680 ;
      RECT 27.590 3.670 27.750 4.485 ;
      RECT 29.325 4.475 29.535 4.765 ;
      RECT 29.350 1.680 29.510 3.680 ;
      RECT 29.350 3.670 29.510 4.485 ;
      RECT 31.145 7.875 33.535 8.085 ;
      RECT 32.405 3.255 33.075 3.465 ;
      RECT 32.405 4.515 39.415 4.725 ;
      RECT 32.415 8.400 34.365 8.640 ;
      RECT 32.465 10.670 34.315 10.910 ;
      RECT 32.775 1.115 32.985 1.405 ;
      RECT 32.800 1.395 32.960 1.690 ;
      RECT 32.800 1.680 32.960 2.665 ;
      RECT 32.865 3.230 33.075 3.490 ;
      RECT 33.285 3.635 33.495 3.925 ;
      RECT 33.310 1.680 33.470 2.665 ;
      RECT 33.310 2.655 33.470 3.645 ;
      RECT 33.795 1.115 34.005 1.405 ;
      RECT 33.820 1.395 33.980 1.690 ;
      RECT 33.820 1.680 33.980 2.665 ;
      RECT 34.305 3.635 34.515 3.925 ;
      RECT 34.330 1.680 34.490 2.665 ;
      RECT 34.330 2.655 34.490 3.645 ;
      RECT 34.815 1.115 35.025 1.405 ;
      RECT 34.840 1.395 35.000 1.690 ;
      RECT 34.840 1.680 35.000 2.665 ;
      RECT 35.325 3.635 35.535 3.925 ;
      RECT 35.350 1.680 35.510 2.665 ;
      RECT 35.350 2.655 35.510 3.645 ;
      RECT 35.835 1.115 36.045 1.405 ;
      RECT 35.860 1.395 36.020 1.690 ;
      RECT 35.860 1.680 36.020 2.665 ;
      RECT 36.345 3.635 36.555 3.925 ;
      RECT 36.370 1.680 36.530 2.665 ;
      RECT 36.370 2.655 36.530 3.645 ;
      RECT 36.855 1.115 37.065 1.405 ;
      RECT 36.880 1.395 37.040 1.690 ;
      RECT 36.880 1.680 37.040 2.665 ;
      RECT 37.365 3.635 37.575 3.925 ;
      RECT 37.390 1.680 37.550 2.665 ;
      RECT 37.390 2.655 37.550 3.645 ;
      RECT 37.875 1.115 38.085 1.405 ;
      RECT 37.900 1.395 38.060 1.690 ;
      RECT 37.900 1.680 38.060 2.665 ;
      RECT 38.385 3.635 38.595 3.925 ;
      RECT 38.410 1.680 38.570 2.665 ;
      RECT 38.410 2.655 38.570 3.645 ;
      RECT 38.895 1.115 39.105 1.405 ;
      RECT 38.920 1.395 39.080 1.690 ;
      RECT 38.920 1.680 39.080 2.665 ;
      RECT 39.125 3.255 41.055 3.465 ;
      RECT 39.555 8.400 41.505 8.640 ;
      RECT 39.605 10.670 41.455 10.910 ;
      RECT 40.385 7.875 42.775 8.085 ;
      RECT 40.755 1.115 40.965 1.405 ;
      RECT 40.780 1.395 40.940 1.690 ;
      RECT 40.780 1.680 40.940 2.620 ;
      RECT 40.845 3.230 41.055 3.490 ;
      RECT 41.265 3.635 41.475 3.925 ;
      RECT 41.290 1.680 41.450 2.620 ;
      RECT 41.290 2.610 41.450 3.645 ;
      RECT 41.775 1.115 41.985 1.405 ;
      RECT 41.800 1.395 41.960 1.690 ;
      RECT 41.800 1.680 41.960 2.620 ;
      RECT 42.285 3.635 42.495 3.925 ;
      RECT 42.310 1.680 42.470 2.620 ;
      RECT 42.310 2.610 42.470 3.645 ;
      RECT 42.795 1.115 43.005 1.405 ;
      RECT 42.820 1.395 42.980 1.690 ;
      RECT 42.820 1.680 42.980 2.620 ;
      RECT 43.305 3.635 43.515 3.925 ;
      RECT 43.330 1.680 43.490 2.620 ;
      RECT 43.330 2.610 43.490 3.645 ;
      RECT 43.815 1.115 44.025 1.405 ;
      RECT 43.840 1.395 44.000 1.690 ;
      RECT 43.840 1.680 44.000 2.620 ;
      RECT 44.325 3.635 44.535 3.925 ;
      RECT 44.350 1.680 44.510 2.620 ;
      RECT 44.350 2.610 44.510 3.645 ;
      RECT 44.835 1.115 45.045 1.405 ;
      RECT 44.860 1.395 45.020 1.690 ;
      RECT 44.860 1.680 45.020 2.620 ;
      RECT 45.345 3.635 45.555 3.925 ;
      RECT 45.370 1.680 45.530 2.620 ;
      RECT 45.370 2.610 45.530 3.645 ;
      RECT 45.425 13.335 46.555 13.545 ;
      RECT 45.855 1.115 46.065 1.405 ;
      RECT 45.880 1.395 46.040 1.690 ;
      RECT 45.880 1.680 46.040 2.620 ;
      RECT 46.365 3.635 46.575 3.925 ;
      RECT 46.390 1.680 46.550 2.620 ;
      RECT 46.390 2.610 46.550 3.645 ;
      RECT 46.875 1.115 47.085 1.405 ;
      RECT 46.900 1.395 47.060 1.690 ;
      RECT 46.900 1.680 47.060 2.620 ;
      RECT 47.385 3.635 47.595 3.925 ;
      RECT 47.410 1.680 47.570 2.620 ;
      RECT 47.410 2.610 47.570 3.645 ;
      RECT 47.895 1.115 48.105 1.405 ;
      RECT 47.920 1.395 48.080 1.690 ;
      RECT 47.920 1.680 48.080 2.620 ;
      RECT 48.405 3.635 48.615 3.925 ;
      RECT 48.430 1.680 48.590 2.620 ;
      RECT 48.430 2.610 48.590 3.645 ;
      RECT 48.915 1.115 49.125 1.405 ;
      RECT 48.940 1.395 49.100 1.690 ;
      RECT 48.940 1.680 49.100 2.620 ;
      RECT 49.425 3.635 49.635 3.925 ;
      RECT 49.450 1.680 49.610 2.620 ;
      RECT 49.450 2.610 49.610 3.645 ;
      RECT 49.935 1.115 50.145 1.405 ;
      RECT 49.960 1.395 50.120 1.690 ;
      RECT 49.960 1.680 50.120 2.620 ;
      RECT 50.445 3.635 50.655 3.925 ;
      RECT 50.470 1.680 50.630 2.620 ;
      RECT 50.470 2.610 50.630 3.645 ;
      RECT 50.885 15.435 71.755 15.645 ;
      RECT 50.955 1.115 51.165 1.405 ;
      RECT 50.980 1.395 51.140 1.690 ;
      RECT 50.980 1.680 51.140 2.620 ;
      RECT 51.465 3.635 51.675 3.925 ;
      RECT 51.490 1.680 51.650 2.620 ;
      RECT 51.490 2.610 51.650 3.645 ;
      RECT 51.975 1.115 52.185 1.405 ;
      RECT 52.000 1.395 52.160 1.690 ;
      RECT 52.000 1.680 52.160 2.620 ;
      RECT 52.145 15.015 52.855 15.225 ;
      RECT 52.565 11.655 56.635 11.865 ;
      RECT 53.835 8.400 55.785 8.640 ;
      RECT 54.285 4.475 54.495 4.765 ;
      RECT 54.310 1.680 54.470 3.680 ;
      RECT 54.310 3.670 54.470 4.485 ;
      RECT 54.665 7.875 56.635 8.085 ;
      RECT 56.045 4.475 56.255 4.765 ;
      RECT 56.070 1.680 56.230 3.680 ;
      RECT 56.070 3.670 56.230 4.485 ;
      RECT 57.805 4.475 58.015 4.765 ;
      RECT 57.830 1.680 57.990 3.680 ;
      RECT 57.830 3.670 57.990 4.485 ;
      RECT 59.565 4.475 59.775 4.765 ;
      RECT 59.590 1.680 59.750 3.680 ;
      RECT 59.590 3.670 59.750 4.485 ;
      RECT 60.975 8.400 62.925 8.640 ;
      RECT 61.325 4.475 61.535 4.765 ;
      RECT 61.350 1.680 61.510 3.680 ;
      RECT 61.350 3.670 61.510 4.485 ;
      RECT 61.805 7.875 64.195 8.085 ;
      RECT 63.085 4.475 63.295 4.765 ;
      RECT 63.110 1.680 63.270 3.680 ;
      RECT 63.110 3.670 63.270 4.485 ;
      RECT 64.845 4.475 65.055 4.765 ;
      RECT 64.870 1.680 65.030 3.680 ;
      RECT 64.870 3.670 65.030 4.485 ;
      RECT 66.845 7.875 70.915 8.085 ;
      RECT 67.265 3.255 68.355 3.465 ;
      RECT 67.265 5.775 87.715 5.985 ;
      RECT 68.055 1.115 68.265 1.405 ;
      RECT 68.080 1.395 68.240 1.690 ;
      RECT 68.080 1.680 68.240 2.620 ;
      RECT 68.115 8.400 70.065 8.640 ;
      RECT 68.145 3.230 68.355 3.490 ;
      RECT 68.565 3.635 68.775 3.925 ;
      RECT 68.590 1.680 68.750 2.620 ;
      RECT 68.590 2.610 68.750 3.645 ;
      RECT 69.075 1.115 69.285 1.405 ;
      RECT 69.100 1.395 69.260 1.690 ;
      RECT 69.100 1.680 69.260 2.620 ;
      RECT 69.585 3.635 69.795 3.925 ;
      RECT 69.610 1.680 69.770 2.620 ;
      RECT 69.610 2.610 69.770 3.645 ;
      RECT 70.095 1.115 70.305 1.405 ;
      RECT 70.120 1.395 70.280 1.690 ;
      RECT 70.120 1.680 70.280 2.620 ;
      RECT 70.605 3.635 70.815 3.925 ;
      RECT 70.625 13.335 71.755 13.545 ;
      RECT 70.630 1.680 70.790 2.620 ;
      RECT 70.630 2.610 70.790 3.645 ;
      RECT 71.115 1.115 71.325 1.405 ;
      RECT 71.140 1.395 71.300 1.690 ;
      RECT 71.140 1.680 71.300 2.620 ;
      RECT 71.625 3.635 71.835 3.925 ;
      RECT 71.650 1.680 71.810 2.620 ;
      RECT 71.650 2.610 71.810 3.645 ;
      RECT 72.135 1.115 72.345 1.405 ;
      RECT 72.160 1.395 72.320 1.690 ;
      RECT 72.160 1.680 72.320 2.620 ;
      RECT 72.645 3.635 72.855 3.925 ;
      RECT 72.670 1.680 72.830 2.620 ;
      RECT 72.670 2.610 72.830 3.645 ;
      RECT 73.155 1.115 73.365 1.405 ;
      RECT 73.180 1.395 73.340 1.690 ;
      RECT 73.180 1.680 73.340 2.620 ;
      RECT 73.665 3.635 73.875 3.925 ;
      RECT 73.690 1.680 73.850 2.620 ;
      RECT 73.690 2.610 73.850 3.645 ;
      RECT 74.175 1.115 74.385 1.405 ;
      RECT 74.200 1.395 74.360 1.690 ;
      RECT 74.200 1.680 74.360 2.620 ;
      RECT 74.685 3.635 74.895 3.925 ;
      RECT 74.710 1.680 74.870 2.620 ;
      RECT 74.710 2.610 74.870 3.645 ;
      RECT 75.195 1.115 75.405 1.405 ;
      RECT 75.220 1.395 75.380 1.690 ;
      RECT 75.220 1.680 75.380 2.620 ;
      RECT 75.255 8.400 77.205 8.640 ;
      RECT 75.705 3.635 75.915 3.925 ;
      RECT 75.730 1.680 75.890 2.620 ;
      RECT 75.730 2.610 75.890 3.645 ;
      RECT 76.215 1.115 76.425 1.405 ;
      RECT 76.240 1.395 76.400 1.690 ;
      RECT 76.240 1.680 76.400 2.620 ;
      RECT 76.725 3.635 76.935 3.925 ;
      RECT 76.750 1.680 76.910 2.620 ;
      RECT 76.750 2.610 76.910 3.645 ;
      RECT 77.235 1.115 77.445 1.405 ;
      RECT 77.260 1.395 77.420 1.690 ;
      RECT 77.260 1.680 77.420 2.620 ;
      RECT 77.745 3.635 77.955 3.925 ;
      RECT 77.770 1.680 77.930 2.620 ;
      RECT 77.770 2.610 77.930 3.645 ;
      RECT 78.255 1.115 78.465 1.405 ;
      RECT 78.280 1.395 78.440 1.690 ;
      RECT 78.280 1.680 78.440 2.620 ;
      RECT 78.765 3.635 78.975 3.925 ;
      RECT 78.790 1.680 78.950 2.620 ;
      RECT 78.790 2.610 78.950 3.645 ;
      RECT 79.275 1.115 79.485 1.405 ;
      RECT 79.300 1.395 79.460 1.690 ;
      RECT 79.300 1.680 79.460 2.620 ;
      RECT 85.365 4.475 85.575 4.765 ;
      RECT 85.390 1.680 85.550 3.680 ;
      RECT 85.390 3.670 85.550 4.485 ;
      RECT 87.125 4.475 87.335 4.765 ;
      RECT 87.150 1.680 87.310 3.680 ;
      RECT 87.150 3.670 87.310 4.485 ;
      RECT 88.885 4.475 89.095 4.765 ;
      RECT 88.910 1.680 89.070 3.680 ;
      RECT 88.910 3.670 89.070 4.485 ;
      RECT 89.115 8.400 91.065 8.640 ;
      RECT 90.645 4.475 90.855 4.765 ;
      RECT 90.670 1.680 90.830 3.680 ;
      RECT 90.670 3.670 90.830 4.485 ;
      RECT 92.405 4.475 92.615 4.765 ;
      RECT 92.430 1.680 92.590 3.680 ;
      RECT 92.430 3.670 92.590 4.485 ;
      RECT 94.165 4.475 94.375 4.765 ;
      RECT 94.190 1.680 94.350 3.680 ;
      RECT 94.190 3.670 94.350 4.485 ;
    LAYER Metal2 ;
      RECT 4.725 7.825 4.935 8.515 ;
      RECT 4.725 8.375 4.935 8.665 ;
      RECT 11.025 7.835 11.235 12.455 ;
      RECT 14.385 5.535 14.595 6.225 ;
      RECT 15.225 3.215 15.435 6.445 ;
      RECT 19.005 7.855 19.215 8.545 ;
      RECT 19.005 8.375 19.215 8.665 ;
      RECT 21.525 8.255 21.735 12.455 ;
      RECT 22.785 8.255 22.995 12.455 ;
      RECT 26.145 7.855 26.355 8.545 ;
      RECT 26.145 8.375 26.355 8.665 ;
      RECT 31.185 7.835 31.395 11.905 ;
      RECT 32.445 3.215 32.655 6.025 ;
      RECT 33.285 7.825 33.495 8.515 ;
      RECT 33.285 8.375 33.495 8.665 ;
      RECT 39.165 3.215 39.375 4.765 ;
      RECT 40.425 7.825 40.635 8.515 ;
      RECT 40.425 8.375 40.635 8.665 ;
      RECT 42.525 7.835 42.735 14.005 ;
      RECT 46.305 13.295 46.515 16.525 ;
      RECT 47.985 13.715 48.195 15.265 ;
      RECT 50.925 14.975 51.135 15.685 ;
      RECT 52.185 14.975 52.395 16.525 ;
      RECT 52.605 11.615 52.815 15.265 ;
      RECT 54.705 7.825 54.915 8.515 ;
      RECT 54.705 8.375 54.915 8.665 ;
      RECT 56.385 7.835 56.595 11.905 ;
      RECT 61.845 7.825 62.055 8.515 ;
      RECT 61.845 8.375 62.055 8.665 ;
      RECT 63.945 7.635 64.155 8.325 ;
      RECT 66.885 7.635 67.095 8.325 ;
      RECT 67.305 3.215 67.515 6.445 ;
      RECT 68.985 7.825 69.195 8.515 ;
      RECT 68.985 8.375 69.195 8.665 ;
      RECT 70.665 7.835 70.875 13.585 ;
      RECT 71.505 13.295 71.715 15.685 ;
      RECT 76.125 7.415 76.335 8.505 ;
      RECT 76.125 8.375 76.335 8.665 ;
      RECT 80.325 7.835 80.535 12.455 ;
      RECT 81.585 7.415 81.795 12.455 ;
      RECT 85.785 7.415 85.995 11.065 ;
      RECT 86.625 10.775 86.835 12.455 ;
      RECT 89.985 7.415 90.195 8.505 ;
      RECT 89.985 8.375 90.195 8.665 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 4.070 8.705 5.590 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 4.265 8.675 9.595 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 16.445 4.055 19.255 5.185 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 16.445 9.095 19.255 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 18.125 1.955 36.475 3.085 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 18.350 9.095 19.870 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 18.545 14.135 33.955 15.265 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 18.965 9.095 26.395 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 25.490 9.095 27.010 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 25.685 11.195 46.135 12.325 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 32.630 9.095 34.150 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 32.825 13.295 49.495 14.425 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 33.245 8.675 40.675 9.805 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.130 ;
      RECT 39.770 9.095 41.290 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 45.425 1.115 74.695 3.085 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 45.425 8.255 55.375 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 53.825 12.455 59.995 14.425 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 54.050 8.705 55.570 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 54.245 8.255 62.515 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 58.025 14.555 70.075 16.525 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 60.965 11.615 77.215 13.585 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 61.190 8.705 62.710 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 68.330 8.705 69.850 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 68.525 8.675 76.795 10.645 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 75.470 8.705 76.990 10.595 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 86.585 4.895 90.655 6.865 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.970 ;
      RECT 86.585 8.255 90.655 10.225 ;
    LAYER Metal3 DESIGNRULEWIDTH 1.520 ;
      RECT 89.330 8.705 90.850 10.595 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 4.480 8.875 5.180 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 18.760 8.875 19.460 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 25.900 8.875 26.600 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 33.040 8.875 33.740 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 40.180 8.875 40.880 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.860 ;
      RECT 44.590 13.290 46.550 14.150 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.170 ;
      RECT 47.950 13.400 49.910 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 53.080 13.290 56.540 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 53.885 10.670 55.735 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 54.460 8.875 55.160 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 61.025 10.670 62.875 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 61.600 8.875 62.300 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 68.165 10.670 70.015 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 68.740 8.875 69.440 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 1.280 ;
      RECT 74.500 13.290 77.960 14.570 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.635 ;
      RECT 75.305 10.670 77.155 11.305 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 75.880 8.875 76.580 10.430 ;
    LAYER Metal1 DESIGNRULEWIDTH 0.700 ;
      RECT 89.740 8.875 90.440 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 3.905 8.875 5.755 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 4.265 4.515 13.355 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 7.625 4.895 9.595 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 15.515 1.115 21.925 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 16.025 3.675 21.415 5.185 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 16.445 4.055 17.575 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 18.125 1.115 19.255 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 18.185 8.875 20.035 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 18.350 10.685 19.870 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 18.545 10.775 19.675 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 24.005 4.515 29.575 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 25.325 8.875 27.175 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 25.490 10.685 27.010 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 25.685 10.775 26.815 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 26.105 1.955 27.235 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 32.465 8.875 34.315 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 32.630 10.685 34.150 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 32.735 1.115 39.145 2.245 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 32.825 10.775 33.955 15.265 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.510 ;
      RECT 33.245 3.675 38.635 5.185 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 35.345 1.115 36.475 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 35.345 4.055 36.475 9.805 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 39.605 8.875 41.455 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.220 ;
      RECT 39.770 10.685 41.290 11.905 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 39.965 10.775 41.095 12.325 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 40.715 1.115 52.225 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 41.225 3.675 51.715 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.230 ;
      RECT 44.605 12.875 46.535 14.105 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.130 ;
      RECT 45.005 11.195 46.135 14.005 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 45.425 4.055 47.395 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.230 ;
      RECT 47.965 13.295 49.895 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 53.230 12.455 56.390 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 53.825 10.685 55.795 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 53.825 11.195 55.795 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 53.885 8.875 55.735 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 54.245 4.515 65.095 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 58.025 12.455 59.995 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 58.865 1.115 60.835 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 60.965 10.685 62.935 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 60.965 11.195 62.935 13.585 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 61.025 8.875 62.875 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 68.015 1.115 79.525 3.085 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 68.105 10.685 70.075 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 68.105 11.195 70.075 16.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 68.165 8.875 70.015 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 68.525 3.675 79.015 6.025 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 72.725 4.055 74.695 10.645 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.070 ;
      RECT 74.650 12.455 77.810 14.525 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 75.245 10.685 77.215 13.165 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 75.245 11.195 77.215 14.975 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 75.305 8.875 77.155 10.430 ;
    LAYER Metal2 DESIGNRULEWIDTH 2.350 ;
      RECT 85.325 4.515 94.415 6.865 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.970 ;
      RECT 86.585 4.895 88.555 10.225 ;
    LAYER Metal2 DESIGNRULEWIDTH 1.555 ;
      RECT 89.165 8.875 91.015 10.430 ;
  END
END rg_mux2_1

END LIBRARY
