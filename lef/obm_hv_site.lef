# Site of the hv407 row
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE obm_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END obm_hv

END LIBRARY
