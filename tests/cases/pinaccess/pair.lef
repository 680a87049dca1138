VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# Pin A is a 0.63 um pin in the open. Pin B and its Metal2 walls are those
# of gap790 (see gap.lef) moved right by 3.36 um, which is 8 Metal2 pitches
# and 7 sites. The cell is 4.80 wide, so B also sits on the tracks as in
# gap790 when mirrored, and it has no access at the phases 0.12 and 0.30, or
# 0.12 and 0.36 mirrored in x.

MACRO pair790
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.61 1.63 1.82 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.56 1.74 4.6 2.04 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 3.36 0.3 3.805 3.48 ;
      RECT 4.595 0.3 4.8 3.48 ;
  END
END pair790

END LIBRARY
