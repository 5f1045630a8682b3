# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.100 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 71.300 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 63.020 5.385 63.260 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 54.080 5.385 54.320 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -8.445 29.700 -7.735 29.940 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -2.595 13.580 3.330 13.820 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 50.740 9.210 51.100 ;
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
      RECT -9.210 0.360 -8.850 6.680 ;
      RECT -9.210 6.680 9.210 6.920 ;
      RECT -9.210 6.920 -8.850 13.140 ;
      RECT -9.210 13.140 9.210 13.380 ;
      RECT -9.210 13.380 -8.850 21.080 ;
      RECT -9.210 21.080 9.210 21.320 ;
      RECT -9.210 21.320 -8.850 24.700 ;
      RECT -9.210 24.700 -6.070 24.960 ;
      RECT -9.210 24.960 -8.850 26.740 ;
      RECT -9.210 26.740 9.210 27.100 ;
      RECT -9.210 28.100 9.210 28.460 ;
      RECT -9.210 28.460 -8.850 35.640 ;
      RECT -9.210 35.640 9.210 35.880 ;
      RECT -9.210 35.880 -8.850 42.260 ;
      RECT -9.210 42.260 9.210 42.500 ;
      RECT -9.210 42.500 -8.850 49.760 ;
      RECT -9.210 49.760 9.210 50.000 ;
      RECT -9.210 50.000 -8.850 50.740 ;
      RECT -9.210 50.740 9.210 51.100 ;
      RECT -9.210 52.100 9.210 52.460 ;
      RECT -9.210 52.460 -8.850 53.640 ;
      RECT -9.210 53.640 9.210 53.880 ;
      RECT -9.210 53.880 -8.850 63.460 ;
      RECT -9.210 63.460 9.210 63.700 ;
      RECT -9.210 63.700 -8.850 70.740 ;
      RECT -9.210 70.740 9.210 71.100 ;
      RECT -8.445 14.460 -7.735 14.700 ;
      RECT -8.250 15.460 -7.520 15.720 ;
      RECT -8.250 17.080 -6.440 17.340 ;
      RECT -8.250 22.080 -6.980 22.340 ;
      RECT -8.250 32.460 -7.520 32.720 ;
      RECT -8.250 35.080 -6.440 35.340 ;
      RECT -8.050 55.080 -6.070 55.340 ;
      RECT -8.050 55.340 -7.790 60.700 ;
      RECT -8.050 60.700 -6.070 60.960 ;
      RECT -8.050 64.020 -6.070 64.280 ;
      RECT -8.050 64.280 -7.790 69.640 ;
      RECT -8.050 69.640 -6.070 69.900 ;
      RECT -7.765 21.520 7.310 21.760 ;
      RECT -7.680 15.720 -7.520 16.900 ;
      RECT -7.680 22.520 -7.520 24.700 ;
      RECT -7.680 32.720 -7.520 34.900 ;
      RECT -7.480 55.520 -7.320 60.700 ;
      RECT -7.480 64.460 -7.320 69.640 ;
      RECT -7.340 15.460 -6.440 15.720 ;
      RECT -7.340 32.460 -6.440 32.720 ;
      RECT -7.170 15.900 -7.010 17.080 ;
      RECT -7.170 32.900 -7.010 35.080 ;
      RECT -7.040 14.020 -6.285 14.260 ;
      RECT -7.040 30.140 -4.765 30.380 ;
      RECT -6.800 22.080 -6.070 22.340 ;
      RECT -6.800 22.340 -6.640 24.520 ;
      RECT -6.800 55.340 -6.640 60.520 ;
      RECT -6.800 64.280 -6.640 69.460 ;
      RECT -6.640 20.640 -6.230 20.880 ;
      RECT -6.600 1.660 3.650 1.920 ;
      RECT -6.600 6.120 6.600 6.380 ;
      RECT -6.600 8.120 3.650 8.380 ;
      RECT -6.600 12.580 6.600 12.840 ;
      RECT -6.170 37.080 4.220 37.340 ;
      RECT -6.170 41.700 6.170 41.960 ;
      RECT -6.030 1.920 -5.870 5.940 ;
      RECT -6.030 8.380 -5.870 12.400 ;
      RECT -5.770 23.700 -3.110 23.960 ;
      RECT -5.770 24.680 -3.110 24.940 ;
      RECT -5.770 55.080 -4.700 55.340 ;
      RECT -5.770 60.700 -3.110 60.960 ;
      RECT -5.770 64.020 -4.700 64.280 ;
      RECT -5.770 69.640 -3.110 69.900 ;
      RECT -5.600 37.520 -5.440 41.700 ;
      RECT -5.570 32.460 -4.260 32.720 ;
      RECT -5.570 33.580 -3.110 33.840 ;
      RECT -5.200 23.960 -5.040 24.500 ;
      RECT -5.200 55.520 -5.040 60.700 ;
      RECT -5.200 64.460 -5.040 69.640 ;
      RECT -5.000 32.900 -4.840 33.580 ;
      RECT -4.590 61.260 8.550 61.500 ;
      RECT -4.590 70.200 4.590 70.440 ;
      RECT -4.520 24.140 -4.360 24.680 ;
      RECT -4.520 55.080 -3.110 55.340 ;
      RECT -4.520 55.340 -4.360 60.520 ;
      RECT -4.520 64.020 -3.110 64.280 ;
      RECT -4.520 64.280 -4.360 69.460 ;
      RECT -4.490 36.080 4.490 36.320 ;
      RECT -4.420 32.720 -4.260 33.400 ;
      RECT -4.220 37.340 -4.060 41.520 ;
      RECT -4.080 32.460 -3.110 32.720 ;
      RECT -4.050 44.580 -1.390 44.840 ;
      RECT -4.050 47.200 -1.390 47.460 ;
      RECT -3.965 52.760 3.965 53.000 ;
      RECT -3.965 62.140 3.965 62.380 ;
      RECT -3.840 23.960 -3.680 24.500 ;
      RECT -3.840 32.900 -3.680 33.580 ;
      RECT -3.840 55.520 -3.680 60.700 ;
      RECT -3.840 64.460 -3.680 69.640 ;
      RECT -3.830 15.460 -1.060 15.720 ;
      RECT -3.830 18.080 -0.150 18.340 ;
      RECT -3.650 2.100 -3.490 6.120 ;
      RECT -3.650 8.560 -3.490 12.580 ;
      RECT -3.480 45.020 -3.320 47.200 ;
      RECT -3.410 25.700 0.450 25.940 ;
      RECT -3.410 31.020 -1.260 31.260 ;
      RECT -3.260 15.900 -3.100 18.080 ;
      RECT -2.870 43.580 0.875 43.820 ;
      RECT -2.840 37.520 -2.680 41.700 ;
      RECT -2.835 62.580 2.425 62.820 ;
      RECT -2.810 23.550 -0.150 23.810 ;
      RECT -2.810 24.680 -1.400 24.940 ;
      RECT -2.810 32.460 -1.740 32.720 ;
      RECT -2.810 35.080 -0.150 35.340 ;
      RECT -2.810 55.080 -1.740 55.340 ;
      RECT -2.810 60.700 -0.150 60.960 ;
      RECT -2.810 64.020 -1.740 64.280 ;
      RECT -2.810 69.640 -0.150 69.900 ;
      RECT -2.800 44.840 -2.640 47.020 ;
      RECT -2.480 31.900 -2.070 32.140 ;
      RECT -2.425 54.520 2.835 54.760 ;
      RECT -2.240 23.810 -2.080 24.500 ;
      RECT -2.240 32.900 -2.080 35.080 ;
      RECT -2.240 55.520 -2.080 60.700 ;
      RECT -2.240 64.460 -2.080 69.640 ;
      RECT -2.120 45.020 -1.960 47.200 ;
      RECT -1.680 1.100 -1.270 1.340 ;
      RECT -1.625 7.560 8.550 7.800 ;
      RECT -1.560 23.990 -1.400 24.680 ;
      RECT -1.560 32.460 -0.150 32.720 ;
      RECT -1.560 32.720 -1.400 34.900 ;
      RECT -1.560 55.080 -0.150 55.340 ;
      RECT -1.560 55.340 -1.400 60.520 ;
      RECT -1.560 64.020 -0.150 64.280 ;
      RECT -1.560 64.280 -1.400 69.460 ;
      RECT -1.460 37.340 -1.300 41.520 ;
      RECT -1.415 53.200 1.005 53.440 ;
      RECT -1.270 1.920 -1.110 5.940 ;
      RECT -1.270 8.380 -1.110 12.400 ;
      RECT -1.220 24.680 -0.150 24.940 ;
      RECT -1.090 44.580 0.180 44.840 ;
      RECT -1.090 46.200 1.090 46.460 ;
      RECT -1.005 61.700 1.005 61.940 ;
      RECT -0.880 15.460 -0.150 15.720 ;
      RECT -0.880 15.720 -0.720 17.900 ;
      RECT -0.880 23.810 -0.720 24.500 ;
      RECT -0.880 32.900 -0.720 35.080 ;
      RECT -0.880 55.520 -0.720 60.700 ;
      RECT -0.880 64.460 -0.720 69.640 ;
      RECT -0.665 14.900 8.140 15.140 ;
      RECT -0.660 44.020 -0.250 44.260 ;
      RECT -0.520 45.020 -0.360 46.200 ;
      RECT -0.450 25.260 3.410 25.500 ;
      RECT -0.150 50.200 1.815 50.440 ;
      RECT -0.080 37.520 0.080 41.700 ;
      RECT 0.150 15.460 6.210 15.720 ;
      RECT 0.150 20.080 6.210 20.340 ;
      RECT 0.150 23.550 2.810 23.810 ;
      RECT 0.150 24.680 1.220 24.940 ;
      RECT 0.150 32.460 1.560 32.720 ;
      RECT 0.150 35.080 2.810 35.340 ;
      RECT 0.150 55.080 1.560 55.340 ;
      RECT 0.150 60.700 2.810 60.960 ;
      RECT 0.150 64.020 1.560 64.280 ;
      RECT 0.150 69.640 2.810 69.900 ;
      RECT 0.360 44.580 1.090 44.840 ;
      RECT 0.360 44.840 0.520 46.020 ;
      RECT 0.720 15.900 0.880 20.080 ;
      RECT 0.720 23.810 0.880 24.500 ;
      RECT 0.720 32.900 0.880 35.080 ;
      RECT 0.720 55.520 0.880 60.700 ;
      RECT 0.720 64.460 0.880 69.640 ;
      RECT 1.110 2.100 1.270 6.120 ;
      RECT 1.110 8.560 1.270 12.580 ;
      RECT 1.260 30.580 3.410 30.820 ;
      RECT 1.300 37.340 1.460 41.520 ;
      RECT 1.390 44.580 4.050 44.840 ;
      RECT 1.390 47.200 4.050 47.460 ;
      RECT 1.400 23.990 1.560 24.680 ;
      RECT 1.400 24.680 2.810 24.940 ;
      RECT 1.400 32.720 1.560 34.900 ;
      RECT 1.400 55.340 1.560 60.520 ;
      RECT 1.400 64.280 1.560 69.460 ;
      RECT 1.515 43.140 2.870 43.380 ;
      RECT 1.740 32.460 2.810 32.720 ;
      RECT 1.740 55.080 2.810 55.340 ;
      RECT 1.740 64.020 2.810 64.280 ;
      RECT 1.960 45.020 2.120 47.200 ;
      RECT 2.070 31.460 2.480 31.700 ;
      RECT 2.080 23.810 2.240 24.500 ;
      RECT 2.080 32.900 2.240 35.080 ;
      RECT 2.080 55.520 2.240 60.700 ;
      RECT 2.080 64.460 2.240 69.640 ;
      RECT 2.620 7.120 5.365 7.360 ;
      RECT 2.640 44.840 2.800 47.020 ;
      RECT 2.680 37.520 2.840 41.700 ;
      RECT 3.100 15.720 3.260 19.900 ;
      RECT 3.110 23.700 5.770 23.960 ;
      RECT 3.110 24.680 5.770 24.940 ;
      RECT 3.110 32.460 4.080 32.720 ;
      RECT 3.110 33.580 5.570 33.840 ;
      RECT 3.110 55.080 4.520 55.340 ;
      RECT 3.110 60.700 5.770 60.960 ;
      RECT 3.110 64.020 4.520 64.280 ;
      RECT 3.110 69.640 5.770 69.900 ;
      RECT 3.320 45.020 3.480 47.200 ;
      RECT 3.490 1.920 3.650 5.940 ;
      RECT 3.490 8.380 3.650 12.400 ;
      RECT 3.680 23.960 3.840 24.500 ;
      RECT 3.680 32.900 3.840 33.580 ;
      RECT 3.680 55.520 3.840 60.700 ;
      RECT 3.680 64.460 3.840 69.640 ;
      RECT 3.830 1.660 6.600 1.920 ;
      RECT 3.830 8.120 6.600 8.380 ;
      RECT 4.060 37.340 4.220 41.520 ;
      RECT 4.260 32.460 5.570 32.720 ;
      RECT 4.260 32.720 4.420 33.400 ;
      RECT 4.350 44.580 7.030 44.840 ;
      RECT 4.350 49.200 7.030 49.460 ;
      RECT 4.360 24.140 4.520 24.680 ;
      RECT 4.360 55.340 4.520 60.520 ;
      RECT 4.360 64.280 4.520 69.460 ;
      RECT 4.400 37.080 6.170 37.340 ;
      RECT 4.700 55.080 5.770 55.340 ;
      RECT 4.700 64.020 5.770 64.280 ;
      RECT 4.725 36.520 8.140 36.760 ;
      RECT 4.725 42.700 5.840 42.940 ;
      RECT 4.765 29.260 6.020 29.500 ;
      RECT 4.840 32.900 5.000 33.580 ;
      RECT 4.920 44.840 5.080 49.020 ;
      RECT 5.010 0.660 5.420 0.900 ;
      RECT 5.040 23.960 5.200 24.500 ;
      RECT 5.040 55.520 5.200 60.700 ;
      RECT 5.040 64.460 5.200 69.640 ;
      RECT 5.440 37.520 5.600 41.700 ;
      RECT 5.480 15.900 5.640 20.080 ;
      RECT 5.870 2.100 6.030 6.120 ;
      RECT 5.870 8.560 6.030 12.580 ;
      RECT 6.070 22.080 8.250 22.340 ;
      RECT 6.070 24.700 9.210 24.960 ;
      RECT 6.070 55.080 8.050 55.340 ;
      RECT 6.070 60.700 8.050 60.960 ;
      RECT 6.070 64.020 8.050 64.280 ;
      RECT 6.070 69.640 8.050 69.900 ;
      RECT 6.300 45.020 6.460 49.200 ;
      RECT 6.640 22.340 6.800 24.520 ;
      RECT 6.640 55.340 6.800 60.520 ;
      RECT 6.640 64.280 6.800 69.460 ;
      RECT 7.320 55.520 7.480 60.700 ;
      RECT 7.320 64.460 7.480 69.640 ;
      RECT 7.520 22.520 7.680 24.700 ;
      RECT 7.790 55.340 8.050 60.700 ;
      RECT 7.790 64.280 8.050 69.640 ;
      RECT 8.850 0.360 9.210 6.680 ;
      RECT 8.850 6.920 9.210 13.140 ;
      RECT 8.850 13.380 9.210 21.080 ;
      RECT 8.850 21.320 9.210 24.700 ;
      RECT 8.850 24.960 9.210 26.740 ;
      RECT 8.850 28.460 9.210 35.640 ;
      RECT 8.850 35.880 9.210 42.260 ;
      RECT 8.850 42.500 9.210 49.760 ;
      RECT 8.850 50.000 9.210 50.740 ;
      RECT 8.850 52.460 9.210 53.640 ;
      RECT 8.850 53.880 9.210 63.460 ;
      RECT 8.850 63.700 9.210 70.740 ;
    LAYER Metal2 ;
      RECT -8.395 14.430 -8.195 29.970 ;
      RECT -8.350 0.030 -8.150 0.750 ;
      RECT -8.350 50.350 -8.150 51.070 ;
      RECT -8.350 52.130 -8.150 52.850 ;
      RECT -8.350 70.350 -8.150 71.070 ;
      RECT -7.985 14.430 -7.785 15.740 ;
      RECT -7.985 29.670 -7.785 32.740 ;
      RECT -7.715 21.490 -7.515 22.360 ;
      RECT -7.445 35.060 -7.245 35.910 ;
      RECT -7.305 17.060 -7.105 21.350 ;
      RECT -7.160 53.610 -6.960 55.360 ;
      RECT -7.160 63.430 -6.960 64.300 ;
      RECT -6.990 13.990 -6.790 15.740 ;
      RECT -6.990 30.110 -6.790 32.740 ;
      RECT -6.850 0.030 -6.650 0.750 ;
      RECT -6.850 50.350 -6.650 51.070 ;
      RECT -6.850 52.130 -6.650 52.850 ;
      RECT -6.850 70.350 -6.650 71.070 ;
      RECT -6.535 13.990 -6.335 30.410 ;
      RECT -5.350 0.030 -5.150 0.750 ;
      RECT -5.350 26.350 -5.150 27.070 ;
      RECT -5.350 28.130 -5.150 28.850 ;
      RECT -5.350 50.350 -5.150 51.070 ;
      RECT -5.350 52.130 -5.150 52.850 ;
      RECT -5.350 70.350 -5.150 71.070 ;
      RECT -5.335 54.050 -5.135 55.360 ;
      RECT -5.335 62.990 -5.135 64.300 ;
      RECT -5.015 30.110 -4.815 32.740 ;
      RECT -4.540 21.050 -4.340 23.980 ;
      RECT -4.540 60.680 -4.340 61.530 ;
      RECT -4.540 69.620 -4.340 70.470 ;
      RECT -4.440 33.560 -4.240 36.350 ;
      RECT -3.915 52.730 -3.715 55.360 ;
      RECT -3.915 62.110 -3.715 64.300 ;
      RECT -3.850 0.030 -3.650 0.750 ;
      RECT -3.850 26.350 -3.650 27.070 ;
      RECT -3.850 28.130 -3.650 28.850 ;
      RECT -3.850 50.350 -3.650 51.070 ;
      RECT -3.850 70.350 -3.650 71.070 ;
      RECT -3.360 24.660 -3.160 25.970 ;
      RECT -3.360 30.990 -3.160 32.740 ;
      RECT -2.820 43.550 -2.620 44.860 ;
      RECT -2.820 47.180 -2.620 50.030 ;
      RECT -2.785 54.050 -2.585 62.850 ;
      RECT -2.545 13.550 -2.345 15.740 ;
      RECT -2.375 31.870 -2.175 43.850 ;
      RECT -2.375 54.490 -2.175 55.360 ;
      RECT -2.375 62.550 -2.175 64.300 ;
      RECT -2.350 0.030 -2.150 0.750 ;
      RECT -2.350 50.350 -2.150 51.070 ;
      RECT -2.350 52.130 -2.150 52.850 ;
      RECT -2.350 70.350 -2.150 71.070 ;
      RECT -2.090 18.060 -1.890 21.350 ;
      RECT -2.060 25.670 -1.860 31.290 ;
      RECT -1.650 24.660 -1.450 25.970 ;
      RECT -1.580 21.050 -1.380 23.830 ;
      RECT -1.580 35.060 -1.380 35.910 ;
      RECT -1.580 60.680 -1.380 61.530 ;
      RECT -1.580 69.620 -1.380 70.470 ;
      RECT -1.575 1.070 -1.375 8.400 ;
      RECT -1.510 30.990 -1.310 32.740 ;
      RECT -1.365 43.550 -1.165 53.470 ;
      RECT -1.075 36.050 -0.875 37.360 ;
      RECT -0.955 53.170 -0.755 55.360 ;
      RECT -0.955 61.670 -0.755 64.300 ;
      RECT -0.850 0.030 -0.650 0.750 ;
      RECT -0.850 26.350 -0.650 27.070 ;
      RECT -0.850 28.130 -0.650 28.850 ;
      RECT -0.850 70.350 -0.650 71.070 ;
      RECT -0.615 14.870 -0.415 15.740 ;
      RECT -0.555 43.990 -0.355 52.430 ;
      RECT -0.510 53.170 -0.310 62.410 ;
      RECT -0.400 24.660 -0.200 25.530 ;
      RECT -0.100 6.100 0.100 6.950 ;
      RECT -0.100 12.560 0.100 13.410 ;
      RECT -0.100 41.680 0.100 42.530 ;
      RECT -0.100 46.180 0.100 50.470 ;
      RECT -0.100 52.730 0.100 61.970 ;
      RECT 0.200 24.660 0.400 25.970 ;
      RECT 0.310 50.170 0.510 53.030 ;
      RECT 0.310 61.230 0.510 70.470 ;
      RECT 0.625 43.550 0.825 44.860 ;
      RECT 0.650 0.030 0.850 0.750 ;
      RECT 0.650 26.350 0.850 27.070 ;
      RECT 0.650 28.130 0.850 28.850 ;
      RECT 0.755 53.170 0.955 55.360 ;
      RECT 0.755 61.670 0.955 64.300 ;
      RECT 1.310 30.550 1.510 32.740 ;
      RECT 1.380 21.050 1.580 23.830 ;
      RECT 1.380 35.060 1.580 35.910 ;
      RECT 1.380 60.680 1.580 61.530 ;
      RECT 1.380 69.620 1.580 70.470 ;
      RECT 1.450 24.660 1.650 25.530 ;
      RECT 1.565 43.110 1.765 50.470 ;
      RECT 1.860 25.230 2.060 30.850 ;
      RECT 2.150 0.030 2.350 0.750 ;
      RECT 2.150 50.350 2.350 51.070 ;
      RECT 2.150 52.130 2.350 52.850 ;
      RECT 2.150 70.350 2.350 71.070 ;
      RECT 2.175 31.430 2.375 43.410 ;
      RECT 2.175 54.490 2.375 55.360 ;
      RECT 2.175 62.550 2.375 64.300 ;
      RECT 2.585 54.490 2.785 63.290 ;
      RECT 2.620 43.110 2.820 44.860 ;
      RECT 2.620 47.180 2.820 50.030 ;
      RECT 2.670 7.090 2.870 13.850 ;
      RECT 3.080 13.550 3.280 15.740 ;
      RECT 3.080 20.060 3.280 21.350 ;
      RECT 3.160 24.660 3.360 25.530 ;
      RECT 3.160 30.550 3.360 32.740 ;
      RECT 3.650 0.030 3.850 0.750 ;
      RECT 3.650 26.350 3.850 27.070 ;
      RECT 3.650 28.130 3.850 28.850 ;
      RECT 3.650 50.350 3.850 51.070 ;
      RECT 3.650 70.350 3.850 71.070 ;
      RECT 3.715 52.730 3.915 55.360 ;
      RECT 3.715 62.110 3.915 64.300 ;
      RECT 4.240 33.560 4.440 36.350 ;
      RECT 4.340 21.050 4.540 23.980 ;
      RECT 4.340 60.680 4.540 61.530 ;
      RECT 4.340 69.620 4.540 70.470 ;
      RECT 4.775 36.490 4.975 42.970 ;
      RECT 4.815 29.230 5.015 32.740 ;
      RECT 5.115 0.630 5.315 8.400 ;
      RECT 5.135 54.050 5.335 55.360 ;
      RECT 5.135 62.990 5.335 64.300 ;
      RECT 5.150 26.350 5.350 27.070 ;
      RECT 5.150 28.130 5.350 28.850 ;
      RECT 5.150 50.350 5.350 51.070 ;
      RECT 5.150 52.130 5.350 52.850 ;
      RECT 5.150 70.350 5.350 71.070 ;
      RECT 5.185 36.490 5.385 37.360 ;
      RECT 5.590 42.670 5.790 44.860 ;
      RECT 5.590 49.180 5.790 50.030 ;
      RECT 5.770 21.490 5.970 29.530 ;
      RECT 6.650 0.030 6.850 0.750 ;
      RECT 6.650 26.350 6.850 27.070 ;
      RECT 6.650 28.130 6.850 28.850 ;
      RECT 6.650 50.350 6.850 51.070 ;
      RECT 6.650 52.130 6.850 52.850 ;
      RECT 6.650 70.350 6.850 71.070 ;
      RECT 6.960 53.610 7.160 55.360 ;
      RECT 6.960 63.430 7.160 64.300 ;
      RECT 7.060 21.490 7.260 22.360 ;
      RECT 7.890 14.870 8.090 36.790 ;
      RECT 8.150 0.030 8.350 0.750 ;
      RECT 8.150 70.350 8.350 71.070 ;
      RECT 8.300 7.530 8.500 61.530 ;
    LAYER Metal3 ;
      RECT -9.210 26.740 9.210 27.100 ;
      RECT -9.210 28.100 9.210 28.460 ;
      RECT -9.210 52.100 9.210 52.460 ;
      RECT -9.210 70.740 9.210 71.100 ;
  END
END comparator

END LIBRARY
