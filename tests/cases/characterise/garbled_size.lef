VERSION 5.8 ;
MACRO lutra_case
  CLASS CORE ;
  SIZE 10..08 BY 50.40 ;
END lutra_case
END LIBRARY
