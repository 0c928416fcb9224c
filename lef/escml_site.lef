VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE escml_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 41.580 ;
END escml_site

END LIBRARY
