VERSION 5.7 ;
MACRO pad_track5
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.995 0.625 2.205 ;
    END
  END A
END pad_track5
END LIBRARY
