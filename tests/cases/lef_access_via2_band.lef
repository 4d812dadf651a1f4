VERSION 5.7 ;
MACRO via2_band
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
    END
  END A
  OBS
    LAYER Via2 ;
      RECT 0.100 3.430 0.290 3.620 ;
  END
END via2_band
END LIBRARY
