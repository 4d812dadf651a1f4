VERSION 5.7 ;
MACRO no_metal1
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 1.320 0.580 2.040 ;
    END
  END A
END no_metal1
END LIBRARY
