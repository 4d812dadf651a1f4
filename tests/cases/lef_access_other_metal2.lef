VERSION 5.7 ;
MACRO other_metal2
  SIZE 1.920 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
    END
  END A
  PIN B
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.585 1.785 ;
      LAYER Metal2 ;
        RECT 0.600 1.320 0.800 2.040 ;
    END
  END B
END other_metal2
END LIBRARY
