# ==========================================================================================
# tests/cases/datasheet/abstract.lef: a block of two pins, 120 x 80.5 um
# ==========================================================================================
VERSION 5.7 ;
MACRO biquad
  CLASS BLOCK ;
  SIZE 120 BY 80.5 ;
  PIN IN1
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0 10 1 11 ;
    END
  END IN1
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 70 120 71 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 1 1 119 79 ;
  END
END biquad
END LIBRARY
