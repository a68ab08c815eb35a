VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xor2_cmos_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN xor2_cmos_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4576 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.34 1.27 2.5 2.36 ;
        RECT 2.34 1.66 3.32 2.36 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4576 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.01 1.24 1.71 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1264 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.42 0.89 2.14 1.59 ;
        RECT 1.74 0.89 1.9 2.86 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.69 3.02 0.85 4 ;
        RECT 2.99 3.02 3.15 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.69 -0.22 0.85 0.76 ;
        RECT 2.99 -0.22 3.15 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.5 0.34 3.2 ;
      RECT 0.18 2.4 1.53 2.56 ;
      RECT 1.15 0.55 2.69 0.71 ;
      RECT 1.15 3.07 2.69 3.23 ;
      RECT 1.37 1.89 1.53 2.56 ;
      RECT 2.77 1.32 3.66 1.48 ;
      RECT 3.5 0.5 3.66 3.2 ;
  END
END xor2_cmos_1

END LIBRARY
