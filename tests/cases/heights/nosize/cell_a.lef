MACRO cell_a
  CLASS CORE ;
END cell_a
