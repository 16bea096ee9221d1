# buf_4's outline with a letter O for a zero in its width
MACRO buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.8O0 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvSite ;
END buf_4
END LIBRARY
