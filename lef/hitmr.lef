# hitmr LEF abstract, written by hitmr.layout.abstract from the drawn layout of each cell
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE hitmr_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END hitmr_dbl

MACRO hitmr_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hitmr_maj3_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.44 0.68 0.6 ;
        RECT 0.18 0.6 0.34 0.76 ;
        RECT 0.52 0.6 0.625 1.305 ;
        RECT 0.625 0.6 0.68 1.28 ;
        RECT 0.335 1.095 0.52 1.305 ;
        RECT 0.18 1.12 0.335 1.305 ;
        RECT 0.18 1.305 0.34 2.48 ;
        RECT 0.18 2.48 0.815 2.64 ;
        RECT 0.815 2.48 1.02 2.795 ;
        RECT 0.815 2.795 1.105 3.005 ;
        RECT 1.105 2.82 1.36 2.98 ;
        RECT 0.86 3.005 1.02 3.32 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.095 2.545 1.12 ;
        RECT 2.22 1.12 2.72 1.28 ;
        RECT 2.255 1.28 2.72 1.305 ;
        RECT 2.51 1.305 2.72 1.62 ;
        RECT 2.72 1.435 3.025 1.62 ;
        RECT 3.025 1.46 3.06 1.62 ;
        RECT 2.735 1.62 3.025 1.645 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.83 1.8 2.38 1.96 ;
        RECT 2.22 1.96 2.38 2.455 ;
        RECT 2.735 2.115 3.025 2.325 ;
        RECT 2.56 2.14 2.735 2.325 ;
        RECT 3.025 2.14 3.06 2.3 ;
        RECT 2.56 2.325 2.72 2.455 ;
        RECT 2.22 2.455 2.72 2.64 ;
        RECT 2.255 2.64 2.545 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 5.235 1.105 5.26 ;
        RECT 1.295 5.235 1.585 5.26 ;
        RECT 0.815 5.26 1.7 5.445 ;
        RECT 1.055 5.445 1.7 5.6 ;
        RECT 1.105 5.6 1.7 5.62 ;
        RECT 1.15 5.62 1.7 5.76 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 2.68 1.7 3.56 ;
        RECT 0.18 3.02 0.34 3.56 ;
        RECT 0 3.56 3.36 4 ;
        RECT 2.22 4 2.38 4.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.86 0.22 1.02 1.1 ;
        RECT 1.54 0.22 1.7 1.1 ;
        RECT 2.22 6.46 2.38 7.34 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.88 0.44 2.9 0.6 ;
      RECT 2.9 0.44 3.06 0.76 ;
      RECT 1.88 0.6 2.04 1.62 ;
      RECT 0.86 1.46 1.02 2.14 ;
      RECT 1.02 1.46 1.88 1.62 ;
      RECT 0.52 1.75 0.68 2.14 ;
      RECT 0.52 2.14 1.88 2.3 ;
      RECT 1.88 2.14 2.04 3.16 ;
      RECT 2.9 3.02 3.06 3.32 ;
      RECT 1.88 3.16 2.9 3.32 ;
      RECT 0.86 4.24 1.02 4.74 ;
      RECT 1.54 4.24 2.04 4.4 ;
      RECT 2.9 4.24 3.06 5.08 ;
      RECT 1.54 4.4 1.7 4.54 ;
      RECT 1.88 4.4 2.04 5.6 ;
      RECT 0.18 4.58 0.86 4.74 ;
      RECT 0.18 4.74 0.34 6.1 ;
      RECT 2.56 4.92 2.9 5.08 ;
      RECT 2.56 5.08 2.72 5.6 ;
      RECT 1.88 5.6 2.72 5.76 ;
      RECT 0.34 5.94 1.2 6.1 ;
      RECT 1.2 5.94 1.36 6.28 ;
      RECT 1.88 5.94 2.72 6.1 ;
      RECT 1.88 6.1 2.04 6.78 ;
      RECT 2.56 6.1 2.72 6.44 ;
      RECT 0.86 6.28 1.02 7.12 ;
      RECT 1.02 6.28 1.36 6.44 ;
      RECT 2.72 6.28 3.06 6.44 ;
      RECT 2.9 6.44 3.06 7.12 ;
      RECT 1.54 6.62 1.88 6.78 ;
      RECT 1.54 6.78 1.7 7.12 ;
  END
END hitmr_maj3_1

MACRO hitmr_nmaj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hitmr_nmaj3_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 0.44 1.7 0.755 ;
        RECT 1.88 0.44 2.77 0.6 ;
        RECT 1.88 0.6 2.065 0.965 ;
        RECT 2.56 0.6 2.72 0.78 ;
        RECT 1.54 0.755 1.775 0.94 ;
        RECT 1.775 0.755 1.88 0.965 ;
        RECT 2.56 0.78 3.06 0.94 ;
        RECT 2.735 0.94 3.06 1.305 ;
        RECT 2.56 1.12 2.735 1.28 ;
        RECT 2.9 1.305 3.06 2.64 ;
        RECT 2.22 2.48 2.38 3.16 ;
        RECT 2.38 2.48 2.9 2.64 ;
        RECT 1.54 3.02 1.7 3.16 ;
        RECT 1.54 3.16 2.38 3.32 ;
        RECT 2.22 4.24 3.06 4.4 ;
        RECT 2.22 4.4 2.38 4.54 ;
        RECT 2.735 4.4 3.025 4.765 ;
        RECT 3.025 4.4 3.06 4.74 ;
        RECT 2.56 4.58 2.735 4.74 ;
        RECT 2.735 5.915 3.025 5.94 ;
        RECT 2.51 5.94 2.735 6.1 ;
        RECT 2.735 5.94 3.06 6.125 ;
        RECT 2.9 6.125 3.06 6.96 ;
        RECT 2.22 6.8 2.38 6.96 ;
        RECT 2.22 6.96 3.06 7.12 ;
      LAYER Metal2 ;
        RECT 2.78 4.515 2.98 6.165 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.435 2.065 1.645 ;
        RECT 1.54 1.46 1.775 1.645 ;
        RECT 1.54 1.645 1.7 1.775 ;
        RECT 1.295 1.775 1.7 1.8 ;
        RECT 1.15 1.8 1.7 1.96 ;
        RECT 1.295 1.96 1.585 1.985 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 0.755 1.105 0.78 ;
        RECT 0.52 0.78 0.68 1.46 ;
        RECT 0.68 0.78 1.105 0.965 ;
        RECT 1.105 0.78 1.36 0.94 ;
        RECT 0.18 1.46 0.73 1.62 ;
        RECT 0.18 1.62 0.68 1.96 ;
        RECT 0.335 1.96 0.625 1.985 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.235 2.065 5.26 ;
        RECT 2.255 5.235 2.545 5.445 ;
        RECT 1.54 5.26 2.255 5.42 ;
        RECT 2.545 5.26 2.72 5.42 ;
        RECT 1.54 5.42 2.065 5.6 ;
        RECT 1.54 5.6 2.09 5.76 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.68 0.34 3.56 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.86 4 1.02 4.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.18 0.22 0.34 1.1 ;
        RECT 0.86 6.46 1.02 7.34 ;
        RECT 0 7.34 3.36 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 4.24 0.34 4.58 ;
      RECT 1.54 4.24 1.7 4.58 ;
      RECT 0.18 4.58 0.52 4.74 ;
      RECT 0.52 4.58 0.68 5.26 ;
      RECT 1.2 4.58 1.36 5.26 ;
      RECT 1.36 4.58 1.7 4.74 ;
      RECT 0.52 5.26 1.36 5.42 ;
      RECT 0.52 5.94 1.36 6.1 ;
      RECT 0.52 6.1 0.68 6.44 ;
      RECT 1.2 6.1 1.36 6.96 ;
      RECT 0.18 6.28 0.52 6.44 ;
      RECT 0.18 6.44 0.34 7.12 ;
      RECT 1.54 6.8 1.7 7.12 ;
      RECT 1.2 6.96 1.54 7.12 ;
  END
END hitmr_nmaj3_1

MACRO hitmr_stbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hitmr_stbuf_1 0 0 ;
  SIZE 3.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 4.24 1.7 5.08 ;
        RECT 1.295 4.555 1.54 4.765 ;
        RECT 1.2 4.58 1.295 4.74 ;
        RECT 1.7 4.92 2.04 5.08 ;
        RECT 1.88 5.08 2.04 5.42 ;
        RECT 2.04 5.26 2.735 5.42 ;
        RECT 2.735 5.26 3.06 5.6 ;
        RECT 2.56 5.6 2.72 6.1 ;
        RECT 2.72 5.6 3.06 5.76 ;
        RECT 2.72 5.76 3.025 5.785 ;
        RECT 1.88 5.94 2.56 6.1 ;
        RECT 1.88 6.1 2.04 6.78 ;
        RECT 1.54 6.62 1.88 6.78 ;
        RECT 1.54 6.78 1.7 7.12 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 1.07 2.72 1.28 ;
        RECT 2.72 1.12 3.06 1.28 ;
        RECT 2.56 1.28 2.72 1.33 ;
        RECT 2.9 1.28 3.06 2.3 ;
        RECT 2.735 1.775 2.9 1.96 ;
        RECT 1.83 1.8 2.38 1.935 ;
        RECT 2.56 1.8 2.735 1.935 ;
        RECT 1.83 1.935 2.735 1.96 ;
        RECT 2.22 1.96 2.9 2.3 ;
        RECT 2.255 2.3 2.545 2.325 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.9 2.68 3.06 3.56 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.18 4 0.34 4.555 ;
        RECT 2.22 4 2.38 4.88 ;
        RECT 0.18 4.555 0.335 4.74 ;
        RECT 0.335 4.555 0.625 4.765 ;
        RECT 0.335 6.595 0.625 6.805 ;
        RECT 0.18 6.62 0.335 6.805 ;
        RECT 0.18 6.805 0.34 7.12 ;
      LAYER Metal2 ;
        RECT 0.38 4.515 0.58 6.845 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.18 0.22 0.34 0.755 ;
        RECT 2.9 0.22 3.06 0.76 ;
        RECT 0.18 0.755 0.335 0.94 ;
        RECT 0.335 0.755 0.625 0.965 ;
        RECT 0.335 2.795 0.625 3.005 ;
        RECT 0.18 2.82 0.335 3.005 ;
        RECT 0.18 3.005 0.34 3.32 ;
        RECT 2.22 6.46 2.38 7.34 ;
        RECT 0 7.34 3.36 7.78 ;
      LAYER Metal2 ;
        RECT 0.38 0.715 0.58 3.045 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.86 0.44 1.7 0.6 ;
      RECT 2.22 0.44 2.38 1.62 ;
      RECT 0.86 0.6 1.02 1.8 ;
      RECT 1.295 0.6 1.585 0.965 ;
      RECT 1.585 0.6 1.7 0.94 ;
      RECT 1.2 0.78 1.295 0.94 ;
      RECT 1.2 1.41 1.36 1.46 ;
      RECT 1.2 1.46 1.36 1.67 ;
      RECT 1.36 1.46 2.22 1.62 ;
      RECT 0.47 1.8 1.02 1.96 ;
      RECT 0.86 2.14 1.88 2.3 ;
      RECT 1.88 2.14 2.04 3.16 ;
      RECT 0.86 2.3 1.02 3.32 ;
      RECT 1.295 2.795 1.54 3.005 ;
      RECT 1.54 2.795 1.585 3.32 ;
      RECT 1.2 2.82 1.295 2.98 ;
      RECT 1.585 2.82 1.7 3.32 ;
      RECT 2.22 3.02 2.38 3.32 ;
      RECT 1.88 3.16 2.22 3.32 ;
      RECT 0.86 5.26 1.7 5.42 ;
      RECT 0.86 5.42 1.02 5.76 ;
      RECT 1.54 5.42 1.7 5.76 ;
      RECT 0.47 5.6 0.86 5.76 ;
      RECT 1.7 5.6 2.09 5.76 ;
      RECT 1.2 5.89 1.36 6.28 ;
      RECT 0.86 6.28 1.02 7.12 ;
      RECT 1.02 6.28 1.36 6.44 ;
    LAYER Metal2 ;
      RECT 1.34 0.715 1.54 3.045 ;
  END
END hitmr_stbuf_1

END LIBRARY
