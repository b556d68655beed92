# isb_dor8_ss_1, written by isobleed.lef from build/gds/isb_dor8_ss_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_dor8_ss_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_dor8_ss_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 1.995 2.27 2.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 2.415 2.78 2.625 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.03 1.995 3.505 2.205 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 2.415 3.925 2.625 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.915 1.995 4.345 2.205 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.39 2.415 4.82 2.625 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 1.995 5.33 2.205 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.58 2.415 6.025 2.625 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.015 1.995 6.445 2.205 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.54 0.86 8.7 1.575 ;
        RECT 8.54 1.575 8.965 1.98 ;
        RECT 7.36 1.98 8.965 2.14 ;
        RECT 8.07 2.14 8.23 3.26 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.56 2.34 7.72 3.56 ;
        RECT 6.48 2.52 6.64 3.56 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 6.905 0.22 7.065 0.82 ;
        RECT 8.03 0.22 8.19 0.92 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.44 1.185 0.6 ;
      RECT 1.365 0.44 6.555 0.6 ;
      RECT 0.175 0.6 0.335 2.58 ;
      RECT 1.025 0.6 1.185 1.02 ;
      RECT 1.805 0.6 1.965 0.92 ;
      RECT 2.825 0.6 2.985 0.92 ;
      RECT 3.845 0.6 4.005 0.92 ;
      RECT 4.865 0.6 5.025 0.92 ;
      RECT 5.885 0.6 6.045 0.92 ;
      RECT 6.395 0.6 6.555 1.46 ;
      RECT 0.515 0.86 0.675 1.64 ;
      RECT 2.315 0.86 2.475 1.64 ;
      RECT 3.335 0.86 3.495 1.64 ;
      RECT 4.355 0.86 4.515 1.64 ;
      RECT 5.375 0.86 5.535 1.64 ;
      RECT 0.515 1.64 8.1 1.8 ;
      RECT 6.99 1.8 7.15 2.58 ;
      RECT 0.685 1.98 1.625 2.14 ;
      RECT 0.685 2.14 0.845 2.58 ;
  END
END isb_dor8_ss_1

END LIBRARY
