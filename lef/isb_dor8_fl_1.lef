# isb_dor8_fl_1, written by isobleed.lef from build/gds/isb_dor8_fl_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_dor8_fl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_dor8_fl_1 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.995 0.645 2.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 2.415 1.155 2.625 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.395 1.995 1.825 2.205 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 2.415 2.245 2.625 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.995 2.685 2.205 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 2.415 3.195 2.625 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 1.995 3.925 2.205 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.915 2.415 4.345 2.625 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.335 1.995 4.765 2.205 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.005 1 7.165 1.575 ;
        RECT 6.995 1.575 7.285 1.78 ;
        RECT 5.825 1.78 7.285 1.94 ;
        RECT 6.535 1.94 6.695 3.06 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.025 2.14 6.185 3.56 ;
        RECT 4.945 2.32 5.105 3.56 ;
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
        RECT 0.18 0.22 0.34 1.06 ;
        RECT 1.2 0.22 1.36 1.06 ;
        RECT 2.22 0.22 2.38 1.06 ;
        RECT 3.24 0.22 3.4 1.06 ;
        RECT 4.26 0.22 4.42 1.06 ;
        RECT 6.495 0.22 6.655 1.06 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.69 1 0.85 1.44 ;
      RECT 1.71 1 1.87 1.44 ;
      RECT 2.73 1 2.89 1.44 ;
      RECT 3.75 1 3.91 1.44 ;
      RECT 0.69 1.44 6.565 1.6 ;
      RECT 5.455 1.6 5.615 2.38 ;
  END
END isb_dor8_fl_1

END LIBRARY
