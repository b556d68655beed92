# isb_dlat_1, written by isobleed.lef from build/gds/isb_dlat_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_dlat_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_dlat_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.925 1.575 1.405 1.785 ;
        RECT 0.925 1.785 1.185 1.82 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.92 1.155 1.405 1.18 ;
        RECT 0.52 1.18 1.58 1.34 ;
        RECT 0.92 1.34 1.405 1.365 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.94 0.54 6.1 1.575 ;
        RECT 5.72 1.575 6.15 1.785 ;
        RECT 5.94 1.785 6.1 3.05 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.15 2.79 3.31 3.56 ;
        RECT 4.29 2.79 4.45 3.56 ;
        RECT 0.69 2.94 0.85 3.56 ;
        RECT 5.43 2.94 5.59 3.56 ;
        RECT 6.45 2.94 6.61 3.56 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.69 0.22 0.85 0.8 ;
        RECT 3.15 0.22 3.31 0.8 ;
        RECT 4.29 0.22 4.45 0.8 ;
        RECT 5.43 0.22 5.59 0.8 ;
        RECT 6.45 0.22 6.61 0.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.54 0.34 2.14 ;
      RECT 1.76 0.54 1.92 3.05 ;
      RECT 2.27 0.54 2.43 0.98 ;
      RECT 3.72 0.54 3.88 1.6 ;
      RECT 4.86 0.54 5.02 2.11 ;
      RECT 2.27 0.98 3.47 1.14 ;
      RECT 2.27 1.32 2.68 1.48 ;
      RECT 2.27 1.48 2.43 2.11 ;
      RECT 2.9 1.6 4.61 1.76 ;
      RECT 3.72 1.76 3.88 3.05 ;
      RECT 2.1 2.11 2.43 2.27 ;
      RECT 4.86 2.11 5.75 2.27 ;
      RECT 0.18 2.14 1.58 2.3 ;
      RECT 4.86 2.27 5.02 3.05 ;
      RECT 0.18 2.3 0.34 3.05 ;
      RECT 2.27 2.45 3.47 2.61 ;
      RECT 2.27 2.61 2.43 3.05 ;
  END
END isb_dlat_1

END LIBRARY
