VERSION 5.8 ;
MACRO lutra_case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 50.40 ;
END lutra_case
END LIBRARY
