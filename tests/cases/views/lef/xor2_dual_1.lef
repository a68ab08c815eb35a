VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xor2_dual_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xor2_dual_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END xor2_dual_1

END LIBRARY
