VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO demo_amp
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN demo_amp 0.000 0.000 ;
  SIZE 2.000 BY 4.000 ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 2.000 0.300 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.500 2.000 0.800 ;
    END
  END INN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.000 2.000 1.300 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 1.500 2.000 1.800 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 2.000 4.000 ;
  END
END demo_amp

END LIBRARY
