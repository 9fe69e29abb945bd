VERSION 5.7 ;
PROPERTYDEFINITIONS
  MACRO maskLayoutSubType STRING ;
  MACRO prCellType STRING ;
END PROPERTYDEFINITIONS

MACRO case_inv
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_inv

MACRO case_nand
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END case_nand

END LIBRARY
