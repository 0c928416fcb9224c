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
        RECT 0.825 32.515 6.890 32.815 ;
      LAYER Metal3 ;
        RECT 35.175 32.515 36.270 32.815 ;
      LAYER Metal3 ;
        RECT 36.120 32.515 36.420 32.815 ;
      LAYER Metal3 ;
        RECT 36.270 32.515 36.420 32.815 ;
      LAYER Metal3 ;
        RECT 6.740 32.515 7.040 32.815 ;
      LAYER Metal3 ;
        RECT 6.890 32.515 35.175 32.815 ;
      LAYER Metal3 ;
        RECT 39.360 33.145 39.510 33.445 ;
      LAYER Metal3 ;
        RECT 39.360 33.145 39.660 33.445 ;
      LAYER Metal3 ;
        RECT 39.510 33.145 40.665 33.445 ;
      LAYER Metal3 ;
        RECT 40.665 33.145 63.120 33.445 ;
      LAYER Metal3 ;
        RECT 62.970 33.145 63.270 33.445 ;
      LAYER Metal3 ;
        RECT 63.120 33.145 75.015 33.445 ;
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
      LAYER Metal3 ;
        RECT 35.175 33.145 36.810 33.445 ;
      LAYER Metal3 ;
        RECT 36.660 33.145 36.960 33.445 ;
      LAYER Metal3 ;
        RECT 36.810 33.145 36.960 33.445 ;
      LAYER Metal3 ;
        RECT 39.360 32.515 39.510 32.815 ;
      LAYER Metal3 ;
        RECT 39.360 32.515 39.660 32.815 ;
      LAYER Metal3 ;
        RECT 39.510 32.515 40.665 32.815 ;
      LAYER Metal3 ;
        RECT 40.665 32.515 46.730 32.815 ;
      LAYER Metal3 ;
        RECT 46.580 32.515 46.880 32.815 ;
      LAYER Metal3 ;
        RECT 46.730 32.515 75.015 32.815 ;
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
      LAYER Metal3 ;
        RECT 35.175 25.585 37.350 25.885 ;
      LAYER Metal3 ;
        RECT 37.200 25.585 37.500 25.885 ;
      LAYER Metal3 ;
        RECT 37.350 25.585 37.500 25.885 ;
      LAYER Metal3 ;
        RECT 39.360 22.960 39.510 23.260 ;
      LAYER Metal3 ;
        RECT 39.360 22.960 39.660 23.260 ;
      LAYER Metal3 ;
        RECT 39.510 22.960 40.665 23.260 ;
      LAYER Metal3 ;
        RECT 40.665 22.960 42.700 23.260 ;
      LAYER Metal3 ;
        RECT 42.550 22.960 42.850 23.260 ;
      LAYER Metal3 ;
        RECT 42.700 22.960 75.015 23.260 ;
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
        RECT 35.175 27.685 38.970 27.985 ;
      LAYER Metal3 ;
        RECT 38.820 27.685 39.120 27.985 ;
      LAYER Metal3 ;
        RECT 38.970 27.685 39.120 27.985 ;
      LAYER Metal3 ;
        RECT 4.200 27.685 6.000 29.485 ;
      LAYER Metal3 ;
        RECT 5.100 27.685 20.105 29.485 ;
      LAYER Metal3 ;
        RECT 39.360 23.590 39.510 23.890 ;
      LAYER Metal3 ;
        RECT 39.360 23.590 39.660 23.890 ;
      LAYER Metal3 ;
        RECT 39.510 23.590 40.665 23.890 ;
      LAYER Metal3 ;
        RECT 40.665 23.590 51.250 23.890 ;
      LAYER Metal3 ;
        RECT 51.100 23.590 51.400 23.890 ;
      LAYER Metal3 ;
        RECT 51.250 23.590 75.015 23.890 ;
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
        RECT 0.185 0.185 0.485 39.680 ;
        RECT 0.185 0.185 75.655 0.485 ;
        RECT 0.185 39.380 75.655 39.680 ;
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
        RECT 36.120 33.145 39.660 33.445 ;
        RECT 36.660 32.515 39.660 32.815 ;
        RECT 37.200 22.960 39.660 23.260 ;
        RECT 37.740 25.585 39.660 25.885 ;
        RECT 38.280 27.685 39.660 27.985 ;
        RECT 38.820 23.590 39.660 23.890 ;
        RECT 40.905 2.280 42.030 4.140 ;
        RECT 41.730 2.280 42.030 4.140 ;
        RECT 42.340 7.055 43.465 8.915 ;
        RECT 42.550 13.640 42.850 13.940 ;
        RECT 42.550 13.670 43.040 13.910 ;
        RECT 42.550 23.195 42.850 23.495 ;
        RECT 42.550 23.225 43.040 23.465 ;
        RECT 43.040 13.670 46.840 13.910 ;
        RECT 43.040 23.225 46.840 23.465 ;
        RECT 43.090 15.950 46.790 16.390 ;
        RECT 43.090 25.505 46.790 25.945 ;
        RECT 43.090 15.950 46.790 16.660 ;
        RECT 43.090 25.505 46.790 26.215 ;
        RECT 43.165 7.055 43.465 8.915 ;
        RECT 43.665 14.145 44.365 15.700 ;
        RECT 43.665 23.700 44.365 25.255 ;
        RECT 45.515 14.145 46.215 15.700 ;
        RECT 45.515 23.700 46.215 25.255 ;
        RECT 46.580 32.750 46.880 33.050 ;
        RECT 46.580 32.780 47.070 33.020 ;
        RECT 47.070 32.780 50.870 33.020 ;
        RECT 47.120 35.060 50.820 35.770 ;
        RECT 47.120 35.060 50.820 35.500 ;
        RECT 47.695 33.255 48.395 34.810 ;
        RECT 49.545 33.255 50.245 34.810 ;
        RECT 5.675 14.145 6.375 15.700 ;
        RECT 5.675 23.700 6.375 25.255 ;
        RECT 51.100 23.195 51.400 23.495 ;
        RECT 51.100 23.225 51.590 23.465 ;
        RECT 51.590 23.225 55.390 23.465 ;
        RECT 51.640 25.505 55.340 25.945 ;
        RECT 51.640 25.505 55.340 26.215 ;
        RECT 52.215 23.700 52.915 25.255 ;
        RECT 53.610 2.280 53.910 4.140 ;
        RECT 53.610 2.280 54.735 4.140 ;
        RECT 54.065 23.700 54.765 25.255 ;
        RECT 55.045 7.055 55.345 8.915 ;
        RECT 55.045 7.055 56.170 8.915 ;
        RECT 56.095 32.785 57.895 35.745 ;
        RECT 57.595 32.785 57.895 35.745 ;
        RECT 58.295 4.085 58.595 4.385 ;
        RECT 58.295 4.115 58.785 4.355 ;
        RECT 58.785 4.115 62.585 4.355 ;
        RECT 58.835 6.395 62.535 6.835 ;
        RECT 58.835 6.395 62.535 7.105 ;
        RECT 59.045 32.785 60.845 35.745 ;
        RECT 59.045 32.785 59.345 35.745 ;
        RECT 59.410 4.590 60.110 6.145 ;
        RECT 59.650 13.640 59.950 13.940 ;
        RECT 59.650 13.670 60.140 13.910 ;
        RECT 59.650 23.195 59.950 23.495 ;
        RECT 59.650 23.225 60.140 23.465 ;
        RECT 6.740 32.750 7.040 33.050 ;
        RECT 6.740 32.780 7.230 33.020 ;
        RECT 60.140 13.670 63.940 13.910 ;
        RECT 60.140 23.225 63.940 23.465 ;
        RECT 60.190 15.950 63.890 16.660 ;
        RECT 60.190 25.505 63.890 26.215 ;
        RECT 60.190 15.950 63.890 16.390 ;
        RECT 60.190 25.505 63.890 25.945 ;
        RECT 60.765 14.145 61.465 15.700 ;
        RECT 60.765 23.700 61.465 25.255 ;
        RECT 61.260 4.590 61.960 6.145 ;
        RECT 62.615 14.145 63.315 15.700 ;
        RECT 62.615 23.700 63.315 25.255 ;
        RECT 62.970 32.750 63.270 33.050 ;
        RECT 62.970 32.780 63.460 33.020 ;
        RECT 63.460 32.780 67.260 33.020 ;
        RECT 63.510 35.060 67.210 35.770 ;
        RECT 63.510 35.060 67.210 35.500 ;
        RECT 64.085 33.255 64.785 34.810 ;
        RECT 65.200 4.120 67.000 7.080 ;
        RECT 65.935 33.255 66.635 34.810 ;
        RECT 66.700 4.120 67.000 7.080 ;
        RECT 68.150 4.120 68.450 7.080 ;
        RECT 68.150 4.120 69.950 7.080 ;
        RECT 68.200 23.195 68.500 23.495 ;
        RECT 68.200 23.225 68.690 23.465 ;
        RECT 68.690 23.225 72.490 23.465 ;
        RECT 68.740 25.505 72.440 26.215 ;
        RECT 68.740 25.505 72.440 25.945 ;
        RECT 69.315 23.700 70.015 25.255 ;
        RECT 69.875 32.785 71.675 35.745 ;
        RECT 7.230 32.780 11.030 33.020 ;
        RECT 7.280 35.060 10.980 35.500 ;
        RECT 7.280 35.060 10.980 35.770 ;
        RECT 7.855 33.255 8.555 34.810 ;
        RECT 71.165 23.700 71.865 25.255 ;
        RECT 71.375 32.785 71.675 35.745 ;
        RECT 72.825 32.785 73.125 35.745 ;
        RECT 72.825 32.785 74.625 35.745 ;
        RECT 75.355 0.185 75.655 39.680 ;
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
        RECT 36.120 32.515 36.420 33.445 ;
        RECT 36.660 32.515 36.960 33.445 ;
        RECT 37.200 22.960 37.500 25.885 ;
        RECT 37.740 23.590 38.040 25.885 ;
        RECT 38.280 22.960 38.580 27.985 ;
        RECT 38.820 23.590 39.120 27.985 ;
        RECT 39.360 22.960 39.840 23.260 ;
        RECT 39.360 23.590 39.840 23.890 ;
        RECT 39.360 25.585 39.840 25.885 ;
        RECT 39.360 27.685 39.840 27.985 ;
        RECT 39.360 32.515 39.840 32.815 ;
        RECT 39.360 33.145 39.840 33.445 ;
        RECT 4.200 10.255 6.000 15.700 ;
        RECT 4.200 15.950 6.000 22.660 ;
        RECT 4.200 20.860 6.000 25.255 ;
        RECT 4.200 25.505 6.000 29.485 ;
        RECT 40.905 2.280 42.030 13.685 ;
        RECT 40.905 2.280 42.030 4.140 ;
        RECT 42.340 0.120 43.465 8.915 ;
        RECT 42.340 7.055 43.465 8.915 ;
        RECT 42.550 12.355 42.850 13.940 ;
        RECT 42.550 13.640 42.850 13.940 ;
        RECT 42.550 22.960 42.850 23.495 ;
        RECT 42.550 23.195 42.850 23.495 ;
        RECT 43.090 14.145 46.790 15.700 ;
        RECT 43.090 23.700 46.790 25.255 ;
        RECT 43.090 15.950 46.790 16.660 ;
        RECT 43.090 25.505 46.790 26.215 ;
        RECT 44.040 10.255 45.840 15.700 ;
        RECT 44.040 15.950 45.840 22.660 ;
        RECT 44.040 20.860 45.840 25.255 ;
        RECT 44.040 25.505 45.840 29.485 ;
        RECT 46.580 32.515 46.880 33.050 ;
        RECT 46.580 32.750 46.880 33.050 ;
        RECT 47.120 35.060 50.820 35.770 ;
        RECT 47.120 33.255 50.820 34.810 ;
        RECT 48.070 12.355 49.870 34.810 ;
        RECT 48.070 35.060 49.870 41.460 ;
        RECT 51.100 23.195 51.400 23.495 ;
        RECT 51.100 23.195 51.400 23.890 ;
        RECT 51.640 23.700 55.340 25.255 ;
        RECT 51.640 25.505 55.340 26.215 ;
        RECT 52.590 20.860 54.390 25.255 ;
        RECT 52.590 25.505 54.390 27.385 ;
        RECT 53.610 0.120 54.735 4.140 ;
        RECT 53.610 2.280 54.735 4.140 ;
        RECT 55.045 7.055 56.170 13.685 ;
        RECT 55.045 7.055 56.170 8.915 ;
        RECT 56.095 32.785 57.895 35.745 ;
        RECT 56.095 32.785 57.895 41.460 ;
        RECT 58.295 1.920 58.595 4.385 ;
        RECT 58.295 4.085 58.595 4.385 ;
        RECT 58.835 4.590 62.535 6.145 ;
        RECT 58.835 6.395 62.535 7.105 ;
        RECT 59.045 27.685 60.845 35.745 ;
        RECT 59.045 32.785 60.845 35.745 ;
        RECT 59.650 12.355 59.950 13.940 ;
        RECT 59.650 13.640 59.950 13.940 ;
        RECT 59.650 23.195 59.950 23.495 ;
        RECT 59.650 23.195 59.950 27.385 ;
        RECT 59.785 3.010 61.585 6.145 ;
        RECT 59.785 6.395 61.585 12.055 ;
        RECT 6.740 32.515 7.040 33.050 ;
        RECT 6.740 32.750 7.040 33.050 ;
        RECT 60.190 15.950 63.890 16.660 ;
        RECT 60.190 25.505 63.890 26.215 ;
        RECT 60.190 14.145 63.890 15.700 ;
        RECT 60.190 23.700 63.890 25.255 ;
        RECT 61.140 10.255 62.940 15.700 ;
        RECT 61.140 15.950 62.940 22.660 ;
        RECT 61.140 20.860 62.940 25.255 ;
        RECT 61.140 25.505 62.940 29.485 ;
        RECT 62.970 32.750 63.270 33.050 ;
        RECT 62.970 32.750 63.270 33.445 ;
        RECT 63.510 35.060 67.210 35.770 ;
        RECT 63.510 33.255 67.210 34.810 ;
        RECT 64.460 12.355 66.260 34.810 ;
        RECT 64.460 35.060 66.260 41.460 ;
        RECT 65.200 3.010 67.000 7.080 ;
        RECT 65.200 4.120 67.000 7.080 ;
        RECT 68.150 0.120 69.950 7.080 ;
        RECT 68.150 4.120 69.950 7.080 ;
        RECT 68.200 23.195 68.500 23.495 ;
        RECT 68.200 23.195 68.500 27.985 ;
        RECT 68.740 25.505 72.440 26.215 ;
        RECT 68.740 23.700 72.440 25.255 ;
        RECT 69.690 20.860 71.490 25.255 ;
        RECT 69.690 25.505 71.490 27.385 ;
        RECT 69.875 32.785 71.675 35.745 ;
        RECT 69.875 32.785 71.675 41.460 ;
        RECT 7.280 33.255 10.980 34.810 ;
        RECT 7.280 35.060 10.980 35.770 ;
        RECT 72.825 25.585 74.625 35.745 ;
        RECT 72.825 32.785 74.625 35.745 ;
        RECT 8.230 12.355 10.030 34.810 ;
        RECT 8.230 35.060 10.030 41.460 ;
      LAYER Metal3 ;
        RECT 1.065 12.355 1.630 12.655 ;
        RECT 1.065 12.355 2.190 13.685 ;
        RECT 1.630 12.355 2.860 13.480 ;
        RECT 11.260 23.590 11.410 23.890 ;
        RECT 11.260 23.590 11.560 23.890 ;
        RECT 11.410 23.590 37.890 23.890 ;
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
        RECT 2.710 22.960 2.860 23.260 ;
        RECT 2.710 22.960 3.010 23.260 ;
        RECT 2.860 12.355 9.130 13.480 ;
        RECT 2.860 22.960 38.430 23.260 ;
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
        RECT 37.740 23.590 38.040 23.890 ;
        RECT 37.890 23.590 38.040 23.890 ;
        RECT 38.280 22.960 38.580 23.260 ;
        RECT 38.430 22.960 38.580 23.260 ;
        RECT 39.360 25.585 39.510 25.885 ;
        RECT 39.360 25.585 39.660 25.885 ;
        RECT 39.360 27.685 39.510 27.985 ;
        RECT 39.360 27.685 39.660 27.985 ;
        RECT 39.510 25.585 53.490 25.885 ;
        RECT 39.510 27.685 44.940 27.985 ;
        RECT 4.200 10.255 5.100 10.555 ;
        RECT 4.200 10.255 6.000 12.055 ;
        RECT 4.200 20.860 5.100 21.160 ;
        RECT 4.200 20.860 6.000 22.660 ;
        RECT 40.905 12.355 41.470 12.655 ;
        RECT 40.905 12.355 42.030 13.685 ;
        RECT 41.470 12.355 42.700 13.480 ;
        RECT 42.550 12.355 42.850 13.480 ;
        RECT 42.700 12.355 48.970 13.480 ;
        RECT 44.040 10.255 44.940 10.555 ;
        RECT 44.040 10.255 45.840 12.055 ;
        RECT 44.040 20.860 44.940 21.160 ;
        RECT 44.040 20.860 45.840 22.660 ;
        RECT 44.040 27.685 45.840 29.485 ;
        RECT 44.940 10.255 60.685 12.055 ;
        RECT 44.940 20.860 53.490 22.660 ;
        RECT 44.940 27.685 59.945 29.485 ;
        RECT 48.070 12.355 49.870 13.685 ;
        RECT 48.970 12.355 49.870 12.655 ;
        RECT 5.100 10.255 20.845 12.055 ;
        RECT 5.100 20.860 13.650 22.660 ;
        RECT 52.590 20.860 54.390 22.660 ;
        RECT 52.590 25.585 54.390 27.385 ;
        RECT 53.490 20.860 54.390 21.160 ;
        RECT 53.490 25.585 59.800 27.385 ;
        RECT 55.045 12.355 55.610 12.655 ;
        RECT 55.045 12.355 56.170 13.685 ;
        RECT 55.610 12.355 59.800 13.480 ;
        RECT 59.045 27.685 60.845 29.485 ;
        RECT 59.650 12.355 59.950 13.480 ;
        RECT 59.650 25.585 59.950 27.385 ;
        RECT 59.785 10.255 61.585 12.055 ;
        RECT 59.785 3.010 60.685 3.310 ;
        RECT 59.785 3.010 61.585 4.810 ;
        RECT 59.800 12.355 65.360 13.480 ;
        RECT 59.800 25.585 70.590 27.385 ;
        RECT 59.945 27.685 62.040 29.485 ;
        RECT 60.685 10.255 62.040 12.055 ;
        RECT 60.685 3.010 66.100 4.810 ;
        RECT 61.140 10.255 62.940 12.055 ;
        RECT 61.140 20.860 62.040 21.160 ;
        RECT 61.140 20.860 62.940 22.660 ;
        RECT 61.140 27.685 62.940 29.485 ;
        RECT 62.040 10.255 62.940 10.555 ;
        RECT 62.040 20.860 70.590 22.660 ;
        RECT 62.040 27.685 68.350 27.985 ;
        RECT 64.460 12.355 66.260 13.685 ;
        RECT 65.200 3.010 67.000 4.810 ;
        RECT 65.360 12.355 66.260 12.655 ;
        RECT 66.100 3.010 67.000 3.310 ;
        RECT 68.200 27.685 68.500 27.985 ;
        RECT 68.350 27.685 68.500 27.985 ;
        RECT 69.690 20.860 71.490 22.660 ;
        RECT 69.690 25.585 71.490 27.385 ;
        RECT 70.590 20.860 71.490 21.160 ;
        RECT 70.590 25.585 73.725 27.385 ;
        RECT 72.825 25.585 74.625 27.385 ;
        RECT 73.725 25.585 74.625 25.885 ;
        RECT 8.230 12.355 10.030 13.685 ;
        RECT 9.130 12.355 10.030 12.655 ;
  END
END cml_div2_1

END LIBRARY
