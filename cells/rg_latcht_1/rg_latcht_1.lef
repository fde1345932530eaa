VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rg_latcht_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rg_latcht_1 0 0 ;
  SIZE 26.460 BY 18.900 ;
  SYMMETRY X Y ;
  SITE rgCmlSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.785 12.390 1.995 12.810 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.625 12.390 2.835 12.810 ;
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
        RECT 14.385 2.310 14.595 2.730 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.625 15.750 23.835 16.170 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.465 15.750 24.675 16.170 ;
    END
  END QN
  PIN VB
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 17.115 26.460 17.325 ;
    END
  END VB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 18.270 26.460 19.530 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.630 26.460 0.630 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 8.505 14.275 8.715 14.565 ;
      RECT 8.505 14.280 8.715 14.420 ;
      RECT 18.585 14.275 18.795 14.565 ;
      RECT 18.585 14.280 18.795 14.420 ;
      RECT 3.465 10.645 3.675 10.935 ;
      RECT 3.465 10.790 3.675 10.920 ;
      RECT 3.465 8.375 3.675 8.665 ;
      RECT 3.465 8.400 3.675 8.520 ;
      RECT 2.645 8.875 4.495 10.430 ;
      RECT 9.765 10.645 9.975 10.935 ;
      RECT 9.765 10.790 9.975 10.920 ;
      RECT 9.765 8.375 9.975 8.665 ;
      RECT 9.765 8.400 9.975 8.520 ;
      RECT 8.945 8.875 10.795 10.430 ;
      RECT 16.065 10.645 16.275 10.935 ;
      RECT 16.065 10.790 16.275 10.920 ;
      RECT 16.065 8.375 16.275 8.665 ;
      RECT 16.065 8.400 16.275 8.520 ;
      RECT 15.245 8.875 17.095 10.430 ;
      RECT 22.365 10.645 22.575 10.935 ;
      RECT 22.365 10.790 22.575 10.920 ;
      RECT 22.365 8.375 22.575 8.665 ;
      RECT 22.365 8.400 22.575 8.520 ;
      RECT 21.545 8.875 23.395 10.430 ;
      RECT 1.785 2.375 1.995 3.505 ;
      RECT 8.505 2.175 8.715 2.865 ;
      RECT 14.385 2.175 14.595 2.865 ;
      RECT 20.685 2.375 20.895 3.505 ;
      RECT 1.785 8.255 1.995 12.705 ;
      RECT 3.465 7.855 3.675 8.545 ;
      RECT 2.625 12.255 2.835 12.945 ;
      RECT 5.145 8.255 5.355 12.745 ;
      RECT 9.765 7.855 9.975 8.545 ;
      RECT 4.305 3.435 4.515 4.125 ;
      RECT 5.565 3.635 5.775 9.385 ;
      RECT 20.685 4.055 20.895 9.385 ;
      RECT 21.105 3.635 21.315 4.345 ;
      RECT 8.505 10.775 8.715 14.385 ;
      RECT 9.765 10.775 9.975 11.465 ;
      RECT 14.385 8.255 14.595 11.065 ;
      RECT 16.065 7.855 16.275 8.545 ;
      RECT 22.365 10.775 22.575 11.465 ;
      RECT 23.625 10.775 23.835 16.065 ;
      RECT 3.465 10.805 3.675 11.495 ;
      RECT 16.065 10.805 16.275 11.495 ;
      RECT 18.585 8.255 18.795 16.105 ;
      RECT 22.365 7.855 22.575 8.545 ;
      RECT 24.465 15.615 24.675 16.305 ;
      RECT 4.725 1.115 4.935 6.445 ;
      RECT 6.825 5.955 7.035 6.645 ;
      RECT 20.685 0.915 20.895 1.605 ;
    LAYER Metal1 ;
      RECT 5.380 14.270 11.840 14.570 ;
      RECT 5.380 16.525 11.840 16.825 ;
      RECT 15.460 14.270 21.920 14.570 ;
      RECT 15.460 16.525 21.920 16.825 ;
      RECT 2.595 8.400 4.545 8.640 ;
      RECT 2.645 10.670 4.495 10.910 ;
      RECT 3.220 8.875 3.920 10.430 ;
      RECT 8.895 8.400 10.845 8.640 ;
      RECT 8.945 10.670 10.795 10.910 ;
      RECT 9.520 8.875 10.220 10.430 ;
      RECT 15.195 8.400 17.145 8.640 ;
      RECT 15.245 10.670 17.095 10.910 ;
      RECT 15.820 8.875 16.520 10.430 ;
      RECT 21.495 8.400 23.445 8.640 ;
      RECT 21.545 10.670 23.395 10.910 ;
      RECT 22.120 8.875 22.820 10.430 ;
      RECT 1.785 3.230 1.995 3.490 ;
      RECT 2.230 2.675 2.390 3.780 ;
      RECT 3.250 2.675 3.410 3.780 ;
      RECT 4.270 2.675 4.430 3.780 ;
      RECT 2.205 3.675 4.515 3.885 ;
      RECT 1.720 1.260 1.880 1.690 ;
      RECT 2.740 1.260 2.900 1.690 ;
      RECT 3.760 1.260 3.920 1.690 ;
      RECT 4.780 1.260 4.940 1.690 ;
      RECT 1.720 1.155 4.940 1.365 ;
      RECT 1.720 1.680 1.880 2.685 ;
      RECT 2.230 1.680 2.390 2.685 ;
      RECT 2.740 1.680 2.900 2.685 ;
      RECT 3.250 1.680 3.410 2.685 ;
      RECT 3.760 1.680 3.920 2.685 ;
      RECT 4.270 1.680 4.430 2.685 ;
      RECT 4.780 1.680 4.940 2.685 ;
      RECT 20.685 3.230 20.895 3.490 ;
      RECT 21.130 2.675 21.290 3.780 ;
      RECT 22.150 2.675 22.310 3.780 ;
      RECT 23.170 2.675 23.330 3.780 ;
      RECT 21.105 3.675 23.415 3.885 ;
      RECT 20.620 1.260 20.780 1.690 ;
      RECT 21.640 1.260 21.800 1.690 ;
      RECT 22.660 1.260 22.820 1.690 ;
      RECT 23.680 1.260 23.840 1.690 ;
      RECT 20.620 1.155 23.840 1.365 ;
      RECT 20.620 1.680 20.780 2.685 ;
      RECT 21.130 1.680 21.290 2.685 ;
      RECT 21.640 1.680 21.800 2.685 ;
      RECT 22.150 1.680 22.310 2.685 ;
      RECT 22.660 1.680 22.820 2.685 ;
      RECT 23.170 1.680 23.330 2.685 ;
      RECT 23.680 1.680 23.840 2.685 ;
      RECT 6.850 5.525 7.010 6.300 ;
      RECT 8.610 5.525 8.770 6.300 ;
      RECT 10.370 5.525 10.530 6.300 ;
      RECT 12.130 5.525 12.290 6.300 ;
      RECT 13.890 5.525 14.050 6.300 ;
      RECT 15.650 5.525 15.810 6.300 ;
      RECT 17.410 5.525 17.570 6.300 ;
      RECT 19.170 5.525 19.330 6.300 ;
      RECT 6.825 6.195 19.330 6.405 ;
      RECT 5.970 1.680 6.130 5.535 ;
      RECT 6.850 1.680 7.010 5.535 ;
      RECT 7.730 1.680 7.890 5.535 ;
      RECT 8.610 1.680 8.770 5.535 ;
      RECT 9.490 1.680 9.650 5.535 ;
      RECT 10.370 1.680 10.530 5.535 ;
      RECT 11.250 1.680 11.410 5.535 ;
      RECT 12.130 1.680 12.290 5.535 ;
      RECT 13.010 1.680 13.170 5.535 ;
      RECT 13.890 1.680 14.050 5.535 ;
      RECT 14.770 1.680 14.930 5.535 ;
      RECT 15.650 1.680 15.810 5.535 ;
      RECT 16.530 1.680 16.690 5.535 ;
      RECT 17.410 1.680 17.570 5.535 ;
      RECT 18.290 1.680 18.450 5.535 ;
      RECT 19.170 1.680 19.330 5.535 ;
      RECT 20.050 1.680 20.210 5.535 ;
      RECT 1.605 3.255 2.035 3.465 ;
      RECT 20.505 3.255 20.935 3.465 ;
      RECT 4.195 3.675 4.625 3.885 ;
      RECT 20.995 3.675 21.425 3.885 ;
      RECT 4.615 1.155 5.045 1.365 ;
      RECT 20.575 1.155 21.005 1.365 ;
      RECT 6.715 6.195 7.145 6.405 ;
    LAYER Metal3 ;
      RECT 1.745 2.415 8.755 2.625 ;
      RECT 14.345 2.415 20.935 2.625 ;
      RECT 1.745 8.295 3.715 8.505 ;
      RECT 5.105 8.295 10.015 8.505 ;
      RECT 2.585 12.495 5.395 12.705 ;
      RECT 4.265 3.675 5.815 3.885 ;
      RECT 3.845 9.135 9.595 9.345 ;
      RECT 20.645 4.095 21.355 4.305 ;
      RECT 16.445 9.135 22.195 9.345 ;
      RECT 14.345 8.295 16.315 8.505 ;
      RECT 8.465 10.815 23.875 11.025 ;
      RECT 18.545 8.295 22.615 8.505 ;
      RECT 3.425 11.235 18.835 11.445 ;
      RECT 18.545 15.855 24.715 16.065 ;
      RECT 4.685 1.155 20.935 1.365 ;
      RECT 4.685 6.195 7.075 6.405 ;
  END
END rg_latcht_1

END LIBRARY
