VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO tiehilo
  CLASS CORE ;
  FOREIGN tiehilo ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 5.040 ;
  SYMMETRY X Y ;
  SITE kadet_core ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.367200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.530 4.190 0.690 4.510 ;
        RECT 0.350 3.900 0.690 4.190 ;
        RECT 0.530 3.570 0.690 3.900 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.272000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.550 0.890 1.710 1.130 ;
        RECT 1.550 0.600 2.050 0.890 ;
        RECT 1.550 0.530 1.710 0.600 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 2.400 5.280 ;
        RECT 1.040 3.570 1.200 4.800 ;
        RECT 0.905 2.640 1.205 2.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.905 1.820 1.205 2.120 ;
        RECT 1.040 0.240 1.200 1.130 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.400 1.660 0.560 3.290 ;
        RECT 0.400 1.400 0.690 1.660 ;
        RECT 1.550 1.400 1.710 4.510 ;
        RECT 0.530 0.530 0.690 1.400 ;
  END
END tiehilo
END LIBRARY

