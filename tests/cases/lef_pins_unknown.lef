VERSION 5.7 ;
MACRO odd_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    TAPERRULE wide ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 1.380 0.890 1.540 ;
    END
  END Y
END odd_cell
END LIBRARY
