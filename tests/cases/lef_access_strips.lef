VERSION 5.7 ;
MACRO strips
  SIZE 1.440 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 2.245 ;
        RECT 0.375 0.695 0.585 2.245 ;
    END
  END A
END strips
END LIBRARY
