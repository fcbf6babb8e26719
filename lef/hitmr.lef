# hitmr LEF abstract, written by hitmr.abstract from the drawn layout of each cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE hitmr_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END hitmr_dbl

MACRO hitmr_stbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hitmr_stbuf_1 0 0 ;
  SIZE 5.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 4.385 1.775 4.695 ;
        RECT 0.18 4.41 0.34 6.07 ;
        RECT 1.475 6.045 1.765 6.255 ;
        RECT 0.18 6.07 1.475 6.23 ;
        RECT 1.765 6.07 2.04 6.23 ;
        RECT 0.18 6.23 0.34 7.025 ;
        RECT 1.54 6.255 1.7 7.025 ;
      LAYER Metal2 ;
        RECT 1.52 4.395 1.72 6.295 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 1.85 2.72 2.74 ;
        RECT 1.88 2.48 2.04 2.53 ;
        RECT 1.88 2.53 2.56 2.69 ;
        RECT 1.88 2.69 2.04 2.74 ;
        RECT 2.56 6.36 2.72 6.41 ;
        RECT 3.24 6.36 3.4 6.62 ;
        RECT 2.22 6.41 3.24 6.57 ;
        RECT 2.56 6.57 2.72 6.62 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.625 0.34 3.56 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.86 4 1.02 4.67 ;
        RECT 3.58 4 3.74 4.91 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.54 0.22 1.7 0.86 ;
        RECT 4.94 4.41 5.1 7.34 ;
        RECT 0.86 6.765 1.02 7.34 ;
        RECT 0 7.34 5.28 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.22 0.6 2.38 1.33 ;
      RECT 2.9 0.6 3.06 1.17 ;
      RECT 0.86 0.625 1.02 1.17 ;
      RECT 0.86 1.17 2.22 1.33 ;
      RECT 2.56 1.17 3.06 1.33 ;
      RECT 2.56 1.33 2.72 1.67 ;
      RECT 2.22 1.51 2.56 1.67 ;
      RECT 2.22 1.67 2.38 2.01 ;
      RECT 0.52 1.8 0.68 1.85 ;
      RECT 0.52 1.85 0.68 2.06 ;
      RECT 0.68 1.85 2.22 2.01 ;
      RECT 2.22 4.31 2.38 5.39 ;
      RECT 2.9 4.31 3.06 5.39 ;
      RECT 4.26 4.41 4.42 5.55 ;
      RECT 0.52 5.34 0.68 5.39 ;
      RECT 1.2 5.34 1.36 5.39 ;
      RECT 0.52 5.39 2.56 5.55 ;
      RECT 2.56 5.39 2.72 5.89 ;
      RECT 2.9 5.39 4.26 5.55 ;
      RECT 0.52 5.55 0.68 5.6 ;
      RECT 1.2 5.55 1.36 5.6 ;
      RECT 2.72 5.73 4.42 5.89 ;
      RECT 3.92 5.89 4.08 6.07 ;
      RECT 4.6 6.02 4.76 6.28 ;
      RECT 3.58 6.07 4.6 6.23 ;
      RECT 3.92 6.23 4.08 6.57 ;
      RECT 4.08 6.41 4.42 6.57 ;
  END
END hitmr_stbuf_1

END LIBRARY
