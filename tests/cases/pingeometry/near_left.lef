VERSION 5.7 ;
MACRO cell
  CLASS CORE ;
  SIZE 4.8 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.0 1.245 1.63 1.455 ;
    END
  END A
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4.0 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.5 0.36 3.0 ;
    LAYER Metal2 ;
      RECT 0.395 0.5 0.595 3.0 ;
  END
END cell
END LIBRARY
