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
        RECT 0.000 1.680 23.520 39.900 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 23.520 41.580 ;
      LAYER Metal3 DESIGNRULEWIDTH 0.900 ;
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
