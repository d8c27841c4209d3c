VERSION 5.8 ;
MACRO lutra_case
  CLASS CORE ;
  ORIGIN 0 0 ;
END lutra_case
END LIBRARY
