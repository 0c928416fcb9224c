VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 36.000 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.710 22.960 2.860 23.260 ;
      LAYER Metal3 ;
        RECT 2.710 22.960 3.010 23.260 ;
      LAYER Metal3 ;
        RECT 2.860 22.960 28.510 23.260 ;
      LAYER Metal3 ;
        RECT 28.360 22.960 28.660 23.260 ;
      LAYER Metal3 ;
        RECT 28.510 22.960 28.660 23.260 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.260 24.535 11.410 24.835 ;
      LAYER Metal3 ;
        RECT 11.260 24.535 11.560 24.835 ;
      LAYER Metal3 ;
        RECT 11.410 24.535 19.960 24.835 ;
      LAYER Metal3 ;
        RECT 19.810 24.535 20.110 24.835 ;
      LAYER Metal3 ;
        RECT 19.960 24.535 20.110 24.835 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.750 26.215 13.650 26.515 ;
      LAYER Metal3 ;
        RECT 12.750 26.215 14.550 28.015 ;
      LAYER Metal3 ;
        RECT 13.650 26.215 20.455 28.015 ;
      LAYER Metal3 ;
        RECT 19.555 26.215 21.355 28.015 ;
      LAYER Metal3 ;
        RECT 20.455 26.215 22.200 27.115 ;
      LAYER Metal3 ;
        RECT 21.300 26.215 23.100 28.015 ;
      LAYER Metal3 ;
        RECT 22.200 26.215 25.685 28.015 ;
      LAYER Metal3 ;
        RECT 24.785 26.215 26.585 28.015 ;
      LAYER Metal3 ;
        RECT 25.685 26.215 26.585 26.515 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.445 29.365 19.245 31.165 ;
      LAYER Metal3 ;
        RECT 18.345 29.365 27.795 30.265 ;
      LAYER Metal3 ;
        RECT 26.895 29.365 28.695 31.165 ;
      LAYER Metal3 ;
        RECT 27.795 29.365 30.750 31.165 ;
      LAYER Metal3 ;
        RECT 29.850 29.365 31.650 31.165 ;
      LAYER Metal3 ;
        RECT 30.750 29.365 31.650 29.665 ;
      LAYER Metal3 ;
        RECT 4.200 29.365 5.100 29.665 ;
      LAYER Metal3 ;
        RECT 4.200 29.365 6.000 31.165 ;
      LAYER Metal3 ;
        RECT 5.100 29.365 18.345 31.165 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 36.000 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 36.000 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 36.000 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 36.000 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 36.000 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.000 1.680 36.000 39.900 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 36.000 41.580 ;
      LAYER Metal3 DESIGNRULEWIDTH 1.800 ;
        RECT 10.515 3.010 11.415 3.310 ;
        RECT 11.260 23.755 20.110 24.055 ;
        RECT 12.750 16.660 14.550 18.460 ;
        RECT 12.750 28.585 26.585 28.885 ;
        RECT 13.650 16.660 14.550 16.960 ;
        RECT 19.810 16.660 19.960 16.960 ;
        RECT 19.810 16.660 20.110 16.960 ;
        RECT 19.960 16.660 22.200 16.960 ;
        RECT 2.710 16.660 2.860 16.960 ;
        RECT 2.710 16.660 3.010 16.960 ;
        RECT 2.860 16.660 5.100 16.960 ;
        RECT 21.300 16.660 23.100 18.460 ;
        RECT 21.300 3.010 22.200 3.310 ;
        RECT 21.300 3.010 23.100 4.810 ;
        RECT 21.300 7.105 22.200 7.405 ;
        RECT 21.300 7.105 23.100 8.905 ;
        RECT 22.200 16.660 30.750 18.460 ;
        RECT 22.200 3.010 27.615 4.810 ;
        RECT 22.200 7.105 23.100 7.405 ;
        RECT 26.715 3.010 28.515 4.810 ;
        RECT 27.615 3.010 28.515 3.310 ;
        RECT 29.850 16.660 31.650 18.460 ;
        RECT 30.750 16.660 31.650 16.960 ;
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
END cml_buf_2

END LIBRARY
