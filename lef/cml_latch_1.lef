VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_latch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 36.000 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN D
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
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.020 24.010 11.410 24.310 ;
      LAYER Metal3 ;
        RECT 11.260 24.010 11.560 24.310 ;
      LAYER Metal3 ;
        RECT 11.410 24.010 11.800 24.310 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.500 32.515 6.890 32.815 ;
      LAYER Metal3 ;
        RECT 6.740 32.515 7.040 32.815 ;
      LAYER Metal3 ;
        RECT 6.890 32.515 7.280 32.815 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 22.890 32.515 23.280 32.815 ;
      LAYER Metal3 ;
        RECT 23.130 32.515 23.430 32.815 ;
      LAYER Metal3 ;
        RECT 23.280 32.515 23.670 32.815 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.750 25.585 13.650 25.885 ;
      LAYER Metal3 ;
        RECT 12.750 25.585 14.550 27.385 ;
      LAYER Metal3 ;
        RECT 13.650 25.585 19.960 27.385 ;
      LAYER Metal3 ;
        RECT 19.810 25.585 20.110 27.385 ;
      LAYER Metal3 ;
        RECT 19.960 25.585 30.750 27.385 ;
      LAYER Metal3 ;
        RECT 29.850 25.585 31.650 27.385 ;
      LAYER Metal3 ;
        RECT 30.750 25.585 33.885 27.385 ;
      LAYER Metal3 ;
        RECT 32.985 25.585 34.785 27.385 ;
      LAYER Metal3 ;
        RECT 33.885 25.585 34.785 25.885 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.205 28.735 21.005 30.535 ;
      LAYER Metal3 ;
        RECT 20.105 28.735 22.200 30.535 ;
      LAYER Metal3 ;
        RECT 21.300 28.735 23.100 30.535 ;
      LAYER Metal3 ;
        RECT 22.200 28.735 28.510 29.035 ;
      LAYER Metal3 ;
        RECT 28.360 28.735 28.660 29.035 ;
      LAYER Metal3 ;
        RECT 28.510 28.735 28.660 29.035 ;
      LAYER Metal3 ;
        RECT 4.200 28.735 5.100 29.035 ;
      LAYER Metal3 ;
        RECT 4.200 28.735 6.000 30.535 ;
      LAYER Metal3 ;
        RECT 5.100 28.735 20.105 30.535 ;
    END
  END Q_N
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
        RECT 1.065 12.355 1.630 12.655 ;
        RECT 1.065 12.355 2.190 13.685 ;
        RECT 1.630 12.355 2.860 13.480 ;
        RECT 12.750 21.910 14.550 23.710 ;
        RECT 12.750 27.955 28.660 28.255 ;
        RECT 13.650 21.910 14.550 22.210 ;
        RECT 15.205 12.355 15.765 12.655 ;
        RECT 15.205 12.355 16.330 13.685 ;
        RECT 15.765 12.355 19.960 13.480 ;
        RECT 19.810 12.355 20.110 13.480 ;
        RECT 19.945 10.255 21.745 12.055 ;
        RECT 19.945 3.010 20.845 3.310 ;
        RECT 19.945 3.010 21.745 4.810 ;
        RECT 19.960 12.355 25.520 13.480 ;
        RECT 2.710 12.355 3.010 13.480 ;
        RECT 2.860 12.355 9.130 13.480 ;
        RECT 20.845 10.255 22.200 12.055 ;
        RECT 20.845 3.010 26.260 4.810 ;
        RECT 21.300 10.255 23.100 12.055 ;
        RECT 21.300 21.910 22.200 22.210 ;
        RECT 21.300 21.910 23.100 23.710 ;
        RECT 22.200 10.255 23.100 10.555 ;
        RECT 22.200 21.910 30.750 23.710 ;
        RECT 24.620 12.355 26.420 13.685 ;
        RECT 25.360 3.010 27.160 4.810 ;
        RECT 25.520 12.355 26.420 12.655 ;
        RECT 26.260 3.010 27.160 3.310 ;
        RECT 29.850 21.910 31.650 23.710 ;
        RECT 30.750 21.910 31.650 22.210 ;
        RECT 4.200 10.255 5.100 10.555 ;
        RECT 4.200 10.255 6.000 12.055 ;
        RECT 4.200 21.910 5.100 22.210 ;
        RECT 4.200 21.910 6.000 23.710 ;
        RECT 5.100 10.255 20.845 12.055 ;
        RECT 5.100 21.910 13.650 23.710 ;
        RECT 8.230 12.355 10.030 13.685 ;
        RECT 9.130 12.355 10.030 12.655 ;
  END
END cml_latch_1

END LIBRARY
