VERSION 5.7 ;
MACRO metal2_near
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
      RECT 0.380 2.245 0.580 2.965 ;
  END
END metal2_near
END LIBRARY
