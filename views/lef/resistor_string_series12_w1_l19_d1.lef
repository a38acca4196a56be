VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO resistor_string_series12_w1_l19_d1
  CLASS BLOCK ;
  FOREIGN resistor_string_series12_w1_l19_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 30.6 BY 23.42 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.82 1.78 4.78 2.08 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.82 1.78 26.78 2.08 ;
    END
  END b
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 30.5 0.6 ;
      LAYER Metal1 ;
        RECT 0.1 22.82 30.5 23.32 ;
      LAYER Metal1 ;
        RECT 0.1 0.1 0.6 23.32 ;
      LAYER Metal1 ;
        RECT 30 0.1 30.5 23.32 ;
    END
  END sub
  OBS
    LAYER Metal1 ;
      RECT 1.82 0.6 2.78 2.08 ;
      RECT 5.82 1.78 8.78 2.08 ;
      RECT 9.82 1.78 12.78 2.08 ;
      RECT 13.82 1.78 16.78 2.08 ;
      RECT 17.82 1.78 20.78 2.08 ;
      RECT 21.82 1.78 24.78 2.08 ;
      RECT 27.82 0.6 28.78 2.08 ;
      RECT 3.82 21.34 6.78 21.64 ;
      RECT 7.82 21.34 10.78 21.64 ;
      RECT 11.82 21.34 14.78 21.64 ;
      RECT 15.82 21.34 18.78 21.64 ;
      RECT 19.82 21.34 22.78 21.64 ;
      RECT 23.82 21.34 26.78 21.64 ;
      RECT 1.82 21.34 2.78 22.82 ;
      RECT 27.82 21.34 28.78 22.82 ;
  END
END resistor_string_series12_w1_l19_d1

END LIBRARY
