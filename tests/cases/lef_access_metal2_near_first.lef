VERSION 5.7 ;
MACRO metal2_near_first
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
      RECT 0.785 1.320 0.960 2.040 ;
      RECT 0.000 1.320 0.170 2.040 ;
  END
END metal2_near_first
END LIBRARY
