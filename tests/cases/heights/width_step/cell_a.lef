VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 2.405 BY 5.040 ;
  SITE kadet_core ;
END cell_a
END LIBRARY
