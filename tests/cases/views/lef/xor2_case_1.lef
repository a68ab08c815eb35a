VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xor2_case_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xor2_case_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END xor2_case_1

END LIBRARY
