VERSION 5.7 ;
MACRO mask
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT MASK 1 0.335 1.575 0.625 1.785 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT MASK 2 0.380 1.320 0.580 2.040 ;
  END
END mask
END LIBRARY
