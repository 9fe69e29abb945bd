MACRO case_inv
  SIZE 1.380 BY two ;
END case_inv
