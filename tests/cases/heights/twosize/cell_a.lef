MACRO cell_a
  SIZE 2.400 BY 5.040 ;
END cell_a
MACRO cell_b
  SIZE 2.400 BY 5.040 ;
END cell_b
