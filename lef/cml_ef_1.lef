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
        RECT 0.825 32.515 2.860 32.815 ;
      LAYER Metal3 ;
        RECT 2.710 32.515 3.010 32.815 ;
      LAYER Metal3 ;
        RECT 2.860 32.515 18.375 32.815 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 33.145 11.410 33.445 ;
      LAYER Metal3 ;
        RECT 11.260 33.145 11.560 33.445 ;
      LAYER Metal3 ;
        RECT 11.410 33.145 18.375 33.445 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 4.165 1.630 4.465 ;
      LAYER Metal3 ;
        RECT 1.065 4.165 2.190 5.495 ;
      LAYER Metal3 ;
        RECT 1.630 4.165 5.100 5.290 ;
      LAYER Metal3 ;
        RECT 4.200 4.165 6.000 5.495 ;
      LAYER Metal3 ;
        RECT 5.100 4.165 18.375 4.465 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 8.995 3.065 9.295 ;
      LAYER Metal3 ;
        RECT 12.750 8.995 14.550 10.325 ;
      LAYER Metal3 ;
        RECT 13.650 8.995 18.375 9.295 ;
      LAYER Metal3 ;
        RECT 2.500 8.995 3.625 10.325 ;
      LAYER Metal3 ;
        RECT 3.065 8.995 13.650 10.120 ;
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
        RECT 1.065 2.280 2.190 4.140 ;
        RECT 1.890 2.280 2.190 4.140 ;
        RECT 11.260 32.750 11.560 33.050 ;
        RECT 11.260 32.780 11.750 33.020 ;
        RECT 11.750 32.780 15.550 33.020 ;
        RECT 11.800 35.060 15.500 35.500 ;
        RECT 11.800 35.060 15.500 35.770 ;
        RECT 12.375 33.255 13.075 34.810 ;
        RECT 13.770 2.280 14.895 4.140 ;
        RECT 13.770 2.280 14.070 4.140 ;
        RECT 14.225 33.255 14.925 34.810 ;
        RECT 15.205 7.055 15.505 8.915 ;
        RECT 15.205 7.055 16.330 8.915 ;
        RECT 18.715 0.185 19.015 39.680 ;
        RECT 2.500 7.055 3.625 8.915 ;
        RECT 2.710 32.750 3.010 33.050 ;
        RECT 2.710 32.780 3.200 33.020 ;
        RECT 3.200 32.780 7.000 33.020 ;
        RECT 3.250 35.060 6.950 35.500 ;
        RECT 3.250 35.060 6.950 35.770 ;
        RECT 3.325 7.055 3.625 8.915 ;
        RECT 3.825 33.255 4.525 34.810 ;
        RECT 5.675 33.255 6.375 34.810 ;
      LAYER Metal2 ;
        RECT 1.065 2.280 2.190 4.140 ;
        RECT 1.065 2.280 2.190 5.495 ;
        RECT 11.260 32.750 11.560 33.050 ;
        RECT 11.260 32.750 11.560 33.445 ;
        RECT 11.800 33.255 15.500 34.810 ;
        RECT 11.800 35.060 15.500 35.770 ;
        RECT 12.750 35.060 14.550 41.460 ;
        RECT 12.750 8.995 14.550 34.810 ;
        RECT 13.770 0.120 14.895 4.140 ;
        RECT 13.770 2.280 14.895 4.140 ;
        RECT 15.205 0.120 16.330 8.915 ;
        RECT 15.205 7.055 16.330 8.915 ;
        RECT 2.500 7.055 3.625 10.325 ;
        RECT 2.500 7.055 3.625 8.915 ;
        RECT 2.710 32.515 3.010 33.050 ;
        RECT 2.710 32.750 3.010 33.050 ;
        RECT 3.250 33.255 6.950 34.810 ;
        RECT 3.250 35.060 6.950 35.770 ;
        RECT 4.200 35.060 6.000 41.460 ;
        RECT 4.200 4.165 6.000 34.810 ;
  END
END cml_ef_1

END LIBRARY
