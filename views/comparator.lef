# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.400 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 69.080 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 48.020 5.385 48.260 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.795 47.580 3.795 47.820 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -8.445 25.520 -7.735 25.760 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -2.595 10.720 8.550 10.960 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 37.940 9.210 38.300 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 8.740 9.210 9.100 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT -9.210 0.000 9.210 0.360 ;
      RECT -9.210 0.360 -8.850 6.840 ;
      RECT -9.210 6.840 9.210 7.080 ;
      RECT -9.210 7.080 -8.850 7.380 ;
      RECT -9.210 7.380 9.210 7.740 ;
      RECT -9.210 8.740 9.210 9.100 ;
      RECT -9.210 9.100 -8.850 16.900 ;
      RECT -9.210 16.900 9.210 17.140 ;
      RECT -9.210 17.140 -8.850 20.520 ;
      RECT -9.210 20.520 -6.070 20.780 ;
      RECT -9.210 20.780 -8.850 22.560 ;
      RECT -9.210 22.560 9.210 22.920 ;
      RECT -9.210 23.920 9.210 24.280 ;
      RECT -9.210 24.280 -8.850 31.900 ;
      RECT -9.210 31.900 9.210 32.140 ;
      RECT -9.210 32.140 -8.850 36.960 ;
      RECT -9.210 36.960 9.210 37.200 ;
      RECT -9.210 37.200 -8.850 37.940 ;
      RECT -9.210 37.940 9.210 38.300 ;
      RECT -9.210 39.300 9.210 39.660 ;
      RECT -9.210 39.660 -8.850 48.460 ;
      RECT -9.210 48.460 9.210 48.700 ;
      RECT -9.210 48.700 -8.850 61.220 ;
      RECT -9.210 61.220 9.210 61.460 ;
      RECT -9.210 61.460 -8.850 67.680 ;
      RECT -9.210 67.680 9.210 67.920 ;
      RECT -9.210 67.920 -8.850 68.220 ;
      RECT -9.210 68.220 9.210 68.580 ;
      RECT -8.445 10.280 -7.735 10.520 ;
      RECT -8.250 11.280 -7.520 11.540 ;
      RECT -8.250 12.900 -6.440 13.160 ;
      RECT -8.250 17.900 -6.980 18.160 ;
      RECT -8.250 28.280 -7.520 28.540 ;
      RECT -8.250 30.900 -6.440 31.160 ;
      RECT -8.050 40.500 -6.070 40.760 ;
      RECT -8.050 46.120 -6.070 46.380 ;
      RECT -8.050 49.020 -6.070 49.280 ;
      RECT -8.050 49.280 -7.790 54.640 ;
      RECT -8.050 54.640 -6.070 54.900 ;
      RECT -7.765 17.340 7.310 17.580 ;
      RECT -7.680 11.540 -7.520 12.720 ;
      RECT -7.680 18.340 -7.520 20.520 ;
      RECT -7.680 28.540 -7.520 30.720 ;
      RECT -7.660 1.660 -4.980 1.920 ;
      RECT -7.660 6.280 -4.980 6.540 ;
      RECT -7.480 40.940 -7.320 46.120 ;
      RECT -7.480 49.460 -7.320 54.640 ;
      RECT -7.340 11.280 -6.440 11.540 ;
      RECT -7.340 28.280 -6.440 28.540 ;
      RECT -7.170 11.720 -7.010 12.900 ;
      RECT -7.170 28.720 -7.010 30.900 ;
      RECT -7.090 2.100 -6.930 6.280 ;
      RECT -7.040 9.840 -6.285 10.080 ;
      RECT -7.040 25.960 -4.765 26.200 ;
      RECT -6.800 17.900 -6.070 18.160 ;
      RECT -6.800 18.160 -6.640 20.340 ;
      RECT -6.800 40.760 -6.640 45.940 ;
      RECT -6.800 49.280 -6.640 54.460 ;
      RECT -6.640 16.460 -6.230 16.700 ;
      RECT -6.600 56.200 3.650 56.460 ;
      RECT -6.600 60.660 6.600 60.920 ;
      RECT -6.600 62.660 3.650 62.920 ;
      RECT -6.600 67.120 6.600 67.380 ;
      RECT -6.470 1.100 6.925 1.340 ;
      RECT -6.330 40.760 -6.070 46.120 ;
      RECT -6.030 56.460 -5.870 60.480 ;
      RECT -6.030 62.920 -5.870 66.940 ;
      RECT -5.770 19.520 -3.110 19.780 ;
      RECT -5.770 20.500 -3.110 20.760 ;
      RECT -5.770 40.500 -3.110 40.760 ;
      RECT -5.770 46.120 -4.360 46.380 ;
      RECT -5.770 49.020 -4.700 49.280 ;
      RECT -5.770 54.640 -3.110 54.900 ;
      RECT -5.710 1.920 -5.550 6.100 ;
      RECT -5.570 28.280 -4.260 28.540 ;
      RECT -5.570 29.400 -3.110 29.660 ;
      RECT -5.215 46.700 5.215 46.940 ;
      RECT -5.200 19.780 -5.040 20.320 ;
      RECT -5.200 40.760 -5.040 45.940 ;
      RECT -5.200 49.460 -5.040 54.640 ;
      RECT -5.000 28.720 -4.840 29.400 ;
      RECT -4.680 1.660 5.710 1.920 ;
      RECT -4.680 6.280 7.660 6.540 ;
      RECT -4.590 39.960 4.590 40.200 ;
      RECT -4.590 55.200 4.590 55.440 ;
      RECT -4.520 19.960 -4.360 20.500 ;
      RECT -4.520 40.940 -4.360 46.120 ;
      RECT -4.520 49.020 -3.110 49.280 ;
      RECT -4.520 49.280 -4.360 54.460 ;
      RECT -4.490 31.460 8.140 31.700 ;
      RECT -4.420 28.540 -4.260 29.220 ;
      RECT -4.205 47.140 4.205 47.380 ;
      RECT -4.180 46.120 -3.110 46.380 ;
      RECT -4.110 2.100 -3.950 6.280 ;
      RECT -4.080 28.280 -3.110 28.540 ;
      RECT -4.050 33.780 -1.390 34.040 ;
      RECT -4.050 36.400 -1.390 36.660 ;
      RECT -3.840 19.780 -3.680 20.320 ;
      RECT -3.840 28.720 -3.680 29.400 ;
      RECT -3.840 40.760 -3.680 45.940 ;
      RECT -3.840 49.460 -3.680 54.640 ;
      RECT -3.830 11.280 -1.060 11.540 ;
      RECT -3.830 13.900 -0.150 14.160 ;
      RECT -3.650 56.640 -3.490 60.660 ;
      RECT -3.650 63.100 -3.490 67.120 ;
      RECT -3.480 34.220 -3.320 36.400 ;
      RECT -3.410 21.520 0.450 21.760 ;
      RECT -3.410 26.840 -1.260 27.080 ;
      RECT -3.280 32.780 0.875 33.020 ;
      RECT -3.260 11.720 -3.100 13.900 ;
      RECT -2.810 19.370 -0.150 19.630 ;
      RECT -2.810 20.500 -1.400 20.760 ;
      RECT -2.810 28.280 -1.740 28.540 ;
      RECT -2.810 30.900 -0.150 31.160 ;
      RECT -2.810 40.500 -0.150 40.760 ;
      RECT -2.810 46.120 -1.400 46.380 ;
      RECT -2.810 49.020 -1.740 49.280 ;
      RECT -2.810 54.640 -0.150 54.900 ;
      RECT -2.800 34.040 -2.640 36.220 ;
      RECT -2.730 1.920 -2.570 6.100 ;
      RECT -2.480 27.720 -2.070 27.960 ;
      RECT -2.425 37.400 0.150 37.640 ;
      RECT -2.240 19.630 -2.080 20.320 ;
      RECT -2.240 28.720 -2.080 30.900 ;
      RECT -2.240 40.760 -2.080 45.940 ;
      RECT -2.240 49.460 -2.080 54.640 ;
      RECT -2.120 34.220 -1.960 36.400 ;
      RECT -1.625 62.100 -0.425 62.340 ;
      RECT -1.560 19.810 -1.400 20.500 ;
      RECT -1.560 28.280 -0.150 28.540 ;
      RECT -1.560 28.540 -1.400 30.720 ;
      RECT -1.560 40.940 -1.400 46.120 ;
      RECT -1.560 49.020 -0.150 49.280 ;
      RECT -1.560 49.280 -1.400 54.460 ;
      RECT -1.350 2.100 -1.190 6.280 ;
      RECT -1.270 56.460 -1.110 60.480 ;
      RECT -1.270 62.920 -1.110 66.940 ;
      RECT -1.220 20.500 -0.150 20.760 ;
      RECT -1.220 46.120 -0.150 46.380 ;
      RECT -1.090 33.780 0.180 34.040 ;
      RECT -1.090 35.400 1.090 35.660 ;
      RECT -0.880 11.280 -0.150 11.540 ;
      RECT -0.880 11.540 -0.720 13.720 ;
      RECT -0.880 19.630 -0.720 20.320 ;
      RECT -0.880 28.720 -0.720 30.900 ;
      RECT -0.880 40.760 -0.720 45.940 ;
      RECT -0.880 49.460 -0.720 54.640 ;
      RECT -0.720 9.400 -0.310 9.640 ;
      RECT -0.660 33.220 -0.250 33.460 ;
      RECT -0.520 34.220 -0.360 35.400 ;
      RECT -0.450 21.080 3.410 21.320 ;
      RECT -0.150 32.340 2.870 32.580 ;
      RECT 0.030 1.920 0.190 6.100 ;
      RECT 0.150 11.280 6.210 11.540 ;
      RECT 0.150 15.900 6.210 16.160 ;
      RECT 0.150 19.370 2.810 19.630 ;
      RECT 0.150 20.500 1.220 20.760 ;
      RECT 0.150 28.280 1.560 28.540 ;
      RECT 0.150 30.900 2.810 31.160 ;
      RECT 0.150 40.500 2.810 40.760 ;
      RECT 0.150 46.120 1.220 46.380 ;
      RECT 0.150 49.020 1.560 49.280 ;
      RECT 0.150 54.640 2.810 54.900 ;
      RECT 0.360 33.780 1.090 34.040 ;
      RECT 0.360 34.040 0.520 35.220 ;
      RECT 0.365 0.660 8.140 0.900 ;
      RECT 0.720 11.720 0.880 15.900 ;
      RECT 0.720 19.630 0.880 20.320 ;
      RECT 0.720 28.720 0.880 30.900 ;
      RECT 0.720 40.760 0.880 45.940 ;
      RECT 0.720 49.460 0.880 54.640 ;
      RECT 1.110 56.640 1.270 60.660 ;
      RECT 1.110 63.100 1.270 67.120 ;
      RECT 1.260 26.400 3.410 26.640 ;
      RECT 1.390 33.780 4.050 34.040 ;
      RECT 1.390 36.400 4.050 36.660 ;
      RECT 1.400 19.810 1.560 20.500 ;
      RECT 1.400 20.500 2.810 20.760 ;
      RECT 1.400 28.540 1.560 30.720 ;
      RECT 1.400 40.940 1.560 46.120 ;
      RECT 1.400 46.120 2.810 46.380 ;
      RECT 1.400 49.280 1.560 54.460 ;
      RECT 1.410 2.100 1.570 6.280 ;
      RECT 1.740 28.280 2.810 28.540 ;
      RECT 1.740 49.020 2.810 49.280 ;
      RECT 1.960 34.220 2.120 36.400 ;
      RECT 2.070 27.280 2.480 27.520 ;
      RECT 2.080 19.630 2.240 20.320 ;
      RECT 2.080 28.720 2.240 30.900 ;
      RECT 2.080 40.760 2.240 45.940 ;
      RECT 2.080 49.460 2.240 54.640 ;
      RECT 2.640 34.040 2.800 36.220 ;
      RECT 2.790 1.920 2.950 6.100 ;
      RECT 3.100 11.540 3.260 15.720 ;
      RECT 3.110 19.520 5.770 19.780 ;
      RECT 3.110 20.500 5.770 20.760 ;
      RECT 3.110 28.280 4.080 28.540 ;
      RECT 3.110 29.400 5.570 29.660 ;
      RECT 3.110 40.500 5.770 40.760 ;
      RECT 3.110 46.120 4.180 46.380 ;
      RECT 3.110 49.020 4.520 49.280 ;
      RECT 3.110 54.640 5.770 54.900 ;
      RECT 3.320 34.220 3.480 36.400 ;
      RECT 3.490 56.460 3.650 60.480 ;
      RECT 3.490 62.920 3.650 66.940 ;
      RECT 3.680 19.780 3.840 20.320 ;
      RECT 3.680 28.720 3.840 29.400 ;
      RECT 3.680 40.760 3.840 45.940 ;
      RECT 3.680 49.460 3.840 54.640 ;
      RECT 3.830 56.200 6.600 56.460 ;
      RECT 3.830 62.660 6.600 62.920 ;
      RECT 4.170 2.100 4.330 6.280 ;
      RECT 4.260 28.280 5.570 28.540 ;
      RECT 4.260 28.540 4.420 29.220 ;
      RECT 4.360 19.960 4.520 20.500 ;
      RECT 4.360 40.940 4.520 46.120 ;
      RECT 4.360 46.120 5.770 46.380 ;
      RECT 4.360 49.280 4.520 54.460 ;
      RECT 4.700 49.020 5.770 49.280 ;
      RECT 4.765 25.080 6.020 25.320 ;
      RECT 4.840 28.720 5.000 29.400 ;
      RECT 5.010 61.660 5.420 61.900 ;
      RECT 5.040 19.780 5.200 20.320 ;
      RECT 5.040 40.760 5.200 45.940 ;
      RECT 5.040 49.460 5.200 54.640 ;
      RECT 5.065 55.640 8.550 55.880 ;
      RECT 5.480 11.720 5.640 15.900 ;
      RECT 5.550 1.920 5.710 6.100 ;
      RECT 5.870 56.640 6.030 60.660 ;
      RECT 5.870 63.100 6.030 67.120 ;
      RECT 5.890 1.660 7.660 1.920 ;
      RECT 6.070 17.900 8.250 18.160 ;
      RECT 6.070 20.520 9.210 20.780 ;
      RECT 6.070 40.500 8.050 40.760 ;
      RECT 6.070 40.760 6.330 46.120 ;
      RECT 6.070 46.120 8.050 46.380 ;
      RECT 6.070 49.020 8.050 49.280 ;
      RECT 6.070 54.640 8.050 54.900 ;
      RECT 6.640 18.160 6.800 20.340 ;
      RECT 6.640 40.760 6.800 45.940 ;
      RECT 6.640 49.280 6.800 54.460 ;
      RECT 6.930 2.100 7.090 6.280 ;
      RECT 7.320 40.940 7.480 46.120 ;
      RECT 7.320 49.460 7.480 54.640 ;
      RECT 7.520 18.340 7.680 20.520 ;
      RECT 7.790 49.280 8.050 54.640 ;
      RECT 8.850 0.360 9.210 6.840 ;
      RECT 8.850 7.080 9.210 7.380 ;
      RECT 8.850 9.100 9.210 16.900 ;
      RECT 8.850 17.140 9.210 20.520 ;
      RECT 8.850 20.780 9.210 22.560 ;
      RECT 8.850 24.280 9.210 31.900 ;
      RECT 8.850 32.140 9.210 36.960 ;
      RECT 8.850 37.200 9.210 37.940 ;
      RECT 8.850 39.660 9.210 48.460 ;
      RECT 8.850 48.700 9.210 61.220 ;
      RECT 8.850 61.460 9.210 67.680 ;
      RECT 8.850 67.920 9.210 68.220 ;
    LAYER Metal2 ;
      RECT -9.610 0.030 -8.850 38.270 ;
      RECT -8.395 10.250 -8.195 25.790 ;
      RECT -8.350 0.030 -8.150 0.750 ;
      RECT -8.350 6.990 -8.150 7.710 ;
      RECT -8.350 8.770 -8.150 9.490 ;
      RECT -8.350 37.550 -8.150 38.270 ;
      RECT -8.350 39.330 -8.150 40.050 ;
      RECT -8.350 67.830 -8.150 68.550 ;
      RECT -7.985 10.250 -7.785 11.560 ;
      RECT -7.985 25.490 -7.785 28.560 ;
      RECT -7.715 17.310 -7.515 18.180 ;
      RECT -7.445 30.880 -7.245 32.170 ;
      RECT -7.305 12.880 -7.105 17.170 ;
      RECT -7.160 46.100 -6.960 49.300 ;
      RECT -6.990 9.810 -6.790 11.560 ;
      RECT -6.990 25.930 -6.790 28.560 ;
      RECT -6.850 0.030 -6.650 0.750 ;
      RECT -6.850 6.990 -6.650 7.710 ;
      RECT -6.850 8.770 -6.650 9.490 ;
      RECT -6.850 37.550 -6.650 38.270 ;
      RECT -6.850 39.330 -6.650 40.050 ;
      RECT -6.850 67.830 -6.650 68.550 ;
      RECT -6.535 9.810 -6.335 26.230 ;
      RECT -6.420 1.070 -6.220 1.940 ;
      RECT -6.420 6.260 -6.220 7.110 ;
      RECT -5.350 0.030 -5.150 0.750 ;
      RECT -5.350 6.990 -5.150 7.710 ;
      RECT -5.350 8.770 -5.150 9.490 ;
      RECT -5.350 22.170 -5.150 22.890 ;
      RECT -5.350 23.950 -5.150 24.670 ;
      RECT -5.350 37.550 -5.150 38.270 ;
      RECT -5.350 39.330 -5.150 40.050 ;
      RECT -5.350 67.830 -5.150 68.550 ;
      RECT -5.335 47.990 -5.135 49.300 ;
      RECT -5.165 46.100 -4.965 46.970 ;
      RECT -5.015 25.930 -4.815 28.560 ;
      RECT -4.540 16.870 -4.340 19.800 ;
      RECT -4.540 39.930 -4.340 40.780 ;
      RECT -4.540 54.620 -4.340 55.470 ;
      RECT -4.440 29.380 -4.240 31.730 ;
      RECT -4.155 47.110 -3.955 49.300 ;
      RECT -3.850 0.030 -3.650 0.750 ;
      RECT -3.850 6.990 -3.650 7.710 ;
      RECT -3.850 8.770 -3.650 9.490 ;
      RECT -3.850 22.170 -3.650 22.890 ;
      RECT -3.850 23.950 -3.650 24.670 ;
      RECT -3.850 37.550 -3.650 38.270 ;
      RECT -3.850 39.330 -3.650 40.050 ;
      RECT -3.850 67.830 -3.650 68.550 ;
      RECT -3.745 46.100 -3.545 47.850 ;
      RECT -3.360 20.480 -3.160 21.790 ;
      RECT -3.360 26.810 -3.160 28.560 ;
      RECT -3.230 32.750 -3.030 47.410 ;
      RECT -2.820 32.750 -2.620 34.060 ;
      RECT -2.820 36.380 -2.620 37.230 ;
      RECT -2.545 10.690 -2.345 11.560 ;
      RECT -2.375 27.690 -2.175 33.050 ;
      RECT -2.375 37.370 -2.175 46.970 ;
      RECT -2.375 47.550 -2.175 49.300 ;
      RECT -2.350 0.030 -2.150 0.750 ;
      RECT -2.350 6.990 -2.150 7.710 ;
      RECT -2.350 8.770 -2.150 9.490 ;
      RECT -2.350 67.830 -2.150 68.550 ;
      RECT -2.090 13.880 -1.890 17.170 ;
      RECT -2.060 21.490 -1.860 27.110 ;
      RECT -1.965 46.100 -1.765 47.410 ;
      RECT -1.650 20.480 -1.450 21.790 ;
      RECT -1.580 16.870 -1.380 19.650 ;
      RECT -1.580 30.880 -1.380 32.170 ;
      RECT -1.580 39.930 -1.380 40.780 ;
      RECT -1.580 54.620 -1.380 56.480 ;
      RECT -1.575 62.070 -1.375 62.940 ;
      RECT -1.510 26.810 -1.310 28.560 ;
      RECT -1.195 46.670 -0.995 49.300 ;
      RECT -0.850 0.030 -0.650 0.750 ;
      RECT -0.850 22.170 -0.650 22.890 ;
      RECT -0.850 23.950 -0.650 24.670 ;
      RECT -0.850 67.830 -0.650 68.550 ;
      RECT -0.785 46.100 -0.585 48.290 ;
      RECT -0.675 55.170 -0.475 62.370 ;
      RECT -0.615 1.070 -0.415 11.560 ;
      RECT -0.555 33.190 -0.355 39.630 ;
      RECT -0.400 20.480 -0.200 21.350 ;
      RECT -0.265 39.930 -0.065 55.470 ;
      RECT -0.100 32.310 0.100 37.670 ;
      RECT -0.100 60.640 0.100 61.490 ;
      RECT -0.100 67.100 0.100 67.950 ;
      RECT 0.200 20.480 0.400 21.790 ;
      RECT 0.415 0.630 0.615 1.940 ;
      RECT 0.585 46.100 0.785 48.290 ;
      RECT 0.625 32.750 0.825 34.060 ;
      RECT 0.650 6.990 0.850 7.710 ;
      RECT 0.650 8.770 0.850 9.490 ;
      RECT 0.650 22.170 0.850 22.890 ;
      RECT 0.650 23.950 0.850 24.670 ;
      RECT 0.650 37.550 0.850 38.270 ;
      RECT 0.650 39.330 0.850 40.050 ;
      RECT 0.650 67.830 0.850 68.550 ;
      RECT 0.995 46.670 1.195 49.300 ;
      RECT 1.310 26.370 1.510 28.560 ;
      RECT 1.380 16.870 1.580 19.650 ;
      RECT 1.380 30.880 1.580 32.170 ;
      RECT 1.380 39.930 1.580 40.780 ;
      RECT 1.380 54.620 1.580 55.470 ;
      RECT 1.390 6.260 1.590 7.110 ;
      RECT 1.450 20.480 1.650 21.350 ;
      RECT 1.765 46.100 1.965 47.410 ;
      RECT 1.860 21.050 2.060 26.670 ;
      RECT 2.150 0.030 2.350 0.750 ;
      RECT 2.150 6.990 2.350 7.710 ;
      RECT 2.150 8.770 2.350 9.490 ;
      RECT 2.150 37.550 2.350 38.270 ;
      RECT 2.150 39.330 2.350 40.050 ;
      RECT 2.150 67.830 2.350 68.550 ;
      RECT 2.175 27.250 2.375 32.610 ;
      RECT 2.175 47.550 2.375 49.300 ;
      RECT 2.620 32.310 2.820 34.060 ;
      RECT 2.620 36.380 2.820 37.230 ;
      RECT 3.080 10.690 3.280 11.560 ;
      RECT 3.080 15.880 3.280 17.170 ;
      RECT 3.160 20.480 3.360 21.350 ;
      RECT 3.160 26.370 3.360 28.560 ;
      RECT 3.545 46.100 3.745 47.850 ;
      RECT 3.650 0.030 3.850 0.750 ;
      RECT 3.650 6.990 3.850 7.710 ;
      RECT 3.650 8.770 3.850 9.490 ;
      RECT 3.650 22.170 3.850 22.890 ;
      RECT 3.650 23.950 3.850 24.670 ;
      RECT 3.650 37.550 3.850 38.270 ;
      RECT 3.650 39.330 3.850 40.050 ;
      RECT 3.650 67.830 3.850 68.550 ;
      RECT 3.955 47.110 4.155 49.300 ;
      RECT 4.240 29.380 4.440 31.730 ;
      RECT 4.340 16.870 4.540 19.800 ;
      RECT 4.340 39.930 4.540 40.780 ;
      RECT 4.340 54.620 4.540 55.470 ;
      RECT 4.815 25.050 5.015 28.560 ;
      RECT 4.965 46.100 5.165 46.970 ;
      RECT 5.115 55.610 5.315 62.940 ;
      RECT 5.135 47.990 5.335 49.300 ;
      RECT 5.150 0.030 5.350 0.750 ;
      RECT 5.150 6.990 5.350 7.710 ;
      RECT 5.150 8.770 5.350 9.490 ;
      RECT 5.150 22.170 5.350 22.890 ;
      RECT 5.150 23.950 5.350 24.670 ;
      RECT 5.150 37.550 5.350 38.270 ;
      RECT 5.150 39.330 5.350 40.050 ;
      RECT 5.150 67.830 5.350 68.550 ;
      RECT 5.770 17.310 5.970 25.350 ;
      RECT 6.650 0.030 6.850 0.750 ;
      RECT 6.650 6.990 6.850 7.710 ;
      RECT 6.650 8.770 6.850 9.490 ;
      RECT 6.650 22.170 6.850 22.890 ;
      RECT 6.650 23.950 6.850 24.670 ;
      RECT 6.650 37.550 6.850 38.270 ;
      RECT 6.650 39.330 6.850 40.050 ;
      RECT 6.650 67.830 6.850 68.550 ;
      RECT 6.675 1.070 6.875 1.940 ;
      RECT 6.960 46.100 7.160 49.300 ;
      RECT 7.060 17.310 7.260 18.180 ;
      RECT 7.890 0.630 8.090 31.730 ;
      RECT 8.150 67.830 8.350 68.550 ;
      RECT 8.300 10.690 8.500 55.910 ;
      RECT 8.850 8.770 9.610 68.550 ;
    LAYER Metal3 ;
      RECT -9.210 0.000 9.210 0.360 ;
      RECT -9.210 7.380 9.210 7.740 ;
      RECT -9.210 22.560 9.210 22.920 ;
      RECT -9.210 23.920 9.210 24.280 ;
      RECT -9.210 39.300 9.210 39.660 ;
      RECT -9.210 68.220 9.210 68.580 ;
  END
END comparator

END LIBRARY
