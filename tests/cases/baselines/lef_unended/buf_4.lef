# buf_4's outline cut off before its END line
MACRO buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvSite ;
