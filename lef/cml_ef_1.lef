VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_ef_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 19.200 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.470 32.515 2.860 32.815 ;
      LAYER Metal3 ;
        RECT 2.710 32.515 3.010 32.815 ;
      LAYER Metal3 ;
        RECT 2.860 32.515 3.250 32.815 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.020 32.515 11.410 32.815 ;
      LAYER Metal3 ;
        RECT 11.260 32.515 11.560 32.815 ;
      LAYER Metal3 ;
        RECT 11.410 32.515 11.800 32.815 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.065 4.165 1.630 4.465 ;
      LAYER Metal3 ;
        RECT 1.065 4.165 2.190 5.495 ;
      LAYER Metal3 ;
        RECT 1.630 4.165 5.100 5.290 ;
      LAYER Metal3 ;
        RECT 4.200 4.165 6.000 5.495 ;
      LAYER Metal3 ;
        RECT 5.100 4.165 6.000 4.465 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.750 7.210 14.550 8.540 ;
      LAYER Metal3 ;
        RECT 13.650 7.210 14.550 7.510 ;
      LAYER Metal3 ;
        RECT 2.500 7.210 3.065 7.510 ;
      LAYER Metal3 ;
        RECT 2.500 7.210 3.625 8.540 ;
      LAYER Metal3 ;
        RECT 3.065 7.210 13.650 8.335 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 19.200 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 19.200 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 19.200 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 19.200 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 19.200 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.000 1.680 19.200 39.900 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 19.200 41.580 ;
      LAYER Metal3 DESIGNRULEWIDTH 0.300 ;
        RECT 2.500 6.430 6.000 6.730 ;
  END
END cml_ef_1

END LIBRARY
