VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO detff_jk_x1
  CLASS CORE ;
  FOREIGN detff_jk_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE kadet_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.557000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.110 2.525 9.270 4.510 ;
        RECT 8.990 2.235 9.270 2.525 ;
        RECT 9.110 0.530 9.270 2.235 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.525 0.560 3.290 ;
        RECT 5.280 2.525 5.440 3.290 ;
        RECT 0.350 2.235 0.610 2.525 ;
        RECT 5.255 2.235 5.465 2.525 ;
        RECT 0.400 1.400 0.560 2.235 ;
        RECT 5.280 1.400 5.440 2.235 ;
      LAYER Metal2 ;
        RECT 0.335 2.280 5.505 2.480 ;
      LAYER Via1 ;
        RECT 0.385 2.285 0.575 2.475 ;
        RECT 5.265 2.285 5.455 2.475 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.639200 ;
    PORT
      LAYER Metal1 ;
        RECT 12.230 2.525 12.390 4.510 ;
        RECT 12.230 2.235 12.610 2.525 ;
        RECT 12.230 0.530 12.390 2.235 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 12.960 5.280 ;
        RECT 0.530 3.570 0.690 4.800 ;
        RECT 1.550 4.250 1.710 4.800 ;
        RECT 2.570 3.570 2.730 4.800 ;
        RECT 4.260 4.250 4.420 4.800 ;
        RECT 7.550 3.910 7.710 4.800 ;
        RECT 10.130 3.910 10.290 4.800 ;
        RECT 11.690 3.570 11.850 4.800 ;
        RECT 3.250 2.640 3.550 2.940 ;
        RECT 8.470 2.640 8.770 2.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.250 1.820 3.550 2.120 ;
        RECT 11.095 1.820 11.395 2.120 ;
        RECT 0.530 0.240 0.690 1.130 ;
        RECT 1.550 0.240 1.710 0.790 ;
        RECT 2.570 0.240 2.730 0.790 ;
        RECT 4.260 0.240 4.420 1.130 ;
        RECT 7.550 0.240 7.710 1.130 ;
        RECT 10.130 0.240 10.290 0.790 ;
        RECT 11.690 0.240 11.850 1.130 ;
        RECT 0.000 -0.240 12.960 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.040 3.290 1.200 4.510 ;
        RECT 2.060 3.290 2.220 4.510 ;
        RECT 3.725 4.235 3.935 4.525 ;
        RECT 3.750 3.290 3.910 4.235 ;
        RECT 4.770 4.115 4.930 4.510 ;
        RECT 5.280 4.115 5.440 4.510 ;
        RECT 4.745 3.825 4.955 4.115 ;
        RECT 5.255 3.825 5.465 4.115 ;
        RECT 1.040 3.030 1.710 3.290 ;
        RECT 2.060 3.030 2.730 3.290 ;
        RECT 3.750 3.030 4.420 3.290 ;
        RECT 1.040 2.095 1.200 3.030 ;
        RECT 1.015 1.660 1.225 2.095 ;
        RECT 2.060 1.660 2.220 3.030 ;
        RECT 3.750 1.660 3.910 3.030 ;
        RECT 1.015 1.600 1.710 1.660 ;
        RECT 1.040 1.400 1.710 1.600 ;
        RECT 2.060 1.400 2.730 1.660 ;
        RECT 3.750 1.400 4.420 1.660 ;
        RECT 1.040 0.530 1.200 1.400 ;
        RECT 2.060 0.530 2.220 1.400 ;
        RECT 3.750 0.805 3.910 1.400 ;
        RECT 4.770 1.215 4.930 3.825 ;
        RECT 5.820 2.525 5.980 4.510 ;
        RECT 6.335 4.235 6.545 4.525 ;
        RECT 6.360 3.910 6.520 4.235 ;
        RECT 7.010 3.290 7.170 4.510 ;
        RECT 5.795 2.235 6.005 2.525 ;
        RECT 4.745 0.925 4.955 1.215 ;
        RECT 3.725 0.515 3.935 0.805 ;
        RECT 4.770 0.530 4.930 0.925 ;
        RECT 5.280 0.805 5.440 1.130 ;
        RECT 5.255 0.515 5.465 0.805 ;
        RECT 5.820 0.530 5.980 2.235 ;
        RECT 6.190 2.095 6.350 3.290 ;
        RECT 6.670 2.525 6.830 3.290 ;
        RECT 6.620 2.235 6.830 2.525 ;
        RECT 6.165 1.805 6.375 2.095 ;
        RECT 6.190 1.400 6.350 1.805 ;
        RECT 6.670 1.400 6.830 2.235 ;
        RECT 7.010 3.030 7.910 3.290 ;
        RECT 7.010 1.660 7.170 3.030 ;
        RECT 8.090 1.660 8.250 4.510 ;
        RECT 8.575 4.235 8.785 4.525 ;
        RECT 9.595 4.235 9.805 4.525 ;
        RECT 8.600 3.910 8.760 4.235 ;
        RECT 9.620 3.290 9.780 4.235 ;
        RECT 10.640 3.290 10.800 4.510 ;
        RECT 11.125 4.235 11.335 4.525 ;
        RECT 11.150 3.970 11.310 4.235 ;
        RECT 9.620 3.030 10.290 3.290 ;
        RECT 10.640 3.030 11.850 3.290 ;
        RECT 9.620 1.660 9.780 3.030 ;
        RECT 7.010 1.400 7.910 1.660 ;
        RECT 8.090 1.400 8.390 1.660 ;
        RECT 9.620 1.400 10.290 1.660 ;
        RECT 6.335 0.925 6.545 1.215 ;
        RECT 6.360 0.530 6.520 0.925 ;
        RECT 7.010 0.530 7.170 1.400 ;
        RECT 8.090 0.530 8.250 1.400 ;
        RECT 9.620 0.805 9.780 1.400 ;
        RECT 9.595 0.515 9.805 0.805 ;
        RECT 10.640 0.530 10.800 3.030 ;
        RECT 11.690 1.400 11.850 3.030 ;
        RECT 11.150 0.805 11.310 1.070 ;
        RECT 11.125 0.515 11.335 0.805 ;
      LAYER Metal2 ;
        RECT 3.685 4.280 6.585 4.480 ;
        RECT 8.535 4.280 11.375 4.480 ;
        RECT 4.705 3.870 5.505 4.070 ;
        RECT 5.755 2.280 6.870 2.480 ;
        RECT 0.975 1.850 6.415 2.050 ;
        RECT 4.705 0.970 6.585 1.170 ;
        RECT 3.685 0.560 5.505 0.760 ;
        RECT 9.555 0.560 11.375 0.760 ;
      LAYER Via1 ;
        RECT 3.735 0.565 3.925 0.755 ;
        RECT 5.265 0.565 5.455 0.755 ;
        RECT 9.605 0.565 9.795 0.755 ;
        RECT 11.135 0.565 11.325 0.755 ;
        RECT 4.755 0.975 4.945 1.165 ;
        RECT 6.345 0.975 6.535 1.165 ;
        RECT 1.025 1.855 1.215 2.045 ;
        RECT 6.175 1.855 6.365 2.045 ;
        RECT 5.805 2.285 5.995 2.475 ;
        RECT 6.630 2.285 6.820 2.475 ;
        RECT 4.755 3.875 4.945 4.065 ;
        RECT 5.265 3.875 5.455 4.065 ;
        RECT 3.735 4.285 3.925 4.475 ;
        RECT 6.345 4.285 6.535 4.475 ;
        RECT 8.585 4.285 8.775 4.475 ;
        RECT 9.605 4.285 9.795 4.475 ;
        RECT 11.135 4.285 11.325 4.475 ;
  END
END detff_jk_x1
END LIBRARY

