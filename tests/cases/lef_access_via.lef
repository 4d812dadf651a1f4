VERSION 5.7 ;
MACRO via
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      VIA 0.480 2.520 Via1_VV ;
  END
END via
END LIBRARY
