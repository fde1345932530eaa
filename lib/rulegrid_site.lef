VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rgCmlSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 18.900 ;
END rgCmlSite

END LIBRARY
