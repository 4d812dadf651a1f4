VERSION 5.7 ;
MACRO bent_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.220 0.810 0.890 0.810 0.890 1.540 0.380 1.540 0.380 3.230 0.220 3.230 ;
    END
  END Y
END bent_cell
END LIBRARY
