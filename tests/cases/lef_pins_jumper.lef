VERSION 5.7 ;
MACRO jumper_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  SITE CoreSite ;
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER GatPoly ;
        RECT 0.360 1.310 0.660 1.610 ;
      LAYER Metal1 ;
        RECT 0.365 1.340 0.655 1.660 ;
        RECT 1.175 1.380 2.185 1.540 ;
      LAYER Metal2 ;
        RECT 0.365 1.400 1.510 1.600 ;
    END
  END EN
  OBS
      LAYER GatPoly ;
        RECT 1.445 0.320 1.575 1.240 ;
      LAYER Metal1 ;
        RECT 1.975 2.040 2.135 3.110 ;
      LAYER Metal2 ;
        RECT 0.130 2.900 2.260 3.100 ;
  END
END jumper_cell
END LIBRARY
