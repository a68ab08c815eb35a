VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xor2_cpl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xor2_cpl_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2812 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.3 2.035 2.2 ;
        RECT 1.705 0.94 1.865 2.2 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2812 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.575 1.3 4.075 2.2 ;
        RECT 3.745 0.48 3.905 2.2 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.555 1.56 3.055 2.2 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.555 0.78 3.055 1.38 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.4 0.645 2 ;
        RECT 0.175 0.48 0.335 3.3 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.21 1.3 5.67 2.1 ;
        RECT 5.275 0.48 5.435 3.3 ;
    END
  END X_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.685 2.18 0.845 4 ;
        RECT 1.765 3.07 1.925 4 ;
        RECT 2.275 3.07 2.435 4 ;
        RECT 4.765 2.18 4.925 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.685 -0.22 0.845 1.22 ;
        RECT 4.765 -0.22 4.925 1.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.825 1.62 1.355 1.78 ;
      RECT 1.195 0.44 1.355 3.33 ;
      RECT 1.195 0.44 3.395 0.6 ;
      RECT 1.195 2.73 2.62 2.89 ;
      RECT 1.535 2.38 4.415 2.54 ;
      RECT 2.215 0.94 2.375 2.54 ;
      RECT 2.845 2.38 3.005 3.33 ;
      RECT 3.235 0.44 3.395 1.22 ;
      RECT 4.255 0.48 4.415 2.54 ;
      RECT 4.255 1.62 5.03 1.78 ;
  END
END xor2_cpl_1

END LIBRARY
