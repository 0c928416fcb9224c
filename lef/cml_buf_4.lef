VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 72.000 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.815 22.960 2.965 23.260 ;
      LAYER Metal3 ;
        RECT 2.815 22.960 3.115 23.260 ;
      LAYER Metal3 ;
        RECT 2.965 22.960 29.235 23.260 ;
      LAYER Metal3 ;
        RECT 29.085 22.960 29.385 23.260 ;
      LAYER Metal3 ;
        RECT 29.235 22.960 38.095 23.260 ;
      LAYER Metal3 ;
        RECT 37.945 22.960 38.245 23.260 ;
      LAYER Metal3 ;
        RECT 38.095 22.960 64.365 23.260 ;
      LAYER Metal3 ;
        RECT 64.215 22.960 64.515 23.260 ;
      LAYER Metal3 ;
        RECT 64.365 22.960 64.515 23.260 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.675 24.535 11.825 24.835 ;
      LAYER Metal3 ;
        RECT 11.675 24.535 11.975 24.835 ;
      LAYER Metal3 ;
        RECT 11.825 24.535 20.685 24.835 ;
      LAYER Metal3 ;
        RECT 20.535 24.535 20.835 24.835 ;
      LAYER Metal3 ;
        RECT 20.685 24.535 46.955 24.835 ;
      LAYER Metal3 ;
        RECT 46.805 24.535 47.105 24.835 ;
      LAYER Metal3 ;
        RECT 46.955 24.535 55.505 24.835 ;
      LAYER Metal3 ;
        RECT 55.355 24.535 55.655 24.835 ;
      LAYER Metal3 ;
        RECT 55.505 24.535 55.655 24.835 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.165 26.530 14.965 28.330 ;
      LAYER Metal3 ;
        RECT 14.065 26.530 22.925 27.880 ;
      LAYER Metal3 ;
        RECT 22.025 26.530 23.825 29.230 ;
      LAYER Metal3 ;
        RECT 22.240 26.530 24.040 29.230 ;
      LAYER Metal3 ;
        RECT 22.925 26.530 23.140 29.230 ;
      LAYER Metal3 ;
        RECT 23.140 26.530 42.760 28.330 ;
      LAYER Metal3 ;
        RECT 41.860 26.530 43.660 29.230 ;
      LAYER Metal3 ;
        RECT 42.760 26.530 49.195 29.230 ;
      LAYER Metal3 ;
        RECT 48.295 26.530 50.095 29.230 ;
      LAYER Metal3 ;
        RECT 49.195 26.530 57.745 27.880 ;
      LAYER Metal3 ;
        RECT 56.845 26.530 58.645 28.330 ;
      LAYER Metal3 ;
        RECT 57.265 26.530 59.065 28.330 ;
      LAYER Metal3 ;
        RECT 57.745 26.530 58.165 28.330 ;
      LAYER Metal3 ;
        RECT 58.165 26.530 59.065 26.830 ;
      LAYER Metal3 ;
        RECT 6.835 26.530 7.735 26.830 ;
      LAYER Metal3 ;
        RECT 6.835 26.530 8.635 28.330 ;
      LAYER Metal3 ;
        RECT 7.735 26.530 14.065 28.330 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.350 30.520 26.150 33.220 ;
      LAYER Metal3 ;
        RECT 25.250 30.520 31.475 33.220 ;
      LAYER Metal3 ;
        RECT 30.575 30.520 32.375 33.220 ;
      LAYER Metal3 ;
        RECT 31.475 30.520 40.335 32.320 ;
      LAYER Metal3 ;
        RECT 39.435 30.520 41.235 33.220 ;
      LAYER Metal3 ;
        RECT 39.750 30.520 41.550 33.220 ;
      LAYER Metal3 ;
        RECT 4.305 30.520 5.205 30.820 ;
      LAYER Metal3 ;
        RECT 4.305 30.520 6.105 32.320 ;
      LAYER Metal3 ;
        RECT 4.725 30.520 6.525 32.320 ;
      LAYER Metal3 ;
        RECT 40.335 30.520 40.650 33.220 ;
      LAYER Metal3 ;
        RECT 40.650 30.520 60.275 31.870 ;
      LAYER Metal3 ;
        RECT 5.205 30.520 5.625 32.320 ;
      LAYER Metal3 ;
        RECT 5.625 30.520 25.250 31.870 ;
      LAYER Metal3 ;
        RECT 59.375 30.520 61.175 32.320 ;
      LAYER Metal3 ;
        RECT 60.275 30.520 66.605 32.320 ;
      LAYER Metal3 ;
        RECT 65.705 30.520 67.505 32.320 ;
      LAYER Metal3 ;
        RECT 66.605 30.520 67.505 30.820 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 72.000 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 72.000 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 72.000 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 72.000 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 72.000 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.000 1.680 72.000 39.900 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 72.000 41.580 ;
      LAYER Metal3 DESIGNRULEWIDTH 1.800 ;
        RECT 11.585 3.010 13.385 4.810 ;
        RECT 11.675 23.755 55.655 24.055 ;
        RECT 12.485 3.010 13.385 3.310 ;
        RECT 13.165 16.660 14.965 18.460 ;
        RECT 14.065 16.660 14.965 16.960 ;
        RECT 21.820 3.010 22.720 3.310 ;
        RECT 21.820 3.010 23.620 4.810 ;
        RECT 21.820 7.105 22.720 7.405 ;
        RECT 21.820 7.105 23.620 8.905 ;
        RECT 22.025 16.660 22.925 16.960 ;
        RECT 22.025 16.660 23.825 18.460 ;
        RECT 22.720 3.010 30.000 4.810 ;
        RECT 22.720 7.105 27.095 8.905 ;
        RECT 22.925 16.660 24.855 18.460 ;
        RECT 24.705 16.660 25.005 18.460 ;
        RECT 24.855 16.660 27.095 18.460 ;
        RECT 26.195 16.660 27.995 18.460 ;
        RECT 26.195 7.105 27.995 8.905 ;
        RECT 27.095 16.660 31.475 18.460 ;
        RECT 27.095 7.105 27.995 7.405 ;
        RECT 29.100 3.010 30.900 4.810 ;
        RECT 30.000 3.010 30.900 3.310 ;
        RECT 30.575 16.660 32.375 18.460 ;
        RECT 31.475 16.660 32.375 16.960 ;
        RECT 39.330 3.010 40.230 3.310 ;
        RECT 39.330 3.010 41.130 4.810 ;
        RECT 39.330 7.105 40.230 7.405 ;
        RECT 39.330 7.105 41.130 8.905 ;
        RECT 39.435 16.660 40.335 16.960 ;
        RECT 39.435 16.660 41.235 18.460 ;
        RECT 4.305 16.660 5.205 16.960 ;
        RECT 4.305 16.660 6.105 18.460 ;
        RECT 4.305 3.010 5.205 3.310 ;
        RECT 4.305 3.010 6.105 4.810 ;
        RECT 4.305 7.105 5.205 7.405 ;
        RECT 4.305 7.105 6.105 8.905 ;
        RECT 40.230 3.010 47.510 4.810 ;
        RECT 40.230 7.105 44.610 8.905 ;
        RECT 40.335 16.660 42.370 18.460 ;
        RECT 42.220 16.660 42.520 18.460 ;
        RECT 42.370 16.660 44.610 18.460 ;
        RECT 43.710 16.660 45.510 18.460 ;
        RECT 43.710 7.105 45.510 8.905 ;
        RECT 44.610 16.660 49.195 18.460 ;
        RECT 44.610 7.105 45.510 7.405 ;
        RECT 46.610 3.010 48.410 4.810 ;
        RECT 47.510 3.010 48.410 3.310 ;
        RECT 48.295 16.660 50.095 18.460 ;
        RECT 49.195 16.660 50.095 16.960 ;
        RECT 5.205 16.660 7.345 18.460 ;
        RECT 5.205 3.010 12.485 4.810 ;
        RECT 5.205 7.105 9.585 8.905 ;
        RECT 56.845 16.660 57.745 16.960 ;
        RECT 56.845 16.660 58.645 18.460 ;
        RECT 56.845 3.010 57.745 3.310 ;
        RECT 56.845 3.010 58.645 4.810 ;
        RECT 56.845 7.105 57.745 7.405 ;
        RECT 56.845 7.105 58.645 8.905 ;
        RECT 57.745 16.660 59.880 18.460 ;
        RECT 57.745 3.010 65.025 4.810 ;
        RECT 57.745 7.105 62.120 8.905 ;
        RECT 59.730 16.660 60.030 18.460 ;
        RECT 59.880 16.660 62.120 18.460 ;
        RECT 6.835 29.740 59.065 30.040 ;
        RECT 61.220 16.660 63.020 18.460 ;
        RECT 61.220 7.105 63.020 8.905 ;
        RECT 62.120 16.660 66.605 18.460 ;
        RECT 62.120 7.105 63.020 7.405 ;
        RECT 64.125 3.010 65.925 4.810 ;
        RECT 65.025 3.010 65.925 3.310 ;
        RECT 65.705 16.660 67.505 18.460 ;
        RECT 66.605 16.660 67.505 16.960 ;
        RECT 7.195 16.660 7.495 18.460 ;
        RECT 7.345 16.660 9.585 18.460 ;
        RECT 8.685 16.660 10.485 18.460 ;
        RECT 8.685 7.105 10.485 8.905 ;
        RECT 9.585 16.660 14.065 18.460 ;
        RECT 9.585 7.105 10.485 7.405 ;
  END
END cml_buf_4

END LIBRARY
