# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.100 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 77.240 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 68.960 5.385 69.200 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 60.020 5.385 60.260 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -6.360 1.540 0.560 1.780 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.785 14.780 2.140 15.020 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 56.680 9.210 57.040 ;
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
      RECT -9.210 30.720 -8.850 36.960 ;
      RECT -9.210 36.960 9.210 37.200 ;
      RECT -9.210 37.200 -8.850 43.580 ;
      RECT -9.210 43.580 9.210 43.820 ;
      RECT -9.210 43.820 -8.850 49.760 ;
      RECT -9.210 49.760 9.210 50.000 ;
      RECT -9.210 50.000 -8.850 55.700 ;
      RECT -9.210 55.700 9.210 55.940 ;
      RECT -9.210 55.940 -8.850 56.680 ;
      RECT -9.210 56.680 9.210 57.040 ;
      RECT -9.210 58.040 9.210 58.400 ;
      RECT -9.210 58.400 -8.850 59.580 ;
      RECT -9.210 59.580 9.210 59.820 ;
      RECT -9.210 59.820 -8.850 69.400 ;
      RECT -9.210 69.400 9.210 69.640 ;
      RECT -9.210 69.640 -8.850 76.680 ;
      RECT -9.210 76.680 9.210 77.040 ;
      RECT -8.250 23.280 -6.980 23.540 ;
      RECT -8.250 27.900 -6.070 28.160 ;
      RECT -8.050 61.020 -6.070 61.280 ;
      RECT -8.050 61.280 -7.790 66.640 ;
      RECT -8.050 66.640 -6.070 66.900 ;
      RECT -8.050 69.960 -6.070 70.220 ;
      RECT -8.050 70.220 -7.790 75.580 ;
      RECT -8.050 75.580 -6.070 75.840 ;
      RECT -7.765 21.840 7.310 22.080 ;
      RECT -7.680 23.720 -7.520 27.900 ;
      RECT -7.655 2.540 -6.755 2.800 ;
      RECT -7.655 5.160 -5.845 5.420 ;
      RECT -7.480 61.460 -7.320 66.640 ;
      RECT -7.480 70.400 -7.320 75.580 ;
      RECT -7.410 0.660 -7.000 0.900 ;
      RECT -7.355 21.400 -4.875 21.640 ;
      RECT -7.085 2.980 -6.925 5.160 ;
      RECT -6.800 23.280 -6.070 23.540 ;
      RECT -6.800 23.540 -6.640 27.720 ;
      RECT -6.800 61.280 -6.640 66.460 ;
      RECT -6.800 70.220 -6.640 75.400 ;
      RECT -6.600 9.160 3.650 9.420 ;
      RECT -6.600 13.780 6.600 14.040 ;
      RECT -6.575 2.540 -5.845 2.800 ;
      RECT -6.575 2.800 -6.415 4.980 ;
      RECT -6.170 38.400 4.220 38.660 ;
      RECT -6.170 43.020 6.170 43.280 ;
      RECT -6.030 9.420 -5.870 13.600 ;
      RECT -5.770 23.280 -3.110 23.540 ;
      RECT -5.770 24.200 -3.110 24.460 ;
      RECT -5.770 61.020 -4.700 61.280 ;
      RECT -5.770 66.640 -3.110 66.900 ;
      RECT -5.770 69.960 -4.700 70.220 ;
      RECT -5.770 75.580 -3.110 75.840 ;
      RECT -5.600 38.840 -5.440 43.020 ;
      RECT -5.570 33.780 -4.600 34.040 ;
      RECT -5.570 34.900 -3.110 35.160 ;
      RECT -5.545 2.540 4.705 2.800 ;
      RECT -5.545 7.160 7.655 7.420 ;
      RECT -5.235 32.340 -0.705 32.580 ;
      RECT -5.200 23.720 -5.040 24.200 ;
      RECT -5.200 61.460 -5.040 66.640 ;
      RECT -5.200 70.400 -5.040 75.580 ;
      RECT -5.175 31.460 -2.535 31.700 ;
      RECT -5.020 15.780 -2.250 16.040 ;
      RECT -5.020 20.400 -1.340 20.660 ;
      RECT -5.000 34.220 -4.840 34.900 ;
      RECT -4.975 2.800 -4.815 6.980 ;
      RECT -4.590 22.720 2.425 22.960 ;
      RECT -4.590 67.200 4.590 67.440 ;
      RECT -4.590 76.140 4.590 76.380 ;
      RECT -4.520 23.540 -4.360 24.020 ;
      RECT -4.520 61.020 -3.110 61.280 ;
      RECT -4.520 61.280 -4.360 66.460 ;
      RECT -4.520 69.960 -3.110 70.220 ;
      RECT -4.520 70.220 -4.360 75.400 ;
      RECT -4.490 37.400 4.490 37.640 ;
      RECT -4.450 16.220 -4.290 20.400 ;
      RECT -4.420 33.780 -3.110 34.040 ;
      RECT -4.420 34.040 -4.260 34.720 ;
      RECT -4.220 38.660 -4.060 42.840 ;
      RECT -4.050 52.520 -1.390 52.780 ;
      RECT -4.050 55.140 -1.390 55.400 ;
      RECT -3.965 58.700 3.965 58.940 ;
      RECT -3.965 68.080 3.965 68.320 ;
      RECT -3.840 23.720 -3.680 24.200 ;
      RECT -3.840 34.220 -3.680 34.900 ;
      RECT -3.840 61.460 -3.680 66.640 ;
      RECT -3.840 70.400 -3.680 75.580 ;
      RECT -3.650 9.600 -3.490 13.780 ;
      RECT -3.480 52.960 -3.320 55.140 ;
      RECT -2.870 51.520 0.875 51.760 ;
      RECT -2.840 38.840 -2.680 43.020 ;
      RECT -2.835 50.200 6.370 50.440 ;
      RECT -2.835 68.520 2.425 68.760 ;
      RECT -2.810 23.280 -1.740 23.540 ;
      RECT -2.810 24.340 -0.150 24.600 ;
      RECT -2.810 33.780 -1.740 34.040 ;
      RECT -2.810 36.400 -0.150 36.660 ;
      RECT -2.810 61.020 -1.740 61.280 ;
      RECT -2.810 66.640 -0.150 66.900 ;
      RECT -2.810 69.960 -1.740 70.220 ;
      RECT -2.810 75.580 -0.150 75.840 ;
      RECT -2.800 52.780 -2.640 54.960 ;
      RECT -2.595 2.980 -2.435 7.160 ;
      RECT -2.480 33.220 -2.070 33.460 ;
      RECT -2.425 22.280 4.590 22.520 ;
      RECT -2.425 60.460 2.835 60.700 ;
      RECT -2.240 23.720 -2.080 24.340 ;
      RECT -2.240 34.220 -2.080 36.400 ;
      RECT -2.240 61.460 -2.080 66.640 ;
      RECT -2.240 70.400 -2.080 75.580 ;
      RECT -2.120 52.960 -1.960 55.140 ;
      RECT -2.070 15.780 -1.340 16.040 ;
      RECT -2.070 16.040 -1.910 20.220 ;
      RECT -2.030 44.580 2.030 44.840 ;
      RECT -2.030 49.200 2.030 49.460 ;
      RECT -1.855 15.220 2.835 15.460 ;
      RECT -1.625 8.600 3.280 8.840 ;
      RECT -1.560 23.280 -0.150 23.540 ;
      RECT -1.560 23.540 -1.400 24.160 ;
      RECT -1.560 33.780 -0.150 34.040 ;
      RECT -1.560 34.040 -1.400 36.220 ;
      RECT -1.560 61.020 -0.150 61.280 ;
      RECT -1.560 61.280 -1.400 66.460 ;
      RECT -1.560 69.960 -0.150 70.220 ;
      RECT -1.560 70.220 -1.400 75.400 ;
      RECT -1.460 38.660 -1.300 42.840 ;
      RECT -1.460 45.020 -1.300 49.200 ;
      RECT -1.415 59.140 1.005 59.380 ;
      RECT -1.270 9.420 -1.110 13.600 ;
      RECT -1.090 52.520 0.180 52.780 ;
      RECT -1.090 53.640 1.090 53.900 ;
      RECT -1.040 15.780 5.020 16.040 ;
      RECT -1.040 20.400 5.020 20.660 ;
      RECT -1.005 67.640 1.005 67.880 ;
      RECT -0.880 23.720 -0.720 24.340 ;
      RECT -0.880 34.220 -0.720 36.400 ;
      RECT -0.880 61.460 -0.720 66.640 ;
      RECT -0.880 70.400 -0.720 75.580 ;
      RECT -0.660 51.960 -0.250 52.200 ;
      RECT -0.570 1.980 0.150 2.220 ;
      RECT -0.520 52.960 -0.360 53.640 ;
      RECT -0.470 16.220 -0.310 20.400 ;
      RECT -0.215 2.800 -0.055 6.980 ;
      RECT -0.150 31.020 3.915 31.260 ;
      RECT -0.150 44.020 2.835 44.260 ;
      RECT -0.150 56.140 1.815 56.380 ;
      RECT -0.080 38.840 0.080 43.020 ;
      RECT -0.080 44.840 0.080 49.020 ;
      RECT 0.150 23.280 1.560 23.540 ;
      RECT 0.150 24.340 2.810 24.600 ;
      RECT 0.150 33.780 1.560 34.040 ;
      RECT 0.150 36.400 2.810 36.660 ;
      RECT 0.150 61.020 1.560 61.280 ;
      RECT 0.150 66.640 2.810 66.900 ;
      RECT 0.150 69.960 1.560 70.220 ;
      RECT 0.150 75.580 2.810 75.840 ;
      RECT 0.260 50.640 5.120 50.880 ;
      RECT 0.360 52.520 1.090 52.780 ;
      RECT 0.360 52.780 0.520 53.460 ;
      RECT 0.705 31.900 5.235 32.140 ;
      RECT 0.720 23.720 0.880 24.340 ;
      RECT 0.720 34.220 0.880 36.400 ;
      RECT 0.720 61.460 0.880 66.640 ;
      RECT 0.720 70.400 0.880 75.580 ;
      RECT 1.110 9.600 1.270 13.780 ;
      RECT 1.300 38.660 1.460 42.840 ;
      RECT 1.300 45.020 1.460 49.200 ;
      RECT 1.390 52.520 4.050 52.780 ;
      RECT 1.390 55.140 4.050 55.400 ;
      RECT 1.400 23.540 1.560 24.160 ;
      RECT 1.400 34.040 1.560 36.220 ;
      RECT 1.400 61.280 1.560 66.460 ;
      RECT 1.400 70.220 1.560 75.400 ;
      RECT 1.515 51.080 2.870 51.320 ;
      RECT 1.740 23.280 2.810 23.540 ;
      RECT 1.740 33.780 2.810 34.040 ;
      RECT 1.740 61.020 2.810 61.280 ;
      RECT 1.740 69.960 2.810 70.220 ;
      RECT 1.840 8.160 5.890 8.400 ;
      RECT 1.910 16.040 2.070 20.220 ;
      RECT 1.960 52.960 2.120 55.140 ;
      RECT 2.070 32.780 2.480 33.020 ;
      RECT 2.080 23.720 2.240 24.340 ;
      RECT 2.080 34.220 2.240 36.400 ;
      RECT 2.080 61.460 2.240 66.640 ;
      RECT 2.080 70.400 2.240 75.580 ;
      RECT 2.165 2.980 2.325 7.160 ;
      RECT 2.535 37.840 5.435 38.080 ;
      RECT 2.640 52.780 2.800 54.960 ;
      RECT 2.680 38.840 2.840 43.020 ;
      RECT 3.110 23.280 5.770 23.540 ;
      RECT 3.110 24.200 5.770 24.460 ;
      RECT 3.110 33.780 4.420 34.040 ;
      RECT 3.110 34.900 5.570 35.160 ;
      RECT 3.110 61.020 4.520 61.280 ;
      RECT 3.110 66.640 5.770 66.900 ;
      RECT 3.110 69.960 4.520 70.220 ;
      RECT 3.110 75.580 5.770 75.840 ;
      RECT 3.320 52.960 3.480 55.140 ;
      RECT 3.490 9.420 3.650 13.600 ;
      RECT 3.680 23.720 3.840 24.200 ;
      RECT 3.680 34.220 3.840 34.900 ;
      RECT 3.680 61.460 3.840 66.640 ;
      RECT 3.680 70.400 3.840 75.580 ;
      RECT 3.830 9.160 6.600 9.420 ;
      RECT 4.060 38.660 4.220 42.840 ;
      RECT 4.260 34.040 4.420 34.720 ;
      RECT 4.290 16.220 4.450 20.400 ;
      RECT 4.350 52.520 5.590 52.780 ;
      RECT 4.350 55.140 6.670 55.400 ;
      RECT 4.360 23.540 4.520 24.020 ;
      RECT 4.360 61.280 4.520 66.460 ;
      RECT 4.360 70.220 4.520 75.400 ;
      RECT 4.400 38.400 6.170 38.660 ;
      RECT 4.545 2.800 4.705 6.980 ;
      RECT 4.600 33.780 5.570 34.040 ;
      RECT 4.700 61.020 5.770 61.280 ;
      RECT 4.700 69.960 5.770 70.220 ;
      RECT 4.840 34.220 5.000 34.900 ;
      RECT 4.885 2.540 7.655 2.800 ;
      RECT 4.920 52.960 5.080 55.140 ;
      RECT 5.040 23.720 5.200 24.200 ;
      RECT 5.040 61.460 5.200 66.640 ;
      RECT 5.040 70.400 5.200 75.580 ;
      RECT 5.430 52.780 5.590 54.960 ;
      RECT 5.440 38.840 5.600 43.020 ;
      RECT 5.590 1.100 6.420 1.340 ;
      RECT 5.770 52.520 6.670 52.780 ;
      RECT 5.870 9.600 6.030 13.780 ;
      RECT 5.940 52.960 6.100 55.140 ;
      RECT 6.070 23.280 8.250 23.540 ;
      RECT 6.070 27.900 8.250 28.160 ;
      RECT 6.070 61.020 8.050 61.280 ;
      RECT 6.070 66.640 8.050 66.900 ;
      RECT 6.070 69.960 8.050 70.220 ;
      RECT 6.070 75.580 8.050 75.840 ;
      RECT 6.640 23.540 6.800 27.720 ;
      RECT 6.640 61.280 6.800 66.460 ;
      RECT 6.640 70.220 6.800 75.400 ;
      RECT 6.925 2.980 7.085 7.160 ;
      RECT 7.320 61.460 7.480 66.640 ;
      RECT 7.320 70.400 7.480 75.580 ;
      RECT 7.520 23.720 7.680 27.900 ;
      RECT 7.790 61.280 8.050 66.640 ;
      RECT 7.790 70.220 8.050 75.580 ;
      RECT 8.850 0.360 9.210 7.720 ;
      RECT 8.850 7.960 9.210 14.340 ;
      RECT 8.850 14.580 9.210 20.960 ;
      RECT 8.850 21.200 9.210 28.460 ;
      RECT 8.850 28.700 9.210 29.000 ;
      RECT 8.850 30.720 9.210 36.960 ;
      RECT 8.850 37.200 9.210 43.580 ;
      RECT 8.850 43.820 9.210 49.760 ;
      RECT 8.850 50.000 9.210 55.700 ;
      RECT 8.850 55.940 9.210 56.680 ;
      RECT 8.850 58.400 9.210 59.580 ;
      RECT 8.850 59.820 9.210 69.400 ;
      RECT 8.850 69.640 9.210 76.680 ;
    LAYER Metal2 ;
      RECT -8.200 0.030 -8.000 0.750 ;
      RECT -8.200 28.610 -8.000 29.330 ;
      RECT -8.200 30.390 -8.000 31.110 ;
      RECT -8.200 56.290 -8.000 57.010 ;
      RECT -8.200 58.070 -8.000 58.790 ;
      RECT -8.200 76.290 -8.000 77.010 ;
      RECT -7.715 21.810 -7.515 23.560 ;
      RECT -7.305 0.630 -7.105 21.670 ;
      RECT -7.260 27.880 -7.060 28.730 ;
      RECT -7.160 59.550 -6.960 61.300 ;
      RECT -7.160 69.370 -6.960 70.240 ;
      RECT -6.850 5.140 -6.650 7.990 ;
      RECT -6.700 0.030 -6.500 0.750 ;
      RECT -6.700 28.610 -6.500 29.330 ;
      RECT -6.700 30.390 -6.500 31.110 ;
      RECT -6.700 56.290 -6.500 57.010 ;
      RECT -6.700 58.070 -6.500 58.790 ;
      RECT -6.700 76.290 -6.500 77.010 ;
      RECT -6.535 21.370 -6.335 23.560 ;
      RECT -6.310 1.510 -6.110 2.820 ;
      RECT -5.335 59.990 -5.135 61.300 ;
      RECT -5.335 68.930 -5.135 70.240 ;
      RECT -5.200 0.030 -5.000 0.750 ;
      RECT -5.200 56.290 -5.000 57.010 ;
      RECT -5.200 58.070 -5.000 58.790 ;
      RECT -5.200 76.290 -5.000 77.010 ;
      RECT -5.185 32.310 -4.985 34.060 ;
      RECT -5.125 21.370 -4.925 31.730 ;
      RECT -4.540 22.690 -4.340 23.560 ;
      RECT -4.540 24.180 -4.340 28.730 ;
      RECT -4.540 66.620 -4.340 67.470 ;
      RECT -4.540 75.560 -4.340 76.410 ;
      RECT -4.440 34.880 -4.240 37.670 ;
      RECT -3.915 58.670 -3.715 61.300 ;
      RECT -3.915 68.050 -3.715 70.240 ;
      RECT -3.865 31.430 -3.665 34.060 ;
      RECT -3.735 14.750 -3.535 16.060 ;
      RECT -3.700 0.030 -3.500 0.750 ;
      RECT -3.700 28.610 -3.500 29.330 ;
      RECT -3.700 30.390 -3.500 31.110 ;
      RECT -3.700 56.290 -3.500 57.010 ;
      RECT -3.700 76.290 -3.500 77.010 ;
      RECT -3.280 20.380 -3.080 21.230 ;
      RECT -2.820 51.490 -2.620 52.800 ;
      RECT -2.820 55.120 -2.620 55.970 ;
      RECT -2.785 31.430 -2.585 50.470 ;
      RECT -2.785 59.990 -2.585 68.790 ;
      RECT -2.375 22.250 -2.175 23.560 ;
      RECT -2.375 33.190 -2.175 51.790 ;
      RECT -2.375 60.430 -2.175 61.300 ;
      RECT -2.375 68.490 -2.175 70.240 ;
      RECT -2.200 0.030 -2.000 0.750 ;
      RECT -2.200 28.610 -2.000 29.330 ;
      RECT -2.200 30.390 -2.000 31.110 ;
      RECT -2.200 56.290 -2.000 57.010 ;
      RECT -2.200 58.070 -2.000 58.790 ;
      RECT -2.200 76.290 -2.000 77.010 ;
      RECT -1.805 15.190 -1.605 16.060 ;
      RECT -1.580 24.320 -1.380 28.730 ;
      RECT -1.580 36.380 -1.380 37.230 ;
      RECT -1.580 66.620 -1.380 67.470 ;
      RECT -1.580 75.560 -1.380 76.410 ;
      RECT -1.575 8.570 -1.375 9.440 ;
      RECT -1.365 51.490 -1.165 59.410 ;
      RECT -1.075 37.370 -0.875 38.680 ;
      RECT -0.955 22.690 -0.755 34.060 ;
      RECT -0.955 59.110 -0.755 61.300 ;
      RECT -0.955 67.610 -0.755 70.240 ;
      RECT -0.700 0.030 -0.500 0.750 ;
      RECT -0.700 76.290 -0.500 77.010 ;
      RECT -0.555 51.930 -0.355 58.370 ;
      RECT -0.520 1.950 -0.320 2.820 ;
      RECT -0.510 43.000 -0.310 43.850 ;
      RECT -0.510 59.110 -0.310 68.350 ;
      RECT -0.100 1.950 0.100 8.870 ;
      RECT -0.100 13.760 0.100 14.610 ;
      RECT -0.100 21.810 0.100 31.290 ;
      RECT -0.100 43.990 0.100 44.860 ;
      RECT -0.100 49.180 0.100 50.030 ;
      RECT -0.100 53.620 0.100 56.410 ;
      RECT -0.100 58.670 0.100 67.910 ;
      RECT 0.310 1.510 0.510 50.910 ;
      RECT 0.310 56.110 0.510 58.970 ;
      RECT 0.310 67.170 0.510 76.410 ;
      RECT 0.625 51.490 0.825 52.800 ;
      RECT 0.755 22.250 0.955 34.060 ;
      RECT 0.755 59.110 0.955 61.300 ;
      RECT 0.755 67.610 0.955 70.240 ;
      RECT 0.800 0.030 1.000 0.750 ;
      RECT 0.800 56.290 1.000 57.010 ;
      RECT 0.800 58.070 1.000 58.790 ;
      RECT 0.800 76.290 1.000 77.010 ;
      RECT 0.955 7.140 1.155 7.990 ;
      RECT 1.380 24.320 1.580 28.730 ;
      RECT 1.380 36.380 1.580 37.230 ;
      RECT 1.380 66.620 1.580 67.470 ;
      RECT 1.380 75.560 1.580 76.410 ;
      RECT 1.565 51.050 1.765 56.410 ;
      RECT 1.890 8.130 2.090 16.060 ;
      RECT 1.890 20.380 2.090 21.230 ;
      RECT 2.175 22.690 2.375 23.560 ;
      RECT 2.175 32.750 2.375 51.350 ;
      RECT 2.175 60.430 2.375 61.300 ;
      RECT 2.175 68.490 2.375 70.240 ;
      RECT 2.300 0.030 2.500 0.750 ;
      RECT 2.300 56.290 2.500 57.010 ;
      RECT 2.300 58.070 2.500 58.790 ;
      RECT 2.300 76.290 2.500 77.010 ;
      RECT 2.585 15.190 2.785 44.290 ;
      RECT 2.585 60.430 2.785 69.230 ;
      RECT 2.620 51.050 2.820 52.800 ;
      RECT 2.620 55.120 2.820 55.970 ;
      RECT 3.030 8.570 3.230 67.470 ;
      RECT 3.665 30.990 3.865 34.060 ;
      RECT 3.715 58.670 3.915 61.300 ;
      RECT 3.715 68.050 3.915 70.240 ;
      RECT 3.800 0.030 4.000 0.750 ;
      RECT 3.800 28.610 4.000 29.330 ;
      RECT 3.800 56.290 4.000 57.010 ;
      RECT 3.800 76.290 4.000 77.010 ;
      RECT 4.240 34.880 4.440 37.670 ;
      RECT 4.340 22.250 4.540 23.560 ;
      RECT 4.340 24.180 4.540 28.730 ;
      RECT 4.340 66.620 4.540 67.470 ;
      RECT 4.340 75.560 4.540 76.410 ;
      RECT 4.870 50.610 5.070 52.800 ;
      RECT 4.985 31.870 5.185 34.060 ;
      RECT 5.115 8.130 5.315 9.440 ;
      RECT 5.135 59.990 5.335 61.300 ;
      RECT 5.135 68.930 5.335 70.240 ;
      RECT 5.185 37.810 5.385 38.680 ;
      RECT 5.300 0.030 5.500 0.750 ;
      RECT 5.300 28.610 5.500 29.330 ;
      RECT 5.300 30.390 5.500 31.110 ;
      RECT 5.300 56.290 5.500 57.010 ;
      RECT 5.300 58.070 5.500 58.790 ;
      RECT 5.300 76.290 5.500 77.010 ;
      RECT 5.410 55.120 5.610 55.970 ;
      RECT 5.640 1.070 5.840 8.430 ;
      RECT 6.120 50.170 6.320 52.800 ;
      RECT 6.170 1.070 6.370 2.820 ;
      RECT 6.800 0.030 7.000 0.750 ;
      RECT 6.800 30.390 7.000 31.110 ;
      RECT 6.800 56.290 7.000 57.010 ;
      RECT 6.800 58.070 7.000 58.790 ;
      RECT 6.800 76.290 7.000 77.010 ;
      RECT 6.960 59.550 7.160 61.300 ;
      RECT 6.960 69.370 7.160 70.240 ;
      RECT 7.060 21.810 7.260 23.560 ;
      RECT 7.060 27.880 7.260 28.730 ;
      RECT 8.300 0.030 8.500 0.750 ;
      RECT 8.300 28.610 8.500 29.330 ;
      RECT 8.300 30.390 8.500 31.110 ;
      RECT 8.300 56.290 8.500 57.010 ;
      RECT 8.300 58.070 8.500 58.790 ;
      RECT 8.300 76.290 8.500 77.010 ;
    LAYER Metal3 ;
      RECT -9.210 29.000 9.210 29.360 ;
      RECT -9.210 30.360 9.210 30.720 ;
      RECT -9.210 58.040 9.210 58.400 ;
      RECT -9.210 76.680 9.210 77.040 ;
  END
END comparator

END LIBRARY
