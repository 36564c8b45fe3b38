# ----------------------------------------------------------------------
# kadet_site.lef   KADET core site, 0.48 x 5.04 um
# ----------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kadet_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END kadet_core

END LIBRARY
