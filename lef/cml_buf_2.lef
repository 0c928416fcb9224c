VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 37.440 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.920 22.960 3.070 23.260 ;
      LAYER Metal3 ;
        RECT 2.920 22.960 3.220 23.260 ;
      LAYER Metal3 ;
        RECT 20.845 22.960 21.145 23.260 ;
      LAYER Metal3 ;
        RECT 20.995 22.960 21.145 23.260 ;
      LAYER Metal3 ;
        RECT 3.070 22.960 20.995 23.260 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.880 24.535 12.030 24.835 ;
      LAYER Metal3 ;
        RECT 11.880 24.535 12.180 24.835 ;
      LAYER Metal3 ;
        RECT 12.030 24.535 29.955 24.835 ;
      LAYER Metal3 ;
        RECT 29.805 24.535 30.105 24.835 ;
      LAYER Metal3 ;
        RECT 29.955 24.535 30.105 24.835 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.370 26.530 15.170 28.330 ;
      LAYER Metal3 ;
        RECT 14.270 26.530 25.765 27.430 ;
      LAYER Metal3 ;
        RECT 24.865 26.530 26.665 28.330 ;
      LAYER Metal3 ;
        RECT 25.765 26.530 32.195 28.330 ;
      LAYER Metal3 ;
        RECT 31.295 26.530 33.095 28.330 ;
      LAYER Metal3 ;
        RECT 32.195 26.530 33.095 26.830 ;
      LAYER Metal3 ;
        RECT 6.940 26.530 7.840 26.830 ;
      LAYER Metal3 ;
        RECT 6.940 26.530 8.740 28.330 ;
      LAYER Metal3 ;
        RECT 7.840 26.530 14.270 28.330 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.335 29.680 24.135 31.480 ;
      LAYER Metal3 ;
        RECT 22.755 29.680 24.555 31.480 ;
      LAYER Metal3 ;
        RECT 23.235 29.680 23.655 31.480 ;
      LAYER Metal3 ;
        RECT 23.655 29.680 24.555 29.980 ;
      LAYER Metal3 ;
        RECT 4.410 29.680 5.310 29.980 ;
      LAYER Metal3 ;
        RECT 4.410 29.680 6.210 31.480 ;
      LAYER Metal3 ;
        RECT 4.830 29.680 6.630 31.480 ;
      LAYER Metal3 ;
        RECT 5.310 29.680 5.730 31.480 ;
      LAYER Metal3 ;
        RECT 5.730 29.680 23.235 30.580 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 37.440 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 37.440 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 37.440 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 37.440 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 37.440 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.000 1.680 37.440 39.900 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 37.440 41.580 ;
      LAYER Metal3 DESIGNRULEWIDTH 1.800 ;
        RECT 11.880 23.755 21.145 24.055 ;
        RECT 11.895 3.010 13.695 4.810 ;
        RECT 12.795 3.010 13.695 3.310 ;
        RECT 13.370 16.660 15.170 18.460 ;
        RECT 14.270 16.660 15.170 16.960 ;
        RECT 22.335 16.660 23.235 16.960 ;
        RECT 22.335 16.660 24.135 18.460 ;
        RECT 22.335 3.010 23.235 3.310 ;
        RECT 22.335 3.010 24.135 4.810 ;
        RECT 22.335 7.105 23.235 7.405 ;
        RECT 22.335 7.105 24.135 8.905 ;
        RECT 23.235 16.660 25.475 18.460 ;
        RECT 23.235 3.010 30.720 4.810 ;
        RECT 23.235 7.105 27.715 8.905 ;
        RECT 25.325 16.660 25.625 18.460 ;
        RECT 25.475 16.660 27.715 18.460 ;
        RECT 26.815 16.660 28.615 18.460 ;
        RECT 26.815 7.105 28.615 8.905 ;
        RECT 27.715 16.660 32.195 18.460 ;
        RECT 27.715 7.105 28.615 7.405 ;
        RECT 29.820 3.010 31.620 4.810 ;
        RECT 30.720 3.010 31.620 3.310 ;
        RECT 31.295 16.660 33.095 18.460 ;
        RECT 32.195 16.660 33.095 16.960 ;
        RECT 4.410 16.660 5.310 16.960 ;
        RECT 4.410 16.660 6.210 18.460 ;
        RECT 4.410 3.010 5.310 3.310 ;
        RECT 4.410 3.010 6.210 4.810 ;
        RECT 4.410 7.105 5.310 7.405 ;
        RECT 4.410 7.105 6.210 8.905 ;
        RECT 5.310 16.660 7.550 18.460 ;
        RECT 5.310 3.010 12.795 4.810 ;
        RECT 5.310 7.105 9.790 8.905 ;
        RECT 6.940 28.900 24.555 29.200 ;
        RECT 7.400 16.660 7.700 18.460 ;
        RECT 7.550 16.660 9.790 18.460 ;
        RECT 8.890 16.660 10.690 18.460 ;
        RECT 8.890 7.105 10.690 8.905 ;
        RECT 9.790 16.660 14.270 18.460 ;
        RECT 9.790 7.105 10.690 7.405 ;
  END
END cml_buf_2

END LIBRARY
