VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 0.475 BY 5.040 ;
  SITE kadet_core ;
END cell_a
END LIBRARY
