VERSION 5.7 ;
MACRO probe
  SIZE 1.44 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.84 0.56 1.26 ;
    END
  END A
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
END probe
END LIBRARY
