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

MACRO hitmr_tmrdfpq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hitmr_tmrdfpq_1 0 0 ;
  SIZE 31.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE hitmr_dbl ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.5 0.44 9.66 1.095 ;
        RECT 9.66 0.78 10 1.095 ;
        RECT 9.455 1.095 10 1.28 ;
        RECT 10 1.12 10.18 1.28 ;
        RECT 10.18 1.12 10.34 1.435 ;
        RECT 9.455 1.28 9.745 1.305 ;
        RECT 10.18 1.435 10.415 1.62 ;
        RECT 10.415 1.435 10.705 1.645 ;
        RECT 9.455 2.795 9.745 3.005 ;
        RECT 9.745 2.82 10 2.98 ;
        RECT 9.5 3.005 9.66 3.32 ;
      LAYER Metal2 ;
        RECT 9.5 1.055 9.7 3.045 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.47 5.26 1.2 5.42 ;
        RECT 1.2 5.26 1.36 5.575 ;
        RECT 12.47 5.26 13.2 5.42 ;
        RECT 13.2 5.26 13.36 5.575 ;
        RECT 23.03 5.26 23.76 5.42 ;
        RECT 23.76 5.26 23.92 5.575 ;
        RECT 0.47 5.42 0.68 5.575 ;
        RECT 12.47 5.42 12.68 5.575 ;
        RECT 23.03 5.42 23.24 5.575 ;
        RECT 0.335 5.575 0.625 5.785 ;
        RECT 0.625 5.575 0.68 5.76 ;
        RECT 1.2 5.575 1.585 5.6 ;
        RECT 12.335 5.575 12.625 5.785 ;
        RECT 12.625 5.575 12.68 5.76 ;
        RECT 13.2 5.575 13.585 5.6 ;
        RECT 22.895 5.575 23.185 5.785 ;
        RECT 23.185 5.575 23.24 5.76 ;
        RECT 23.76 5.575 24.145 5.6 ;
        RECT 0.18 5.6 0.335 5.76 ;
        RECT 1.15 5.6 1.7 5.76 ;
        RECT 12.18 5.6 12.335 5.76 ;
        RECT 13.15 5.6 13.7 5.76 ;
        RECT 22.74 5.6 22.895 5.76 ;
        RECT 23.71 5.6 24.26 5.76 ;
        RECT 1.295 5.76 1.585 5.785 ;
        RECT 13.295 5.76 13.585 5.785 ;
        RECT 23.855 5.76 24.145 5.785 ;
      LAYER Metal2 ;
        RECT 0.38 5.535 0.58 6.865 ;
        RECT 12.38 5.535 12.58 6.865 ;
        RECT 22.94 5.535 23.14 6.865 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.435 3.985 1.46 ;
        RECT 4.655 1.435 4.945 1.8 ;
        RECT 15.695 1.435 15.985 1.46 ;
        RECT 16.655 1.435 16.945 1.8 ;
        RECT 26.255 1.435 26.545 1.46 ;
        RECT 27.215 1.435 27.505 1.8 ;
        RECT 3.58 1.46 4.26 1.62 ;
        RECT 4.26 1.46 4.42 1.8 ;
        RECT 4.6 1.46 4.655 1.62 ;
        RECT 4.945 1.46 5.1 1.8 ;
        RECT 15.58 1.46 16.26 1.62 ;
        RECT 16.26 1.46 16.42 1.8 ;
        RECT 16.6 1.46 16.655 1.62 ;
        RECT 16.945 1.46 17.1 1.8 ;
        RECT 26.14 1.46 26.82 1.62 ;
        RECT 26.82 1.46 26.98 1.8 ;
        RECT 27.16 1.46 27.215 1.62 ;
        RECT 27.505 1.46 27.66 1.8 ;
        RECT 3.695 1.62 3.985 1.645 ;
        RECT 15.695 1.62 15.985 1.645 ;
        RECT 26.255 1.62 26.545 1.645 ;
        RECT 4.26 1.8 5.1 1.96 ;
        RECT 16.26 1.8 17.1 1.96 ;
        RECT 26.82 1.8 27.66 1.96 ;
      LAYER Metal2 ;
        RECT 3.74 0.965 3.94 1.685 ;
        RECT 26.3 0.965 26.5 1.685 ;
        RECT 16.7 1.115 16.9 1.835 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 10.18 2.68 10.34 3.56 ;
        RECT 0.18 3.02 0.34 3.56 ;
        RECT 1.54 3.02 1.7 3.56 ;
        RECT 4.94 3.02 5.1 3.56 ;
        RECT 8.82 3.02 8.98 3.56 ;
        RECT 12.18 3.02 12.34 3.56 ;
        RECT 13.54 3.02 13.7 3.56 ;
        RECT 16.94 3.02 17.1 3.56 ;
        RECT 22.74 3.02 22.9 3.56 ;
        RECT 24.1 3.02 24.26 3.56 ;
        RECT 27.5 3.02 27.66 3.56 ;
        RECT 0 3.56 31.2 4 ;
        RECT 0.18 4 0.34 4.54 ;
        RECT 1.54 4 1.7 4.54 ;
        RECT 2.9 4 3.06 4.54 ;
        RECT 3.58 4 3.74 4.54 ;
        RECT 4.94 4 5.1 4.54 ;
        RECT 7.5 4 7.66 4.54 ;
        RECT 10.18 4 10.34 4.88 ;
        RECT 11.54 4 11.7 4.88 ;
        RECT 12.18 4 12.34 4.54 ;
        RECT 13.54 4 13.7 4.54 ;
        RECT 14.9 4 15.06 4.54 ;
        RECT 15.58 4 15.74 4.54 ;
        RECT 16.94 4 17.1 4.54 ;
        RECT 19.5 4 19.66 4.54 ;
        RECT 22.74 4 22.9 4.54 ;
        RECT 24.1 4 24.26 4.54 ;
        RECT 25.46 4 25.62 4.54 ;
        RECT 26.14 4 26.3 4.54 ;
        RECT 27.5 4 27.66 4.54 ;
        RECT 30.06 4 30.22 4.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 31.2 0.22 ;
        RECT 0.18 0.22 0.34 1.1 ;
        RECT 1.54 0.22 1.7 0.76 ;
        RECT 4.94 0.22 5.1 0.76 ;
        RECT 8.82 0.22 8.98 1.1 ;
        RECT 10.18 0.22 10.34 0.76 ;
        RECT 12.18 0.22 12.34 1.1 ;
        RECT 13.54 0.22 13.7 0.76 ;
        RECT 16.94 0.22 17.1 0.76 ;
        RECT 22.74 0.22 22.9 1.1 ;
        RECT 24.1 0.22 24.26 0.76 ;
        RECT 27.5 0.22 27.66 0.76 ;
        RECT 0.18 6.46 0.34 7.34 ;
        RECT 2.9 6.46 3.06 7.34 ;
        RECT 4.94 6.46 5.1 7.34 ;
        RECT 12.18 6.46 12.34 7.34 ;
        RECT 14.9 6.46 15.06 7.34 ;
        RECT 16.94 6.46 17.1 7.34 ;
        RECT 22.74 6.46 22.9 7.34 ;
        RECT 25.46 6.46 25.62 7.34 ;
        RECT 27.5 6.46 27.66 7.34 ;
        RECT 7.5 6.8 7.66 7.34 ;
        RECT 10.18 6.8 10.34 7.34 ;
        RECT 11.54 6.8 11.7 7.34 ;
        RECT 19.5 6.8 19.66 7.34 ;
        RECT 30.06 6.8 30.22 7.34 ;
        RECT 0 7.34 31.2 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.86 0.44 1.02 0.755 ;
      RECT 2.22 0.44 2.9 0.6 ;
      RECT 2.9 0.44 3.06 0.76 ;
      RECT 3.58 0.44 3.74 0.94 ;
      RECT 4.26 0.44 4.42 0.755 ;
      RECT 5.46 0.44 5.62 2.3 ;
      RECT 6.14 0.44 6.3 0.755 ;
      RECT 6.82 0.44 7.5 0.6 ;
      RECT 7.5 0.44 7.66 0.755 ;
      RECT 11.54 0.44 11.7 3.32 ;
      RECT 12.86 0.44 13.02 0.755 ;
      RECT 14.22 0.44 14.9 0.6 ;
      RECT 14.9 0.44 15.06 0.76 ;
      RECT 15.58 0.44 15.74 0.94 ;
      RECT 16.26 0.44 16.42 0.755 ;
      RECT 17.46 0.44 17.62 2.3 ;
      RECT 18.14 0.44 18.3 0.755 ;
      RECT 18.82 0.44 19.5 0.6 ;
      RECT 19.5 0.44 19.66 0.755 ;
      RECT 23.42 0.44 23.58 0.755 ;
      RECT 24.78 0.44 25.46 0.6 ;
      RECT 25.46 0.44 25.62 0.76 ;
      RECT 26.14 0.44 26.3 0.94 ;
      RECT 26.82 0.44 26.98 0.755 ;
      RECT 28.02 0.44 28.18 2.3 ;
      RECT 28.7 0.44 28.86 0.755 ;
      RECT 29.38 0.44 30.06 0.6 ;
      RECT 30.06 0.44 30.22 0.755 ;
      RECT 2.22 0.6 2.38 0.76 ;
      RECT 6.82 0.6 6.98 0.94 ;
      RECT 14.22 0.6 14.38 0.76 ;
      RECT 18.82 0.6 18.98 0.94 ;
      RECT 24.78 0.6 24.94 0.76 ;
      RECT 29.38 0.6 29.54 0.94 ;
      RECT 0.815 0.755 1.105 0.965 ;
      RECT 4.175 0.755 4.465 0.965 ;
      RECT 6.095 0.755 6.385 0.78 ;
      RECT 7.5 0.755 7.825 0.78 ;
      RECT 8.015 0.755 8.305 0.965 ;
      RECT 12.815 0.755 13.105 0.965 ;
      RECT 16.175 0.755 16.465 0.965 ;
      RECT 18.095 0.755 18.385 0.78 ;
      RECT 19.5 0.755 19.825 0.78 ;
      RECT 20.015 0.755 20.305 0.965 ;
      RECT 23.375 0.755 23.665 0.965 ;
      RECT 26.735 0.755 27.025 0.965 ;
      RECT 28.655 0.755 28.945 0.78 ;
      RECT 30.06 0.755 30.385 0.78 ;
      RECT 30.575 0.755 30.865 0.965 ;
      RECT 1.105 0.78 1.36 0.965 ;
      RECT 3.24 0.78 3.58 0.94 ;
      RECT 3.92 0.78 4.175 0.94 ;
      RECT 6.095 0.78 6.385 0.965 ;
      RECT 6.385 0.78 6.82 0.94 ;
      RECT 7.5 0.78 8.015 0.94 ;
      RECT 13.105 0.78 13.36 0.965 ;
      RECT 15.24 0.78 15.58 0.94 ;
      RECT 15.92 0.78 16.175 0.94 ;
      RECT 18.095 0.78 18.385 0.965 ;
      RECT 18.385 0.78 18.82 0.94 ;
      RECT 19.5 0.78 20.015 0.94 ;
      RECT 23.665 0.78 23.92 0.965 ;
      RECT 25.8 0.78 26.14 0.94 ;
      RECT 26.48 0.78 26.735 0.94 ;
      RECT 28.655 0.78 28.945 0.965 ;
      RECT 28.945 0.78 29.38 0.94 ;
      RECT 30.06 0.78 30.575 0.94 ;
      RECT 3.24 0.94 3.4 1.28 ;
      RECT 7.535 0.94 7.825 0.965 ;
      RECT 15.24 0.94 15.4 1.28 ;
      RECT 19.535 0.94 19.825 0.965 ;
      RECT 25.8 0.94 25.96 1.28 ;
      RECT 30.095 0.94 30.385 0.965 ;
      RECT 1.2 0.965 1.36 1.12 ;
      RECT 13.2 0.965 13.36 1.12 ;
      RECT 23.76 0.965 23.92 1.12 ;
      RECT 1.88 1.07 2.04 1.33 ;
      RECT 13.88 1.07 14.04 1.33 ;
      RECT 24.44 1.07 24.6 1.33 ;
      RECT 1.2 1.12 1.88 1.28 ;
      RECT 2.22 1.12 3.24 1.28 ;
      RECT 13.2 1.12 13.88 1.28 ;
      RECT 14.22 1.12 15.24 1.28 ;
      RECT 23.76 1.12 24.44 1.28 ;
      RECT 24.78 1.12 25.8 1.28 ;
      RECT 2.22 1.28 2.38 2.48 ;
      RECT 14.22 1.28 14.38 2.48 ;
      RECT 24.78 1.28 24.94 2.48 ;
      RECT 7.055 1.435 7.345 1.62 ;
      RECT 8.015 1.435 8.305 1.46 ;
      RECT 19.055 1.435 19.345 1.62 ;
      RECT 20.015 1.435 20.305 1.46 ;
      RECT 29.615 1.435 29.905 1.62 ;
      RECT 30.575 1.435 30.865 1.46 ;
      RECT 0.86 1.46 1.02 1.8 ;
      RECT 1.02 1.46 1.41 1.62 ;
      RECT 6.43 1.46 7.055 1.62 ;
      RECT 7.84 1.46 8.305 1.645 ;
      RECT 11.2 1.46 11.54 1.62 ;
      RECT 12.86 1.46 13.02 1.8 ;
      RECT 13.02 1.46 13.41 1.62 ;
      RECT 18.43 1.46 19.055 1.62 ;
      RECT 19.84 1.46 20.305 1.645 ;
      RECT 23.42 1.46 23.58 1.8 ;
      RECT 23.58 1.46 23.97 1.62 ;
      RECT 28.99 1.46 29.615 1.62 ;
      RECT 30.4 1.46 30.865 1.645 ;
      RECT 6.82 1.62 7.345 1.8 ;
      RECT 11.2 1.62 11.36 2.3 ;
      RECT 18.82 1.62 19.345 1.8 ;
      RECT 29.38 1.62 29.905 1.8 ;
      RECT 7.84 1.645 8 2.14 ;
      RECT 19.84 1.645 20 2.14 ;
      RECT 30.4 1.645 30.56 2.14 ;
      RECT 5.62 1.775 5.905 2.3 ;
      RECT 17.62 1.775 17.905 2.3 ;
      RECT 28.18 1.775 28.465 2.3 ;
      RECT 0.47 1.8 1.2 1.96 ;
      RECT 1.2 1.8 1.36 2.3 ;
      RECT 5.905 1.8 5.96 1.96 ;
      RECT 6.82 1.8 7.37 1.96 ;
      RECT 12.47 1.8 13.2 1.96 ;
      RECT 13.2 1.8 13.36 2.3 ;
      RECT 17.905 1.8 17.96 1.96 ;
      RECT 18.82 1.8 19.37 1.96 ;
      RECT 23.03 1.8 23.76 1.96 ;
      RECT 23.76 1.8 23.92 2.3 ;
      RECT 28.465 1.8 28.52 1.96 ;
      RECT 29.38 1.8 29.93 1.96 ;
      RECT 3.92 2.09 4.08 2.35 ;
      RECT 15.92 2.09 16.08 2.35 ;
      RECT 26.48 2.09 26.64 2.35 ;
      RECT 3.695 2.115 3.92 2.325 ;
      RECT 15.695 2.115 15.92 2.325 ;
      RECT 26.255 2.115 26.48 2.325 ;
      RECT 1.36 2.14 1.88 2.3 ;
      RECT 1.88 2.14 2.04 2.48 ;
      RECT 2.56 2.14 3.695 2.3 ;
      RECT 5.905 2.14 7.16 2.3 ;
      RECT 7.16 2.14 7.32 3.16 ;
      RECT 7.79 2.14 8.05 2.3 ;
      RECT 9.11 2.14 11.2 2.3 ;
      RECT 13.36 2.14 13.88 2.3 ;
      RECT 13.88 2.14 14.04 2.48 ;
      RECT 14.56 2.14 15.695 2.3 ;
      RECT 17.905 2.14 19.16 2.3 ;
      RECT 19.16 2.14 19.32 3.16 ;
      RECT 19.79 2.14 20.05 2.3 ;
      RECT 23.92 2.14 24.44 2.3 ;
      RECT 24.44 2.14 24.6 2.48 ;
      RECT 25.12 2.14 26.255 2.3 ;
      RECT 28.465 2.14 29.72 2.3 ;
      RECT 29.72 2.14 29.88 3.16 ;
      RECT 30.35 2.14 30.61 2.3 ;
      RECT 2.56 2.3 2.72 2.69 ;
      RECT 14.56 2.3 14.72 2.69 ;
      RECT 25.12 2.3 25.28 2.69 ;
      RECT 1.88 2.48 2.38 2.64 ;
      RECT 13.88 2.48 14.38 2.64 ;
      RECT 24.44 2.48 24.94 2.64 ;
      RECT 1.88 2.64 2.04 3.16 ;
      RECT 13.88 2.64 14.04 3.16 ;
      RECT 24.44 2.64 24.6 3.16 ;
      RECT 0.815 2.795 1.105 3.005 ;
      RECT 4.175 2.795 4.465 3.005 ;
      RECT 6.095 2.795 6.385 3.005 ;
      RECT 7.535 2.795 7.825 2.82 ;
      RECT 12.815 2.795 13.105 3.005 ;
      RECT 16.175 2.795 16.465 3.005 ;
      RECT 18.095 2.795 18.385 3.005 ;
      RECT 19.535 2.795 19.825 2.82 ;
      RECT 23.375 2.795 23.665 3.005 ;
      RECT 26.735 2.795 27.025 3.005 ;
      RECT 28.655 2.795 28.945 3.005 ;
      RECT 30.095 2.795 30.385 2.82 ;
      RECT 1.105 2.82 1.36 2.98 ;
      RECT 3.92 2.82 4.175 2.98 ;
      RECT 7.5 2.82 7.825 3.005 ;
      RECT 13.105 2.82 13.36 2.98 ;
      RECT 15.92 2.82 16.175 2.98 ;
      RECT 19.5 2.82 19.825 3.005 ;
      RECT 23.665 2.82 23.92 2.98 ;
      RECT 26.48 2.82 26.735 2.98 ;
      RECT 30.06 2.82 30.385 3.005 ;
      RECT 0.86 3.005 1.02 3.32 ;
      RECT 4.175 3.005 4.42 3.32 ;
      RECT 6.14 3.005 6.3 3.32 ;
      RECT 7.5 3.005 7.66 3.32 ;
      RECT 12.86 3.005 13.02 3.32 ;
      RECT 16.175 3.005 16.42 3.32 ;
      RECT 18.14 3.005 18.3 3.32 ;
      RECT 19.5 3.005 19.66 3.32 ;
      RECT 23.42 3.005 23.58 3.32 ;
      RECT 26.735 3.005 26.98 3.32 ;
      RECT 28.7 3.005 28.86 3.32 ;
      RECT 30.06 3.005 30.22 3.32 ;
      RECT 2.9 3.02 3.06 3.32 ;
      RECT 3.58 3.02 3.74 3.16 ;
      RECT 6.82 3.02 6.98 3.16 ;
      RECT 14.9 3.02 15.06 3.32 ;
      RECT 15.58 3.02 15.74 3.16 ;
      RECT 18.82 3.02 18.98 3.16 ;
      RECT 25.46 3.02 25.62 3.32 ;
      RECT 26.14 3.02 26.3 3.16 ;
      RECT 29.38 3.02 29.54 3.16 ;
      RECT 1.88 3.16 2.9 3.32 ;
      RECT 3.58 3.16 4.175 3.32 ;
      RECT 6.82 3.16 7.32 3.32 ;
      RECT 13.88 3.16 14.9 3.32 ;
      RECT 15.58 3.16 16.175 3.32 ;
      RECT 18.82 3.16 19.32 3.32 ;
      RECT 24.44 3.16 25.46 3.32 ;
      RECT 26.14 3.16 26.735 3.32 ;
      RECT 29.38 3.16 29.88 3.32 ;
      RECT 0.86 4.24 1.02 4.555 ;
      RECT 2.22 4.24 2.255 4.74 ;
      RECT 2.255 4.24 2.56 4.765 ;
      RECT 2.56 4.24 2.72 4.92 ;
      RECT 3.92 4.24 4.42 4.555 ;
      RECT 5.46 4.24 5.62 5.94 ;
      RECT 6.14 4.24 6.3 4.58 ;
      RECT 6.82 4.24 6.98 4.74 ;
      RECT 8.18 4.24 8.34 6.28 ;
      RECT 8.82 4.24 9.32 4.4 ;
      RECT 9.5 4.24 9.66 4.58 ;
      RECT 10.52 4.24 10.68 5.26 ;
      RECT 10.68 4.24 11.02 4.74 ;
      RECT 12.86 4.24 13.02 4.555 ;
      RECT 14.22 4.24 14.255 4.74 ;
      RECT 14.255 4.24 14.56 4.765 ;
      RECT 14.56 4.24 14.72 4.92 ;
      RECT 15.92 4.24 16.42 4.555 ;
      RECT 17.46 4.24 17.62 5.94 ;
      RECT 18.14 4.24 18.3 4.58 ;
      RECT 18.82 4.24 18.98 4.74 ;
      RECT 20.18 4.24 20.34 6.28 ;
      RECT 23.42 4.24 23.58 4.555 ;
      RECT 24.78 4.24 24.815 4.74 ;
      RECT 24.815 4.24 25.12 4.765 ;
      RECT 25.12 4.24 25.28 4.92 ;
      RECT 26.48 4.24 26.98 4.555 ;
      RECT 28.02 4.24 28.18 5.94 ;
      RECT 28.7 4.24 28.86 4.58 ;
      RECT 29.38 4.24 29.54 4.74 ;
      RECT 30.74 4.24 30.9 6.28 ;
      RECT 8.82 4.4 8.98 4.54 ;
      RECT 9.16 4.4 9.32 4.92 ;
      RECT 0.815 4.555 1.105 4.765 ;
      RECT 3.92 4.555 4.465 4.74 ;
      RECT 12.815 4.555 13.105 4.765 ;
      RECT 15.92 4.555 16.465 4.74 ;
      RECT 23.375 4.555 23.665 4.765 ;
      RECT 26.48 4.555 27.025 4.74 ;
      RECT 6.14 4.58 6.82 4.74 ;
      RECT 9.5 4.58 9.84 4.74 ;
      RECT 9.84 4.58 10 5.26 ;
      RECT 18.14 4.58 18.82 4.74 ;
      RECT 28.7 4.58 29.38 4.74 ;
      RECT 4.175 4.74 4.465 4.765 ;
      RECT 16.175 4.74 16.465 4.765 ;
      RECT 26.735 4.74 27.025 4.765 ;
      RECT 4.26 4.765 4.42 5.6 ;
      RECT 16.26 4.765 16.42 5.6 ;
      RECT 26.82 4.765 26.98 5.6 ;
      RECT 2.56 4.92 3.24 5.08 ;
      RECT 3.24 4.92 3.4 5.94 ;
      RECT 9.16 4.92 9.66 5.08 ;
      RECT 14.56 4.92 15.24 5.08 ;
      RECT 15.24 4.92 15.4 5.94 ;
      RECT 25.12 4.92 25.8 5.08 ;
      RECT 25.8 4.92 25.96 5.94 ;
      RECT 9.5 5.08 9.66 6.28 ;
      RECT 3.92 5.21 4.08 5.94 ;
      RECT 5.8 5.21 5.96 5.47 ;
      RECT 15.92 5.21 16.08 5.94 ;
      RECT 17.8 5.21 17.96 5.47 ;
      RECT 26.48 5.21 26.64 5.94 ;
      RECT 28.36 5.21 28.52 5.47 ;
      RECT 3.695 5.235 3.92 5.445 ;
      RECT 4.655 5.235 4.945 5.26 ;
      RECT 5.96 5.235 6.385 5.445 ;
      RECT 10.895 5.235 11.185 5.26 ;
      RECT 15.695 5.235 15.92 5.445 ;
      RECT 16.655 5.235 16.945 5.26 ;
      RECT 17.96 5.235 18.385 5.445 ;
      RECT 26.255 5.235 26.48 5.445 ;
      RECT 27.215 5.235 27.505 5.26 ;
      RECT 28.52 5.235 28.945 5.445 ;
      RECT 3.58 5.26 3.695 5.42 ;
      RECT 4.6 5.26 4.945 5.445 ;
      RECT 4.945 5.26 5.1 5.42 ;
      RECT 6.385 5.26 6.64 5.42 ;
      RECT 9.84 5.26 10.68 5.42 ;
      RECT 10.86 5.26 11.02 5.76 ;
      RECT 11.02 5.26 11.185 5.445 ;
      RECT 11.185 5.26 11.36 5.42 ;
      RECT 15.58 5.26 15.695 5.42 ;
      RECT 16.6 5.26 16.945 5.445 ;
      RECT 16.945 5.26 17.1 5.42 ;
      RECT 18.385 5.26 18.64 5.42 ;
      RECT 26.14 5.26 26.255 5.42 ;
      RECT 27.16 5.26 27.505 5.445 ;
      RECT 27.505 5.26 27.66 5.42 ;
      RECT 28.945 5.26 29.2 5.42 ;
      RECT 4.6 5.445 4.76 5.76 ;
      RECT 16.6 5.445 16.76 5.76 ;
      RECT 27.16 5.445 27.32 5.76 ;
      RECT 7.84 5.55 8 5.81 ;
      RECT 9.16 5.55 9.32 5.81 ;
      RECT 19.84 5.55 20 5.81 ;
      RECT 30.4 5.55 30.56 5.81 ;
      RECT 8.975 5.575 9.16 5.785 ;
      RECT 2.22 5.6 2.77 5.76 ;
      RECT 4.26 5.6 4.6 5.76 ;
      RECT 6.82 5.6 7.84 5.76 ;
      RECT 8.82 5.6 8.975 5.76 ;
      RECT 10.52 5.6 10.68 5.94 ;
      RECT 10.68 5.6 10.86 5.76 ;
      RECT 14.22 5.6 14.77 5.76 ;
      RECT 16.26 5.6 16.6 5.76 ;
      RECT 18.82 5.6 19.84 5.76 ;
      RECT 24.78 5.6 25.33 5.76 ;
      RECT 26.82 5.6 27.16 5.76 ;
      RECT 29.38 5.6 30.4 5.76 ;
      RECT 2.22 5.76 2.38 6.44 ;
      RECT 6.82 5.76 6.98 6.96 ;
      RECT 14.22 5.76 14.38 6.44 ;
      RECT 18.82 5.76 18.98 6.96 ;
      RECT 24.78 5.76 24.94 6.44 ;
      RECT 29.38 5.76 29.54 6.96 ;
      RECT 6.095 5.915 6.385 6.125 ;
      RECT 11.375 5.915 11.665 6.125 ;
      RECT 18.095 5.915 18.385 6.125 ;
      RECT 28.655 5.915 28.945 6.125 ;
      RECT 1.83 5.94 2.22 6.1 ;
      RECT 2.56 5.94 2.72 6.96 ;
      RECT 2.72 5.94 3.4 6.1 ;
      RECT 3.92 5.94 4.81 6.1 ;
      RECT 5.46 5.94 6.095 6.1 ;
      RECT 9.66 5.94 10.05 6.1 ;
      RECT 10.47 5.94 10.73 6.1 ;
      RECT 11.15 5.94 11.375 6.1 ;
      RECT 11.665 5.94 11.7 6.1 ;
      RECT 13.83 5.94 14.22 6.1 ;
      RECT 14.56 5.94 14.72 6.96 ;
      RECT 14.72 5.94 15.4 6.1 ;
      RECT 15.92 5.94 16.81 6.1 ;
      RECT 17.46 5.94 18.095 6.1 ;
      RECT 24.39 5.94 24.78 6.1 ;
      RECT 25.12 5.94 25.28 6.96 ;
      RECT 25.28 5.94 25.96 6.1 ;
      RECT 26.48 5.94 27.37 6.1 ;
      RECT 28.02 5.94 28.655 6.1 ;
      RECT 7.16 6.23 7.32 6.28 ;
      RECT 19.16 6.23 19.32 6.28 ;
      RECT 29.72 6.23 29.88 6.28 ;
      RECT 1.54 6.28 1.7 6.78 ;
      RECT 1.7 6.28 2.22 6.44 ;
      RECT 7.16 6.28 8.34 6.44 ;
      RECT 9.16 6.28 9.66 6.44 ;
      RECT 9.84 6.28 10.52 6.44 ;
      RECT 10.52 6.28 10.68 6.62 ;
      RECT 13.54 6.28 13.7 6.78 ;
      RECT 13.7 6.28 14.22 6.44 ;
      RECT 19.16 6.28 20.34 6.44 ;
      RECT 24.1 6.28 24.26 6.78 ;
      RECT 24.26 6.28 24.78 6.44 ;
      RECT 29.72 6.28 30.9 6.44 ;
      RECT 7.16 6.44 7.32 6.49 ;
      RECT 8.015 6.44 8.18 6.805 ;
      RECT 8.18 6.44 8.34 7.12 ;
      RECT 9.16 6.44 9.32 6.96 ;
      RECT 9.84 6.44 10 6.62 ;
      RECT 19.16 6.44 19.32 6.49 ;
      RECT 20.015 6.44 20.18 6.805 ;
      RECT 20.18 6.44 20.34 7.12 ;
      RECT 29.72 6.44 29.88 6.49 ;
      RECT 30.575 6.44 30.74 6.805 ;
      RECT 30.74 6.44 30.9 7.12 ;
      RECT 0.815 6.595 1.105 6.62 ;
      RECT 4.175 6.595 4.465 6.805 ;
      RECT 6.095 6.595 6.385 6.805 ;
      RECT 12.815 6.595 13.105 6.62 ;
      RECT 16.175 6.595 16.465 6.805 ;
      RECT 18.095 6.595 18.385 6.805 ;
      RECT 23.375 6.595 23.665 6.62 ;
      RECT 26.735 6.595 27.025 6.805 ;
      RECT 28.655 6.595 28.945 6.805 ;
      RECT 0.815 6.62 1.105 6.805 ;
      RECT 1.105 6.62 1.54 6.78 ;
      RECT 3.92 6.62 4.175 6.78 ;
      RECT 7.84 6.62 8.015 6.78 ;
      RECT 9.5 6.62 9.66 7.12 ;
      RECT 9.66 6.62 10 6.78 ;
      RECT 10.52 6.62 10.86 6.78 ;
      RECT 10.86 6.62 11.02 7.12 ;
      RECT 12.815 6.62 13.105 6.805 ;
      RECT 13.105 6.62 13.54 6.78 ;
      RECT 15.92 6.62 16.175 6.78 ;
      RECT 19.84 6.62 20.015 6.78 ;
      RECT 23.375 6.62 23.665 6.805 ;
      RECT 23.665 6.62 24.1 6.78 ;
      RECT 26.48 6.62 26.735 6.78 ;
      RECT 30.4 6.62 30.575 6.78 ;
      RECT 2.22 6.8 2.38 6.96 ;
      RECT 8.82 6.8 8.98 6.96 ;
      RECT 14.22 6.8 14.38 6.96 ;
      RECT 24.78 6.8 24.94 6.96 ;
      RECT 0.86 6.805 1.02 7.12 ;
      RECT 4.26 6.805 4.42 7.12 ;
      RECT 6.14 6.805 6.385 6.96 ;
      RECT 12.86 6.805 13.02 7.12 ;
      RECT 16.26 6.805 16.42 7.12 ;
      RECT 18.14 6.805 18.385 6.96 ;
      RECT 23.42 6.805 23.58 7.12 ;
      RECT 26.82 6.805 26.98 7.12 ;
      RECT 28.7 6.805 28.945 6.96 ;
      RECT 2.22 6.96 2.72 7.12 ;
      RECT 6.14 6.96 6.98 7.12 ;
      RECT 8.82 6.96 9.32 7.12 ;
      RECT 14.22 6.96 14.72 7.12 ;
      RECT 18.14 6.96 18.98 7.12 ;
      RECT 24.78 6.96 25.28 7.12 ;
      RECT 28.7 6.96 29.54 7.12 ;
    LAYER Metal2 ;
      RECT 0.86 0.715 1.06 3.045 ;
      RECT 4.22 0.715 4.42 3.045 ;
      RECT 6.14 0.715 6.34 3.045 ;
      RECT 7.58 0.715 7.78 3.045 ;
      RECT 8.06 0.715 8.26 1.685 ;
      RECT 12.86 0.715 13.06 3.045 ;
      RECT 16.22 0.715 16.42 3.045 ;
      RECT 18.14 0.715 18.34 3.045 ;
      RECT 19.58 0.715 19.78 3.045 ;
      RECT 20.06 0.715 20.26 1.685 ;
      RECT 23.42 0.715 23.62 3.045 ;
      RECT 26.78 0.715 26.98 3.045 ;
      RECT 28.7 0.715 28.9 3.045 ;
      RECT 30.14 0.715 30.34 3.045 ;
      RECT 30.62 0.715 30.82 1.685 ;
      RECT 7.1 1.395 7.3 2.245 ;
      RECT 19.1 1.395 19.3 2.245 ;
      RECT 29.66 1.395 29.86 2.245 ;
      RECT 5.66 1.735 5.86 2.665 ;
      RECT 17.66 1.735 17.86 2.665 ;
      RECT 28.22 1.735 28.42 2.665 ;
      RECT 3.74 1.955 3.94 2.675 ;
      RECT 15.74 1.955 15.94 2.675 ;
      RECT 26.3 1.955 26.5 2.675 ;
      RECT 26.78 4.28 26.98 6.845 ;
      RECT 9.02 4.475 9.22 5.825 ;
      RECT 2.3 4.49 2.5 5.21 ;
      RECT 14.3 4.49 14.5 5.21 ;
      RECT 24.86 4.49 25.06 5.21 ;
      RECT 0.86 4.515 1.06 6.845 ;
      RECT 4.22 4.515 4.42 6.845 ;
      RECT 12.86 4.515 13.06 6.845 ;
      RECT 16.22 4.515 16.42 6.845 ;
      RECT 23.42 4.515 23.62 6.845 ;
      RECT 6.14 4.895 6.34 5.615 ;
      RECT 18.14 4.895 18.34 5.615 ;
      RECT 28.7 4.895 28.9 5.615 ;
      RECT 10.94 5.04 11.14 5.76 ;
      RECT 3.74 5.195 3.94 6.445 ;
      RECT 4.7 5.195 4.9 6.025 ;
      RECT 15.74 5.195 15.94 6.445 ;
      RECT 26.3 5.195 26.5 6.445 ;
      RECT 11.42 5.59 11.62 6.31 ;
      RECT 6.14 5.875 6.34 6.845 ;
      RECT 18.14 5.875 18.34 6.845 ;
      RECT 28.7 5.875 28.9 6.845 ;
      RECT 8.06 6.14 8.26 6.86 ;
      RECT 20.06 6.14 20.26 6.86 ;
      RECT 30.62 6.14 30.82 6.86 ;
    LAYER Metal3 ;
      RECT 3.695 1.16 26.545 1.36 ;
      RECT 3.695 2 7.345 2.2 ;
      RECT 15.695 2 19.345 2.2 ;
      RECT 26.255 2 29.905 2.2 ;
      RECT 0.815 2.42 5.905 2.62 ;
      RECT 12.815 2.42 17.905 2.62 ;
      RECT 23.375 2.42 28.465 2.62 ;
      RECT 8.975 4.52 27.025 4.72 ;
      RECT 2.255 4.94 6.385 5.14 ;
      RECT 14.255 4.94 18.385 5.14 ;
      RECT 24.815 4.94 28.945 5.14 ;
      RECT 10.895 5.36 16.465 5.56 ;
      RECT 4.655 5.78 11.665 5.98 ;
      RECT 3.695 6.2 8.305 6.4 ;
      RECT 15.695 6.2 20.305 6.4 ;
      RECT 26.255 6.2 30.865 6.4 ;
      RECT 0.335 6.62 23.185 6.82 ;
  END
END hitmr_tmrdfpq_1

END LIBRARY
