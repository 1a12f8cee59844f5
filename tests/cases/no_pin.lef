VERSION 5.7 ;
MACRO dom_and2_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
END dom_and2_x1
END LIBRARY
