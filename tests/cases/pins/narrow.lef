VERSION 5.7 ;
MACRO cell_p
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
  SITE kadet_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.400 0.560 3.290 ;
        RECT 0.378 2.000 0.583 2.290 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.000 1.105 2.210 ;
    END
  END Y
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.285 1.000 1.445 1.400 ;
  END
END cell_p
END LIBRARY
