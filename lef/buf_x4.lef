VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO buf_x4
  CLASS CORE ;
  FOREIGN buf_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 5.040 ;
  SYMMETRY X Y ;
  SITE kadet_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.384800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.525 0.560 3.290 ;
        RECT 0.350 2.235 0.610 2.525 ;
        RECT 0.400 1.400 0.560 2.235 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.428800 ;
    PORT
      LAYER Metal1 ;
        RECT 2.060 2.525 2.220 4.510 ;
        RECT 3.080 2.525 3.240 4.510 ;
        RECT 2.060 2.235 3.240 2.525 ;
        RECT 2.060 0.530 2.220 2.235 ;
        RECT 3.080 0.530 3.240 2.235 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 4.320 5.280 ;
        RECT 0.530 3.570 0.690 4.800 ;
        RECT 1.550 3.570 1.710 4.800 ;
        RECT 2.570 3.570 2.730 4.800 ;
        RECT 3.590 3.570 3.750 4.800 ;
        RECT 3.450 2.640 3.750 2.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 3.450 1.820 3.750 2.120 ;
        RECT 0.530 0.240 0.690 1.130 ;
        RECT 1.550 0.240 1.710 1.130 ;
        RECT 2.570 0.240 2.730 1.130 ;
        RECT 3.590 0.240 3.750 1.130 ;
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.040 3.290 1.200 4.510 ;
        RECT 1.040 3.030 1.850 3.290 ;
        RECT 1.040 1.660 1.200 3.030 ;
        RECT 1.040 1.400 1.850 1.660 ;
        RECT 1.040 0.530 1.200 1.400 ;
  END
END buf_x4
END LIBRARY

