VERSION 5.8 ;

MACRO landing_garbled
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 ;
    END
  END A
END landing_garbled

END LIBRARY
