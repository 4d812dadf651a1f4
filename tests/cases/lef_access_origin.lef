VERSION 5.7 ;
MACRO origin
  ORIGIN 0.480 0 ;
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.145 1.575 0.145 1.785 ;
    END
  END A
END origin
END LIBRARY
