VERSION 5.7 ;
MACRO pad_tall_short
  SIZE 0.960 BY 3.780 ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.540 0.585 1.825 ;
    END
  END A
END pad_tall_short
END LIBRARY
