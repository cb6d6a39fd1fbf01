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
    USE 