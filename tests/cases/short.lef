VERSION 5.7 ;
MACRO dom_and2_x1
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.000 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 2.425 1.300 2.635 2.150 ;
    END
  END A
END dom_and2_x1
END LIBRARY
