VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO detff_pe_x1
  CLASS CORE ;
  FOREIGN detff_pe_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE kadet_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.734400 ;
    PORT
      LAYER Metal1 ;
        RECT 8.065 4.235 8.275 4.525 ;
        RECT 9.085 4.235 9.295 4.525 ;
        RECT 8.090 3.570 8.250 4.235 ;
        RECT 9.110 2.525 9.270 4.235 ;
        RECT 8.990 2.235 9.270 2.525 ;
      LAYER Metal2 ;
        RECT 8.025 4.280 9.335 4.480 ;
      LAYER Via1 ;
        RECT 8.075 4.285 8.265 4.475 ;
        RECT 9.095 4.285 9.285 4.475 ;
    END
  END D
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.395200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.525 0.560 3.290 ;
        RECT 5.480 2.525 5.640 3.290 ;
        RECT 0.350 2.235 0.610 2.525 ;
        RECT 5.455 2.235 5.665 2.525 ;
        RECT 0.400 1.400 0.560 2.235 ;
        RECT 5.480 1.400 5.640 2.235 ;
      LAYER Metal2 ;
        RECT 0.335 2.280 5.705 2.480 ;
      LAYER Via1 ;
        RECT 0.385 2.285 0.575 2.475 ;
        RECT 5.465 2.285 5.655 2.475 ;
    END
  END CK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.162800 ;
    PORT
      LAYER Metal1 ;
        RECT 11.660 2.525 11.820 4.510 ;
        RECT 11.390 2.235 11.820 2.525 ;
        RECT 8.090 0.805 8.250 1.130 ;
        RECT 9.110 0.805 9.270 1.130 ;
        RECT 11.660 0.805 11.820 2.235 ;
        RECT 8.065 0.515 8.275 0.805 ;
        RECT 9.085 0.515 9.295 0.805 ;
        RECT 11.635 0.515 11.845 0.805 ;
      LAYER Metal2 ;
        RECT 8.025 0.560 11.885 0.760 ;
      LAYER Via1 ;
        RECT 8.075 0.565 8.265 0.755 ;
        RECT 9.095 0.565 9.285 0.755 ;
        RECT 11.645 0.565 11.835 0.755 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 12.480 5.280 ;
        RECT 0.530 3.570 0.690 4.800 ;
        RECT 1.550 4.250 1.710 4.800 ;
        RECT 2.570 3.570 2.730 4.800 ;
        RECT 4.460 4.250 4.620 4.800 ;
        RECT 7.070 4.250 7.230 4.800 ;
        RECT 9.620 3.570 9.780 4.800 ;
        RECT 10.640 3.570 10.800 4.800 ;
        RECT 11.150 3.570 11.310 4.800 ;
        RECT 3.150 2.640 3.450 2.940 ;
        RECT 8.040 2.640 8.340 2.940 ;
        RECT 12.000 2.640 12.300 2.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.150 1.820 3.450 2.120 ;
        RECT 8.040 1.820 8.340 2.120 ;
        RECT 12.000 1.820 12.300 2.120 ;
        RECT 0.530 0.240 0.690 1.130 ;
        RECT 1.550 0.240 1.710 0.790 ;
        RECT 2.570 0.240 2.730 0.790 ;
        RECT 4.460 0.240 4.620 1.130 ;
        RECT 7.070 0.240 7.230 1.130 ;
        RECT 9.620 0.240 9.780 0.790 ;
        RECT 11.150 0.240 11.310 1.130 ;
        RECT 0.000 -0.240 12.480 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.040 3.290 1.200 4.510 ;
        RECT 2.060 3.290 2.220 4.510 ;
        RECT 3.925 4.235 4.135 4.525 ;
        RECT 3.950 3.290 4.110 4.235 ;
        RECT 4.970 4.115 5.130 4.510 ;
        RECT 5.480 4.115 5.640 4.510 ;
        RECT 4.945 3.825 5.155 4.115 ;
        RECT 5.455 3.825 5.665 4.115 ;
        RECT 1.040 3.030 1.710 3.290 ;
        RECT 2.060 3.030 2.730 3.290 ;
        RECT 3.950 3.030 4.620 3.290 ;
        RECT 1.040 2.095 1.200 3.030 ;
        RECT 1.015 1.660 1.225 2.095 ;
        RECT 2.060 1.660 2.220 3.030 ;
        RECT 3.950 1.660 4.110 3.030 ;
        RECT 1.015 1.600 1.710 1.660 ;
        RECT 1.040 1.400 1.710 1.600 ;
        RECT 2.060 1.400 2.730 1.660 ;
        RECT 3.950 1.400 4.620 1.660 ;
        RECT 1.040 0.530 1.200 1.400 ;
        RECT 2.060 0.530 2.220 1.400 ;
        RECT 3.950 0.805 4.110 1.400 ;
        RECT 4.970 1.215 5.130 3.825 ;
        RECT 6.020 2.525 6.180 4.510 ;
        RECT 6.535 4.235 6.745 4.525 ;
        RECT 6.560 3.910 6.720 4.235 ;
        RECT 7.580 3.290 7.740 4.510 ;
        RECT 5.995 2.235 6.205 2.525 ;
        RECT 4.945 0.925 5.155 1.215 ;
        RECT 3.925 0.515 4.135 0.805 ;
        RECT 4.970 0.530 5.130 0.925 ;
        RECT 5.480 0.805 5.640 1.130 ;
        RECT 5.455 0.515 5.665 0.805 ;
        RECT 6.020 0.530 6.180 2.235 ;
        RECT 6.560 2.095 6.720 3.290 ;
        RECT 7.070 2.525 7.230 3.290 ;
        RECT 7.580 3.030 7.880 3.290 ;
        RECT 7.045 2.235 7.255 2.525 ;
        RECT 6.535 1.805 6.745 2.095 ;
        RECT 6.560 1.400 6.720 1.805 ;
        RECT 7.070 1.400 7.230 2.235 ;
        RECT 7.580 1.660 7.740 3.030 ;
        RECT 8.600 2.095 8.760 4.510 ;
        RECT 10.130 3.290 10.290 4.510 ;
        RECT 9.620 2.095 9.780 3.290 ;
        RECT 10.130 3.030 11.310 3.290 ;
        RECT 8.575 1.805 8.785 2.095 ;
        RECT 9.595 1.805 9.805 2.095 ;
        RECT 7.580 1.400 7.880 1.660 ;
        RECT 6.535 0.925 6.745 1.215 ;
        RECT 6.560 0.530 6.720 0.925 ;
        RECT 7.580 0.530 7.740 1.400 ;
        RECT 8.600 0.530 8.760 1.805 ;
        RECT 9.620 1.400 9.780 1.805 ;
        RECT 10.130 1.660 10.290 3.030 ;
        RECT 10.130 1.400 11.310 1.660 ;
        RECT 10.130 0.530 10.290 1.400 ;
      LAYER Metal2 ;
        RECT 3.885 4.280 6.785 4.480 ;
        RECT 4.905 3.870 5.705 4.070 ;
        RECT 5.955 2.280 7.295 2.480 ;
        RECT 0.975 1.850 6.785 2.050 ;
        RECT 8.535 1.850 9.845 2.050 ;
        RECT 4.905 0.970 6.785 1.170 ;
        RECT 3.885 0.560 5.705 0.760 ;
      LAYER Via1 ;
        RECT 3.935 0.565 4.125 0.755 ;
        RECT 5.465 0.565 5.655 0.755 ;
        RECT 4.955 0.975 5.145 1.165 ;
        RECT 6.545 0.975 6.735 1.165 ;
        RECT 1.025 1.855 1.215 2.045 ;
        RECT 6.545 1.855 6.735 2.045 ;
        RECT 8.585 1.855 8.775 2.045 ;
        RECT 9.605 1.855 9.795 2.045 ;
        RECT 6.005 2.285 6.195 2.475 ;
        RECT 7.055 2.285 7.245 2.475 ;
        RECT 4.955 3.875 5.145 4.065 ;
        RECT 5.465 3.875 5.655 4.065 ;
        RECT 3.935 4.285 4.125 4.475 ;
        RECT 6.545 4.285 6.735 4.475 ;
  END
END detff_pe_x1
END LIBRARY

