VERSION 5.7 ;
MACRO metal3_edge
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
    END
  END A
  OBS
    LAYER Metal3 ;
      RECT 0.000 0.355 0.960 0.550 ;
      RECT 0.000 3.225 0.960 3.425 ;
  END
END metal3_edge
END LIBRARY
