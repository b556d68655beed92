# isb_dor8_ss_1, written by isobleed.lef from build/gds/isb_dor8_ss_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_dor8_ss_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_dor8_ss_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.695 1.43 1.855 1.46 ;
        RECT 1.535 1.46 1.855 1.8 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.955 1.98 2.365 2.3 ;
        RECT 2.205 2.3 2.365 2.31 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.715 1.43 2.875 1.46 ;
        RECT 2.715 1.46 3.085 1.8 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.98 3.505 2.3 ;
        RECT 3.225 2.3 3.385 2.31 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.43 3.895 1.46 ;
        RECT 3.635 1.46 3.925 1.8 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 1.98 4.405 2.3 ;
        RECT 4.245 2.3 4.405 2.31 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.755 1.43 4.915 1.46 ;
        RECT 4.475 1.46 4.915 1.8 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.265 1.98 5.605 2.3 ;
        RECT 5.265 2.3 5.425 2.31 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.315 1.36 5.865 1.8 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.14 0.78 7.3 1.95 ;
        RECT 6.445 1.95 7.3 2.21 ;
        RECT 7.14 2.21 7.3 3.26 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.63 2.68 6.79 3.56 ;
        RECT 5.55 3.02 5.71 3.56 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 6.06 0.22 6.22 0.84 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.395 0.44 5.71 0.6 ;
      RECT 1.44 0.6 1.6 0.84 ;
      RECT 2.46 0.6 2.62 0.84 ;
      RECT 3.48 0.6 3.64 0.84 ;
      RECT 4.5 0.6 4.66 0.84 ;
      RECT 5.55 0.6 5.71 0.84 ;
      RECT 1.95 0.78 2.11 1.02 ;
      RECT 2.97 0.78 3.13 1.02 ;
      RECT 3.99 0.78 4.15 1.02 ;
      RECT 5.01 0.78 5.17 1.02 ;
      RECT 0.19 0.86 0.35 3.18 ;
      RECT 0.7 0.86 0.86 1.02 ;
      RECT 0.7 1.02 6.945 1.18 ;
      RECT 0.7 1.18 0.86 1.52 ;
      RECT 6.06 1.18 6.22 3.08 ;
      RECT 6.785 1.18 6.945 1.51 ;
      RECT 1.07 1.36 1.23 2.44 ;
      RECT 0.545 1.52 0.86 1.78 ;
      RECT 0.7 2.44 1.23 2.6 ;
      RECT 0.7 2.6 0.86 3.18 ;
  END
END isb_dor8_ss_1

END LIBRARY
