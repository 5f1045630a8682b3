# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.100 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 72.300 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 64.020 5.385 64.260 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 55.080 5.385 55.320 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -8.445 30.700 -7.480 30.940 ;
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
        RECT -9.210 51.740 9.210 52.100 ;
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
      RECT -9.210 21.320 -8.850 26.700 ;
      RECT -9.210 26.700 -6.070 26.960 ;
      RECT -9.210 26.960 -8.850 28.240 ;
      RECT -9.210 28.240 9.210 28.600 ;
      RECT -9.210 29.600 9.210 29.960 ;
      RECT -9.210 29.960 -8.850 36.640 ;
      RECT -9.210 36.640 9.210 36.880 ;
      RECT -9.210 36.880 -8.850 43.260 ;
      RECT -9.210 43.260 9.210 43.500 ;
      RECT -9.210 43.500 -8.850 50.760 ;
      RECT -9.210 50.760 9.210 51.000 ;
      RECT -9.210 51.000 -8.850 51.740 ;
      RECT -9.210 51.740 9.210 52.100 ;
      RECT -9.210 53.100 9.210 53.460 ;
      RECT -9.210 53.460 -8.850 54.640 ;
      RECT -9.210 54.640 9.210 54.880 ;
      RECT -9.210 54.880 -8.850 64.460 ;
      RECT -9.210 64.460 9.210 64.700 ;
      RECT -9.210 64.700 -8.850 71.740 ;
      RECT -9.210 71.740 9.210 72.100 ;
      RECT -8.445 14.460 -7.735 14.700 ;
      RECT -8.250 15.460 -7.520 15.720 ;
      RECT -8.250 18.080 -6.440 18.340 ;
      RECT -8.250 22.080 -6.980 22.340 ;
      RECT -8.250 33.460 -7.010 33.720 ;
      RECT -8.250 36.080 -5.930 36.340 ;
      RECT -8.050 56.080 -6.070 56.340 ;
      RECT -8.050 56.340 -7.790 61.700 ;
      RECT -8.050 61.700 -6.070 61.960 ;
      RECT -8.050 65.020 -6.070 65.280 ;
      RECT -8.050 65.280 -7.790 70.640 ;
      RECT -8.050 70.640 -6.070 70.900 ;
      RECT -7.765 21.520 7.310 21.760 ;
      RECT -7.680 15.720 -7.520 17.900 ;
      RECT -7.680 22.520 -7.520 26.700 ;
      RECT -7.680 33.900 -7.520 36.080 ;
      RECT -7.480 56.520 -7.320 61.700 ;
      RECT -7.480 65.460 -7.320 70.640 ;
      RECT -7.340 15.460 -6.440 15.720 ;
      RECT -7.170 15.900 -7.010 18.080 ;
      RECT -7.170 33.720 -7.010 35.900 ;
      RECT -7.040 14.020 -6.285 14.260 ;
      RECT -6.830 33.460 -5.930 33.720 ;
      RECT -6.800 22.080 -6.070 22.340 ;
      RECT -6.800 22.340 -6.640 26.520 ;
      RECT -6.800 56.340 -6.640 61.520 ;
      RECT -6.800 65.280 -6.640 70.460 ;
      RECT -6.660 33.900 -6.500 36.080 ;
      RECT -6.600 1.660 3.650 1.920 ;
      RECT -6.600 6.120 6.600 6.380 ;
      RECT -6.600 8.120 3.650 8.380 ;
      RECT -6.600 12.580 6.600 12.840 ;
      RECT -6.585 20.640 -5.760 20.880 ;
      RECT -6.530 31.140 -4.765 31.380 ;
      RECT -6.170 38.080 4.220 38.340 ;
      RECT -6.170 42.700 6.170 42.960 ;
      RECT -6.030 1.920 -5.870 5.940 ;
      RECT -6.030 8.380 -5.870 12.400 ;
      RECT -5.770 25.700 -3.110 25.960 ;
      RECT -5.770 26.680 -3.110 26.940 ;
      RECT -5.770 56.080 -4.700 56.340 ;
      RECT -5.770 61.700 -3.110 61.960 ;
      RECT -5.770 65.020 -4.700 65.280 ;
      RECT -5.770 70.640 -3.110 70.900 ;
      RECT -5.600 38.520 -5.440 42.700 ;
      RECT -5.570 33.460 -4.260 33.720 ;
      RECT -5.570 34.580 -3.110 34.840 ;
      RECT -5.200 25.960 -5.040 26.500 ;
      RECT -5.200 56.520 -5.040 61.700 ;
      RECT -5.200 65.460 -5.040 70.640 ;
      RECT -5.000 33.900 -4.840 34.580 ;
      RECT -4.590 62.260 8.550 62.500 ;
      RECT -4.590 71.200 4.590 71.440 ;
      RECT -4.520 26.140 -4.360 26.680 ;
      RECT -4.520 56.080 -3.110 56.340 ;
      RECT -4.520 56.340 -4.360 61.520 ;
      RECT -4.520 65.020 -3.110 65.280 ;
      RECT -4.520 65.280 -4.360 70.460 ;
      RECT -4.490 37.080 4.490 37.320 ;
      RECT -4.420 33.720 -4.260 34.400 ;
      RECT -4.220 38.340 -4.060 42.520 ;
      RECT -4.080 33.460 -3.110 33.720 ;
      RECT -4.050 45.580 -1.390 45.840 ;
      RECT -4.050 48.200 -1.390 48.460 ;
      RECT -3.965 53.760 3.965 54.000 ;
      RECT -3.965 63.140 3.965 63.380 ;
      RECT -3.840 25.960 -3.680 26.500 ;
      RECT -3.840 33.900 -3.680 34.580 ;
      RECT -3.840 56.520 -3.680 61.700 ;
      RECT -3.840 65.460 -3.680 70.640 ;
      RECT -3.830 15.460 -1.060 15.720 ;
      RECT -3.830 18.080 -0.150 18.340 ;
      RECT -3.650 2.100 -3.490 6.120 ;
      RECT -3.650 8.560 -3.490 12.580 ;
      RECT -3.480 46.020 -3.320 48.200 ;
      RECT -3.410 27.700 0.450 27.940 ;
      RECT -3.410 32.020 -1.260 32.260 ;
      RECT -3.260 15.900 -3.100 18.080 ;
      RECT -2.870 44.580 0.875 44.820 ;
      RECT -2.840 38.520 -2.680 42.700 ;
      RECT -2.835 63.580 2.425 63.820 ;
      RECT -2.810 25.550 -0.150 25.810 ;
      RECT -2.810 26.680 -1.400 26.940 ;
      RECT -2.810 33.460 -1.740 33.720 ;
      RECT -2.810 36.080 -0.150 36.340 ;
      RECT -2.810 56.080 -1.740 56.340 ;
      RECT -2.810 61.700 -0.150 61.960 ;
      RECT -2.810 65.020 -1.740 65.280 ;
      RECT -2.810 70.640 -0.150 70.900 ;
      RECT -2.800 45.840 -2.640 48.020 ;
      RECT -2.480 32.900 -2.070 33.140 ;
      RECT -2.425 55.520 2.835 55.760 ;
      RECT -2.240 25.810 -2.080 26.500 ;
      RECT -2.240 33.900 -2.080 36.080 ;
      RECT -2.240 56.520 -2.080 61.700 ;
      RECT -2.240 65.460 -2.080 70.640 ;
      RECT -2.120 46.020 -1.960 48.200 ;
      RECT -1.680 1.100 -1.270 1.340 ;
      RECT -1.625 7.560 8.550 7.800 ;
      RECT -1.560 25.990 -1.400 26.680 ;
      RECT -1.560 33.460 -0.150 33.720 ;
      RECT -1.560 33.720 -1.400 35.900 ;
      RECT -1.560 56.080 -0.150 56.340 ;
      RECT -1.560 56.340 -1.400 61.520 ;
      RECT -1.560 65.020 -0.150 65.280 ;
      RECT -1.560 65.280 -1.400 70.460 ;
      RECT -1.460 38.340 -1.300 42.520 ;
      RECT -1.415 54.200 1.005 54.440 ;
      RECT -1.270 1.920 -1.110 5.940 ;
      RECT -1.270 8.380 -1.110 12.400 ;
      RECT -1.220 26.680 -0.150 26.940 ;
      RECT -1.090 45.580 0.180 45.840 ;
      RECT -1.090 47.200 1.090 47.460 ;
      RECT -1.005 62.700 1.005 62.940 ;
      RECT -0.880 15.460 -0.150 15.720 ;
      RECT -0.880 15.720 -0.720 17.900 ;
      RECT -0.880 25.810 -0.720 26.500 ;
      RECT -0.880 33.900 -0.720 36.080 ;
      RECT -0.880 56.520 -0.720 61.700 ;
      RECT -0.880 65.460 -0.720 70.640 ;
      RECT -0.665 14.900 8.140 15.140 ;
      RECT -0.660 45.020 -0.250 45.260 ;
      RECT -0.520 46.020 -0.360 47.200 ;
      RECT -0.450 27.260 3.410 27.500 ;
      RECT -0.150 51.200 1.815 51.440 ;
      RECT -0.080 38.520 0.080 42.700 ;
      RECT 0.150 15.460 6.210 15.720 ;
      RECT 0.150 20.080 6.210 20.340 ;
      RECT 0.150 25.550 2.810 25.810 ;
      RECT 0.150 26.680 1.220 26.940 ;
      RECT 0.150 33.460 1.560 33.720 ;
      RECT 0.150 36.080 2.810 36.340 ;
      RECT 0.150 56.080 1.560 56.340 ;
      RECT 0.150 61.700 2.810 61.960 ;
      RECT 0.150 65.020 1.560 65.280 ;
      RECT 0.150 70.640 2.810 70.900 ;
      RECT 0.360 45.580 1.090 45.840 ;
      RECT 0.360 45.840 0.520 47.020 ;
      RECT 0.720 15.900 0.880 20.080 ;
      RECT 0.720 25.810 0.880 26.500 ;
      RECT 0.720 33.900 0.880 36.080 ;
      RECT 0.720 56.520 0.880 61.700 ;
      RECT 0.720 65.460 0.880 70.640 ;
      RECT 1.110 2.100 1.270 6.120 ;
      RECT 1.110 8.560 1.270 12.580 ;
      RECT 1.260 31.580 3.410 31.820 ;
      RECT 1.300 38.340 1.460 42.520 ;
      RECT 1.390 45.580 4.050 45.840 ;
      RECT 1.390 48.200 4.050 48.460 ;
      RECT 1.400 25.990 1.560 26.680 ;
      RECT 1.400 26.680 2.810 26.940 ;
      RECT 1.400 33.720 1.560 35.900 ;
      RECT 1.400 56.340 1.560 61.520 ;
      RECT 1.400 65.280 1.560 70.460 ;
      RECT 1.515 44.140 2.870 44.380 ;
      RECT 1.740 33.460 2.810 33.720 ;
      RECT 1.740 56.080 2.810 56.340 ;
      RECT 1.740 65.020 2.810 65.280 ;
      RECT 1.960 46.020 2.120 48.200 ;
      RECT 2.070 32.460 2.480 32.700 ;
      RECT 2.080 25.810 2.240 26.500 ;
      RECT 2.080 33.900 2.240 36.080 ;
      RECT 2.080 56.520 2.240 61.700 ;
      RECT 2.080 65.460 2.240 70.640 ;
      RECT 2.620 7.120 5.365 7.360 ;
      RECT 2.640 45.840 2.800 48.020 ;
      RECT 2.680 38.520 2.840 42.700 ;
      RECT 3.100 15.720 3.260 19.900 ;
      RECT 3.110 25.700 5.770 25.960 ;
      RECT 3.110 26.680 5.770 26.940 ;
      RECT 3.110 33.460 4.080 33.720 ;
      RECT 3.110 34.580 5.570 34.840 ;
      RECT 3.110 56.080 4.520 56.340 ;
      RECT 3.110 61.700 5.770 61.960 ;
      RECT 3.110 65.020 4.520 65.280 ;
      RECT 3.110 70.640 5.770 70.900 ;
      RECT 3.320 46.020 3.480 48.200 ;
      RECT 3.490 1.920 3.650 5.940 ;
      RECT 3.490 8.380 3.650 12.400 ;
      RECT 3.680 25.960 3.840 26.500 ;
      RECT 3.680 33.900 3.840 34.580 ;
      RECT 3.680 56.520 3.840 61.700 ;
      RECT 3.680 65.460 3.840 70.640 ;
      RECT 3.830 1.660 6.600 1.920 ;
      RECT 3.830 8.120 6.600 8.380 ;
      RECT 4.060 38.340 4.220 42.520 ;
      RECT 4.260 33.460 5.570 33.720 ;
      RECT 4.260 33.720 4.420 34.400 ;
      RECT 4.350 45.580 7.030 45.840 ;
      RECT 4.350 50.200 7.030 50.460 ;
      RECT 4.360 26.140 4.520 26.680 ;
      RECT 4.360 56.340 4.520 61.520 ;
      RECT 4.360 65.280 4.520 70.460 ;
      RECT 4.400 38.080 6.170 38.340 ;
      RECT 4.700 56.080 5.770 56.340 ;
      RECT 4.700 65.020 5.770 65.280 ;
      RECT 4.725 37.520 8.140 37.760 ;
      RECT 4.725 43.700 5.840 43.940 ;
      RECT 4.765 30.260 6.020 30.500 ;
      RECT 4.840 33.900 5.000 34.580 ;
      RECT 4.920 45.840 5.080 50.020 ;
      RECT 5.010 0.660 5.420 0.900 ;
      RECT 5.040 25.960 5.200 26.500 ;
      RECT 5.040 56.520 5.200 61.700 ;
      RECT 5.040 65.460 5.200 70.640 ;
      RECT 5.440 38.520 5.600 42.700 ;
      RECT 5.480 15.900 5.640 20.080 ;
      RECT 5.870 2.100 6.030 6.120 ;
      RECT 5.870 8.560 6.030 12.580 ;
      RECT 6.070 22.080 8.250 22.340 ;
      RECT 6.070 26.700 9.210 26.960 ;
      RECT 6.070 56.080 8.050 56.340 ;
      RECT 6.070 61.700 8.050 61.960 ;
      RECT 6.070 65.020 8.050 65.280 ;
      RECT 6.070 70.640 8.050 70.900 ;
      RECT 6.300 46.020 6.460 50.200 ;
      RECT 6.640 22.340 6.800 26.520 ;
      RECT 6.640 56.340 6.800 61.520 ;
      RECT 6.640 65.280 6.800 70.460 ;
      RECT 7.320 56.520 7.480 61.700 ;
      RECT 7.320 65.460 7.480 70.640 ;
      RECT 7.520 22.520 7.680 26.700 ;
      RECT 7.790 56.340 8.050 61.700 ;
      RECT 7.790 65.280 8.050 70.640 ;
      RECT 8.850 0.360 9.210 6.680 ;
      RECT 8.850 6.920 9.210 13.140 ;
      RECT 8.850 13.380 9.210 21.080 ;
      RECT 8.850 21.320 9.210 26.700 ;
      RECT 8.850 26.960 9.210 28.240 ;
      RECT 8.850 29.960 9.210 36.640 ;
      RECT 8.850 36.880 9.210 43.260 ;
      RECT 8.850 43.500 9.210 50.760 ;
      RECT 8.850 51.000 9.210 51.740 ;
      RECT 8.850 53.460 9.210 54.640 ;
      RECT 8.850 54.880 9.210 64.460 ;
      RECT 8.850 64.700 9.210 71.740 ;
    LAYER Metal2 ;
      RECT -8.395 14.430 -8.195 30.970 ;
      RECT -8.200 0.030 -8.000 0.750 ;
      RECT -8.200 51.350 -8.000 52.070 ;
      RECT -8.200 53.130 -8.000 53.850 ;
      RECT -8.200 71.350 -8.000 72.070 ;
      RECT -7.985 14.430 -7.785 15.740 ;
      RECT -7.730 30.670 -7.530 33.740 ;
      RECT -7.715 21.490 -7.515 22.360 ;
      RECT -7.305 18.060 -7.105 21.350 ;
      RECT -7.190 36.060 -6.990 36.910 ;
      RECT -7.160 54.610 -6.960 56.360 ;
      RECT -7.160 64.430 -6.960 65.300 ;
      RECT -6.990 13.990 -6.790 15.740 ;
      RECT -6.700 0.030 -6.500 0.750 ;
      RECT -6.700 27.850 -6.500 28.570 ;
      RECT -6.700 29.630 -6.500 30.350 ;
      RECT -6.700 51.350 -6.500 52.070 ;
      RECT -6.700 53.130 -6.500 53.850 ;
      RECT -6.700 71.350 -6.500 72.070 ;
      RECT -6.535 13.990 -6.335 22.360 ;
      RECT -6.480 31.110 -6.280 33.740 ;
      RECT -6.010 20.610 -5.810 31.410 ;
      RECT -5.335 55.050 -5.135 56.360 ;
      RECT -5.335 63.990 -5.135 65.300 ;
      RECT -5.200 0.030 -5.000 0.750 ;
      RECT -5.200 27.850 -5.000 28.570 ;
      RECT -5.200 29.630 -5.000 30.350 ;
      RECT -5.200 51.350 -5.000 52.070 ;
      RECT -5.200 53.130 -5.000 53.850 ;
      RECT -5.200 71.350 -5.000 72.070 ;
      RECT -5.015 31.110 -4.815 33.740 ;
      RECT -4.540 21.050 -4.340 25.980 ;
      RECT -4.540 61.680 -4.340 62.530 ;
      RECT -4.540 70.620 -4.340 71.470 ;
      RECT -4.440 34.560 -4.240 37.350 ;
      RECT -3.915 53.730 -3.715 56.360 ;
      RECT -3.915 63.110 -3.715 65.300 ;
      RECT -3.700 0.030 -3.500 0.750 ;
      RECT -3.700 29.630 -3.500 30.350 ;
      RECT -3.700 51.350 -3.500 52.070 ;
      RECT -3.700 71.350 -3.500 72.070 ;
      RECT -3.360 26.660 -3.160 27.970 ;
      RECT -3.360 31.990 -3.160 33.740 ;
      RECT -2.820 44.550 -2.620 45.860 ;
      RECT -2.820 48.180 -2.620 51.030 ;
      RECT -2.785 55.050 -2.585 63.850 ;
      RECT -2.545 13.550 -2.345 15.740 ;
      RECT -2.375 32.870 -2.175 44.850 ;
      RECT -2.375 55.490 -2.175 56.360 ;
      RECT -2.375 63.550 -2.175 65.300 ;
      RECT -2.200 0.030 -2.000 0.750 ;
      RECT -2.200 51.350 -2.000 52.070 ;
      RECT -2.200 53.130 -2.000 53.850 ;
      RECT -2.200 71.350 -2.000 72.070 ;
      RECT -2.090 18.060 -1.890 21.350 ;
      RECT -2.060 27.670 -1.860 32.290 ;
      RECT -1.650 26.660 -1.450 27.970 ;
      RECT -1.580 21.050 -1.380 25.830 ;
      RECT -1.580 36.060 -1.380 36.910 ;
      RECT -1.580 61.680 -1.380 62.530 ;
      RECT -1.580 70.620 -1.380 71.470 ;
      RECT -1.575 1.070 -1.375 8.400 ;
      RECT -1.510 31.990 -1.310 33.740 ;
      RECT -1.365 44.550 -1.165 54.470 ;
      RECT -1.075 37.050 -0.875 38.360 ;
      RECT -0.955 54.170 -0.755 56.360 ;
      RECT -0.955 62.670 -0.755 65.300 ;
      RECT -0.700 0.030 -0.500 0.750 ;
      RECT -0.700 27.850 -0.500 28.570 ;
      RECT -0.700 29.630 -0.500 30.350 ;
      RECT -0.700 71.350 -0.500 72.070 ;
      RECT -0.615 14.870 -0.415 15.740 ;
      RECT -0.555 44.990 -0.355 53.430 ;
      RECT -0.510 54.170 -0.310 63.410 ;
      RECT -0.400 26.660 -0.200 27.530 ;
      RECT -0.100 6.100 0.100 6.950 ;
      RECT -0.100 12.560 0.100 13.410 ;
      RECT -0.100 42.680 0.100 43.530 ;
      RECT -0.100 47.180 0.100 51.470 ;
      RECT -0.100 53.730 0.100 62.970 ;
      RECT 0.200 26.660 0.400 27.970 ;
      RECT 0.310 51.170 0.510 54.030 ;
      RECT 0.310 62.230 0.510 71.470 ;
      RECT 0.625 44.550 0.825 45.860 ;
      RECT 0.755 54.170 0.955 56.360 ;
      RECT 0.755 62.670 0.955 65.300 ;
      RECT 0.800 0.030 1.000 0.750 ;
      RECT 0.800 27.850 1.000 28.570 ;
      RECT 0.800 29.630 1.000 30.350 ;
      RECT 0.800 51.350 1.000 52.070 ;
      RECT 0.800 53.130 1.000 53.850 ;
      RECT 0.800 71.350 1.000 72.070 ;
      RECT 1.310 31.550 1.510 33.740 ;
      RECT 1.380 21.050 1.580 25.830 ;
      RECT 1.380 36.060 1.580 36.910 ;
      RECT 1.380 61.680 1.580 62.530 ;
      RECT 1.380 70.620 1.580 71.470 ;
      RECT 1.450 26.660 1.650 27.530 ;
      RECT 1.565 44.110 1.765 51.470 ;
      RECT 1.860 27.230 2.060 31.850 ;
      RECT 2.175 32.430 2.375 44.410 ;
      RECT 2.175 55.490 2.375 56.360 ;
      RECT 2.175 63.550 2.375 65.300 ;
      RECT 2.300 0.030 2.500 0.750 ;
      RECT 2.300 27.850 2.500 28.570 ;
      RECT 2.300 29.630 2.500 30.350 ;
      RECT 2.300 51.350 2.500 52.070 ;
      RECT 2.300 53.130 2.500 53.850 ;
      RECT 2.300 71.350 2.500 72.070 ;
      RECT 2.585 55.490 2.785 64.290 ;
      RECT 2.620 44.110 2.820 45.860 ;
      RECT 2.620 48.180 2.820 51.030 ;
      RECT 2.670 7.090 2.870 13.850 ;
      RECT 3.080 13.550 3.280 15.740 ;
      RECT 3.080 20.060 3.280 21.350 ;
      RECT 3.160 26.660 3.360 27.530 ;
      RECT 3.160 31.550 3.360 33.740 ;
      RECT 3.715 53.730 3.915 56.360 ;
      RECT 3.715 63.110 3.915 65.300 ;
      RECT 3.800 0.030 4.000 0.750 ;
      RECT 3.800 27.850 4.000 28.570 ;
      RECT 3.800 29.630 4.000 30.350 ;
      RECT 3.800 51.350 4.000 52.070 ;
      RECT 3.800 71.350 4.000 72.070 ;
      RECT 4.240 34.560 4.440 37.350 ;
      RECT 4.340 21.050 4.540 25.980 ;
      RECT 4.340 61.680 4.540 62.530 ;
      RECT 4.340 70.620 4.540 71.470 ;
      RECT 4.775 37.490 4.975 43.970 ;
      RECT 4.815 30.230 5.015 33.740 ;
      RECT 5.115 0.630 5.315 8.400 ;
      RECT 5.135 55.050 5.335 56.360 ;
      RECT 5.135 63.990 5.335 65.300 ;
      RECT 5.185 37.490 5.385 38.360 ;
      RECT 5.300 27.850 5.500 28.570 ;
      RECT 5.300 29.630 5.500 30.350 ;
      RECT 5.300 51.350 5.500 52.070 ;
      RECT 5.300 53.130 5.500 53.850 ;
      RECT 5.300 71.350 5.500 72.070 ;
      RECT 5.590 43.670 5.790 45.860 ;
      RECT 5.590 50.180 5.790 51.030 ;
      RECT 5.770 21.490 5.970 30.530 ;
      RECT 6.800 0.030 7.000 0.750 ;
      RECT 6.800 27.850 7.000 28.570 ;
      RECT 6.800 29.630 7.000 30.350 ;
      RECT 6.800 51.350 7.000 52.070 ;
      RECT 6.800 53.130 7.000 53.850 ;
      RECT 6.800 71.350 7.000 72.070 ;
      RECT 6.960 54.610 7.160 56.360 ;
      RECT 6.960 64.430 7.160 65.300 ;
      RECT 7.060 21.490 7.260 22.360 ;
      RECT 7.890 14.870 8.090 37.790 ;
      RECT 8.300 0.030 8.500 0.750 ;
      RECT 8.300 7.530 8.500 62.530 ;
      RECT 8.300 71.350 8.500 72.070 ;
    LAYER Metal3 ;
      RECT -9.210 28.240 9.210 28.600 ;
      RECT -9.210 29.600 9.210 29.960 ;
      RECT -9.210 53.100 9.210 53.460 ;
      RECT -9.210 71.740 9.210 72.100 ;
  END
END comparator

END LIBRARY
