VERSION 5.7 ;
MACRO zx_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.500 0.700 1.800 ;
        RECT 1.300 1.500 1.600 1.800 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.900 0.600 1.060 3.200 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  OBS
      LAYER Metal2 ;
        RECT 0.400 1.000 0.700 2.000 ;
  END
END zx_cell
END LIBRARY
