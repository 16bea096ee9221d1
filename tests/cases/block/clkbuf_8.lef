# A cell that the routed block holds and neither its source nor the library does

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf_8
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 7.560 ;
  SYMMETRY X Y ;
  SITE HvSite ;
END clkbuf_8

END LIBRARY
