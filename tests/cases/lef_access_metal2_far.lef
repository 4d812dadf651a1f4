VERSION 5.7 ;
MACRO metal2_far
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
      RECT 0.380 2.250 0.580 2.970 ;
  END
END metal2_far
END LIBRARY
