VERSION 5.7 ;
MACRO gap
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.480 1.785 ;
        RECT 0.485 1.575 0.625 1.785 ;
    END
  END A
END gap
END LIBRARY
