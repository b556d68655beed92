# isb_dor8_fl_1, written by isobleed.lef from build/gds/isb_dor8_fl_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_dor8_fl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_dor8_fl_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 1.98 0.605 2.38 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.955 1.45 1.115 1.48 ;
        RECT 0.695 1.48 1.115 1.8 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 1.98 1.825 2.38 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.975 1.45 2.135 1.48 ;
        RECT 1.955 1.48 2.245 1.8 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.375 1.98 2.665 2.38 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.995 1.45 3.155 1.48 ;
        RECT 2.795 1.48 3.155 1.8 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.505 1.98 3.925 2.38 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.915 1.45 4.075 1.48 ;
        RECT 3.635 1.48 4.075 1.8 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.605 1.06 6.025 1.48 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.78 0.5 4.94 1.155 ;
        RECT 4.78 1.155 5.185 1.51 ;
        RECT 4.27 1.51 5.275 1.67 ;
        RECT 4.27 1.67 4.43 3.26 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.78 2.68 4.94 3.56 ;
        RECT 5.86 3.02 6.02 3.56 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.19 0.22 0.35 0.76 ;
        RECT 1.21 0.22 1.37 0.76 ;
        RECT 2.23 0.22 2.39 0.76 ;
        RECT 3.25 0.22 3.41 0.76 ;
        RECT 4.27 0.22 4.43 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.7 0.86 0.94 ;
      RECT 1.72 0.7 1.88 0.94 ;
      RECT 2.74 0.7 2.9 0.94 ;
      RECT 3.76 0.7 3.92 0.94 ;
      RECT 0.7 0.94 4.585 1.1 ;
      RECT 4.425 1.1 4.585 1.33 ;
      RECT 4.625 1.95 4.785 2 ;
      RECT 4.625 2 5.51 2.16 ;
      RECT 4.625 2.16 4.785 2.21 ;
      RECT 5.35 2.16 5.51 3.08 ;
  END
END isb_dor8_fl_1

END LIBRARY
