VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.100 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 73.500 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 65.220 5.385 65.460 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 56.280 5.385 56.520 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.020 38.080 -3.380 38.320 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.785 14.780 2.550 15.020 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 52.940 9.210 53.300 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 0.000 9.210 0.360 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT -9.210 0.000 9.210 0.360 ;
      RECT -9.210 0.360 -8.850 7.720 ;
      RECT -9.210 7.720 9.210 7.960 ;
      RECT -9.210 7.960 -8.850 14.340 ;
      RECT -9.210 14.340 9.210 14.580 ;
      RECT -9.210 14.580 -8.850 20.960 ;
      RECT -9.210 20.960 9.210 21.200 ;
      RECT -9.210 21.200 -8.850 28.460 ;
      RECT -9.210 28.460 9.210 28.700 ;
      RECT -9.210 28.700 -8.850 29.000 ;
      RECT -9.210 29.000 9.210 29.360 ;
      RECT -9.210 30.360 9.210 30.720 ;
      RECT -9.210 30.720 -8.850 37.200 ;
      RECT -9.210 37.200 9.210 37.440 ;
      RECT -9.210 37.440 -8.850 46.020 ;
      RECT -9.210 46.020 9.210 46.260 ;
      RECT -9.210 46.260 -8.850 51.960 ;
      RECT -9.210 51.960 9.210 52.200 ;
      RECT -9.210 52.200 -8.850 52.940 ;
      RECT -9.210 52.940 9.210 53.300 ;
      RECT -9.210 54.300 9.210 54.660 ;
      RECT -9.210 54.660 -8.850 55.840 ;
      RECT -9.210 55.840 9.210 56.080 ;
      RECT -9.210 56.080 -8.850 65.660 ;
      RECT -9.210 65.660 9.210 65.900 ;
      RECT -9.210 65.900 -8.850 72.940 ;
      RECT -9.210 72.940 9.210 73.300 ;
      RECT -8.250 23.280 -6.980 23.540 ;
      RECT -8.250 27.900 -6.070 28.160 ;
      RECT -8.050 57.280 -6.070 57.540 ;
      RECT -8.050 57.540 -7.790 62.900 ;
      RECT -8.050 62.900 -6.070 63.160 ;
      RECT -8.050 66.220 -6.070 66.480 ;
      RECT -8.050 66.480 -7.790 71.840 ;
      RECT -8.050 71.840 -6.070 72.100 ;
      RECT -7.765 21.840 7.310 22.080 ;
      RECT -7.680 23.720 -7.520 27.900 ;
      RECT -7.655 2.540 -6.755 2.800 ;
      RECT -7.655 5.160 -5.845 5.420 ;
      RECT -7.480 57.720 -7.320 62.900 ;
      RECT -7.480 66.660 -7.320 71.840 ;
      RECT -7.410 0.660 -7.000 0.900 ;
      RECT -7.355 21.400 -5.130 21.640 ;
      RECT -7.085 2.980 -6.925 5.160 ;
      RECT -7.010 48.780 -5.940 49.040 ;
      RECT -7.010 51.400 -4.350 51.660 ;
      RECT -6.800 23.280 -6.070 23.540 ;
      RECT -6.800 23.540 -6.640 27.720 ;
      RECT -6.800 57.540 -6.640 62.720 ;
      RECT -6.800 66.480 -6.640 71.660 ;
      RECT -6.625 48.220 0.875 48.460 ;
      RECT -6.600 9.160 3.650 9.420 ;
      RECT -6.600 13.780 6.600 14.040 ;
      RECT -6.575 2.540 -5.845 2.800 ;
      RECT -6.575 2.800 -6.415 4.980 ;
      RECT -6.440 49.220 -6.280 51.400 ;
      RECT -6.360 1.540 -4.720 1.780 ;
      RECT -6.170 32.020 4.220 32.280 ;
      RECT -6.170 36.640 6.170 36.900 ;
      RECT -6.030 9.420 -5.870 13.600 ;
      RECT -5.770 23.280 -3.110 23.540 ;
      RECT -5.770 24.200 -3.110 24.460 ;
      RECT -5.770 57.280 -4.700 57.540 ;
      RECT -5.770 62.900 -3.110 63.160 ;
      RECT -5.770 66.220 -4.700 66.480 ;
      RECT -5.770 71.840 -3.110 72.100 ;
      RECT -5.760 48.780 -4.350 49.040 ;
      RECT -5.760 49.040 -5.600 51.220 ;
      RECT -5.600 32.460 -5.440 36.640 ;
      RECT -5.545 2.540 4.705 2.800 ;
      RECT -5.545 7.160 7.655 7.420 ;
      RECT -5.430 38.960 -0.655 39.200 ;
      RECT -5.230 40.400 -4.330 40.660 ;
      RECT -5.230 43.020 -2.910 43.280 ;
      RECT -5.205 46.900 -2.970 47.140 ;
      RECT -5.200 23.720 -5.040 24.200 ;
      RECT -5.200 57.720 -5.040 62.900 ;
      RECT -5.200 66.660 -5.040 71.840 ;
      RECT -5.080 49.220 -4.920 51.400 ;
      RECT -5.020 15.780 -2.250 16.040 ;
      RECT -5.020 20.400 -1.340 20.660 ;
      RECT -4.975 2.800 -4.815 6.980 ;
      RECT -4.660 40.840 -4.500 43.020 ;
      RECT -4.590 22.720 2.425 22.960 ;
      RECT -4.590 63.460 4.590 63.700 ;
      RECT -4.590 72.400 4.590 72.640 ;
      RECT -4.520 23.540 -4.360 24.020 ;
      RECT -4.520 57.280 -3.110 57.540 ;
      RECT -4.520 57.540 -4.360 62.720 ;
      RECT -4.520 66.220 -3.110 66.480 ;
      RECT -4.520 66.480 -4.360 71.660 ;
      RECT -4.450 16.220 -4.290 20.400 ;
      RECT -4.220 32.280 -4.060 36.460 ;
      RECT -4.150 40.400 -2.910 40.660 ;
      RECT -4.150 40.660 -3.990 42.840 ;
      RECT -4.050 48.780 -1.390 49.040 ;
      RECT -4.050 51.400 -1.390 51.660 ;
      RECT -3.965 54.960 3.965 55.200 ;
      RECT -3.965 64.340 3.965 64.580 ;
      RECT -3.840 23.720 -3.680 24.200 ;
      RECT -3.840 57.720 -3.680 62.900 ;
      RECT -3.840 66.660 -3.680 71.840 ;
      RECT -3.650 9.600 -3.490 13.780 ;
      RECT -3.640 40.840 -3.480 43.020 ;
      RECT -3.480 49.220 -3.320 51.400 ;
      RECT -3.270 39.840 -1.975 40.080 ;
      RECT -2.840 32.460 -2.680 36.640 ;
      RECT -2.835 64.780 2.425 65.020 ;
      RECT -2.810 23.280 -1.740 23.540 ;
      RECT -2.810 24.340 -0.150 24.600 ;
      RECT -2.810 57.280 -1.740 57.540 ;
      RECT -2.810 62.900 -0.150 63.160 ;
      RECT -2.810 66.220 -1.740 66.480 ;
      RECT -2.810 71.840 -0.150 72.100 ;
      RECT -2.800 49.040 -2.640 51.220 ;
      RECT -2.610 40.400 -1.640 40.660 ;
      RECT -2.610 41.520 -0.150 41.780 ;
      RECT -2.595 2.980 -2.435 7.160 ;
      RECT -2.425 22.280 4.590 22.520 ;
      RECT -2.425 56.720 2.835 56.960 ;
      RECT -2.240 23.720 -2.080 24.340 ;
      RECT -2.240 57.720 -2.080 62.900 ;
      RECT -2.240 66.660 -2.080 71.840 ;
      RECT -2.120 49.220 -1.960 51.400 ;
      RECT -2.070 15.780 -1.340 16.040 ;
      RECT -2.070 16.040 -1.910 20.220 ;
      RECT -2.040 40.840 -1.880 41.520 ;
      RECT -1.855 15.220 0.595 15.460 ;
      RECT -1.630 55.400 1.005 55.640 ;
      RECT -1.625 8.600 3.280 8.840 ;
      RECT -1.560 23.280 -0.150 23.540 ;
      RECT -1.560 23.540 -1.400 24.160 ;
      RECT -1.560 57.280 -0.150 57.540 ;
      RECT -1.560 57.540 -1.400 62.720 ;
      RECT -1.560 66.220 -0.150 66.480 ;
      RECT -1.560 66.480 -1.400 71.660 ;
      RECT -1.530 45.580 1.530 45.820 ;
      RECT -1.460 32.280 -1.300 36.460 ;
      RECT -1.460 40.400 -0.150 40.660 ;
      RECT -1.460 40.660 -1.300 41.340 ;
      RECT -1.270 9.420 -1.110 13.600 ;
      RECT -1.125 31.460 1.530 31.700 ;
      RECT -1.090 48.780 0.180 49.040 ;
      RECT -1.090 49.900 1.090 50.160 ;
      RECT -1.040 15.780 5.020 16.040 ;
      RECT -1.040 20.400 5.020 20.660 ;
      RECT -1.005 63.900 1.005 64.140 ;
      RECT -0.880 23.720 -0.720 24.340 ;
      RECT -0.880 40.840 -0.720 41.520 ;
      RECT -0.880 57.720 -0.720 62.900 ;
      RECT -0.880 66.660 -0.720 71.840 ;
      RECT -0.660 47.340 -0.250 47.580 ;
      RECT -0.570 1.980 0.560 2.220 ;
      RECT -0.560 37.640 0.955 37.880 ;
      RECT -0.520 49.220 -0.360 49.900 ;
      RECT -0.470 16.220 -0.310 20.400 ;
      RECT -0.215 2.800 -0.055 6.980 ;
      RECT -0.150 52.400 3.690 52.640 ;
      RECT -0.080 32.460 0.080 36.640 ;
      RECT 0.150 23.280 1.560 23.540 ;
      RECT 0.150 24.340 2.810 24.600 ;
      RECT 0.150 40.400 1.460 40.660 ;
      RECT 0.150 41.520 2.610 41.780 ;
      RECT 0.150 57.280 1.560 57.540 ;
      RECT 0.150 62.900 2.810 63.160 ;
      RECT 0.150 66.220 1.560 66.480 ;
      RECT 0.150 71.840 2.810 72.100 ;
      RECT 0.295 31.020 5.435 31.260 ;
      RECT 0.360 48.780 1.090 49.040 ;
      RECT 0.360 49.040 0.520 49.720 ;
      RECT 0.720 23.720 0.880 24.340 ;
      RECT 0.720 40.840 0.880 41.520 ;
      RECT 0.720 57.720 0.880 62.900 ;
      RECT 0.720 66.660 0.880 71.840 ;
      RECT 1.110 9.600 1.270 13.780 ;
      RECT 1.300 32.280 1.460 36.460 ;
      RECT 1.300 40.660 1.460 41.340 ;
      RECT 1.390 48.780 4.050 49.040 ;
      RECT 1.390 51.400 4.050 51.660 ;
      RECT 1.400 23.540 1.560 24.160 ;
      RECT 1.400 57.540 1.560 62.720 ;
      RECT 1.400 66.480 1.560 71.660 ;
      RECT 1.640 40.400 2.610 40.660 ;
      RECT 1.740 23.280 2.810 23.540 ;
      RECT 1.740 57.280 2.810 57.540 ;
      RECT 1.740 66.220 2.810 66.480 ;
      RECT 1.880 40.840 2.040 41.520 ;
      RECT 1.910 16.040 2.070 20.220 ;
      RECT 1.960 49.220 2.120 51.400 ;
      RECT 1.975 39.400 3.690 39.640 ;
      RECT 2.080 23.720 2.240 24.340 ;
      RECT 2.080 57.720 2.240 62.900 ;
      RECT 2.080 66.660 2.240 71.840 ;
      RECT 2.165 2.980 2.325 7.160 ;
      RECT 2.250 8.160 5.890 8.400 ;
      RECT 2.570 47.780 6.625 48.020 ;
      RECT 2.640 49.040 2.800 51.220 ;
      RECT 2.680 32.460 2.840 36.640 ;
      RECT 2.910 40.400 6.970 40.660 ;
      RECT 2.910 45.020 6.970 45.280 ;
      RECT 3.110 23.280 5.770 23.540 ;
      RECT 3.110 24.200 5.770 24.460 ;
      RECT 3.110 57.280 4.520 57.540 ;
      RECT 3.110 62.900 5.770 63.160 ;
      RECT 3.110 66.220 4.520 66.480 ;
      RECT 3.110 71.840 5.770 72.100 ;
      RECT 3.320 49.220 3.480 51.400 ;
      RECT 3.390 46.460 5.205 46.700 ;
      RECT 3.405 38.520 5.090 38.760 ;
      RECT 3.480 40.840 3.640 45.020 ;
      RECT 3.490 9.420 3.650 13.600 ;
      RECT 3.680 23.720 3.840 24.200 ;
      RECT 3.680 57.720 3.840 62.900 ;
      RECT 3.680 66.660 3.840 71.840 ;
      RECT 3.830 9.160 6.600 9.420 ;
      RECT 4.060 32.280 4.220 36.460 ;
      RECT 4.290 16.220 4.450 20.400 ;
      RECT 4.350 48.780 5.760 49.040 ;
      RECT 4.350 51.400 7.010 51.660 ;
      RECT 4.360 23.540 4.520 24.020 ;
      RECT 4.360 57.540 4.520 62.720 ;
      RECT 4.360 66.480 4.520 71.660 ;
      RECT 4.400 32.020 6.170 32.280 ;
      RECT 4.545 2.800 4.705 6.980 ;
      RECT 4.700 57.280 5.770 57.540 ;
      RECT 4.700 66.220 5.770 66.480 ;
      RECT 4.860 40.660 5.020 44.840 ;
      RECT 4.885 2.540 7.655 2.800 ;
      RECT 4.920 49.220 5.080 51.400 ;
      RECT 5.040 23.720 5.200 24.200 ;
      RECT 5.040 57.720 5.200 62.900 ;
      RECT 5.040 66.660 5.200 71.840 ;
      RECT 5.440 32.460 5.600 36.640 ;
      RECT 5.590 1.100 6.420 1.340 ;
      RECT 5.600 49.040 5.760 51.220 ;
      RECT 5.870 9.600 6.030 13.780 ;
      RECT 5.940 48.780 7.010 49.040 ;
      RECT 6.070 23.280 8.250 23.540 ;
      RECT 6.070 27.900 8.250 28.160 ;
      RECT 6.070 57.280 8.050 57.540 ;
      RECT 6.070 62.900 8.050 63.160 ;
      RECT 6.070 66.220 8.050 66.480 ;
      RECT 6.070 71.840 8.050 72.100 ;
      RECT 6.240 40.840 6.400 45.020 ;
      RECT 6.280 49.220 6.440 51.400 ;
      RECT 6.640 23.540 6.800 27.720 ;
      RECT 6.640 57.540 6.800 62.720 ;
      RECT 6.640 66.480 6.800 71.660 ;
      RECT 6.925 2.980 7.085 7.160 ;
      RECT 7.320 57.720 7.480 62.900 ;
      RECT 7.320 66.660 7.480 71.840 ;
      RECT 7.520 23.720 7.680 27.900 ;
      RECT 7.790 57.540 8.050 62.900 ;
      RECT 7.790 66.480 8.050 71.840 ;
      RECT 8.850 0.360 9.210 7.720 ;
      RECT 8.850 7.960 9.210 14.340 ;
      RECT 8.850 14.580 9.210 20.960 ;
      RECT 8.850 21.200 9.210 28.460 ;
      RECT 8.850 28.700 9.210 29.000 ;
      RECT 8.850 30.720 9.210 37.200 ;
      RECT 8.850 37.440 9.210 46.020 ;
      RECT 8.850 46.260 9.210 51.960 ;
      RECT 8.850 52.200 9.210 52.940 ;
      RECT 8.850 54.660 9.210 55.840 ;
      RECT 8.850 56.080 9.210 65.660 ;
      RECT 8.850 65.900 9.210 72.940 ;
    LAYER Metal2 ;
      RECT -8.200 0.030 -8.000 0.750 ;
      RECT -8.200 28.610 -8.000 29.330 ;
      RECT -8.200 30.390 -8.000 31.110 ;
      RECT -8.200 52.550 -8.000 53.270 ;
      RECT -8.200 54.330 -8.000 55.050 ;
      RECT -8.200 72.550 -8.000 73.270 ;
      RECT -7.715 21.810 -7.515 23.560 ;
      RECT -7.305 0.630 -7.105 21.670 ;
      RECT -7.260 27.880 -7.060 28.730 ;
      RECT -7.160 55.810 -6.960 57.560 ;
      RECT -7.160 65.630 -6.960 66.500 ;
      RECT -6.850 5.140 -6.650 7.990 ;
      RECT -6.700 0.030 -6.500 0.750 ;
      RECT -6.700 28.610 -6.500 29.330 ;
      RECT -6.700 30.390 -6.500 31.110 ;
      RECT -6.700 52.550 -6.500 53.270 ;
      RECT -6.700 54.330 -6.500 55.050 ;
      RECT -6.700 72.550 -6.500 73.270 ;
      RECT -6.575 48.190 -6.375 49.060 ;
      RECT -6.535 21.370 -6.335 23.560 ;
      RECT -6.310 1.510 -6.110 2.820 ;
      RECT -5.780 51.380 -5.580 52.230 ;
      RECT -5.380 21.370 -5.180 39.230 ;
      RECT -5.335 56.250 -5.135 57.560 ;
      RECT -5.335 65.190 -5.135 66.500 ;
      RECT -5.200 0.030 -5.000 0.750 ;
      RECT -5.200 52.550 -5.000 53.270 ;
      RECT -5.200 54.330 -5.000 55.050 ;
      RECT -5.200 72.550 -5.000 73.270 ;
      RECT -5.155 46.870 -4.955 49.060 ;
      RECT -4.970 1.510 -4.770 38.350 ;
      RECT -4.880 38.930 -4.680 40.680 ;
      RECT -4.540 22.690 -4.340 23.560 ;
      RECT -4.540 24.180 -4.340 28.730 ;
      RECT -4.540 62.880 -4.340 63.730 ;
      RECT -4.540 71.820 -4.340 72.670 ;
      RECT -4.170 43.000 -3.970 46.290 ;
      RECT -3.915 54.930 -3.715 57.560 ;
      RECT -3.915 64.310 -3.715 66.500 ;
      RECT -3.735 14.750 -3.535 16.060 ;
      RECT -3.700 0.030 -3.500 0.750 ;
      RECT -3.700 28.610 -3.500 29.330 ;
      RECT -3.700 30.390 -3.500 31.110 ;
      RECT -3.700 52.550 -3.500 53.270 ;
      RECT -3.700 72.550 -3.500 73.270 ;
      RECT -3.630 38.050 -3.430 40.680 ;
      RECT -3.280 20.380 -3.080 21.230 ;
      RECT -3.220 39.810 -3.020 47.170 ;
      RECT -2.820 48.190 -2.620 49.060 ;
      RECT -2.820 51.380 -2.620 52.230 ;
      RECT -2.785 22.690 -2.585 40.110 ;
      RECT -2.785 56.250 -2.585 65.050 ;
      RECT -2.375 22.250 -2.175 23.560 ;
      RECT -2.375 56.690 -2.175 57.560 ;
      RECT -2.375 64.750 -2.175 66.500 ;
      RECT -2.225 39.810 -2.025 40.680 ;
      RECT -2.200 0.030 -2.000 0.750 ;
      RECT -2.200 28.610 -2.000 29.330 ;
      RECT -2.200 30.390 -2.000 31.110 ;
      RECT -2.200 52.550 -2.000 53.270 ;
      RECT -2.200 54.330 -2.000 55.050 ;
      RECT -2.200 72.550 -2.000 73.270 ;
      RECT -1.805 15.190 -1.605 16.060 ;
      RECT -1.580 24.320 -1.380 28.730 ;
      RECT -1.580 48.190 -1.380 55.670 ;
      RECT -1.580 62.880 -1.380 63.730 ;
      RECT -1.580 71.820 -1.380 72.670 ;
      RECT -1.575 8.570 -1.375 9.440 ;
      RECT -1.480 41.500 -1.280 45.850 ;
      RECT -1.075 31.430 -0.875 32.300 ;
      RECT -0.955 22.690 -0.755 23.560 ;
      RECT -0.955 55.370 -0.755 57.560 ;
      RECT -0.955 63.870 -0.755 66.500 ;
      RECT -0.905 38.930 -0.705 40.680 ;
      RECT -0.700 0.030 -0.500 0.750 ;
      RECT -0.700 72.550 -0.500 73.270 ;
      RECT -0.555 47.310 -0.355 54.630 ;
      RECT -0.520 1.950 -0.320 2.820 ;
      RECT -0.510 21.810 -0.310 37.910 ;
      RECT -0.510 55.370 -0.310 64.610 ;
      RECT -0.100 13.760 0.100 14.610 ;
      RECT -0.100 36.620 0.100 37.470 ;
      RECT -0.100 49.880 0.100 52.670 ;
      RECT -0.100 54.930 0.100 64.170 ;
      RECT 0.310 1.950 0.510 8.870 ;
      RECT 0.310 63.430 0.510 72.670 ;
      RECT 0.345 15.190 0.545 31.290 ;
      RECT 0.345 52.370 0.545 55.230 ;
      RECT 0.625 48.190 0.825 49.060 ;
      RECT 0.705 37.610 0.905 40.680 ;
      RECT 0.755 22.250 0.955 23.560 ;
      RECT 0.755 55.370 0.955 57.560 ;
      RECT 0.755 63.870 0.955 66.500 ;
      RECT 0.800 0.030 1.000 0.750 ;
      RECT 0.800 28.610 1.000 29.330 ;
      RECT 0.800 30.390 1.000 31.110 ;
      RECT 0.800 52.550 1.000 53.270 ;
      RECT 0.800 54.330 1.000 55.050 ;
      RECT 0.800 72.550 1.000 73.270 ;
      RECT 0.955 7.140 1.155 7.990 ;
      RECT 1.280 31.430 1.480 45.850 ;
      RECT 1.380 24.320 1.580 28.730 ;
      RECT 1.380 62.880 1.580 63.730 ;
      RECT 1.380 71.820 1.580 72.670 ;
      RECT 1.890 14.750 2.090 16.060 ;
      RECT 1.890 20.380 2.090 21.230 ;
      RECT 2.025 39.370 2.225 40.680 ;
      RECT 2.175 22.690 2.375 23.560 ;
      RECT 2.175 56.690 2.375 57.560 ;
      RECT 2.175 64.750 2.375 66.500 ;
      RECT 2.300 0.030 2.500 0.750 ;
      RECT 2.300 8.130 2.500 15.050 ;
      RECT 2.300 52.550 2.500 53.270 ;
      RECT 2.300 54.330 2.500 55.050 ;
      RECT 2.300 72.550 2.500 73.270 ;
      RECT 2.585 22.250 2.785 39.670 ;
      RECT 2.585 56.690 2.785 65.490 ;
      RECT 2.620 47.750 2.820 49.060 ;
      RECT 2.620 51.380 2.820 52.230 ;
      RECT 3.030 8.570 3.230 63.730 ;
      RECT 3.440 39.370 3.640 46.730 ;
      RECT 3.440 47.750 3.640 52.670 ;
      RECT 3.455 30.990 3.655 38.790 ;
      RECT 3.715 54.930 3.915 57.560 ;
      RECT 3.715 64.310 3.915 66.500 ;
      RECT 3.800 0.030 4.000 0.750 ;
      RECT 3.800 28.610 4.000 29.330 ;
      RECT 3.800 72.550 4.000 73.270 ;
      RECT 4.340 22.250 4.540 23.560 ;
      RECT 4.340 24.180 4.540 28.730 ;
      RECT 4.340 62.880 4.540 63.730 ;
      RECT 4.340 71.820 4.540 72.670 ;
      RECT 4.545 45.000 4.745 46.290 ;
      RECT 4.840 38.490 5.040 40.680 ;
      RECT 4.955 46.430 5.155 49.060 ;
      RECT 5.115 8.130 5.315 9.440 ;
      RECT 5.135 56.250 5.335 57.560 ;
      RECT 5.135 65.190 5.335 66.500 ;
      RECT 5.185 30.990 5.385 32.300 ;
      RECT 5.300 0.030 5.500 0.750 ;
      RECT 5.300 28.610 5.500 29.330 ;
      RECT 5.300 52.550 5.500 53.270 ;
      RECT 5.300 54.330 5.500 55.050 ;
      RECT 5.300 72.550 5.500 73.270 ;
      RECT 5.580 51.380 5.780 52.230 ;
      RECT 5.640 1.070 5.840 8.430 ;
      RECT 6.170 1.070 6.370 2.820 ;
      RECT 6.375 47.750 6.575 49.060 ;
      RECT 6.800 0.030 7.000 0.750 ;
      RECT 6.800 30.390 7.000 31.110 ;
      RECT 6.800 52.550 7.000 53.270 ;
      RECT 6.800 54.330 7.000 55.050 ;
      RECT 6.800 72.550 7.000 73.270 ;
      RECT 6.960 55.810 7.160 57.560 ;
      RECT 6.960 65.630 7.160 66.500 ;
      RECT 7.060 21.810 7.260 23.560 ;
      RECT 7.060 27.880 7.260 28.730 ;
      RECT 8.300 0.030 8.500 0.750 ;
      RECT 8.300 28.610 8.500 29.330 ;
      RECT 8.300 30.390 8.500 31.110 ;
      RECT 8.300 52.550 8.500 53.270 ;
      RECT 8.300 54.330 8.500 55.050 ;
      RECT 8.300 72.550 8.500 73.270 ;
    LAYER Metal3 ;
      RECT -9.210 29.000 9.210 29.360 ;
      RECT -9.210 30.360 9.210 30.720 ;
      RECT -9.210 54.300 9.210 54.660 ;
      RECT -9.210 72.940 9.210 73.300 ;
  END
END comparator

END LIBRARY
