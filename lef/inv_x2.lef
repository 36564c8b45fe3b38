VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO inv_x2
  CLASS CORE ;
  FOREIGN inv_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE kadet_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.488800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.525 0.560 3.290 ;
        RECT 0.350 2.235 0.610 2.525 ;
        RECT 0.400 1.400 0.560 2.235 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.714400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 2.525 1.200 4.510 ;
        RECT 0.830 2.235 1.200 2.525 ;
        RECT 1.040 0.530 1.200 2.235 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 0.530 3.570 0.690 4.800 ;
        RECT 1.550 3.570 1.710 4.800 ;
        RECT 1.690 2.640 1.990 2.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 1.690 1.820 1.990 2.120 ;
        RECT 0.530 0.240 0.690 1.130 ;
        RECT 1.550 0.240 1.710 1.130 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
END inv_x2
END LIBRARY

