VERSION 5.7 ;
MACRO garbled
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 ;
    END
  END A
END garbled
END LIBRARY
