VERSION 5.7 ;
MACRO broken
  CLASS BLOCK ;
  SIZE 10 BY ;
  PIN a
    DIRECTION SIDEWAYS ;
END LIBRARY
