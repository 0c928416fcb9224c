VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 20.160 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.230 22.960 3.490 23.260 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.780 22.960 12.040 23.260 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.270 26.215 16.505 28.015 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.720 26.215 7.955 28.015 ;
    END
  END Y_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 20.160 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 20.160 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 20.160 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 20.160 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 20.160 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.185 0.185 0.485 39.680 ;
        RECT 0.185 0.185 19.975 0.485 ;
        RECT 0.185 39.380 19.975 39.680 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.260 23.225 11.750 23.465 ;
        RECT 11.275 32.785 13.075 35.745 ;
        RECT 11.750 23.225 15.550 23.465 ;
        RECT 11.800 25.505 15.500 25.945 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.375 23.700 13.075 25.255 ;
        RECT 12.775 32.785 13.075 35.745 ;
        RECT 13.890 4.120 15.690 7.080 ;
        RECT 14.225 23.700 14.925 25.255 ;
        RECT 14.225 32.785 16.025 35.745 ;
        RECT 14.225 32.785 14.525 35.745 ;
        RECT 15.390 4.120 15.690 7.080 ;
        RECT 16.840 4.120 17.140 7.080 ;
        RECT 16.840 4.120 18.640 7.080 ;
        RECT 19.675 0.185 19.975 39.680 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.710 23.225 3.200 23.465 ;
        RECT 2.725 32.785 4.525 35.745 ;
        RECT 3.200 23.225 7.000 23.465 ;
        RECT 3.250 25.505 6.950 25.945 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 3.825 23.700 4.525 25.255 ;
        RECT 4.225 32.785 4.525 35.745 ;
        RECT 5.675 23.700 6.375 25.255 ;
        RECT 5.675 32.785 7.475 35.745 ;
        RECT 5.675 32.785 5.975 35.745 ;
        RECT 6.985 13.640 7.285 13.940 ;
        RECT 6.985 13.670 7.475 13.910 ;
        RECT 6.985 4.085 7.285 4.385 ;
        RECT 6.985 4.115 7.475 4.355 ;
        RECT 7.475 13.670 11.275 13.910 ;
        RECT 7.475 4.115 11.275 4.355 ;
        RECT 7.525 15.950 11.225 16.390 ;
        RECT 7.525 6.395 11.225 6.835 ;
        RECT 7.525 15.950 11.225 16.660 ;
        RECT 7.525 6.395 11.225 7.105 ;
        RECT 8.100 14.145 8.800 15.700 ;
        RECT 8.100 4.590 8.800 6.145 ;
        RECT 9.950 14.145 10.650 15.700 ;
        RECT 9.950 4.590 10.650 6.145 ;
      LAYER Metal2 ;
        RECT 11.260 22.960 11.560 23.495 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.275 32.785 13.075 35.745 ;
        RECT 11.275 32.785 13.075 41.460 ;
        RECT 11.800 23.700 15.500 25.255 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.750 16.660 14.550 25.255 ;
        RECT 12.750 25.505 14.550 28.015 ;
        RECT 13.890 3.010 15.690 7.080 ;
        RECT 13.890 4.120 15.690 7.080 ;
        RECT 14.225 26.215 16.025 35.745 ;
        RECT 14.225 32.785 16.025 35.745 ;
        RECT 16.840 0.120 18.640 7.080 ;
        RECT 16.840 4.120 18.640 7.080 ;
        RECT 2.710 22.960 3.010 23.495 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.725 32.785 4.525 35.745 ;
        RECT 2.725 32.785 4.525 41.460 ;
        RECT 3.250 23.700 6.950 25.255 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 4.200 16.660 6.000 25.255 ;
        RECT 4.200 25.505 6.000 28.015 ;
        RECT 5.675 26.215 7.475 35.745 ;
        RECT 5.675 32.785 7.475 35.745 ;
        RECT 6.985 1.920 7.285 4.385 ;
        RECT 6.985 13.640 7.285 13.940 ;
        RECT 6.985 13.640 7.285 19.360 ;
        RECT 6.985 4.085 7.285 4.385 ;
        RECT 7.525 14.145 11.225 15.700 ;
        RECT 7.525 4.590 11.225 6.145 ;
        RECT 7.525 15.950 11.225 16.660 ;
        RECT 7.525 6.395 11.225 7.105 ;
        RECT 8.475 15.950 10.275 19.360 ;
        RECT 8.475 3.010 10.275 6.145 ;
        RECT 8.475 6.395 10.275 8.905 ;
        RECT 8.475 7.105 10.275 15.700 ;
      LAYER Metal3 ;
        RECT 4.200 16.660 14.550 19.360 ;
        RECT 8.475 3.010 15.690 4.810 ;
        RECT 8.475 7.105 10.275 8.905 ;
  END
END cml_buf_1

END LIBRARY
