VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO two_pins
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 10 BY 10 ;
  PIN vdd
    PORT
      LAYER met4 ;
        RECT 0.0 0.0 10.0 1.0 ;
    END
  END vdd
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 9.0 4.0 10.0 5.0 ;
    END
  END out
END two_pins
END LIBRARY
