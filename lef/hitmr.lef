# hitmr LEF abstract, written by hitmr.abstract from the drawn layout of each cell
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
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.9 0.44 3.025 0.965 ;
        RECT 3.025 0.44 3.06 0.94 ;
        RECT 2.255 0.755 2.545 0.78 ;
        RECT 2.735 0.755 2.9 0.965 ;
        RECT 2.22 0.78 2.735 0.94 ;
        RECT 2.255 0.94 2.545 0.965 ;
        RECT 2.735 2.115 3.025 2.14 ;
        RECT 3.215 2.115 3.4 2.325 ;
        RECT 3.4 2.115 3.505 2.64 ;
        RECT 2.56 2.14 3.215 2.3 ;
        RECT 3.505 2.14 3.74 2.64 ;
        RECT 2.735 2.3 3.025 2.325 ;
        RECT 3.24 2.325 3.4 3.16 ;
        RECT 2.9 3.02 3.06 3.16 ;
        RECT 2.9 3.16 3.4 3.32 ;
      LAYER Metal2 ;
        RECT 2.78 0.715 2.98 2.365 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 0.755 1.105 0.965 ;
        RECT 1.105 0.78 1.36 0.94 ;
        RECT 0.86 0.965 1.02 1.46 ;
        RECT 0.86 1.46 1.2 1.62 ;
        RECT 1.2 1.46 1.41 1.775 ;
        RECT 1.2 1.775 1.585 1.96 ;
        RECT 1.585 1.8 1.7 1.96 ;
        RECT 1.295 1.96 1.585 1.985 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.775 0.625 1.96 ;
        RECT 0.18 1.8 0.335 1.96 ;
        RECT 0.625 1.8 0.73 1.96 ;
        RECT 0.335 1.96 0.68 1.985 ;
        RECT 0.52 1.985 0.68 2.14 ;
        RECT 0.52 2.14 0.815 2.3 ;
        RECT 0.815 2.14 1.02 2.455 ;
        RECT 0.815 2.455 1.105 2.665 ;
        RECT 1.105 2.48 1.36 2.64 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 5.575 2.545 5.6 ;
        RECT 2.22 5.6 2.72 5.76 ;
        RECT 2.255 5.76 2.72 5.785 ;
        RECT 2.51 5.785 2.72 6.1 ;
        RECT 2.72 5.915 3.025 6.1 ;
        RECT 3.025 5.94 3.06 6.1 ;
        RECT 2.735 6.1 3.025 6.125 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.68 0.34 3.56 ;
        RECT 2.22 3.02 2.38 3.56 ;
        RECT 3.58 3.02 3.74 3.56 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.18 4 0.34 4.88 ;
        RECT 1.54 4 1.7 4.88 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.18 0.22 0.34 1.1 ;
        RECT 3.58 0.22 3.74 1.1 ;
        RECT 0.18 6.46 0.34 7.34 ;
        RECT 1.54 6.46 1.7 7.34 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.54 0.44 1.7 0.78 ;
      RECT 1.54 0.78 2.04 0.94 ;
      RECT 1.88 0.94 2.04 3.16 ;
      RECT 2.04 1.46 3.45 1.62 ;
      RECT 1.54 3.02 1.7 3.16 ;
      RECT 1.54 3.16 2.04 3.32 ;
      RECT 0.86 4.24 1.36 4.4 ;
      RECT 2.22 4.24 2.38 5.08 ;
      RECT 2.9 4.24 3.06 4.92 ;
      RECT 0.86 4.4 1.02 4.54 ;
      RECT 1.2 4.4 1.36 5.26 ;
      RECT 1.88 4.92 2.22 5.08 ;
      RECT 2.9 4.92 3.74 5.08 ;
      RECT 1.88 5.08 2.04 5.42 ;
      RECT 3.58 5.08 3.74 6.96 ;
      RECT 1.2 5.26 1.88 5.42 ;
      RECT 3.24 5.6 3.58 5.76 ;
      RECT 3.24 5.76 3.4 6.15 ;
      RECT 1.2 5.94 2.04 6.1 ;
      RECT 1.2 6.1 1.36 6.78 ;
      RECT 1.88 6.1 2.04 6.44 ;
      RECT 2.04 6.28 2.38 6.44 ;
      RECT 2.22 6.44 2.38 7.12 ;
      RECT 0.86 6.62 1.2 6.78 ;
      RECT 0.86 6.78 1.02 7.12 ;
      RECT 2.9 6.8 3.06 6.96 ;
      RECT 2.9 6.96 3.74 7.12 ;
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
        RECT 1.295 0.755 2.065 0.78 ;
        RECT 1.2 0.78 1.775 0.94 ;
        RECT 1.775 0.78 2.38 0.965 ;
        RECT 1.295 0.94 1.585 0.965 ;
        RECT 2.22 0.965 2.38 1.28 ;
        RECT 2.38 1.095 2.545 1.28 ;
        RECT 2.545 1.12 3.06 1.28 ;
        RECT 2.255 1.28 2.545 1.305 ;
        RECT 2.9 1.28 3.06 2.14 ;
        RECT 2.56 1.75 2.72 2.14 ;
        RECT 2.56 2.14 3.06 2.3 ;
        RECT 2.255 2.795 2.545 3.005 ;
        RECT 1.88 2.82 2.255 2.98 ;
        RECT 1.88 2.98 2.04 3.32 ;
        RECT 1.54 3.02 1.7 3.16 ;
        RECT 1.54 3.16 1.88 3.32 ;
        RECT 2.22 4.24 3.06 4.4 ;
        RECT 2.22 4.4 2.38 4.54 ;
        RECT 2.9 4.4 3.06 6.28 ;
        RECT 2.51 5.94 2.9 6.1 ;
        RECT 2.56 6.1 2.72 6.28 ;
        RECT 2.22 6.28 2.38 7.12 ;
        RECT 2.38 6.28 3.06 6.44 ;
      LAYER Metal2 ;
        RECT 2.3 1.055 2.5 3.045 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.15 1.8 1.41 1.96 ;
        RECT 1.2 1.96 1.41 2.115 ;
        RECT 1.2 2.115 1.585 2.14 ;
        RECT 1.775 2.115 2.065 2.325 ;
        RECT 1.2 2.14 1.775 2.3 ;
        RECT 1.295 2.3 1.585 2.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.41 0.68 2.795 ;
        RECT 0.335 1.775 0.52 1.985 ;
        RECT 0.18 1.8 0.335 1.96 ;
        RECT 0.52 2.795 1.105 2.98 ;
        RECT 1.105 2.82 1.36 2.98 ;
        RECT 0.815 2.98 1.105 3.005 ;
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
        RECT 1.775 5.42 2.065 5.445 ;
        RECT 1.83 5.445 2.065 5.6 ;
        RECT 1.83 5.6 2.09 5.76 ;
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
      RECT 1.2 4.24 1.54 4.4 ;
      RECT 1.54 4.24 1.7 4.54 ;
      RECT 1.2 4.4 1.36 5.26 ;
      RECT 0.18 4.58 0.52 4.74 ;
      RECT 0.52 4.58 0.68 5.26 ;
      RECT 0.52 5.26 1.36 5.42 ;
      RECT 0.52 5.94 1.54 6.1 ;
      RECT 1.54 5.94 1.7 7.12 ;
      RECT 0.52 6.1 0.68 6.78 ;
      RECT 0.18 6.62 0.52 6.78 ;
      RECT 0.18 6.78 0.34 7.12 ;
  END
END hitmr_nmaj3_1

MACRO hitmr_stbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hitmr_stbuf_1 0 0 ;
  SIZE 4.32 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 4.24 1.7 4.765 ;
        RECT 1.7 4.555 1.88 4.765 ;
        RECT 1.88 4.555 2.065 4.92 ;
        RECT 2.735 4.555 3.025 4.58 ;
        RECT 2.56 4.58 3.06 4.74 ;
        RECT 2.56 4.74 3.025 4.765 ;
        RECT 1.54 4.765 1.585 5.105 ;
        RECT 1.585 4.765 1.7 5.08 ;
        RECT 2.56 4.765 2.72 5.08 ;
        RECT 1.295 4.895 1.54 5.105 ;
        RECT 1.2 4.92 1.295 5.08 ;
        RECT 1.88 4.92 2.56 5.08 ;
        RECT 1.295 6.595 1.54 6.805 ;
        RECT 1.54 6.595 1.585 7.12 ;
        RECT 1.2 6.62 1.295 6.78 ;
        RECT 1.585 6.62 1.7 7.12 ;
      LAYER Metal2 ;
        RECT 1.34 4.855 1.54 6.845 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.435 0.625 1.46 ;
        RECT 0.18 1.46 0.73 1.615 ;
        RECT 0.18 1.615 0.815 1.62 ;
        RECT 0.18 1.62 0.825 1.775 ;
        RECT 1.2 1.75 1.36 2.01 ;
        RECT 0.18 1.775 0.52 1.96 ;
        RECT 0.52 1.775 1.2 1.985 ;
        RECT 0.52 1.985 1.02 2.3 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.68 0.34 3.56 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.86 4 1.02 4.88 ;
        RECT 3.24 4 3.4 6.62 ;
        RECT 2.9 6.62 3.06 7.12 ;
        RECT 3.06 6.62 3.4 6.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 3.58 0.22 3.74 0.78 ;
        RECT 3.24 0.78 3.74 0.94 ;
        RECT 3.24 0.94 3.4 1.46 ;
        RECT 3.24 1.46 3.58 1.62 ;
        RECT 3.58 1.46 3.74 2.82 ;
        RECT 3.24 2.82 3.4 3.16 ;
        RECT 3.4 2.82 3.74 2.98 ;
        RECT 2.9 3.02 3.06 3.16 ;
        RECT 2.9 3.16 3.4 3.32 ;
        RECT 0.86 6.46 1.02 7.34 ;
        RECT 0 7.34 4.32 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.86 0.44 1.36 0.6 ;
      RECT 1.54 0.44 3.06 0.6 ;
      RECT 0.86 0.6 1.02 0.76 ;
      RECT 1.2 0.6 1.36 1.12 ;
      RECT 1.54 0.6 1.7 0.76 ;
      RECT 2.9 0.6 3.06 2.14 ;
      RECT 1.88 1.07 2.04 1.33 ;
      RECT 2.255 1.095 2.545 1.46 ;
      RECT 1.2 1.12 1.88 1.28 ;
      RECT 2.22 1.12 2.255 1.62 ;
      RECT 2.255 1.46 2.72 1.62 ;
      RECT 2.56 1.62 2.72 1.96 ;
      RECT 1.54 1.8 1.7 2.64 ;
      RECT 1.7 1.8 2.56 1.96 ;
      RECT 1.88 2.14 3.06 2.3 ;
      RECT 1.88 2.3 2.04 3.16 ;
      RECT 0.86 2.48 1.54 2.64 ;
      RECT 0.86 2.64 1.02 3.32 ;
      RECT 2.255 2.795 2.545 2.82 ;
      RECT 1.54 2.82 1.88 2.98 ;
      RECT 2.22 2.82 2.545 3.005 ;
      RECT 1.54 2.98 1.7 3.16 ;
      RECT 2.22 3.005 2.38 3.32 ;
      RECT 1.54 3.16 2.04 3.32 ;
      RECT 1.88 5.26 2.04 5.6 ;
      RECT 2.04 5.26 2.77 5.42 ;
      RECT 1.15 5.6 2.04 5.76 ;
      RECT 2.255 5.915 2.545 5.94 ;
      RECT 1.83 5.94 2.255 6.1 ;
      RECT 2.255 5.94 2.72 6.125 ;
      RECT 2.56 6.125 2.72 7.12 ;
      RECT 2.255 6.595 2.56 7.12 ;
      RECT 2.22 6.62 2.255 7.12 ;
    LAYER Metal2 ;
      RECT 2.3 1.055 2.5 3.045 ;
      RECT 2.3 5.875 2.5 6.845 ;
  END
END hitmr_stbuf_1

END LIBRARY
