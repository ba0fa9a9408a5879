VERSION 5.8 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
END cell_b
MACRO cell_ab
  CLASS CORE ;
  SIZE 9.9 BY 9.9 ;
END cell_ab
END LIBRARY
