VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 2.400 BY 5.035 ;
  SITE kadet_core ;
END cell_a
END LIBRARY
