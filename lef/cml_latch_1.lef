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
        RECT 0.825 22.960 2.860 23.260 ;
      LAYER Metal3 ;
        RECT 2.710 22.960 3.010 23.260 ;
      LAYER Metal3 ;
        RECT 2.860 22.960 35.175 23.260 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 23.590 11.410 23.890 ;
      LAYER Metal3 ;
        RECT 11.260 23.590 11.560 23.890 ;
      LAYER Metal3 ;
        RECT 11.410 23.590 35.175 23.890 ;
    END
  END D_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 32.515 6.890 32.815 ;
      LAYER Metal3 ;
        RECT 6.740 32.515 7.040 32.815 ;
      LAYER Metal3 ;
        RECT 6.890 32.515 35.175 32.815 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 33.145 23.280 33.445 ;
      LAYER Metal3 ;
        RECT 23.130 33.145 23.430 33.445 ;
      LAYER Metal3 ;
        RECT 23.280 33.145 35.175 33.445 ;
    END
  END CK_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 25.585 13.650 25.885 ;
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
        RECT 33.885 25.585 35.175 25.885 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.825 27.685 5.100 27.985 ;
      LAYER Metal3 ;
        RECT 19.205 27.685 21.005 29.485 ;
      LAYER Metal3 ;
        RECT 20.105 27.685 22.200 29.485 ;
      LAYER Metal3 ;
        RECT 21.300 27.685 23.100 29.485 ;
      LAYER Metal3 ;
        RECT 22.200 27.685 28.510 27.985 ;
      LAYER Metal3 ;
        RECT 28.360 27.685 28.660 27.985 ;
      LAYER Metal3 ;
        RECT 28.510 27.685 35.175 27.985 ;
      LAYER Metal3 ;
        RECT 4.200 27.685 6.000 29.485 ;
      LAYER Metal3 ;
        RECT 5.100 27.685 20.105 29.485 ;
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
        RECT 0.185 0.185 0.485 39.680 ;
        RECT 0.185 0.185 35.815 0.485 ;
        RECT 0.185 39.380 35.815 39.680 ;
        RECT 1.065 2.280 2.190 4.140 ;
        RECT 1.890 2.280 2.190 4.140 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.260 23.225 11.750 23.465 ;
        RECT 11.750 23.225 15.550 23.465 ;
        RECT 11.800 25.505 15.500 25.945 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.375 23.700 13.075 25.255 ;
        RECT 13.770 2.280 14.895 4.140 ;
        RECT 13.770 2.280 14.070 4.140 ;
        RECT 14.225 23.700 14.925 25.255 ;
        RECT 15.205 7.055 15.505 8.915 ;
        RECT 15.205 7.055 16.330 8.915 ;
        RECT 16.255 32.785 18.055 35.745 ;
        RECT 17.755 32.785 18.055 35.745 ;
        RECT 18.455 4.085 18.755 4.385 ;
        RECT 18.455 4.115 18.945 4.355 ;
        RECT 18.945 4.115 22.745 4.355 ;
        RECT 18.995 6.395 22.695 6.835 ;
        RECT 18.995 6.395 22.695 7.105 ;
        RECT 19.205 32.785 21.005 35.745 ;
        RECT 19.205 32.785 19.505 35.745 ;
        RECT 19.570 4.590 20.270 6.145 ;
        RECT 19.810 13.640 20.110 13.940 ;
        RECT 19.810 13.670 20.300 13.910 ;
        RECT 19.810 23.195 20.110 23.495 ;
        RECT 19.810 23.225 20.300 23.465 ;
        RECT 2.500 7.055 3.625 8.915 ;
        RECT 2.710 13.640 3.010 13.940 ;
        RECT 2.710 13.670 3.200 13.910 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 2.710 23.225 3.200 23.465 ;
        RECT 20.300 13.670 24.100 13.910 ;
        RECT 20.300 23.225 24.100 23.465 ;
        RECT 20.350 15.950 24.050 16.390 ;
        RECT 20.350 25.505 24.050 25.945 ;
        RECT 20.350 15.950 24.050 16.660 ;
        RECT 20.350 25.505 24.050 26.215 ;
        RECT 20.925 14.145 21.625 15.700 ;
        RECT 20.925 23.700 21.625 25.255 ;
        RECT 21.420 4.590 22.120 6.145 ;
        RECT 22.775 14.145 23.475 15.700 ;
        RECT 22.775 23.700 23.475 25.255 ;
        RECT 23.130 32.750 23.430 33.050 ;
        RECT 23.130 32.780 23.620 33.020 ;
        RECT 23.620 32.780 27.420 33.020 ;
        RECT 23.670 35.060 27.370 35.500 ;
        RECT 23.670 35.060 27.370 35.770 ;
        RECT 24.245 33.255 24.945 34.810 ;
        RECT 25.360 4.120 27.160 7.080 ;
        RECT 26.095 33.255 26.795 34.810 ;
        RECT 26.860 4.120 27.160 7.080 ;
        RECT 28.310 4.120 28.610 7.080 ;
        RECT 28.310 4.120 30.110 7.080 ;
        RECT 28.360 23.195 28.660 23.495 ;
        RECT 28.360 23.225 28.850 23.465 ;
        RECT 28.850 23.225 32.650 23.465 ;
        RECT 28.900 25.505 32.600 25.945 ;
        RECT 28.900 25.505 32.600 26.215 ;
        RECT 29.475 23.700 30.175 25.255 ;
        RECT 3.200 13.670 7.000 13.910 ;
        RECT 3.200 23.225 7.000 23.465 ;
        RECT 3.250 15.950 6.950 16.390 ;
        RECT 3.250 25.505 6.950 25.945 ;
        RECT 3.250 15.950 6.950 16.660 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 3.325 7.055 3.625 8.915 ;
        RECT 3.825 14.145 4.525 15.700 ;
        RECT 3.825 23.700 4.525 25.255 ;
        RECT 30.035 32.785 31.835 35.745 ;
        RECT 31.325 23.700 32.025 25.255 ;
        RECT 31.535 32.785 31.835 35.745 ;
        RECT 32.985 32.785 34.785 35.745 ;
        RECT 32.985 32.785 33.285 35.745 ;
        RECT 35.515 0.185 35.815 39.680 ;
        RECT 5.675 14.145 6.375 15.700 ;
        RECT 5.675 23.700 6.375 25.255 ;
        RECT 6.740 32.750 7.040 33.050 ;
        RECT 6.740 32.780 7.230 33.020 ;
        RECT 7.230 32.780 11.030 33.020 ;
        RECT 7.280 35.060 10.980 35.500 ;
        RECT 7.280 35.060 10.980 35.770 ;
        RECT 7.855 33.255 8.555 34.810 ;
        RECT 9.705 33.255 10.405 34.810 ;
      LAYER Metal2 ;
        RECT 1.065 2.280 2.190 13.685 ;
        RECT 1.065 2.280 2.190 4.140 ;
        RECT 11.260 23.195 11.560 23.495 ;
        RECT 11.260 23.195 11.560 23.890 ;
        RECT 11.800 23.700 15.500 25.255 ;
        RECT 11.800 25.505 15.500 26.215 ;
        RECT 12.750 20.860 14.550 25.255 ;
        RECT 12.750 25.505 14.550 27.385 ;
        RECT 13.770 0.120 14.895 4.140 ;
        RECT 13.770 2.280 14.895 4.140 ;
        RECT 15.205 7.055 16.330 13.685 ;
        RECT 15.205 7.055 16.330 8.915 ;
        RECT 16.255 32.785 18.055 35.745 ;
        RECT 16.255 32.785 18.055 41.460 ;
        RECT 18.455 1.920 18.755 4.385 ;
        RECT 18.455 4.085 18.755 4.385 ;
        RECT 18.995 4.590 22.695 6.145 ;
        RECT 18.995 6.395 22.695 7.105 ;
        RECT 19.205 27.685 21.005 35.745 ;
        RECT 19.205 32.785 21.005 35.745 ;
        RECT 19.810 12.355 20.110 13.940 ;
        RECT 19.810 13.640 20.110 13.940 ;
        RECT 19.810 23.195 20.110 23.495 ;
        RECT 19.810 23.195 20.110 27.385 ;
        RECT 19.945 3.010 21.745 6.145 ;
        RECT 19.945 6.395 21.745 12.055 ;
        RECT 2.500 0.120 3.625 8.915 ;
        RECT 2.500 7.055 3.625 8.915 ;
        RECT 2.710 12.355 3.010 13.940 ;
        RECT 2.710 13.640 3.010 13.940 ;
        RECT 2.710 22.960 3.010 23.495 ;
        RECT 2.710 23.195 3.010 23.495 ;
        RECT 20.350 14.145 24.050 15.700 ;
        RECT 20.350 23.700 24.050 25.255 ;
        RECT 20.350 15.950 24.050 16.660 ;
        RECT 20.350 25.505 24.050 26.215 ;
        RECT 21.300 10.255 23.100 15.700 ;
        RECT 21.300 15.950 23.100 22.660 ;
        RECT 21.300 20.860 23.100 25.255 ;
        RECT 21.300 25.505 23.100 29.485 ;
        RECT 23.130 32.750 23.430 33.050 ;
        RECT 23.130 32.750 23.430 33.445 ;
        RECT 23.670 33.255 27.370 34.810 ;
        RECT 23.670 35.060 27.370 35.770 ;
        RECT 24.620 12.355 26.420 34.810 ;
        RECT 24.620 35.060 26.420 41.460 ;
        RECT 25.360 3.010 27.160 7.080 ;
        RECT 25.360 4.120 27.160 7.080 ;
        RECT 28.310 0.120 30.110 7.080 ;
        RECT 28.310 4.120 30.110 7.080 ;
        RECT 28.360 23.195 28.660 23.495 ;
        RECT 28.360 23.195 28.660 27.985 ;
        RECT 28.900 23.700 32.600 25.255 ;
        RECT 28.900 25.505 32.600 26.215 ;
        RECT 29.850 20.860 31.650 25.255 ;
        RECT 29.850 25.505 31.650 27.385 ;
        RECT 3.250 14.145 6.950 15.700 ;
        RECT 3.250 23.700 6.950 25.255 ;
        RECT 3.250 15.950 6.950 16.660 ;
        RECT 3.250 25.505 6.950 26.215 ;
        RECT 30.035 32.785 31.835 35.745 ;
        RECT 30.035 32.785 31.835 41.460 ;
        RECT 32.985 25.585 34.785 35.745 ;
        RECT 32.985 32.785 34.785 35.745 ;
        RECT 4.200 10.255 6.000 15.700 ;
        RECT 4.200 15.950 6.000 22.660 ;
        RECT 4.200 20.860 6.000 25.255 ;
        RECT 4.200 25.505 6.000 29.485 ;
        RECT 6.740 32.515 7.040 33.050 ;
        RECT 6.740 32.750 7.040 33.050 ;
        RECT 7.280 33.255 10.980 34.810 ;
        RECT 7.280 35.060 10.980 35.770 ;
        RECT 8.230 12.355 10.030 34.810 ;
        RECT 8.230 35.060 10.030 41.460 ;
      LAYER Metal3 ;
        RECT 1.065 12.355 1.630 12.655 ;
        RECT 1.065 12.355 2.190 13.685 ;
        RECT 1.630 12.355 2.860 13.480 ;
        RECT 12.750 20.860 14.550 22.660 ;
        RECT 13.650 20.860 14.550 21.160 ;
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
        RECT 21.300 20.860 22.200 21.160 ;
        RECT 21.300 20.860 23.100 22.660 ;
        RECT 22.200 10.255 23.100 10.555 ;
        RECT 22.200 20.860 30.750 22.660 ;
        RECT 24.620 12.355 26.420 13.685 ;
        RECT 25.360 3.010 27.160 4.810 ;
        RECT 25.520 12.355 26.420 12.655 ;
        RECT 26.260 3.010 27.160 3.310 ;
        RECT 29.850 20.860 31.650 22.660 ;
        RECT 30.750 20.860 31.650 21.160 ;
        RECT 4.200 10.255 5.100 10.555 ;
        RECT 4.200 10.255 6.000 12.055 ;
        RECT 4.200 20.860 5.100 21.160 ;
        RECT 4.200 20.860 6.000 22.660 ;
        RECT 5.100 10.255 20.845 12.055 ;
        RECT 5.100 20.860 13.650 22.660 ;
        RECT 8.230 12.355 10.030 13.685 ;
        RECT 9.130 12.355 10.030 12.655 ;
  END
END cml_latch_1

END LIBRARY
