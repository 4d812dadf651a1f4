VERSION 5.7 ;
MACRO pin_metal2_band
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
      LAYER Metal2 ;
        RECT 0.380 0.350 0.580 1.785 ;
    END
  END A
END pin_metal2_band
END LIBRARY
