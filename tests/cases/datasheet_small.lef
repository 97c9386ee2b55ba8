# Hand-written abstracts for the datasheet's area tests
VERSION 5.7 ;

MACRO small_10
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
END small_10

MACRO small_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END A
END small_1

MACRO no_size
  CLASS CORE ;
END no_size

MACRO bad_size
  CLASS CORE ;
  SIZE 0.46x BY 2.720 ;
END bad_size

END LIBRARY
