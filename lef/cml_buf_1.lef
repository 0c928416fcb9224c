VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_1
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
        RECT 2.470 22.960 2.860 23.260 ;
      LAYER Metal3 ;
        RECT 2.710 22.960 3.010 23.260 ;
      LAYER Metal3 ;
        RECT 2.860 22.960 3.250 23.260 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.020 22.960 11.410 23.260 ;
      LAYER Metal3 ;
        RECT 11.260 22.960 11.560 23.260 ;
      LAYER Metal3 ;
        RECT 11.410 22.960 11.800 23.260 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.750 28.315 14.550 30.115 ;
      LAYER Metal3 ;
        RECT 13.650 28.315 14.550 28.615 ;
      LAYER Metal3 ;
        RECT 6.125 28.315 7.025 28.615 ;
      LAYER Metal3 ;
        RECT 6.125 28.315 7.925 30.115 ;
      LAYER Metal3 ;
        RECT 7.025 28.315 13.650 30.115 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.015 26.215 4.915 26.515 ;
      LAYER Metal3 ;
        RECT 4.015 26.215 5.815 28.015 ;
      LAYER Metal3 ;
        RECT 4.200 26.215 6.000 28.015 ;
      LAYER Metal3 ;
        RECT 4.915 26.215 5.100 28.015 ;
      LAYER Metal3 ;
        RECT 5.100 26.215 6.000 26.515 ;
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
      LAYER Metal3 DESIGNRULEWIDTH 1.800 ;
        RECT 10.515 3.010 11.415 3.310 ;
        RECT 12.750 16.660 14.550 18.460 ;
        RECT 13.650 16.660 14.550 16.960 ;
        RECT 2.710 16.660 2.860 16.960 ;
        RECT 2.710 16.660 3.010 16.960 ;
        RECT 2.860 16.660 5.100 16.960 ;
        RECT 4.200 16.660 6.000 18.460 ;
        RECT 4.200 3.010 5.100 3.310 ;
        RECT 4.200 3.010 6.000 4.810 ;
        RECT 4.200 7.105 5.100 7.405 ;
        RECT 4.200 7.105 6.000 8.905 ;
        RECT 5.100 16.660 13.650 18.460 ;
        RECT 5.100 3.010 10.515 4.810 ;
        RECT 5.100 7.105 6.000 7.405 ;
        RECT 9.615 3.010 11.415 4.810 ;
  END
END cml_buf_1

END LIBRARY
