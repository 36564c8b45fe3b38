MACRO cell_a
  SIZE 2.400 BY five ;
END cell_a
