VERSION 5.7 ;
MACRO gate_cell
  CLASS CORE ;
  SIZE 1.440 BY 3.780 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.535 1.240 0.665 2.180 ;
    END
  END A
END gate_cell
END LIBRARY
