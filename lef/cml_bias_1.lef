VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_bias_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 23.520 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN VB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 23.520 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 23.520 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 23.520 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 23.520 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 23.520 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.185 0.185 0.485 39.680 ;
        RECT 0.185 0.185 23.335 0.485 ;
        RECT 0.185 39.380 23.335 39.680 ;
        RECT 10.030 5.120 10.330 6.080 ;
        RECT 10.305 13.670 12.255 13.910 ;
        RECT 10.305 23.225 12.255 23.465 ;
        RECT 10.355 15.940 12.205 16.180 ;
        RECT 10.355 25.495 12.205 25.735 ;
        RECT 10.355 15.940 12.205 16.650 ;
        RECT 10.355 25.495 12.205 26.205 ;
        RECT 10.930 14.145 11.630 15.700 ;
        RECT 10.930 23.700 11.630 25.255 ;
        RECT 12.230 5.120 12.530 6.080 ;
        RECT 12.230 5.120 12.940 6.080 ;
        RECT 13.355 33.535 14.255 34.995 ;
        RECT 13.955 33.535 14.255 34.995 ;
        RECT 14.110 5.120 14.820 6.080 ;
        RECT 14.520 5.120 14.820 6.080 ;
        RECT 18.765 33.535 19.665 34.995 ;
        RECT 18.765 33.535 19.065 34.995 ;
        RECT 2.845 4.085 3.145 4.385 ;
        RECT 2.845 4.115 3.335 4.355 ;
        RECT 21.680 5.120 21.980 6.080 ;
        RECT 21.680 5.120 22.390 6.080 ;
        RECT 23.035 0.185 23.335 39.680 ;
        RECT 3.335 4.115 5.285 4.355 ;
        RECT 3.385 6.385 5.235 6.625 ;
        RECT 3.385 6.385 5.235 7.095 ;
        RECT 3.960 4.590 4.660 6.145 ;
        RECT 4.590 32.750 4.890 33.050 ;
        RECT 4.590 32.780 5.080 33.020 ;
        RECT 5.080 32.780 7.030 33.020 ;
        RECT 5.130 35.050 6.980 35.290 ;
        RECT 5.130 35.050 6.980 35.760 ;
        RECT 5.705 33.255 6.405 34.810 ;
        RECT 9.620 5.120 10.330 6.080 ;
        RECT 9.815 13.640 10.115 13.940 ;
        RECT 9.815 13.670 10.305 13.910 ;
        RECT 9.815 23.195 10.115 23.495 ;
        RECT 9.815 23.225 10.305 23.465 ;
      LAYER Metal2 ;
        RECT 10.355 14.145 12.205 15.700 ;
        RECT 10.355 23.700 12.205 25.255 ;
        RECT 10.355 15.940 12.205 16.650 ;
        RECT 10.355 25.495 12.205 26.205 ;
        RECT 10.625 15.940 11.935 17.875 ;
        RECT 10.625 16.975 11.935 25.255 ;
        RECT 10.625 25.495 11.935 26.485 ;
        RECT 10.830 0.120 11.730 15.700 ;
        RECT 12.230 5.120 12.940 6.080 ;
        RECT 12.230 5.120 12.940 6.735 ;
        RECT 13.355 33.535 14.255 34.995 ;
        RECT 13.355 33.535 14.255 41.460 ;
        RECT 14.110 5.120 14.820 6.080 ;
        RECT 14.110 5.120 14.820 6.735 ;
        RECT 18.560 25.585 19.870 34.995 ;
        RECT 18.765 33.535 19.665 34.995 ;
        RECT 2.845 4.085 3.145 25.885 ;
        RECT 2.845 4.085 3.145 4.385 ;
        RECT 21.680 0.120 22.390 6.080 ;
        RECT 21.680 5.120 22.390 6.080 ;
        RECT 3.385 4.590 5.235 6.145 ;
        RECT 3.385 6.385 5.235 7.095 ;
        RECT 3.655 1.920 4.965 6.145 ;
        RECT 3.655 6.385 4.965 8.215 ;
        RECT 4.590 32.750 4.890 33.050 ;
        RECT 4.590 32.750 4.890 41.460 ;
        RECT 5.130 33.255 6.980 34.810 ;
        RECT 5.130 35.050 6.980 35.760 ;
        RECT 5.400 7.315 6.710 34.810 ;
        RECT 5.605 35.050 6.505 41.460 ;
        RECT 9.620 1.920 10.330 6.080 ;
        RECT 9.620 5.120 10.330 6.080 ;
        RECT 9.815 13.640 10.115 13.940 ;
        RECT 9.815 23.195 10.115 23.495 ;
        RECT 9.815 23.195 10.115 25.885 ;
        RECT 9.815 6.370 10.115 13.940 ;
      LAYER Metal3 ;
        RECT 10.625 16.975 11.280 17.275 ;
        RECT 10.625 16.975 11.935 17.875 ;
        RECT 10.625 25.585 11.935 26.485 ;
        RECT 11.280 16.975 11.935 17.275 ;
        RECT 11.280 25.585 19.215 26.485 ;
        RECT 12.230 6.370 12.940 6.735 ;
        RECT 12.585 6.370 14.465 6.735 ;
        RECT 14.110 6.370 14.820 6.735 ;
        RECT 14.465 6.370 14.820 6.670 ;
        RECT 18.560 25.585 19.870 26.485 ;
        RECT 19.215 25.585 19.870 25.885 ;
        RECT 2.845 25.585 2.995 25.885 ;
        RECT 2.845 25.585 3.145 25.885 ;
        RECT 2.995 25.585 9.965 25.885 ;
        RECT 3.655 7.315 4.310 7.615 ;
        RECT 3.655 7.315 4.965 8.215 ;
        RECT 4.310 7.315 6.055 8.215 ;
        RECT 5.400 7.315 6.710 8.215 ;
        RECT 6.055 7.315 6.710 7.615 ;
        RECT 9.815 25.585 10.115 25.885 ;
        RECT 9.815 6.370 10.115 6.670 ;
        RECT 9.815 6.370 9.965 6.670 ;
        RECT 9.965 25.585 11.280 25.885 ;
        RECT 9.965 6.370 12.585 6.670 ;
  END
END cml_bias_1

END LIBRARY
