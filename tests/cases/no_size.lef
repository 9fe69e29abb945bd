VERSION 5.7 ;
MACRO case_inv
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END case_inv

MACRO case_unsized
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_unsized

END LIBRARY
