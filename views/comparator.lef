# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 14.590 0.400 ;
  FOREIGN comparator ;
  SIZE 29.180 BY 64.930 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -10.415 46.340 10.415 46.580 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -6.385 45.900 6.385 46.140 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.425 25.500 -12.460 25.740 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -2.595 10.720 13.530 10.960 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -14.190 38.670 14.190 39.030 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT -14.190 8.740 14.190 9.100 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT -14.190 0.000 14.190 0.360 ;
      RECT -14.190 0.360 -13.830 6.840 ;
      RECT -14.190 6.840 14.190 7.080 ;
      RECT -14.190 7.080 -13.830 7.380 ;
      RECT -14.190 7.380 14.190 7.740 ;
      RECT -14.190 8.740 14.190 9.100 ;
      RECT -14.190 9.100 -13.830 16.900 ;
      RECT -14.190 16.900 14.190 17.140 ;
      RECT -14.190 17.140 -13.830 20.500 ;
      RECT -14.190 20.500 -7.270 20.760 ;
      RECT -14.190 20.760 -13.830 22.540 ;
      RECT -14.190 22.540 14.190 22.900 ;
      RECT -14.190 23.900 14.190 24.260 ;
      RECT -14.190 24.260 -13.830 32.410 ;
      RECT -14.190 32.410 14.190 32.650 ;
      RECT -14.190 32.650 -13.830 37.690 ;
      RECT -14.190 37.690 14.190 37.930 ;
      RECT -14.190 37.930 -13.830 38.670 ;
      RECT -14.190 38.670 14.190 39.030 ;
      RECT -14.190 40.030 14.190 40.390 ;
      RECT -14.190 40.390 -13.830 46.780 ;
      RECT -14.190 46.780 14.190 47.020 ;
      RECT -14.190 47.020 -13.830 57.100 ;
      RECT -14.190 57.100 14.190 57.340 ;
      RECT -14.190 57.340 -13.830 63.530 ;
      RECT -14.190 63.530 14.190 63.770 ;
      RECT -14.190 63.770 -13.830 64.070 ;
      RECT -14.190 64.070 14.190 64.430 ;
      RECT -13.425 10.280 -12.715 10.520 ;
      RECT -13.230 11.280 -12.500 11.540 ;
      RECT -13.230 13.440 -11.420 13.700 ;
      RECT -13.230 28.260 -11.990 28.520 ;
      RECT -13.230 30.540 -10.910 30.800 ;
      RECT -13.230 41.230 -11.150 41.490 ;
      RECT -13.230 44.440 -11.150 44.700 ;
      RECT -13.230 47.340 -11.150 47.600 ;
      RECT -13.230 47.600 -12.970 50.550 ;
      RECT -13.230 50.550 -11.150 50.810 ;
      RECT -12.660 11.540 -12.500 13.260 ;
      RECT -12.660 28.700 -12.500 30.540 ;
      RECT -12.660 41.670 -12.500 44.440 ;
      RECT -12.660 47.780 -12.500 50.550 ;
      RECT -12.320 11.280 -11.420 11.540 ;
      RECT -12.150 11.720 -11.990 13.440 ;
      RECT -12.150 28.520 -11.990 30.360 ;
      RECT -12.020 9.840 -8.895 10.080 ;
      RECT -11.880 41.490 -11.720 44.260 ;
      RECT -11.880 47.600 -11.720 50.370 ;
      RECT -11.810 28.260 -10.910 28.520 ;
      RECT -11.640 28.700 -11.480 30.540 ;
      RECT -11.510 25.940 -6.700 26.180 ;
      RECT -11.410 41.490 -11.150 44.440 ;
      RECT -10.850 41.230 -5.650 41.490 ;
      RECT -10.850 44.440 -7.000 44.700 ;
      RECT -10.850 47.340 -9.680 47.600 ;
      RECT -10.850 50.550 -5.650 50.810 ;
      RECT -10.280 41.670 -10.120 44.440 ;
      RECT -10.280 47.780 -10.120 50.550 ;
      RECT -10.170 52.110 7.220 52.370 ;
      RECT -10.170 56.540 10.170 56.800 ;
      RECT -9.600 52.550 -9.440 56.540 ;
      RECT -9.500 41.490 -9.340 44.260 ;
      RECT -9.500 47.340 -5.650 47.600 ;
      RECT -9.500 47.600 -9.340 50.370 ;
      RECT -9.450 17.900 -8.180 18.160 ;
      RECT -9.195 16.460 -7.485 16.700 ;
      RECT -9.075 45.020 9.075 45.260 ;
      RECT -8.980 58.540 6.030 58.800 ;
      RECT -8.980 62.970 8.980 63.230 ;
      RECT -8.965 17.340 8.510 17.580 ;
      RECT -8.880 18.340 -8.720 20.500 ;
      RECT -8.720 41.670 -8.560 44.440 ;
      RECT -8.720 47.780 -8.560 50.550 ;
      RECT -8.410 58.800 -8.250 62.790 ;
      RECT -8.400 40.690 8.400 40.930 ;
      RECT -8.400 51.110 8.400 51.350 ;
      RECT -8.000 17.900 -7.270 18.160 ;
      RECT -8.000 18.160 -7.840 20.320 ;
      RECT -7.940 41.490 -7.780 44.260 ;
      RECT -7.940 47.600 -7.780 50.370 ;
      RECT -7.725 45.460 7.725 45.700 ;
      RECT -7.470 28.260 -6.230 28.520 ;
      RECT -7.470 30.140 -5.150 30.400 ;
      RECT -7.220 52.370 -7.060 56.360 ;
      RECT -7.160 41.670 -7.000 44.440 ;
      RECT -7.160 47.780 -7.000 50.550 ;
      RECT -6.970 19.140 -3.710 19.400 ;
      RECT -6.970 20.480 -3.710 20.740 ;
      RECT -6.900 28.700 -6.740 30.140 ;
      RECT -6.820 44.440 -5.650 44.700 ;
      RECT -6.460 31.970 13.120 32.210 ;
      RECT -6.400 19.400 -6.240 20.300 ;
      RECT -6.390 28.520 -6.230 29.960 ;
      RECT -6.380 41.490 -6.220 44.260 ;
      RECT -6.380 47.600 -6.220 50.370 ;
      RECT -6.280 1.660 -3.600 1.920 ;
      RECT -6.280 6.280 -3.600 6.540 ;
      RECT -6.215 34.290 -1.515 34.550 ;
      RECT -6.215 37.130 -1.515 37.390 ;
      RECT -6.050 28.260 -5.150 28.520 ;
      RECT -6.030 58.980 -5.870 62.970 ;
      RECT -5.880 28.700 -5.720 30.140 ;
      RECT -5.710 2.100 -5.550 6.280 ;
      RECT -5.645 34.730 -5.485 37.130 ;
      RECT -5.450 26.820 -3.300 27.060 ;
      RECT -5.420 19.580 -5.260 20.480 ;
      RECT -5.350 41.230 -0.150 41.490 ;
      RECT -5.350 44.440 -1.500 44.700 ;
      RECT -5.350 47.340 -4.180 47.600 ;
      RECT -5.350 50.550 -0.150 50.810 ;
      RECT -5.090 1.100 5.545 1.340 ;
      RECT -4.965 34.550 -4.805 36.950 ;
      RECT -4.850 28.260 -3.780 28.520 ;
      RECT -4.850 31.410 -0.150 31.670 ;
      RECT -4.840 52.550 -4.680 56.540 ;
      RECT -4.780 41.670 -4.620 44.440 ;
      RECT -4.780 47.780 -4.620 50.550 ;
      RECT -4.465 27.700 -3.715 27.940 ;
      RECT -4.440 19.400 -4.280 20.300 ;
      RECT -4.330 1.920 -4.170 6.100 ;
      RECT -4.285 34.730 -4.125 37.130 ;
      RECT -4.280 28.700 -4.120 31.410 ;
      RECT -4.015 33.290 1.000 33.530 ;
      RECT -4.010 21.500 0.450 21.740 ;
      RECT -4.000 41.490 -3.840 44.260 ;
      RECT -4.000 47.340 -0.150 47.600 ;
      RECT -4.000 47.600 -3.840 50.370 ;
      RECT -3.830 11.280 -1.060 11.540 ;
      RECT -3.830 13.900 -0.150 14.160 ;
      RECT -3.650 58.800 -3.490 62.790 ;
      RECT -3.605 34.550 -3.445 36.950 ;
      RECT -3.600 28.260 -0.150 28.520 ;
      RECT -3.600 28.520 -3.440 31.230 ;
      RECT -3.410 18.850 -0.150 19.110 ;
      RECT -3.410 20.480 -1.700 20.740 ;
      RECT -3.300 1.660 4.330 1.920 ;
      RECT -3.300 5.970 6.280 6.230 ;
      RECT -3.260 11.720 -3.100 13.900 ;
      RECT -3.220 41.670 -3.060 44.440 ;
      RECT -3.220 47.780 -3.060 50.550 ;
      RECT -2.925 34.730 -2.765 37.130 ;
      RECT -2.920 28.700 -2.760 31.410 ;
      RECT -2.840 19.110 -2.680 20.300 ;
      RECT -2.730 2.100 -2.570 5.970 ;
      RECT -2.460 52.370 -2.300 56.360 ;
      RECT -2.440 41.490 -2.280 44.260 ;
      RECT -2.440 47.600 -2.280 50.370 ;
      RECT -2.245 34.550 -2.085 36.950 ;
      RECT -2.240 28.520 -2.080 31.230 ;
      RECT -1.860 19.290 -1.700 20.480 ;
      RECT -1.680 57.980 -1.270 58.220 ;
      RECT -1.660 41.670 -1.500 44.440 ;
      RECT -1.660 47.780 -1.500 50.550 ;
      RECT -1.560 28.700 -1.400 31.410 ;
      RECT -1.520 20.480 -0.150 20.740 ;
      RECT -1.350 1.920 -1.190 5.790 ;
      RECT -1.320 44.440 -0.150 44.700 ;
      RECT -1.270 58.980 -1.110 62.970 ;
      RECT -1.215 34.290 0.305 34.550 ;
      RECT -1.215 35.560 1.215 35.820 ;
      RECT -0.880 11.280 -0.150 11.540 ;
      RECT -0.880 11.540 -0.720 13.720 ;
      RECT -0.880 19.110 -0.720 20.300 ;
      RECT -0.880 28.520 -0.720 31.230 ;
      RECT -0.880 41.490 -0.720 44.260 ;
      RECT -0.880 47.600 -0.720 50.370 ;
      RECT -0.720 9.400 -0.310 9.640 ;
      RECT -0.660 33.730 -0.250 33.970 ;
      RECT -0.645 34.730 -0.485 35.560 ;
      RECT -0.450 21.060 4.010 21.300 ;
      RECT -0.150 38.130 2.240 38.370 ;
      RECT -0.080 52.550 0.080 56.540 ;
      RECT 0.030 2.100 0.190 5.970 ;
      RECT 0.150 11.280 8.590 11.540 ;
      RECT 0.150 15.900 8.590 16.160 ;
      RECT 0.150 18.850 3.410 19.110 ;
      RECT 0.150 20.480 1.520 20.740 ;
      RECT 0.150 28.260 3.600 28.520 ;
      RECT 0.150 31.410 4.850 31.670 ;
      RECT 0.150 41.230 5.350 41.490 ;
      RECT 0.150 44.440 1.320 44.700 ;
      RECT 0.150 47.340 4.000 47.600 ;
      RECT 0.150 50.550 5.350 50.810 ;
      RECT 0.365 0.660 13.120 0.900 ;
      RECT 0.485 34.290 1.215 34.550 ;
      RECT 0.485 34.550 0.645 35.380 ;
      RECT 0.720 11.540 0.880 15.720 ;
      RECT 0.720 19.110 0.880 20.300 ;
      RECT 0.720 28.520 0.880 31.230 ;
      RECT 0.720 41.490 0.880 44.260 ;
      RECT 0.720 47.600 0.880 50.370 ;
      RECT 1.110 58.800 1.270 62.790 ;
      RECT 1.400 28.700 1.560 31.410 ;
      RECT 1.410 1.920 1.570 5.790 ;
      RECT 1.500 41.670 1.660 44.440 ;
      RECT 1.500 44.440 5.350 44.700 ;
      RECT 1.500 47.780 1.660 50.550 ;
      RECT 1.515 34.290 6.215 34.550 ;
      RECT 1.515 37.130 6.215 37.390 ;
      RECT 1.700 19.290 1.860 20.480 ;
      RECT 1.700 20.480 3.410 20.740 ;
      RECT 1.940 32.850 4.015 33.090 ;
      RECT 2.080 28.520 2.240 31.230 ;
      RECT 2.085 34.550 2.245 36.950 ;
      RECT 2.280 41.490 2.440 44.260 ;
      RECT 2.280 47.600 2.440 50.370 ;
      RECT 2.300 52.370 2.460 56.360 ;
      RECT 2.680 19.110 2.840 20.300 ;
      RECT 2.760 28.700 2.920 31.410 ;
      RECT 2.765 34.730 2.925 37.130 ;
      RECT 2.790 2.100 2.950 5.970 ;
      RECT 3.060 41.670 3.220 44.440 ;
      RECT 3.060 47.780 3.220 50.550 ;
      RECT 3.100 11.720 3.260 15.900 ;
      RECT 3.300 26.380 5.450 26.620 ;
      RECT 3.440 28.520 3.600 31.230 ;
      RECT 3.445 34.550 3.605 36.950 ;
      RECT 3.490 58.980 3.650 62.970 ;
      RECT 3.710 19.140 6.970 19.400 ;
      RECT 3.710 20.480 6.970 20.740 ;
      RECT 3.715 27.260 4.465 27.500 ;
      RECT 3.780 28.260 4.850 28.520 ;
      RECT 3.840 41.490 4.000 44.260 ;
      RECT 3.840 47.600 4.000 50.370 ;
      RECT 4.120 28.700 4.280 31.410 ;
      RECT 4.125 34.730 4.285 37.130 ;
      RECT 4.170 1.920 4.330 5.790 ;
      RECT 4.180 47.340 5.350 47.600 ;
      RECT 4.280 19.400 4.440 20.300 ;
      RECT 4.510 1.660 6.280 1.920 ;
      RECT 4.620 41.670 4.780 44.440 ;
      RECT 4.620 47.780 4.780 50.550 ;
      RECT 4.680 52.550 4.840 56.540 ;
      RECT 4.805 34.550 4.965 36.950 ;
      RECT 5.150 28.260 6.050 28.520 ;
      RECT 5.150 30.140 7.470 30.400 ;
      RECT 5.260 19.580 5.420 20.480 ;
      RECT 5.480 11.540 5.640 15.720 ;
      RECT 5.485 34.730 5.645 37.130 ;
      RECT 5.550 2.100 5.710 5.970 ;
      RECT 5.650 41.230 10.850 41.490 ;
      RECT 5.650 44.440 6.820 44.700 ;
      RECT 5.650 47.340 9.500 47.600 ;
      RECT 5.650 50.550 10.850 50.810 ;
      RECT 5.720 28.700 5.880 30.140 ;
      RECT 5.870 58.800 6.030 62.790 ;
      RECT 6.210 58.540 8.980 58.800 ;
      RECT 6.220 41.490 6.380 44.260 ;
      RECT 6.220 47.600 6.380 50.370 ;
      RECT 6.230 28.260 7.470 28.520 ;
      RECT 6.230 28.520 6.390 29.960 ;
      RECT 6.240 19.400 6.400 20.300 ;
      RECT 6.700 25.060 7.410 25.300 ;
      RECT 6.740 28.700 6.900 30.140 ;
      RECT 7.000 41.670 7.160 44.440 ;
      RECT 7.000 44.440 10.850 44.700 ;
      RECT 7.000 47.780 7.160 50.550 ;
      RECT 7.060 52.370 7.220 56.360 ;
      RECT 7.270 17.900 9.450 18.160 ;
      RECT 7.270 20.500 14.190 20.760 ;
      RECT 7.390 57.540 7.800 57.780 ;
      RECT 7.400 52.110 10.170 52.370 ;
      RECT 7.445 51.550 13.530 51.790 ;
      RECT 7.780 41.490 7.940 44.260 ;
      RECT 7.780 47.600 7.940 50.370 ;
      RECT 7.840 18.160 8.000 20.320 ;
      RECT 7.860 11.720 8.020 15.900 ;
      RECT 8.250 58.980 8.410 62.970 ;
      RECT 8.560 41.670 8.720 44.440 ;
      RECT 8.560 47.780 8.720 50.550 ;
      RECT 8.720 18.340 8.880 20.500 ;
      RECT 9.340 41.490 9.500 44.260 ;
      RECT 9.340 47.600 9.500 50.370 ;
      RECT 9.440 52.550 9.600 56.540 ;
      RECT 9.680 47.340 10.850 47.600 ;
      RECT 10.120 41.670 10.280 44.440 ;
      RECT 10.120 47.780 10.280 50.550 ;
      RECT 11.150 41.230 13.230 41.490 ;
      RECT 11.150 41.490 11.410 44.440 ;
      RECT 11.150 44.440 13.230 44.700 ;
      RECT 11.150 47.340 13.230 47.600 ;
      RECT 11.150 50.550 13.230 50.810 ;
      RECT 11.720 41.490 11.880 44.260 ;
      RECT 11.720 47.600 11.880 50.370 ;
      RECT 12.500 41.670 12.660 44.440 ;
      RECT 12.500 47.780 12.660 50.550 ;
      RECT 12.970 47.600 13.230 50.550 ;
      RECT 13.830 0.360 14.190 6.840 ;
      RECT 13.830 7.080 14.190 7.380 ;
      RECT 13.830 9.100 14.190 16.900 ;
      RECT 13.830 17.140 14.190 20.500 ;
      RECT 13.830 20.760 14.190 22.540 ;
      RECT 13.830 24.260 14.190 32.410 ;
      RECT 13.830 32.650 14.190 37.690 ;
      RECT 13.830 37.930 14.190 38.670 ;
      RECT 13.830 40.390 14.190 46.780 ;
      RECT 13.830 47.020 14.190 57.100 ;
      RECT 13.830 57.340 14.190 63.530 ;
      RECT 13.830 63.770 14.190 64.070 ;
    LAYER Metal2 ;
      RECT -14.590 0.030 -13.830 39.000 ;
      RECT -13.375 10.250 -13.175 25.770 ;
      RECT -12.965 10.250 -12.765 11.560 ;
      RECT -12.850 0.030 -12.650 0.750 ;
      RECT -12.850 6.990 -12.650 7.710 ;
      RECT -12.850 8.770 -12.650 9.490 ;
      RECT -12.850 22.150 -12.650 22.870 ;
      RECT -12.850 23.930 -12.650 24.650 ;
      RECT -12.850 38.280 -12.650 39.000 ;
      RECT -12.850 40.060 -12.650 40.780 ;
      RECT -12.850 63.680 -12.650 64.400 ;
      RECT -12.710 25.470 -12.510 28.540 ;
      RECT -12.425 13.420 -12.225 17.170 ;
      RECT -12.290 44.420 -12.090 47.620 ;
      RECT -12.170 30.520 -11.970 32.680 ;
      RECT -11.970 9.810 -11.770 11.560 ;
      RECT -11.460 25.910 -11.260 28.540 ;
      RECT -11.350 0.030 -11.150 0.750 ;
      RECT -11.350 6.990 -11.150 7.710 ;
      RECT -11.350 8.770 -11.150 9.490 ;
      RECT -11.350 22.150 -11.150 22.870 ;
      RECT -11.350 23.930 -11.150 24.650 ;
      RECT -11.350 38.280 -11.150 39.000 ;
      RECT -11.350 40.060 -11.150 40.780 ;
      RECT -11.350 63.680 -11.150 64.400 ;
      RECT -10.365 46.310 -10.165 47.620 ;
      RECT -9.850 0.030 -9.650 0.750 ;
      RECT -9.850 6.990 -9.650 7.710 ;
      RECT -9.850 8.770 -9.650 9.490 ;
      RECT -9.850 22.150 -9.650 22.870 ;
      RECT -9.850 23.930 -9.650 24.650 ;
      RECT -9.850 38.280 -9.650 39.000 ;
      RECT -9.850 40.060 -9.650 40.780 ;
      RECT -9.850 63.680 -9.650 64.400 ;
      RECT -9.145 9.810 -8.945 16.730 ;
      RECT -9.025 44.420 -8.825 45.290 ;
      RECT -8.915 17.310 -8.715 18.180 ;
      RECT -8.350 0.030 -8.150 0.750 ;
      RECT -8.350 6.990 -8.150 7.710 ;
      RECT -8.350 8.770 -8.150 9.490 ;
      RECT -8.350 22.150 -8.150 22.870 ;
      RECT -8.350 23.930 -8.150 24.650 ;
      RECT -8.350 38.280 -8.150 39.000 ;
      RECT -8.350 40.660 -8.150 41.510 ;
      RECT -8.350 50.530 -8.150 51.380 ;
      RECT -8.350 63.680 -8.150 64.400 ;
      RECT -7.735 16.430 -7.535 26.210 ;
      RECT -7.675 45.430 -7.475 47.620 ;
      RECT -6.950 25.910 -6.750 28.540 ;
      RECT -6.850 0.030 -6.650 0.750 ;
      RECT -6.850 6.990 -6.650 7.710 ;
      RECT -6.850 8.770 -6.650 9.490 ;
      RECT -6.850 22.150 -6.650 22.870 ;
      RECT -6.850 23.930 -6.650 24.650 ;
      RECT -6.850 38.280 -6.650 39.000 ;
      RECT -6.850 40.060 -6.650 40.780 ;
      RECT -6.850 63.680 -6.650 64.400 ;
      RECT -6.410 30.120 -6.210 32.240 ;
      RECT -6.335 44.420 -6.135 46.170 ;
      RECT -5.440 16.870 -5.240 19.420 ;
      RECT -5.400 26.790 -5.200 28.540 ;
      RECT -5.350 0.030 -5.150 0.750 ;
      RECT -5.350 8.770 -5.150 9.490 ;
      RECT -5.350 22.150 -5.150 22.870 ;
      RECT -5.350 23.930 -5.150 24.650 ;
      RECT -5.350 38.280 -5.150 39.000 ;
      RECT -5.350 40.060 -5.150 40.780 ;
      RECT -5.350 63.680 -5.150 64.400 ;
      RECT -5.040 1.070 -4.840 1.940 ;
      RECT -5.040 6.260 -4.840 7.110 ;
      RECT -4.865 45.870 -4.665 47.620 ;
      RECT -4.415 27.670 -4.215 28.540 ;
      RECT -3.965 27.670 -3.765 34.570 ;
      RECT -3.965 37.110 -3.765 37.960 ;
      RECT -3.960 20.460 -3.760 27.090 ;
      RECT -3.850 0.030 -3.650 0.750 ;
      RECT -3.850 6.990 -3.650 7.710 ;
      RECT -3.850 8.770 -3.650 9.490 ;
      RECT -3.850 38.280 -3.650 39.000 ;
      RECT -3.850 40.060 -3.650 40.780 ;
      RECT -3.850 63.680 -3.650 64.400 ;
      RECT -3.550 26.790 -3.350 28.540 ;
      RECT -3.525 44.420 -3.325 45.730 ;
      RECT -3.360 20.460 -3.160 21.770 ;
      RECT -2.850 40.660 -2.650 41.510 ;
      RECT -2.850 50.530 -2.650 51.380 ;
      RECT -2.600 31.390 -2.400 32.680 ;
      RECT -2.545 10.690 -2.345 11.560 ;
      RECT -2.350 0.030 -2.150 0.750 ;
      RECT -2.350 6.990 -2.150 7.710 ;
      RECT -2.350 8.770 -2.150 9.490 ;
      RECT -2.350 22.150 -2.150 22.870 ;
      RECT -2.350 23.930 -2.150 24.650 ;
      RECT -2.350 38.280 -2.150 39.000 ;
      RECT -2.350 40.060 -2.150 40.780 ;
      RECT -2.350 63.680 -2.150 64.400 ;
      RECT -2.290 13.880 -2.090 17.170 ;
      RECT -2.175 44.990 -1.975 47.620 ;
      RECT -1.880 16.870 -1.680 19.130 ;
      RECT -1.575 51.080 -1.375 58.820 ;
      RECT -1.245 33.260 -1.045 45.730 ;
      RECT -0.850 0.030 -0.650 0.750 ;
      RECT -0.850 22.150 -0.650 22.870 ;
      RECT -0.850 23.930 -0.650 24.650 ;
      RECT -0.850 63.680 -0.650 64.400 ;
      RECT -0.835 44.420 -0.635 46.610 ;
      RECT -0.615 1.070 -0.415 11.560 ;
      RECT -0.555 33.700 -0.355 40.360 ;
      RECT -0.400 20.460 -0.200 21.330 ;
      RECT -0.265 40.660 -0.065 51.380 ;
      RECT -0.100 35.540 0.100 38.400 ;
      RECT -0.100 56.520 0.100 57.370 ;
      RECT -0.100 62.950 0.100 63.800 ;
      RECT 0.200 20.460 0.400 21.770 ;
      RECT 0.415 0.630 0.615 1.940 ;
      RECT 0.635 44.420 0.835 46.610 ;
      RECT 0.650 6.990 0.850 7.710 ;
      RECT 0.650 8.770 0.850 9.490 ;
      RECT 0.650 22.150 0.850 22.870 ;
      RECT 0.650 23.930 0.850 24.650 ;
      RECT 0.650 63.680 0.850 64.400 ;
      RECT 0.750 33.260 0.950 34.570 ;
      RECT 1.045 38.100 1.245 45.290 ;
      RECT 1.390 5.950 1.590 7.110 ;
      RECT 1.680 16.870 1.880 19.130 ;
      RECT 1.975 44.990 2.175 47.620 ;
      RECT 1.990 32.820 2.190 38.400 ;
      RECT 2.150 0.030 2.350 0.750 ;
      RECT 2.150 6.990 2.350 7.710 ;
      RECT 2.150 8.770 2.350 9.490 ;
      RECT 2.150 22.150 2.350 22.870 ;
      RECT 2.150 23.930 2.350 24.650 ;
      RECT 2.150 40.060 2.350 40.780 ;
      RECT 2.150 63.680 2.350 64.400 ;
      RECT 2.400 31.390 2.600 32.680 ;
      RECT 2.650 40.660 2.850 41.510 ;
      RECT 2.650 50.530 2.850 51.380 ;
      RECT 3.160 20.460 3.360 21.330 ;
      RECT 3.325 44.420 3.525 45.730 ;
      RECT 3.350 26.350 3.550 28.540 ;
      RECT 3.650 0.030 3.850 0.750 ;
      RECT 3.650 6.990 3.850 7.710 ;
      RECT 3.650 8.770 3.850 9.490 ;
      RECT 3.650 38.280 3.850 39.000 ;
      RECT 3.650 40.060 3.850 40.780 ;
      RECT 3.650 63.680 3.850 64.400 ;
      RECT 3.760 20.460 3.960 26.650 ;
      RECT 3.765 27.230 3.965 34.570 ;
      RECT 3.765 37.110 3.965 37.960 ;
      RECT 4.215 27.230 4.415 28.540 ;
      RECT 4.270 10.690 4.470 11.560 ;
      RECT 4.270 15.880 4.470 17.170 ;
      RECT 4.665 45.870 4.865 47.620 ;
      RECT 5.150 0.030 5.350 0.750 ;
      RECT 5.150 6.990 5.350 7.710 ;
      RECT 5.150 8.770 5.350 9.490 ;
      RECT 5.150 22.150 5.350 22.870 ;
      RECT 5.150 23.930 5.350 24.650 ;
      RECT 5.150 38.280 5.350 39.000 ;
      RECT 5.150 40.060 5.350 40.780 ;
      RECT 5.150 63.680 5.350 64.400 ;
      RECT 5.200 26.350 5.400 28.540 ;
      RECT 5.240 16.870 5.440 19.420 ;
      RECT 5.295 1.070 5.495 1.940 ;
      RECT 6.135 44.420 6.335 46.170 ;
      RECT 6.210 30.120 6.410 32.240 ;
      RECT 6.650 0.030 6.850 0.750 ;
      RECT 6.650 6.990 6.850 7.710 ;
      RECT 6.650 8.770 6.850 9.490 ;
      RECT 6.650 22.150 6.850 22.870 ;
      RECT 6.650 23.930 6.850 24.650 ;
      RECT 6.650 38.280 6.850 39.000 ;
      RECT 6.650 40.060 6.850 40.780 ;
      RECT 6.650 63.680 6.850 64.400 ;
      RECT 6.750 25.030 6.950 28.540 ;
      RECT 7.160 17.310 7.360 25.330 ;
      RECT 7.475 45.430 7.675 47.620 ;
      RECT 7.495 51.520 7.695 58.820 ;
      RECT 8.150 0.030 8.350 0.750 ;
      RECT 8.150 6.990 8.350 7.710 ;
      RECT 8.150 8.770 8.350 9.490 ;
      RECT 8.150 22.150 8.350 22.870 ;
      RECT 8.150 23.930 8.350 24.650 ;
      RECT 8.150 38.280 8.350 39.000 ;
      RECT 8.150 40.660 8.350 41.510 ;
      RECT 8.150 50.530 8.350 51.380 ;
      RECT 8.150 63.680 8.350 64.400 ;
      RECT 8.260 17.310 8.460 18.180 ;
      RECT 8.685 51.520 8.885 52.390 ;
      RECT 8.825 44.420 9.025 45.290 ;
      RECT 9.650 0.030 9.850 0.750 ;
      RECT 9.650 6.990 9.850 7.710 ;
      RECT 9.650 8.770 9.850 9.490 ;
      RECT 9.650 22.150 9.850 22.870 ;
      RECT 9.650 23.930 9.850 24.650 ;
      RECT 9.650 38.280 9.850 39.000 ;
      RECT 9.650 40.060 9.850 40.780 ;
      RECT 9.650 63.680 9.850 64.400 ;
      RECT 10.165 46.310 10.365 47.620 ;
      RECT 11.150 0.030 11.350 0.750 ;
      RECT 11.150 6.990 11.350 7.710 ;
      RECT 11.150 8.770 11.350 9.490 ;
      RECT 11.150 22.150 11.350 22.870 ;
      RECT 11.150 23.930 11.350 24.650 ;
      RECT 11.150 38.280 11.350 39.000 ;
      RECT 11.150 40.060 11.350 40.780 ;
      RECT 11.150 63.680 11.350 64.400 ;
      RECT 12.090 44.420 12.290 47.620 ;
      RECT 12.650 38.280 12.850 39.000 ;
      RECT 12.650 40.060 12.850 40.780 ;
      RECT 12.650 63.680 12.850 64.400 ;
      RECT 12.870 0.630 13.070 32.240 ;
      RECT 13.280 10.690 13.480 51.820 ;
      RECT 13.830 8.770 14.590 64.400 ;
    LAYER Metal3 ;
      RECT -14.190 0.000 14.190 0.360 ;
      RECT -14.190 7.380 14.190 7.740 ;
      RECT -14.190 22.540 14.190 22.900 ;
      RECT -14.190 23.900 14.190 24.260 ;
      RECT -14.190 40.030 14.190 40.390 ;
      RECT -14.190 64.070 14.190 64.430 ;
  END
END comparator

END LIBRARY
