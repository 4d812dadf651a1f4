VERSION 5.7 ;
MACRO no_pin
  SIZE 0.960 BY 3.780 ;
  OBS
    LAYER Metal1 ;
      RECT 0.335 1.575 0.625 1.785 ;
  END
END no_pin
END LIBRARY
