VERSION 5.7 ;
MACRO gatpoly
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
      LAYER GatPoly ;
        RECT 0.400 1.500 0.560 1.850 ;
    END
  END A
END gatpoly
END LIBRARY
