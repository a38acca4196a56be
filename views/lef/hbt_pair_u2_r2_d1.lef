VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hbt_pair_u2_r2_d1
  CLASS BLOCK ;
  FOREIGN hbt_pair_u2_r2_d1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 58.1 BY 20.31 ;
  SYMMETRY X Y ;
  PIN ca
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.45 12.36 47.65 12.66 ;
    END
  END ca
  PIN cb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.45 13.56 40.65 13.86 ;
    END
  END cb
  PIN cr
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.45 14.76 33.65 15.06 ;
    END
  END cr
  PIN ea
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.45 15.96 47.65 16.26 ;
    END
  END ea
  PIN eb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.45 17.16 40.65 17.46 ;
    END
  END eb
  PIN er
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.45 18.36 33.65 18.66 ;
    END
  END er
  PIN ba
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.45 4.05 47.65 4.35 ;
    END
  END ba
  PIN bb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.45 2.85 40.65 3.15 ;
    END
  END bb
  PIN br
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.45 1.65 33.65 1.95 ;
    END
  END br
  PIN sub
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 58 0.6 ;
      LAYER Metal1 ;
        RECT 0.1 19.71 58 20.21 ;
      LAYER Metal1 ;
        RECT 0.1 0.1 0.6 20.21 ;
      LAYER Metal1 ;
        RECT 57.5 0.1 58 20.21 ;
    END
  END sub
  OBS
    LAYER Metal1 ;
      RECT 3.575 6.87 5.525 7.11 ;
      RECT 10.575 6.87 12.525 7.11 ;
      RECT 17.575 6.87 19.525 7.11 ;
      RECT 24.575 6.87 26.525 7.11 ;
      RECT 31.575 6.87 33.525 7.11 ;
      RECT 38.575 6.87 40.525 7.11 ;
      RECT 45.575 6.87 47.525 7.11 ;
      RECT 52.575 6.87 54.525 7.11 ;
      RECT 4.2 7.345 4.9 8.9 ;
      RECT 11.2 7.345 11.9 8.9 ;
      RECT 18.2 7.345 18.9 8.9 ;
      RECT 25.2 7.345 25.9 8.9 ;
      RECT 32.2 7.345 32.9 8.9 ;
      RECT 39.2 7.345 39.9 8.9 ;
      RECT 46.2 7.345 46.9 8.9 ;
      RECT 53.2 7.345 53.9 8.9 ;
      RECT 3.625 9.14 5.475 9.38 ;
      RECT 10.625 9.14 12.475 9.38 ;
      RECT 17.625 9.14 19.475 9.38 ;
      RECT 24.625 9.14 26.475 9.38 ;
      RECT 31.625 9.14 33.475 9.38 ;
      RECT 38.625 9.14 40.475 9.38 ;
      RECT 45.625 9.14 47.475 9.38 ;
      RECT 52.625 9.14 54.475 9.38 ;
    LAYER Metal2 ;
      RECT 4.35 0.15 4.75 7.11 ;
      RECT 11.35 4 11.75 7.11 ;
      RECT 18.35 2.8 18.75 7.11 ;
      RECT 25.35 1.6 25.75 7.11 ;
      RECT 32.35 1.6 32.75 7.11 ;
      RECT 39.35 2.8 39.75 7.11 ;
      RECT 46.35 4 46.75 7.11 ;
      RECT 53.35 0.15 53.75 7.11 ;
      RECT 10.75 9.14 11.15 12.71 ;
      RECT 45.75 9.14 46.15 12.71 ;
      RECT 17.75 9.14 18.15 13.91 ;
      RECT 38.75 9.14 39.15 13.91 ;
      RECT 24.75 9.14 25.15 15.11 ;
      RECT 31.75 9.14 32.15 15.11 ;
      RECT 11.95 8.9 12.35 16.31 ;
      RECT 10.625 7.345 12.475 8.9 ;
      RECT 46.95 8.9 47.35 16.31 ;
      RECT 45.625 7.345 47.475 8.9 ;
      RECT 18.95 8.9 19.35 17.51 ;
      RECT 17.625 7.345 19.475 8.9 ;
      RECT 39.95 8.9 40.35 17.51 ;
      RECT 38.625 7.345 40.475 8.9 ;
      RECT 25.95 8.9 26.35 18.71 ;
      RECT 24.625 7.345 26.475 8.9 ;
      RECT 32.95 8.9 33.35 18.71 ;
      RECT 31.625 7.345 33.475 8.9 ;
      RECT 3.75 9.14 4.15 20.16 ;
      RECT 4.95 8.9 5.35 20.16 ;
      RECT 3.625 7.345 5.475 8.9 ;
      RECT 52.75 9.14 53.15 20.16 ;
      RECT 53.95 8.9 54.35 20.16 ;
      RECT 52.625 7.345 54.475 8.9 ;
    LAYER Metal3 ;
      RECT 25.35 1.6 25.75 1.65 ;
      RECT 32.35 1.6 32.75 1.65 ;
      RECT 25.35 1.95 25.75 2 ;
      RECT 32.35 1.95 32.75 2 ;
      RECT 18.35 2.8 18.75 2.85 ;
      RECT 39.35 2.8 39.75 2.85 ;
      RECT 18.35 3.15 18.75 3.2 ;
      RECT 39.35 3.15 39.75 3.2 ;
      RECT 11.35 4 11.75 4.05 ;
      RECT 46.35 4 46.75 4.05 ;
      RECT 11.35 4.35 11.75 4.4 ;
      RECT 46.35 4.35 46.75 4.4 ;
      RECT 10.75 12.31 11.15 12.36 ;
      RECT 45.75 12.31 46.15 12.36 ;
      RECT 10.75 12.66 11.15 12.71 ;
      RECT 45.75 12.66 46.15 12.71 ;
      RECT 17.75 13.51 18.15 13.56 ;
      RECT 38.75 13.51 39.15 13.56 ;
      RECT 17.75 13.86 18.15 13.91 ;
      RECT 38.75 13.86 39.15 13.91 ;
      RECT 24.75 14.71 25.15 14.76 ;
      RECT 31.75 14.71 32.15 14.76 ;
      RECT 24.75 15.06 25.15 15.11 ;
      RECT 31.75 15.06 32.15 15.11 ;
      RECT 11.95 15.91 12.35 15.96 ;
      RECT 46.95 15.91 47.35 15.96 ;
      RECT 11.95 16.26 12.35 16.31 ;
      RECT 46.95 16.26 47.35 16.31 ;
      RECT 18.95 17.11 19.35 17.16 ;
      RECT 39.95 17.11 40.35 17.16 ;
      RECT 18.95 17.46 19.35 17.51 ;
      RECT 39.95 17.46 40.35 17.51 ;
      RECT 25.95 18.31 26.35 18.36 ;
      RECT 32.95 18.31 33.35 18.36 ;
      RECT 25.95 18.66 26.35 18.71 ;
      RECT 32.95 18.66 33.35 18.71 ;
  END
END hbt_pair_u2_r2_d1

END LIBRARY
