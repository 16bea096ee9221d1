# buf_4's outline 0.10 um short of its ten sites
MACRO buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.700 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvSite ;
END buf_4
END LIBRARY
