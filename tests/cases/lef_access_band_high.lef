VERSION 5.7 ;
MACRO band_high
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.835 0.625 3.045 ;
    END
  END A
END band_high
END LIBRARY
