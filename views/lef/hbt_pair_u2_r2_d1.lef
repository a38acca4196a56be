VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hbt_pair_u2_r2_d1
  CLASS BLOCK ;
  FOREIGN hbt_pair_u2_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 58.1 BY 16.71 ;
  SYMMETRY X Y ;
  PIN ca
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 11.11 57.2 11.51 ;
    END
  END ca
  PIN cb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 11.91 57.2 12.31 ;
    END
  END cb
  PIN cr
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 12.71 57.2 13.11 ;
    END
  END cr
  PIN ea
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 13.51 57.2 13.91 ;
    END
  END ea
  PIN eb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 14.31 57.2 14.71 ;
    END
  END eb
  PIN er
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 15.11 57.2 15.51 ;
    END
  END er
  PIN ba
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 2.8 57.2 3.2 ;
    END
  END ba
  PIN bb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 2 57.2 2.4 ;
    END
  END bb
  PIN br
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.9 1.2 57.2 1.6 ;
    END
  END br
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 58 0.6 ;
      LAYER Metal1 ;
        RECT 0.1 16.11 58 16.61 ;
      LAYER Metal1 ;
        RECT 0.1 0.1 0.6 16.61 ;
      LAYER Metal1 ;
        RECT 57.5 0.1 58 16.61 ;
    END
  END sub
  OBS
    LAYER Metal1 ;
      RECT 3.575 5.67 5.525 5.91 ;
      RECT 10.575 5.67 12.525 5.91 ;
      RECT 17.575 5.67 19.525 5.91 ;
      RECT 24.575 5.67 26.525 5.91 ;
      RECT 31.575 5.67 33.525 5.91 ;
      RECT 38.575 5.67 40.525 5.91 ;
      RECT 45.575 5.67 47.525 5.91 ;
      RECT 52.575 5.67 54.525 5.91 ;
      RECT 4.2 6.145 4.9 7.7 ;
      RECT 11.2 6.145 11.9 7.7 ;
      RECT 18.2 6.145 18.9 7.7 ;
      RECT 25.2 6.145 25.9 7.7 ;
      RECT 32.2 6.145 32.9 7.7 ;
      RECT 39.2 6.145 39.9 7.7 ;
      RECT 46.2 6.145 46.9 7.7 ;
      RECT 53.2 6.145 53.9 7.7 ;
      RECT 3.625 7.94 5.475 8.18 ;
      RECT 10.625 7.94 12.475 8.18 ;
      RECT 17.625 7.94 19.475 8.18 ;
      RECT 24.625 7.94 26.475 8.18 ;
      RECT 31.625 7.94 33.475 8.18 ;
      RECT 38.625 7.94 40.475 8.18 ;
      RECT 45.625 7.94 47.475 8.18 ;
      RECT 52.625 7.94 54.475 8.18 ;
    LAYER Metal2 ;
      RECT 4.35 0.15 4.75 5.91 ;
      RECT 11.35 2.8 11.75 5.91 ;
      RECT 18.35 2 18.75 5.91 ;
      RECT 25.35 1.2 25.75 5.91 ;
      RECT 32.35 1.2 32.75 5.91 ;
      RECT 39.35 2 39.75 5.91 ;
      RECT 46.35 2.8 46.75 5.91 ;
      RECT 53.35 0.15 53.75 5.91 ;
      RECT 10.75 7.94 11.15 11.51 ;
      RECT 45.75 7.94 46.15 11.51 ;
      RECT 17.75 7.94 18.15 12.31 ;
      RECT 38.75 7.94 39.15 12.31 ;
      RECT 24.75 7.94 25.15 13.11 ;
      RECT 31.75 7.94 32.15 13.11 ;
      RECT 11.95 7.7 12.35 13.91 ;
      RECT 10.625 6.145 12.475 7.7 ;
      RECT 46.95 7.7 47.35 13.91 ;
      RECT 45.625 6.145 47.475 7.7 ;
      RECT 18.95 7.7 19.35 14.71 ;
      RECT 17.625 6.145 19.475 7.7 ;
      RECT 39.95 7.7 40.35 14.71 ;
      RECT 38.625 6.145 40.475 7.7 ;
      RECT 25.95 7.7 26.35 15.51 ;
      RECT 24.625 6.145 26.475 7.7 ;
      RECT 32.95 7.7 33.35 15.51 ;
      RECT 31.625 6.145 33.475 7.7 ;
      RECT 3.75 7.94 4.15 16.56 ;
      RECT 4.95 7.7 5.35 16.56 ;
      RECT 3.625 6.145 5.475 7.7 ;
      RECT 52.75 7.94 53.15 16.56 ;
      RECT 53.95 7.7 54.35 16.56 ;
      RECT 52.625 6.145 54.475 7.7 ;
  END
END hbt_pair_u2_r2_d1

END LIBRARY
