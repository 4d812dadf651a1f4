VERSION 5.7 ;
MACRO via_cell
  CLASS CORE ;
  SIZE 2.400 BY 3.780 ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 1.380 0.890 1.540 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 1.975 2.040 2.135 3.110 ;
      VIA 2.055 2.900 Via1_VV ;
  END
END via_cell
END LIBRARY
