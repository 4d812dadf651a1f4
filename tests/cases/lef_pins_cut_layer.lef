VERSION 5.7 ;
MACRO via_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 1.380 0.890 1.540 ;
      LAYER Via1 ;
        RECT 0.300 1.400 0.490 1.590 ;
    END
  END Y
END via_cell
END LIBRARY
