VERSION 5.7 ;
MACRO jumper_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
END jumper_cell
END LIBRARY
