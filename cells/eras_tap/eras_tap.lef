VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# ERAS cell eras_tap: written by eras.views.lef from the gdstk source; do not edit.

MACRO eras_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN eras_tap 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE eras_slice ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.52 1.44 5.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.52 1.44 0.52 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.52 0.545 1.54 ;
      RECT 0.385 1.82 0.715 1.98 ;
      RECT 0.385 1.98 0.545 4.52 ;
      RECT 0.725 2.3 1.055 2.46 ;
      RECT 0.895 0.52 1.055 2.3 ;
      RECT 0.895 3.14 1.055 4.52 ;
  END
END eras_tap

END LIBRARY
