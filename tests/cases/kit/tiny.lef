# Made-up cell LEF for the area reader tests
VERSION 5.6 ;

MACRO TINYINVx2
  CLASS CORE ;
  SIZE 0.54 BY 0.27 ;
END TINYINVx2

MACRO TINYINV
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.27 BY 0.27 ;
  PIN A
    DIRECTION INPUT ;
  END A
END TINYINV

MACRO TINYNOSIZE
  CLASS CORE ;
END TINYNOSIZE

MACRO TINYTWOSIZE
  SIZE 0.27 BY 0.27 ;
  SIZE 0.54 BY 0.27 ;
END TINYTWOSIZE

MACRO TINYWORDSIZE
  SIZE wide BY 0.27 ;
END TINYWORDSIZE

END LIBRARY
