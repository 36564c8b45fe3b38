VERSION 5.7 ;
MACRO cell_p
  SIZE 0.480 BY 5.040 ;
END cell_p
END LIBRARY
