VERSION 5.7 ;
MACRO two_lines
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575
          0.625 1.785 ;
    END
  END A
END two_lines
END LIBRARY
