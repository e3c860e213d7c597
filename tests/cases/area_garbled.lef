VERSION 5.8 ;
MACRO rasinel_case_area
  CLASS CORE ;
  SIZE 13.92 BY three ;
END rasinel_case_area

END LIBRARY
