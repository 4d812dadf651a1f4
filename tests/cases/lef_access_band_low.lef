VERSION 5.7 ;
MACRO band_low
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 0.735 0.625 0.945 ;
    END
  END A
END band_low
END LIBRARY
