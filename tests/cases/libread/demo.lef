VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
SITE unit
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unit
MACRO demo__nosize_1
  CLASS CORE ;
  FOREIGN demo__nosize_1 ;
  ORIGIN 0.000 0.000 ;
  SITE unit ;
END demo__nosize_1
MACRO demo__inv_1
  CLASS CORE ;
  FOREIGN demo__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
  END A
END demo__inv_1
MACRO demo__wide_1
  CLASS CORE ;
  SIZE 2.3x0 BY 2.720 ;
END demo__wide_1
END LIBRARY
