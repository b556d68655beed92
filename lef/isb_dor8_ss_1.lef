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
        RECT 1.845 1.995 2.275 2.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.355 2.415 2.785 2.625 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.035 1.995 3.505 2.205 ;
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
        RECT 4.395 2.415 4.825 2.625 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 1.995 5.335 2.205 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.585 2.415 6.025 2.625 ;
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
        RECT 8.545 0.86 8.705 1.575 ;
        RECT 8.545 1.575 8.965 1.98 ;
        RECT 7.365 1.98 8.965 2.14 ;
        RECT 8.075 2.14 8.235 3.26 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 7.565 2.34 7.725 3.56 ;
        RECT 6.485 2.52 6.645 3.56 ;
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
        RECT 6.91 0.22 7.07 0.82 ;
        RECT 8.035 0.22 8.195 0.92 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.44 1.19 0.6 ;
      RECT 1.37 0.44 6.56 0.6 ;
      RECT 0.18 0.6 0.34 2.58 ;
      RECT 1.03 0.6 1.19 1.02 ;
      RECT 1.81 0.6 1.97 0.92 ;
      RECT 2.83 0.6 2.99 0.92 ;
      RECT 3.85 0.6 4.01 0.92 ;
      RECT 4.87 0.6 5.03 0.92 ;
      RECT 5.89 0.6 6.05 0.92 ;
      RECT 6.4 0.6 6.56 1.46 ;
      RECT 0.52 0.86 0.68 1.64 ;
      RECT 2.32 0.86 2.48 1.64 ;
      RECT 3.34 0.86 3.5 1.64 ;
      RECT 4.36 0.86 4.52 1.64 ;
      RECT 5.38 0.86 5.54 1.64 ;
      RECT 0.52 1.64 8.105 1.8 ;
      RECT 6.995 1.8 7.155 2.58 ;
      RECT 0.69 1.98 1.63 2.14 ;
      RECT 0.69 2.14 0.85 2.58 ;
  END
END isb_dor8_ss_1

END LIBRARY
