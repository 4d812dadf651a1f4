VERSION 5.7 ;
MACRO diagonal_far
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.730 2.190 0.960 2.400 ;
  END
END diagonal_far
END LIBRARY
