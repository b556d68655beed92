# isb_dcmp4_ss_1, written by isobleed.lef from build/gds/isb_dcmp4_ss_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO isb_dcmp4_ss_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isb_dcmp4_ss_1 0 0 ;
  SIZE 26.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.915 2.835 4.345 3.045 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.36 2.835 9.805 3.045 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.475 2.835 14.905 3.045 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.875 2.835 20.305 3.045 ;
    END
  END A3
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.81 2.835 5.24 3.045 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.215 2.835 10.645 3.045 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.38 2.835 15.81 3.045 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.715 2.835 21.145 3.045 ;
    END
  END B3
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.83 2.835 23.26 3.045 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.64 0.78 25.8 1.575 ;
        RECT 25.64 1.575 26.185 1.9 ;
        RECT 24.46 1.9 26.185 2.06 ;
        RECT 25.17 2.06 25.33 2.84 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 2.7 2.72 3.56 ;
        RECT 6.065 2.7 6.225 3.56 ;
        RECT 7.845 2.7 8.005 3.56 ;
        RECT 11.35 2.7 11.51 3.56 ;
        RECT 13.13 2.7 13.29 3.56 ;
        RECT 16.635 2.7 16.795 3.56 ;
        RECT 18.415 2.7 18.575 3.56 ;
        RECT 21.92 2.7 22.08 3.56 ;
        RECT 23.58 2.78 23.74 3.56 ;
        RECT 24.66 2.78 24.82 3.56 ;
        RECT 25.68 2.78 25.84 3.56 ;
        RECT 0 3.56 26.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 26.4 0.22 ;
        RECT 2.56 0.22 2.72 1.04 ;
        RECT 6.065 0.22 6.225 1.04 ;
        RECT 7.845 0.22 8.005 1.04 ;
        RECT 11.35 0.22 11.51 1.04 ;
        RECT 13.13 0.22 13.29 1.04 ;
        RECT 16.635 0.22 16.795 1.04 ;
        RECT 18.415 0.22 18.575 1.04 ;
        RECT 21.92 0.22 22.08 1.04 ;
        RECT 23.71 0.22 23.87 1.04 ;
        RECT 25.13 0.22 25.29 0.84 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.44 1.19 0.6 ;
      RECT 1.37 0.44 2.11 0.6 ;
      RECT 2.9 0.44 5.885 0.6 ;
      RECT 8.185 0.44 11.17 0.6 ;
      RECT 13.47 0.44 16.455 0.6 ;
      RECT 18.755 0.44 21.74 0.6 ;
      RECT 22.67 0.44 23.36 0.6 ;
      RECT 0.18 0.6 0.34 2.84 ;
      RECT 1.03 0.6 1.19 0.94 ;
      RECT 3.34 0.6 3.5 0.84 ;
      RECT 5.285 0.6 5.445 0.84 ;
      RECT 8.625 0.6 8.785 0.84 ;
      RECT 10.57 0.6 10.73 0.84 ;
      RECT 13.91 0.6 14.07 0.84 ;
      RECT 15.855 0.6 16.015 0.84 ;
      RECT 19.195 0.6 19.355 0.84 ;
      RECT 21.14 0.6 21.3 0.84 ;
      RECT 23.2 0.6 23.36 1.22 ;
      RECT 0.52 0.78 0.68 1.56 ;
      RECT 2.05 0.78 2.21 1.22 ;
      RECT 4.38 0.78 4.54 1.56 ;
      RECT 6.575 0.78 6.735 1.22 ;
      RECT 7.335 0.78 7.495 1.22 ;
      RECT 9.665 0.78 9.825 1.56 ;
      RECT 11.86 0.78 12.02 1.22 ;
      RECT 12.62 0.78 12.78 1.22 ;
      RECT 14.95 0.78 15.11 1.56 ;
      RECT 17.145 0.78 17.305 1.22 ;
      RECT 17.905 0.78 18.065 1.22 ;
      RECT 20.235 0.78 20.395 1.56 ;
      RECT 22.43 0.78 22.59 1.22 ;
      RECT 24.22 0.78 24.38 1.22 ;
      RECT 1.86 1.22 2.21 1.38 ;
      RECT 2.39 1.22 4.2 1.38 ;
      RECT 4.98 1.22 6.395 1.38 ;
      RECT 6.575 1.22 6.925 1.38 ;
      RECT 7.145 1.22 7.495 1.38 ;
      RECT 7.675 1.22 9.485 1.38 ;
      RECT 10.265 1.22 11.68 1.38 ;
      RECT 11.86 1.22 12.21 1.38 ;
      RECT 12.43 1.22 12.78 1.38 ;
      RECT 12.96 1.22 14.77 1.38 ;
      RECT 15.55 1.22 16.965 1.38 ;
      RECT 17.145 1.22 17.495 1.38 ;
      RECT 17.715 1.22 18.065 1.38 ;
      RECT 18.245 1.22 20.055 1.38 ;
      RECT 20.835 1.22 22.25 1.38 ;
      RECT 22.43 1.22 22.78 1.38 ;
      RECT 23.2 1.22 24.38 1.38 ;
      RECT 0.52 1.56 25.2 1.72 ;
      RECT 24.09 1.72 24.25 2.84 ;
      RECT 0.69 1.9 1.63 2.06 ;
      RECT 3.545 1.9 6.925 2.06 ;
      RECT 8.83 1.9 12.21 2.06 ;
      RECT 14.115 1.9 17.495 2.06 ;
      RECT 19.4 1.9 22.78 2.06 ;
      RECT 0.69 2.06 0.85 2.84 ;
      RECT 1.86 2.24 4.845 2.4 ;
      RECT 6.575 2.24 6.925 2.4 ;
      RECT 7.145 2.24 10.13 2.4 ;
      RECT 11.86 2.24 12.21 2.4 ;
      RECT 12.43 2.24 15.415 2.4 ;
      RECT 17.145 2.24 17.495 2.4 ;
      RECT 17.715 2.24 20.7 2.4 ;
      RECT 22.43 2.24 22.78 2.4 ;
      RECT 2.05 2.4 2.21 2.84 ;
      RECT 6.575 2.4 6.735 2.84 ;
      RECT 7.335 2.4 7.495 2.84 ;
      RECT 11.86 2.4 12.02 2.84 ;
      RECT 12.62 2.4 12.78 2.84 ;
      RECT 17.145 2.4 17.305 2.84 ;
      RECT 17.905 2.4 18.065 2.84 ;
      RECT 22.43 2.4 22.59 2.84 ;
  END
END isb_dcmp4_ss_1

END LIBRARY
