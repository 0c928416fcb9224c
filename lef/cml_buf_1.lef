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
        RECT 0.825 22.960 2.860 23.260 ;
      LAYER Metal3 ;
        RECT 2.710 22.960 3.010 23.260 ;
      LAYER Metal3 ;
        RECT 2.860 22.960 18.375 23.260 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 23.590 11.410 23.890 ;
      LAYER Metal3 ;
        RECT 11.260 23.590 11.560 23.890 ;
      LAYER Metal3 ;
        RECT 11.410 23.590 18.375 23.890 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 28.315 7.025 28.615 ;
      LAYER Metal3 ;
        RECT 12.750 28.315 14.550 30.115 ;
      LAYER Metal3 ;
        RECT 13.650 28.315 18.375 28.615 ;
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
        RECT 0.825 26.215 4.915 26.515 ;
      LAYER Metal3 ;
        RECT 4.015 26.215 5.815 28.015 ;
      LAYER Metal3 ;
        RECT 4.200 26.215 6.000 28.015 ;
      LAYER Metal3 ;
        RECT 4.915 26.215 5.100 28.015 ;
      LAYER Metal3 ;
        RECT 5.100 26.215 18.375 26.515 ;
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
        RECT 0.185 0.185 0.485 39.680 ;
        RECT 0.185 0.185 19.015 0.485 ;
        RECT 0.185 39.380 19.015 39.680 ;
        RECT 1.065 30.395 2.865 33.355 ;
        RECT 11.115 4.120 11.415 7.080 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.260 23.225 11.750 23.465 ;
        RECT 11.750 23.225 15.550 23.465 ;
        RECT 11.800 25.505 15.500 25.945 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.375 23.700 13.075 25.255 ;
        RECT 12.565 4.120 14.365 7.080 ;
        RECT 12.565 4.120 12.865 7.080 ;
        RECT 14.225 23.700 14.925 25.255 ;
        RECT 18.715 0.185 19.015 39.680 ;
        RECT 2.565 30.395 2.865 33.355 ;
        RECT 2.710 13.640 3.010 13.940 ;
        RECT 2.710 13.670 3.200 13.910 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.710 23.225 3.200 23.465 ;
        RECT 2.710 4.085 3.010 4.385 ;
        RECT 2.710 4.115 3.200 4.355 ;
        RECT 3.175 35.170 4.975 38.130 ;
        RECT 3.200 13.670 7.000 13.910 ;
        RECT 3.200 23.225 7.000 23.465 ;
        RECT 3.200 4.115 7.000 4.355 ;
        RECT 3.250 15.950 6.950 16.390 ;
        RECT 3.250 25.505 6.950 25.945 ;
        RECT 3.250 6.395 6.950 6.835 ;
        RECT 3.250 15.950 6.950 16.660 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 3.250 6.395 6.950 7.105 ;
        RECT 3.825 14.145 4.525 15.700 ;
        RECT 3.825 23.700 4.525 25.255 ;
        RECT 3.825 4.590 4.525 6.145 ;
        RECT 4.015 30.395 4.315 33.355 ;
        RECT 4.015 30.395 5.815 33.355 ;
        RECT 4.675 35.170 4.975 38.130 ;
        RECT 5.675 14.145 6.375 15.700 ;
        RECT 5.675 23.700 6.375 25.255 ;
        RECT 5.675 4.590 6.375 6.145 ;
        RECT 6.125 35.170 6.425 38.130 ;
        RECT 6.125 35.170 7.925 38.130 ;
        RECT 9.615 4.120 11.415 7.080 ;
      LAYER Metal2 ;
        RECT 1.065 30.395 2.865 33.355 ;
        RECT 1.065 30.395 2.865 41.460 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.260 23.195 11.560 23.890 ;
        RECT 11.800 23.700 15.500 25.255 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.565 0.120 14.365 7.080 ;
        RECT 12.565 4.120 14.365 7.080 ;
        RECT 12.750 16.660 14.550 25.255 ;
        RECT 12.750 25.505 14.550 30.115 ;
        RECT 2.710 1.920 3.010 4.385 ;
        RECT 2.710 13.640 3.010 13.940 ;
        RECT 2.710 13.640 3.010 16.960 ;
        RECT 2.710 22.960 3.010 23.495 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.710 4.085 3.010 4.385 ;
        RECT 3.175 35.170 4.975 38.130 ;
        RECT 3.175 35.170 4.975 41.460 ;
        RECT 3.250 14.145 6.950 15.700 ;
        RECT 3.250 23.700 6.950 25.255 ;
        RECT 3.250 4.590 6.950 6.145 ;
        RECT 3.250 15.950 6.950 16.660 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 3.250 6.395 6.950 7.105 ;
        RECT 4.015 26.215 5.815 33.355 ;
        RECT 4.015 30.395 5.815 33.355 ;
        RECT 4.200 15.950 6.000 18.460 ;
        RECT 4.200 16.660 6.000 25.255 ;
        RECT 4.200 25.505 6.000 28.015 ;
        RECT 4.200 3.010 6.000 6.145 ;
        RECT 4.200 6.395 6.000 8.905 ;
        RECT 4.200 7.105 6.000 15.700 ;
        RECT 6.125 28.315 7.925 38.130 ;
        RECT 6.125 35.170 7.925 38.130 ;
        RECT 9.615 3.010 11.415 7.080 ;
        RECT 9.615 4.120 11.415 7.080 ;
      LAYER Metal3 ;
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
