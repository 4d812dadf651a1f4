VERSION 5.7 ;
MACRO pad_thin
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.580 0.625 1.785 ;
    END
  END A
END pad_thin
END LIBRARY
