VERSION 5.7 ;
MACRO stuck_case_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END stuck_case_1
END LIBRARY
