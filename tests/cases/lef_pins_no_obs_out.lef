VERSION 5.7 ;
MACRO bare_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.355 0.725 1.645 ;
    END
  END A
  OBS
      LAYER Metal2 ;
        RECT 0.420 1.355 0.710 1.645 ;
        RECT 0.465 1.645 0.665 2.090 ;
      LAYER Metal3 ;
        RECT 0.420 1.800 2.000 2.090 ;
  END
END bare_cell
END LIBRARY
