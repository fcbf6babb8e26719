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
        RECT 0.785 0.45 1.095 0.76 ;
        RECT 0.86 0.76 1.02 0.785 ;
        RECT 0.795 1.645 1.085 1.67 ;
        RECT 0.52 1.67 1.7 1.83 ;
        RECT 0.795 1.83 1.085 1.855 ;
        RECT 1.54 1.83 1.7 3.16 ;
        RECT 0.795 1.855 1.02 2.17 ;
        RECT 0.18 2.01 0.795 2.17 ;
        RECT 0.18 2.17 0.34 3.16 ;
      LAYER Metal2 ;
        RECT 0.84 0.46 1.04 1.895 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 0.94 2.72 0.99 ;
        RECT 3.24 0.94 3.4 1.2 ;
        RECT 2.22 0.99 3.24 1.15 ;
        RECT 2.56 1.15 2.72 1.2 ;
        RECT 2.56 4.82 2.72 4.87 ;
        RECT 3.24 4.82 3.4 5.08 ;
        RECT 2.56 4.87 3.24 5.03 ;
        RECT 2.56 5.03 2.72 5.08 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.58 2.66 3.74 3.56 ;
        RECT 0.86 2.9 1.02 3.56 ;
        RECT 0 3.56 5.28 4 ;
        RECT 4.94 4 5.1 6.945 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.18 0.22 0.34 0.785 ;
        RECT 1.54 0.22 1.7 0.785 ;
        RECT 4.94 0.22 5.1 3.16 ;
        RECT 3.58 6.71 3.74 7.34 ;
        RECT 0 7.34 5.28 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 0.94 0.68 0.99 ;
      RECT 1.2 0.94 1.36 1.33 ;
      RECT 0.52 0.99 1.2 1.15 ;
      RECT 3.58 0.99 3.74 1.33 ;
      RECT 3.74 0.99 4.08 1.15 ;
      RECT 0.52 1.15 0.68 1.2 ;
      RECT 4.6 1.28 4.76 1.54 ;
      RECT 1.2 1.33 1.88 1.49 ;
      RECT 1.88 1.33 2.04 1.67 ;
      RECT 3.58 1.33 4.6 1.49 ;
      RECT 3.58 1.49 3.74 1.67 ;
      RECT 3.92 1.49 4.08 1.83 ;
      RECT 1.88 1.67 3.92 1.83 ;
      RECT 2.22 1.83 2.38 3.26 ;
      RECT 2.38 2.01 2.72 2.17 ;
      RECT 2.9 2.01 4.26 2.17 ;
      RECT 4.26 2.01 4.42 3.16 ;
      RECT 2.9 2.17 3.06 3.26 ;
      RECT 4.6 5.84 4.76 6.1 ;
      RECT 2.56 5.89 4.6 6.05 ;
      RECT 2.56 6.05 2.72 6.39 ;
      RECT 2.22 6.23 2.56 6.39 ;
      RECT 2.9 6.23 4.26 6.39 ;
      RECT 4.26 6.23 4.42 6.945 ;
      RECT 2.22 6.39 2.38 6.97 ;
      RECT 2.9 6.39 3.06 6.97 ;
  END
END hitmr_stbuf_1

END LIBRARY
