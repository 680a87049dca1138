VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin A is reached only through a gap in the Metal2 obstruction centred at
# x = 0.84. With 0.21 Metal2 spacing and a 0.20 wide Via1 pad, the via centre
# must lie within 0.84 +- (gap / 2 - 0.31). drt puts vias on Metal2 tracks
# and half tracks, and at a gap of 0.80 one of them falls in that range at
# all 7 phases. At 0.79 none does at the phases 0.12 and 0.30, or 0.12 and
# 0.36 when the cell is mirrored in x (FN and S).

MACRO gap800
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.74 1.24 2.04 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0.3 0.44 3.48 ;
      RECT 1.24 0.3 1.44 3.48 ;
  END
END gap800

MACRO gap790
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.74 1.24 2.04 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0.3 0.445 3.48 ;
      RECT 1.235 0.3 1.44 3.48 ;
  END
END gap790

END LIBRARY
