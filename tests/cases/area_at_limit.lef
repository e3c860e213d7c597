VERSION 5.8 ;
MACRO rasinel_case_area
  CLASS CORE ;
  SIZE 13.92 BY 3.78 ;
  SITE CoreSite ;
END rasinel_case_area

END LIBRARY
