VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# ERAS macro eras_blk_inv: written by eras.views.lef from the gdstk source; do not edit.

MACRO eras_blk_inv
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN eras_blk_inv 0 0 ;
  SIZE 4.8 BY 11.12 ;
  SYMMETRY X Y ;
  PIN in0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.82 0 2.02 0.72 ;
    END
  END in0
  PIN in1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.82 10.4 2.02 11.12 ;
    END
  END in1
  PIN out0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 0 4.42 0.72 ;
    END
  END out0
  PIN out1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.22 10.4 4.42 11.12 ;
    END
  END out1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0.31 0 0.65 11.12 ;
      LAYER Metal3 ;
        RECT 0 4.41 4.8 4.61 ;
        RECT 0 6.51 4.8 6.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.27 0 1.61 11.12 ;
      LAYER Metal3 ;
        RECT 0 0.63 4.8 0.83 ;
        RECT 0 10.29 4.8 10.49 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.24 0 4.56 1.04 ;
      RECT 0.24 5.04 3.505 6.08 ;
      RECT 0.24 10.08 4.56 11.12 ;
      RECT 0.625 1.04 0.785 2.06 ;
      RECT 0.625 2.34 0.955 2.5 ;
      RECT 0.625 2.5 0.785 5.04 ;
      RECT 0.625 6.08 0.785 8.62 ;
      RECT 0.625 8.62 0.955 8.78 ;
      RECT 0.625 9.06 0.785 10.08 ;
      RECT 0.965 2.82 1.295 2.98 ;
      RECT 0.965 8.14 1.295 8.3 ;
      RECT 1.135 1.04 1.295 2.82 ;
      RECT 1.135 3.66 1.295 5.04 ;
      RECT 1.135 6.08 1.295 7.46 ;
      RECT 1.135 8.3 1.295 10.08 ;
      RECT 1.815 2.685 2.395 2.975 ;
      RECT 1.815 8.145 2.395 8.435 ;
      RECT 2.065 1.04 2.225 2.06 ;
      RECT 2.065 3.66 2.225 5.04 ;
      RECT 2.065 6.08 2.225 7.46 ;
      RECT 2.065 9.06 2.225 10.08 ;
      RECT 2.575 1.46 2.735 4.6 ;
      RECT 2.575 6.52 2.735 9.66 ;
      RECT 2.735 2.685 2.985 2.975 ;
      RECT 2.735 8.145 2.985 8.435 ;
      RECT 3.255 2.685 3.835 2.975 ;
      RECT 3.255 8.145 3.835 8.435 ;
      RECT 3.505 1.04 3.665 2.06 ;
      RECT 3.505 3.66 3.665 7.46 ;
      RECT 3.505 9.06 3.665 10.08 ;
      RECT 3.665 5.04 4.56 6.08 ;
      RECT 4.015 1.46 4.175 4.6 ;
      RECT 4.015 6.52 4.175 9.66 ;
      RECT 4.175 2.685 4.425 2.975 ;
      RECT 4.175 8.145 4.425 8.435 ;
    LAYER Metal2 ;
      RECT 1.82 0.72 2.02 3.25 ;
      RECT 1.82 7.87 2.02 10.4 ;
      RECT 2.78 2.41 2.98 3.25 ;
      RECT 2.78 7.87 2.98 8.71 ;
      RECT 3.26 2.41 3.46 3.25 ;
      RECT 3.26 7.87 3.46 8.71 ;
      RECT 4.22 0.72 4.42 3.25 ;
      RECT 4.22 7.87 4.42 10.4 ;
    LAYER Metal3 ;
      RECT 2.735 2.73 3.505 2.93 ;
      RECT 2.735 8.19 3.505 8.39 ;
  END
END eras_blk_inv

END LIBRARY
