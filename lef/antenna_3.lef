VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO antenna_3
  CLASS CORE ANTENNACELL ;
  FOREIGN antenna_3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE kadet_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.714400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 3.260 1.020 4.540 ;
        RECT 0.640 2.525 0.800 3.260 ;
        RECT 0.350 2.235 0.800 2.525 ;
        RECT 0.640 0.530 0.800 2.235 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.440 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
END antenna_3
END LIBRARY

