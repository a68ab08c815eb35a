VERSION 5.7 ;
MACRO buf_case_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END buf_case_1
END LIBRARY
