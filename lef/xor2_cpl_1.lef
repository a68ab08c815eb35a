VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xor2_cpl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xor2_cpl_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2812 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 2.56 1.015 3.26 ;
        RECT 0.685 0.48 0.845 3.26 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2812 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.945 0.48 3.105 2.1 ;
        RECT 2.945 1.4 3.665 2.1 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.4 2.255 2.1 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 0.4 2.255 1.1 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4644 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 1.4 5.895 2.1 ;
        RECT 5.295 0.48 5.455 3.3 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4644 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.275 0.48 4.435 3.3 ;
        RECT 4.275 1.4 4.995 2.1 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 1.765 3.07 1.925 4 ;
        RECT 3.005 3.07 3.165 4 ;
        RECT 3.765 2.74 3.925 4 ;
        RECT 4.785 2.74 4.945 4 ;
        RECT 5.805 2.74 5.965 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 4.785 -0.22 4.945 1.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.48 0.335 2.36 ;
      RECT 1.195 0.48 1.355 3.33 ;
      RECT 1.195 2.63 2.085 2.79 ;
      RECT 2.435 0.48 2.595 3.33 ;
      RECT 3.455 0.48 3.615 1.22 ;
      RECT 3.455 0.79 4.065 0.95 ;
      RECT 3.905 0.74 4.065 2.54 ;
  END
END xor2_cpl_1

END LIBRARY
