MACRO cell_a
  SIZE 2.500 BY 5.040 ;
END cell_a
