VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 75.840 BY 41.580 ;
  SYMMETRY X Y ;
  SITE escml_site ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.990 32.515 24.140 32.815 ;
      LAYER Metal3 ;
        RECT 23.990 32.515 24.290 32.815 ;
      LAYER Metal3 ;
        RECT 24.140 32.515 36.270 32.815 ;
      LAYER Metal3 ;
        RECT 36.120 32.515 36.420 32.815 ;
      LAYER Metal3 ;
        RECT 36.270 32.515 36.420 32.815 ;
      LAYER Metal3 ;
        RECT 39.360 34.090 39.510 34.390 ;
      LAYER Metal3 ;
        RECT 39.360 34.090 39.660 34.390 ;
      LAYER Metal3 ;
        RECT 39.510 34.090 63.120 34.390 ;
      LAYER Metal3 ;
        RECT 62.970 34.090 63.270 34.390 ;
      LAYER Metal3 ;
        RECT 63.120 34.090 63.270 34.390 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.740 34.090 38.040 34.390 ;
      LAYER Metal3 ;
        RECT 37.890 34.090 38.040 34.390 ;
      LAYER Metal3 ;
        RECT 6.890 34.090 7.040 34.390 ;
      LAYER Metal3 ;
        RECT 6.890 34.090 7.190 34.390 ;
      LAYER Metal3 ;
        RECT 7.040 34.090 37.890 34.390 ;
      LAYER Metal3 ;
        RECT 39.360 32.515 39.510 32.815 ;
      LAYER Metal3 ;
        RECT 39.360 32.515 39.660 32.815 ;
      LAYER Metal3 ;
        RECT 39.510 32.515 46.730 32.815 ;
      LAYER Metal3 ;
        RECT 46.580 32.515 46.880 32.815 ;
      LAYER Metal3 ;
        RECT 46.730 32.515 46.880 32.815 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.410 25.585 11.710 27.385 ;
      LAYER Metal3 ;
        RECT 11.560 25.585 22.350 27.385 ;
      LAYER Metal3 ;
        RECT 21.450 25.585 23.250 27.385 ;
      LAYER Metal3 ;
        RECT 22.350 25.585 36.810 25.885 ;
      LAYER Metal3 ;
        RECT 36.660 25.585 36.960 25.885 ;
      LAYER Metal3 ;
        RECT 36.810 25.585 36.960 25.885 ;
      LAYER Metal3 ;
        RECT 4.165 25.585 5.065 25.885 ;
      LAYER Metal3 ;
        RECT 4.165 25.585 5.965 27.385 ;
      LAYER Metal3 ;
        RECT 4.350 25.585 6.150 27.385 ;
      LAYER Metal3 ;
        RECT 5.065 25.585 5.250 27.385 ;
      LAYER Metal3 ;
        RECT 5.250 25.585 11.560 27.385 ;
      LAYER Metal3 ;
        RECT 39.360 22.960 39.510 23.260 ;
      LAYER Metal3 ;
        RECT 39.360 22.960 39.660 23.260 ;
      LAYER Metal3 ;
        RECT 39.510 22.960 42.700 23.260 ;
      LAYER Metal3 ;
        RECT 42.550 22.960 42.850 23.260 ;
      LAYER Metal3 ;
        RECT 42.700 22.960 42.850 23.260 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.900 28.735 14.700 30.535 ;
      LAYER Metal3 ;
        RECT 13.800 28.735 18.845 30.535 ;
      LAYER Metal3 ;
        RECT 17.945 28.735 19.745 30.535 ;
      LAYER Metal3 ;
        RECT 18.845 28.735 30.900 30.535 ;
      LAYER Metal3 ;
        RECT 2.860 28.735 3.010 29.035 ;
      LAYER Metal3 ;
        RECT 2.860 28.735 3.160 29.035 ;
      LAYER Metal3 ;
        RECT 3.010 28.735 13.800 29.035 ;
      LAYER Metal3 ;
        RECT 30.000 28.735 31.800 30.535 ;
      LAYER Metal3 ;
        RECT 30.900 28.735 38.970 29.035 ;
      LAYER Metal3 ;
        RECT 38.820 28.735 39.120 29.035 ;
      LAYER Metal3 ;
        RECT 38.970 28.735 39.120 29.035 ;
      LAYER Metal3 ;
        RECT 39.360 24.535 39.510 24.835 ;
      LAYER Metal3 ;
        RECT 39.360 24.535 39.660 24.835 ;
      LAYER Metal3 ;
        RECT 39.510 24.535 51.250 24.835 ;
      LAYER Metal3 ;
        RECT 51.100 24.535 51.400 24.835 ;
      LAYER Metal3 ;
        RECT 51.250 24.535 51.400 24.835 ;
    END
  END Q_N
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.920 75.840 2.770 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 39.900 75.840 41.580 ;
      LAYER Metal3 ;
        RECT 0.000 39.900 75.840 41.580 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 75.840 1.680 ;
      LAYER Metal3 ;
        RECT 0.000 0.000 75.840 1.680 ;
    END
  END VEE
  OBS
      LAYER Metal1 ;
        RECT 0.000 1.680 75.840 39.900 ;
      LAYER Metal2 ;
        RECT 0.000 0.000 75.840 41.580 ;
      LAYER Metal3 DESIGNRULEWIDTH 1.800 ;
        RECT 11.410 9.730 11.710 10.855 ;
        RECT 11.560 9.730 32.940 10.855 ;
        RECT 12.900 21.910 14.700 23.710 ;
        RECT 12.900 7.630 13.800 7.930 ;
        RECT 12.900 7.630 14.700 9.430 ;
        RECT 13.800 21.910 14.700 22.210 ;
        RECT 13.800 7.630 15.155 9.430 ;
        RECT 14.255 3.010 16.055 4.810 ;
        RECT 14.255 7.630 16.055 9.430 ;
        RECT 15.155 3.010 16.055 3.310 ;
        RECT 15.155 7.630 30.900 9.430 ;
        RECT 19.960 24.535 20.110 24.835 ;
        RECT 19.960 24.535 20.260 24.835 ;
        RECT 20.110 24.535 37.350 24.835 ;
        RECT 21.105 11.540 28.810 11.840 ;
        RECT 21.105 12.355 21.670 12.655 ;
        RECT 21.105 12.355 22.230 13.685 ;
        RECT 21.450 20.860 22.350 21.160 ;
        RECT 21.450 20.860 23.250 22.660 ;
        RECT 21.670 12.355 26.380 13.480 ;
        RECT 22.350 20.860 30.900 22.660 ;
        RECT 23.990 33.310 36.420 33.610 ;
        RECT 25.480 12.355 27.280 13.685 ;
        RECT 26.380 12.355 28.660 12.655 ;
        RECT 28.510 12.355 28.810 12.655 ;
        RECT 28.510 22.960 28.660 23.260 ;
        RECT 28.510 22.960 28.810 23.260 ;
        RECT 28.510 23.755 37.500 24.055 ;
        RECT 28.660 12.355 28.810 12.655 ;
        RECT 28.660 22.960 38.430 23.260 ;
        RECT 30.000 20.860 31.800 22.660 ;
        RECT 30.000 7.630 31.800 9.430 ;
        RECT 30.900 20.860 31.800 21.160 ;
        RECT 30.900 7.630 31.800 7.930 ;
        RECT 32.375 9.730 33.500 11.060 ;
        RECT 32.940 9.730 33.500 10.030 ;
        RECT 37.200 24.535 37.500 24.835 ;
        RECT 37.350 24.535 37.500 24.835 ;
        RECT 38.280 22.960 38.580 23.260 ;
        RECT 38.430 22.960 38.580 23.260 ;
        RECT 39.360 23.755 42.850 24.055 ;
        RECT 39.360 25.585 39.510 25.885 ;
        RECT 39.360 25.585 39.660 25.885 ;
        RECT 39.360 27.955 68.500 28.255 ;
        RECT 39.360 28.735 39.510 29.035 ;
        RECT 39.360 28.735 39.660 29.035 ;
        RECT 39.360 33.310 46.880 33.610 ;
        RECT 39.510 25.585 53.490 25.885 ;
        RECT 39.510 28.735 44.940 29.035 ;
        RECT 4.165 27.955 36.960 28.255 ;
        RECT 4.350 21.910 5.250 22.210 ;
        RECT 4.350 21.910 6.150 23.710 ;
        RECT 40.905 12.355 41.470 12.655 ;
        RECT 40.905 12.355 42.030 13.685 ;
        RECT 41.470 12.355 42.700 13.480 ;
        RECT 42.550 12.355 42.850 13.480 ;
        RECT 42.700 12.355 48.970 13.480 ;
        RECT 44.040 10.255 44.940 10.555 ;
        RECT 44.040 10.255 45.840 12.055 ;
        RECT 44.040 21.910 44.940 22.210 ;
        RECT 44.040 21.910 45.840 23.710 ;
        RECT 44.040 28.735 45.840 30.535 ;
        RECT 44.940 10.255 60.685 12.055 ;
        RECT 44.940 21.910 53.490 23.710 ;
        RECT 44.940 28.735 59.945 30.535 ;
        RECT 48.070 12.355 49.870 13.685 ;
        RECT 48.970 12.355 49.870 12.655 ;
        RECT 5.250 21.910 13.800 23.710 ;
        RECT 5.890 3.010 6.790 3.310 ;
        RECT 5.890 3.010 7.690 4.810 ;
        RECT 52.590 21.910 54.390 23.710 ;
        RECT 52.590 25.585 54.390 27.385 ;
        RECT 53.490 21.910 54.390 22.210 ;
        RECT 53.490 25.585 59.800 27.385 ;
        RECT 55.045 12.355 55.610 12.655 ;
        RECT 55.045 12.355 56.170 13.685 ;
        RECT 55.610 12.355 59.800 13.480 ;
        RECT 59.045 28.735 60.845 30.535 ;
        RECT 59.650 12.355 59.950 13.480 ;
        RECT 59.650 25.585 59.950 27.385 ;
        RECT 59.785 10.255 61.585 12.055 ;
        RECT 59.785 3.010 60.685 3.310 ;
        RECT 59.785 3.010 61.585 4.810 ;
        RECT 59.800 12.355 65.360 13.480 ;
        RECT 59.800 25.585 70.590 27.385 ;
        RECT 59.945 28.735 62.040 30.535 ;
        RECT 6.790 3.010 15.155 4.810 ;
        RECT 60.685 10.255 62.040 12.055 ;
        RECT 60.685 3.010 66.100 4.810 ;
        RECT 61.140 10.255 62.940 12.055 ;
        RECT 61.140 21.910 62.040 22.210 ;
        RECT 61.140 21.910 62.940 23.710 ;
        RECT 61.140 28.735 62.940 30.535 ;
        RECT 62.040 10.255 62.940 10.555 ;
        RECT 62.040 21.910 70.590 23.710 ;
        RECT 62.040 28.735 68.350 29.035 ;
        RECT 64.460 12.355 66.260 13.685 ;
        RECT 65.200 3.010 67.000 4.810 ;
        RECT 65.360 12.355 66.260 12.655 ;
        RECT 66.100 3.010 67.000 3.310 ;
        RECT 68.200 28.735 68.500 29.035 ;
        RECT 68.350 28.735 68.500 29.035 ;
        RECT 69.690 21.910 71.490 23.710 ;
        RECT 69.690 25.585 71.490 27.385 ;
        RECT 70.590 21.910 71.490 22.210 ;
        RECT 70.590 25.585 73.725 27.385 ;
        RECT 72.825 25.585 74.625 27.385 ;
        RECT 73.725 25.585 74.625 25.885 ;
        RECT 8.380 9.730 10.180 11.060 ;
        RECT 8.380 9.730 9.280 10.030 ;
        RECT 9.280 9.730 11.560 10.855 ;
  END
END cml_div2_1

END LIBRARY
