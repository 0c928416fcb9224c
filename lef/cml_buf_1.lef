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
        RECT 2.230 22.935 3.490 23.235 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.780 22.935 12.040 23.235 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.165 26.295 14.930 27.895 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.335 26.505 6.380 28.105 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 19.200 2.220 ;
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
        RECT 1.065 32.785 2.665 35.745 ;
        RECT 10.915 4.120 11.215 7.080 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.260 23.225 11.750 23.465 ;
        RECT 11.750 23.225 15.550 23.465 ;
        RECT 11.800 25.505 15.500 25.945 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.365 4.120 12.665 7.080 ;
        RECT 12.365 4.120 13.965 7.080 ;
        RECT 12.375 23.700 13.075 25.255 ;
        RECT 14.225 23.700 14.925 25.255 ;
        RECT 18.715 0.185 19.015 39.680 ;
        RECT 2.365 32.785 2.665 35.745 ;
        RECT 2.710 13.640 3.010 13.940 ;
        RECT 2.710 13.670 3.200 13.910 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.710 23.225 3.200 23.465 ;
        RECT 2.710 4.085 3.010 4.385 ;
        RECT 2.710 4.115 3.200 4.355 ;
        RECT 3.200 13.670 7.000 13.910 ;
        RECT 3.200 23.225 7.000 23.465 ;
        RECT 3.200 4.115 7.000 4.355 ;
        RECT 3.250 15.950 6.950 16.390 ;
        RECT 3.250 25.505 6.950 25.945 ;
        RECT 3.250 6.395 6.950 6.835 ;
        RECT 3.250 15.950 6.950 16.660 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 3.250 6.395 6.950 7.105 ;
        RECT 3.815 32.785 5.415 35.745 ;
        RECT 3.815 32.785 4.115 35.745 ;
        RECT 3.825 14.145 4.525 15.700 ;
        RECT 3.825 23.700 4.525 25.255 ;
        RECT 3.825 4.590 4.525 6.145 ;
        RECT 5.675 14.145 6.375 15.700 ;
        RECT 5.675 23.700 6.375 25.255 ;
        RECT 5.675 4.590 6.375 6.145 ;
        RECT 5.895 32.785 7.495 35.745 ;
        RECT 7.195 32.785 7.495 35.745 ;
        RECT 8.645 32.785 10.245 35.745 ;
        RECT 8.645 32.785 8.945 35.745 ;
        RECT 9.615 4.120 11.215 7.080 ;
      LAYER Metal2 ;
        RECT 1.065 32.785 2.665 35.745 ;
        RECT 1.065 32.785 2.665 41.580 ;
        RECT 11.260 22.935 11.560 23.495 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.800 23.700 15.500 25.255 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.365 0.000 13.965 7.080 ;
        RECT 12.365 4.120 13.965 7.080 ;
        RECT 12.850 16.950 14.450 25.255 ;
        RECT 12.850 25.505 14.450 27.895 ;
        RECT 2.710 1.920 3.010 4.385 ;
        RECT 2.710 13.640 3.010 13.940 ;
        RECT 2.710 13.640 3.010 19.350 ;
        RECT 2.710 22.935 3.010 23.495 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.710 4.085 3.010 4.385 ;
        RECT 3.250 14.145 6.950 15.700 ;
        RECT 3.250 23.700 6.950 25.255 ;
        RECT 3.250 4.590 6.950 6.145 ;
        RECT 3.250 15.950 6.950 16.660 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 3.250 6.395 6.950 7.105 ;
        RECT 3.815 26.505 5.415 35.745 ;
        RECT 3.815 32.785 5.415 35.745 ;
        RECT 4.300 15.950 5.900 19.350 ;
        RECT 4.300 16.950 5.900 25.255 ;
        RECT 4.300 25.505 5.900 28.105 ;
        RECT 4.300 3.090 5.900 6.145 ;
        RECT 4.300 6.395 5.900 8.995 ;
        RECT 4.300 7.395 5.900 15.700 ;
        RECT 5.895 32.785 7.495 35.745 ;
        RECT 5.895 32.785 7.495 41.580 ;
        RECT 8.645 26.295 10.245 35.745 ;
        RECT 8.645 32.785 10.245 35.745 ;
        RECT 9.615 3.090 11.215 7.080 ;
        RECT 9.615 4.120 11.215 7.080 ;
      LAYER Metal3 ;
        RECT 2.710 16.950 14.450 19.350 ;
        RECT 4.300 3.090 11.215 4.690 ;
        RECT 4.300 7.395 5.900 8.995 ;
  END
END cml_buf_1

END LIBRARY
