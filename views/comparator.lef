# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.100 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 73.300 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 65.020 5.385 65.260 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 56.080 5.385 56.320 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -8.445 31.700 -7.480 31.940 ;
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
        RECT -9.210 52.740 9.210 53.100 ;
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
      RECT -9.210 26.960 -8.850 28.740 ;
      RECT -9.210 28.740 9.210 29.100 ;
      RECT -9.210 30.100 9.210 30.460 ;
      RECT -9.210 30.460 -8.850 37.640 ;
      RECT -9.210 37.640 9.210 37.880 ;
      RECT -9.210 37.880 -8.850 44.260 ;
      RECT -9.210 44.260 9.210 44.500 ;
      RECT -9.210 44.500 -8.850 51.760 ;
      RECT -9.210 51.760 9.210 52.000 ;
      RECT -9.210 52.000 -8.850 52.740 ;
      RECT -9.210 52.740 9.210 53.100 ;
      RECT -9.210 54.100 9.210 54.460 ;
      RECT -9.210 54.460 -8.850 55.640 ;
      RECT -9.210 55.640 9.210 55.880 ;
      RECT -9.210 55.880 -8.850 65.460 ;
      RECT -9.210 65.460 9.210 65.700 ;
      RECT -9.210 65.700 -8.850 72.740 ;
      RECT -9.210 72.740 9.210 73.100 ;
      RECT -8.445 14.460 -7.735 14.700 ;
      RECT -8.250 15.460 -7.520 15.720 ;
      RECT -8.250 18.080 -6.440 18.340 ;
      RECT -8.250 22.080 -6.980 22.340 ;
      RECT -8.250 34.460 -7.010 34.720 ;
      RECT -8.250 37.080 -5.930 37.340 ;
      RECT -8.050 57.080 -6.070 57.340 ;
      RECT -8.050 57.340 -7.790 62.700 ;
      RECT -8.050 62.700 -6.070 62.960 ;
      RECT -8.050 66.020 -6.070 66.280 ;
      RECT -8.050 66.280 -7.790 71.640 ;
      RECT -8.050 71.640 -6.070 71.900 ;
      RECT -7.765 21.520 7.310 21.760 ;
      RECT -7.680 15.720 -7.520 17.900 ;
      RECT -7.680 22.520 -7.520 26.700 ;
      RECT -7.680 34.900 -7.520 37.080 ;
      RECT -7.480 57.520 -7.320 62.700 ;
      RECT -7.480 66.460 -7.320 71.640 ;
      RECT -7.340 15.460 -6.440 15.720 ;
      RECT -7.170 15.900 -7.010 18.080 ;
      RECT -7.170 34.720 -7.010 36.900 ;
      RECT -7.040 14.020 -6.285 14.260 ;
      RECT -6.830 34.460 -5.930 34.720 ;
      RECT -6.800 22.080 -6.070 22.340 ;
      RECT -6.800 22.340 -6.640 26.520 ;
      RECT -6.800 57.340 -6.640 62.520 ;
      RECT -6.800 66.280 -6.640 71.460 ;
      RECT -6.660 34.900 -6.500 37.080 ;
      RECT -6.600 1.660 3.650 1.920 ;
      RECT -6.600 6.120 6.600 6.380 ;
      RECT -6.600 8.120 3.650 8.380 ;
      RECT -6.600 12.580 6.600 12.840 ;
      RECT -6.585 20.640 -5.760 20.880 ;
      RECT -6.530 32.140 -4.765 32.380 ;
      RECT -6.170 39.080 4.220 39.340 ;
      RECT -6.170 43.700 6.170 43.960 ;
      RECT -6.030 1.920 -5.870 5.940 ;
      RECT -6.030 8.380 -5.870 12.400 ;
      RECT -5.770 25.700 -3.110 25.960 ;
      RECT -5.770 26.680 -3.110 26.940 ;
      RECT -5.770 57.080 -4.700 57.340 ;
      RECT -5.770 62.700 -3.110 62.960 ;
      RECT -5.770 66.020 -4.700 66.280 ;
      RECT -5.770 71.640 -3.110 71.900 ;
      RECT -5.600 39.520 -5.440 43.700 ;
      RECT -5.570 34.460 -4.260 34.720 ;
      RECT -5.570 35.580 -3.110 35.840 ;
      RECT -5.200 25.960 -5.040 26.500 ;
      RECT -5.200 57.520 -5.040 62.700 ;
      RECT -5.200 66.460 -5.040 71.640 ;
      RECT -5.000 34.900 -4.840 35.580 ;
      RECT -4.590 63.260 8.550 63.500 ;
      RECT -4.590 72.200 4.590 72.440 ;
      RECT -4.520 26.140 -4.360 26.680 ;
      RECT -4.520 57.080 -3.110 57.340 ;
      RECT -4.520 57.340 -4.360 62.520 ;
      RECT -4.520 66.020 -3.110 66.280 ;
      RECT -4.520 66.280 -4.360 71.460 ;
      RECT -4.490 38.080 4.490 38.320 ;
      RECT -4.420 34.720 -4.260 35.400 ;
      RECT -4.220 39.340 -4.060 43.520 ;
      RECT -4.080 34.460 -3.110 34.720 ;
      RECT -4.050 46.580 -1.390 46.840 ;
      RECT -4.050 49.200 -1.390 49.460 ;
      RECT -3.965 54.760 3.965 55.000 ;
      RECT -3.965 64.140 3.965 64.380 ;
      RECT -3.840 25.960 -3.680 26.500 ;
      RECT -3.840 34.900 -3.680 35.580 ;
      RECT -3.840 57.520 -3.680 62.700 ;
      RECT -3.840 66.460 -3.680 71.640 ;
      RECT -3.830 15.460 -1.060 15.720 ;
      RECT -3.830 18.080 -0.150 18.340 ;
      RECT -3.650 2.100 -3.490 6.120 ;
      RECT -3.650 8.560 -3.490 12.580 ;
      RECT -3.480 47.020 -3.320 49.200 ;
      RECT -3.410 27.700 0.450 27.940 ;
      RECT -3.410 33.020 -1.260 33.260 ;
      RECT -3.260 15.900 -3.100 18.080 ;
      RECT -2.870 45.580 0.875 45.820 ;
      RECT -2.840 39.520 -2.680 43.700 ;
      RECT -2.835 64.580 2.425 64.820 ;
      RECT -2.810 25.550 -0.150 25.810 ;
      RECT -2.810 26.680 -1.400 26.940 ;
      RECT -2.810 34.460 -1.740 34.720 ;
      RECT -2.810 37.080 -0.150 37.340 ;
      RECT -2.810 57.080 -1.740 57.340 ;
      RECT -2.810 62.700 -0.150 62.960 ;
      RECT -2.810 66.020 -1.740 66.280 ;
      RECT -2.810 71.640 -0.150 71.900 ;
      RECT -2.800 46.840 -2.640 49.020 ;
      RECT -2.480 33.900 -2.070 34.140 ;
      RECT -2.425 56.520 2.835 56.760 ;
      RECT -2.240 25.810 -2.080 26.500 ;
      RECT -2.240 34.900 -2.080 37.080 ;
      RECT -2.240 57.520 -2.080 62.700 ;
      RECT -2.240 66.460 -2.080 71.640 ;
      RECT -2.120 47.020 -1.960 49.200 ;
      RECT -1.680 1.100 -1.270 1.340 ;
      RECT -1.625 7.560 8.550 7.800 ;
      RECT -1.560 25.990 -1.400 26.680 ;
      RECT -1.560 34.460 -0.150 34.720 ;
      RECT -1.560 34.720 -1.400 36.900 ;
      RECT -1.560 57.080 -0.150 57.340 ;
      RECT -1.560 57.340 -1.400 62.520 ;
      RECT -1.560 66.020 -0.150 66.280 ;
      RECT -1.560 66.280 -1.400 71.460 ;
      RECT -1.460 39.340 -1.300 43.520 ;
      RECT -1.415 55.200 1.005 55.440 ;
      RECT -1.270 1.920 -1.110 5.940 ;
      RECT -1.270 8.380 -1.110 12.400 ;
      RECT -1.220 26.680 -0.150 26.940 ;
      RECT -1.090 46.580 0.180 46.840 ;
      RECT -1.090 48.200 1.090 48.460 ;
      RECT -1.005 63.700 1.005 63.940 ;
      RECT -0.880 15.460 -0.150 15.720 ;
      RECT -0.880 15.720 -0.720 17.900 ;
      RECT -0.880 25.810 -0.720 26.500 ;
      RECT -0.880 34.900 -0.720 37.080 ;
      RECT -0.880 57.520 -0.720 62.700 ;
      RECT -0.880 66.460 -0.720 71.640 ;
      RECT -0.665 14.900 8.140 15.140 ;
      RECT -0.660 46.020 -0.250 46.260 ;
      RECT -0.520 47.020 -0.360 48.200 ;
      RECT -0.450 27.260 3.410 27.500 ;
      RECT -0.150 52.200 1.815 52.440 ;
      RECT -0.080 39.520 0.080 43.700 ;
      RECT 0.150 15.460 6.210 15.720 ;
      RECT 0.150 20.080 6.210 20.340 ;
      RECT 0.150 25.550 2.810 25.810 ;
      RECT 0.150 26.680 1.220 26.940 ;
      RECT 0.150 34.460 1.560 34.720 ;
      RECT 0.150 37.080 2.810 37.340 ;
      RECT 0.150 57.080 1.560 57.340 ;
      RECT 0.150 62.700 2.810 62.960 ;
      RECT 0.150 66.020 1.560 66.280 ;
      RECT 0.150 71.640 2.810 71.900 ;
      RECT 0.360 46.580 1.090 46.840 ;
      RECT 0.360 46.840 0.520 48.020 ;
      RECT 0.720 15.900 0.880 20.080 ;
      RECT 0.720 25.810 0.880 26.500 ;
      RECT 0.720 34.900 0.880 37.080 ;
      RECT 0.720 57.520 0.880 62.700 ;
      RECT 0.720 66.460 0.880 71.640 ;
      RECT 1.110 2.100 1.270 6.120 ;
      RECT 1.110 8.560 1.270 12.580 ;
      RECT 1.260 32.580 3.410 32.820 ;
      RECT 1.300 39.340 1.460 43.520 ;
      RECT 1.390 46.580 4.050 46.840 ;
      RECT 1.390 49.200 4.050 49.460 ;
      RECT 1.400 25.990 1.560 26.680 ;
      RECT 1.400 26.680 2.810 26.940 ;
      RECT 1.400 34.720 1.560 36.900 ;
      RECT 1.400 57.340 1.560 62.520 ;
      RECT 1.400 66.280 1.560 71.460 ;
      RECT 1.515 45.140 2.870 45.380 ;
      RECT 1.740 34.460 2.810 34.720 ;
      RECT 1.740 57.080 2.810 57.340 ;
      RECT 1.740 66.020 2.810 66.280 ;
      RECT 1.960 47.020 2.120 49.200 ;
      RECT 2.070 33.460 2.480 33.700 ;
      RECT 2.080 25.810 2.240 26.500 ;
      RECT 2.080 34.900 2.240 37.080 ;
      RECT 2.080 57.520 2.240 62.700 ;
      RECT 2.080 66.460 2.240 71.640 ;
      RECT 2.620 7.120 5.365 7.360 ;
      RECT 2.640 46.840 2.800 49.020 ;
      RECT 2.680 39.520 2.840 43.700 ;
      RECT 3.100 15.720 3.260 19.900 ;
      RECT 3.110 25.700 5.770 25.960 ;
      RECT 3.110 26.680 5.770 26.940 ;
      RECT 3.110 34.460 4.080 34.720 ;
      RECT 3.110 35.580 5.570 35.840 ;
      RECT 3.110 57.080 4.520 57.340 ;
      RECT 3.110 62.700 5.770 62.960 ;
      RECT 3.110 66.020 4.520 66.280 ;
      RECT 3.110 71.640 5.770 71.900 ;
      RECT 3.320 47.020 3.480 49.200 ;
      RECT 3.490 1.920 3.650 5.940 ;
      RECT 3.490 8.380 3.650 12.400 ;
      RECT 3.680 25.960 3.840 26.500 ;
      RECT 3.680 34.900 3.840 35.580 ;
      RECT 3.680 57.520 3.840 62.700 ;
      RECT 3.680 66.460 3.840 71.640 ;
      RECT 3.830 1.660 6.600 1.920 ;
      RECT 3.830 8.120 6.600 8.380 ;
      RECT 4.060 39.340 4.220 43.520 ;
      RECT 4.260 34.460 5.570 34.720 ;
      RECT 4.260 34.720 4.420 35.400 ;
      RECT 4.350 46.580 7.030 46.840 ;
      RECT 4.350 51.200 7.030 51.460 ;
      RECT 4.360 26.140 4.520 26.680 ;
      RECT 4.360 57.340 4.520 62.520 ;
      RECT 4.360 66.280 4.520 71.460 ;
      RECT 4.400 39.080 6.170 39.340 ;
      RECT 4.700 57.080 5.770 57.340 ;
      RECT 4.700 66.020 5.770 66.280 ;
      RECT 4.725 38.520 8.140 38.760 ;
      RECT 4.725 44.700 5.840 44.940 ;
      RECT 4.765 31.260 6.020 31.500 ;
      RECT 4.840 34.900 5.000 35.580 ;
      RECT 4.920 46.840 5.080 51.020 ;
      RECT 5.010 0.660 5.420 0.900 ;
      RECT 5.040 25.960 5.200 26.500 ;
      RECT 5.040 57.520 5.200 62.700 ;
      RECT 5.040 66.460 5.200 71.640 ;
      RECT 5.440 39.520 5.600 43.700 ;
      RECT 5.480 15.900 5.640 20.080 ;
      RECT 5.870 2.100 6.030 6.120 ;
      RECT 5.870 8.560 6.030 12.580 ;
      RECT 6.070 22.080 8.250 22.340 ;
      RECT 6.070 26.700 9.210 26.960 ;
      RECT 6.070 57.080 8.050 57.340 ;
      RECT 6.070 62.700 8.050 62.960 ;
      RECT 6.070 66.020 8.050 66.280 ;
      RECT 6.070 71.640 8.050 71.900 ;
      RECT 6.300 47.020 6.460 51.200 ;
      RECT 6.640 22.340 6.800 26.520 ;
      RECT 6.640 57.340 6.800 62.520 ;
      RECT 6.640 66.280 6.800 71.460 ;
      RECT 7.320 57.520 7.480 62.700 ;
      RECT 7.320 66.460 7.480 71.640 ;
      RECT 7.520 22.520 7.680 26.700 ;
      RECT 7.790 57.340 8.050 62.700 ;
      RECT 7.790 66.280 8.050 71.640 ;
      RECT 8.850 0.360 9.210 6.680 ;
      RECT 8.850 6.920 9.210 13.140 ;
      RECT 8.850 13.380 9.210 21.080 ;
      RECT 8.850 21.320 9.210 26.700 ;
      RECT 8.850 26.960 9.210 28.740 ;
      RECT 8.850 30.460 9.210 37.640 ;
      RECT 8.850 37.880 9.210 44.260 ;
      RECT 8.850 44.500 9.210 51.760 ;
      RECT 8.850 52.000 9.210 52.740 ;
      RECT 8.850 54.460 9.210 55.640 ;
      RECT 8.850 55.880 9.210 65.460 ;
      RECT 8.850 65.700 9.210 72.740 ;
    LAYER Metal2 ;
      RECT -8.395 14.430 -8.195 31.970 ;
      RECT -8.350 0.030 -8.150 0.750 ;
      RECT -8.350 52.350 -8.150 53.070 ;
      RECT -8.350 54.130 -8.150 54.850 ;
      RECT -8.350 72.350 -8.150 73.070 ;
      RECT -7.985 14.430 -7.785 15.740 ;
      RECT -7.730 31.670 -7.530 34.740 ;
      RECT -7.715 21.490 -7.515 22.360 ;
      RECT -7.305 18.060 -7.105 21.350 ;
      RECT -7.190 37.060 -6.990 37.910 ;
      RECT -7.160 55.610 -6.960 57.360 ;
      RECT -7.160 65.430 -6.960 66.300 ;
      RECT -6.990 13.990 -6.790 15.740 ;
      RECT -6.850 0.030 -6.650 0.750 ;
      RECT -6.850 28.350 -6.650 29.070 ;
      RECT -6.850 30.130 -6.650 30.850 ;
      RECT -6.850 52.350 -6.650 53.070 ;
      RECT -6.850 54.130 -6.650 54.850 ;
      RECT -6.850 72.350 -6.650 73.070 ;
      RECT -6.535 13.990 -6.335 22.360 ;
      RECT -6.480 32.110 -6.280 34.740 ;
      RECT -6.010 20.610 -5.810 32.410 ;
      RECT -5.350 0.030 -5.150 0.750 ;
      RECT -5.350 28.350 -5.150 29.070 ;
      RECT -5.350 30.130 -5.150 30.850 ;
      RECT -5.350 52.350 -5.150 53.070 ;
      RECT -5.350 54.130 -5.150 54.850 ;
      RECT -5.350 72.350 -5.150 73.070 ;
      RECT -5.335 56.050 -5.135 57.360 ;
      RECT -5.335 64.990 -5.135 66.300 ;
      RECT -5.015 32.110 -4.815 34.740 ;
      RECT -4.540 21.050 -4.340 25.980 ;
      RECT -4.540 62.680 -4.340 63.530 ;
      RECT -4.540 71.620 -4.340 72.470 ;
      RECT -4.440 35.560 -4.240 38.350 ;
      RECT -3.915 54.730 -3.715 57.360 ;
      RECT -3.915 64.110 -3.715 66.300 ;
      RECT -3.850 0.030 -3.650 0.750 ;
      RECT -3.850 28.350 -3.650 29.070 ;
      RECT -3.850 30.130 -3.650 30.850 ;
      RECT -3.850 52.350 -3.650 53.070 ;
      RECT -3.850 72.350 -3.650 73.070 ;
      RECT -3.360 26.660 -3.160 27.970 ;
      RECT -3.360 32.990 -3.160 34.740 ;
      RECT -2.820 45.550 -2.620 46.860 ;
      RECT -2.820 49.180 -2.620 52.030 ;
      RECT -2.785 56.050 -2.585 64.850 ;
      RECT -2.545 13.550 -2.345 15.740 ;
      RECT -2.375 33.870 -2.175 45.850 ;
      RECT -2.375 56.490 -2.175 57.360 ;
      RECT -2.375 64.550 -2.175 66.300 ;
      RECT -2.350 0.030 -2.150 0.750 ;
      RECT -2.350 52.350 -2.150 53.070 ;
      RECT -2.350 54.130 -2.150 54.850 ;
      RECT -2.350 72.350 -2.150 73.070 ;
      RECT -2.090 18.060 -1.890 21.350 ;
      RECT -2.060 27.670 -1.860 33.290 ;
      RECT -1.650 26.660 -1.450 27.970 ;
      RECT -1.580 21.050 -1.380 25.830 ;
      RECT -1.580 37.060 -1.380 37.910 ;
      RECT -1.580 62.680 -1.380 63.530 ;
      RECT -1.580 71.620 -1.380 72.470 ;
      RECT -1.575 1.070 -1.375 8.400 ;
      RECT -1.510 32.990 -1.310 34.740 ;
      RECT -1.365 45.550 -1.165 55.470 ;
      RECT -1.075 38.050 -0.875 39.360 ;
      RECT -0.955 55.170 -0.755 57.360 ;
      RECT -0.955 63.670 -0.755 66.300 ;
      RECT -0.850 0.030 -0.650 0.750 ;
      RECT -0.850 28.350 -0.650 29.070 ;
      RECT -0.850 30.130 -0.650 30.850 ;
      RECT -0.850 72.350 -0.650 73.070 ;
      RECT -0.615 14.870 -0.415 15.740 ;
      RECT -0.555 45.990 -0.355 54.430 ;
      RECT -0.510 55.170 -0.310 64.410 ;
      RECT -0.400 26.660 -0.200 27.530 ;
      RECT -0.100 6.100 0.100 6.950 ;
      RECT -0.100 12.560 0.100 13.410 ;
      RECT -0.100 43.680 0.100 44.530 ;
      RECT -0.100 48.180 0.100 52.470 ;
      RECT -0.100 54.730 0.100 63.970 ;
      RECT 0.200 26.660 0.400 27.970 ;
      RECT 0.310 52.170 0.510 55.030 ;
      RECT 0.310 63.230 0.510 72.470 ;
      RECT 0.625 45.550 0.825 46.860 ;
      RECT 0.650 0.030 0.850 0.750 ;
      RECT 0.650 28.350 0.850 29.070 ;
      RECT 0.650 30.130 0.850 30.850 ;
      RECT 0.755 55.170 0.955 57.360 ;
      RECT 0.755 63.670 0.955 66.300 ;
      RECT 1.310 32.550 1.510 34.740 ;
      RECT 1.380 21.050 1.580 25.830 ;
      RECT 1.380 37.060 1.580 37.910 ;
      RECT 1.380 62.680 1.580 63.530 ;
      RECT 1.380 71.620 1.580 72.470 ;
      RECT 1.450 26.660 1.650 27.530 ;
      RECT 1.565 45.110 1.765 52.470 ;
      RECT 1.860 27.230 2.060 32.850 ;
      RECT 2.150 0.030 2.350 0.750 ;
      RECT 2.150 52.350 2.350 53.070 ;
      RECT 2.150 54.130 2.350 54.850 ;
      RECT 2.150 72.350 2.350 73.070 ;
      RECT 2.175 33.430 2.375 45.410 ;
      RECT 2.175 56.490 2.375 57.360 ;
      RECT 2.175 64.550 2.375 66.300 ;
      RECT 2.585 56.490 2.785 65.290 ;
      RECT 2.620 45.110 2.820 46.860 ;
      RECT 2.620 49.180 2.820 52.030 ;
      RECT 2.670 7.090 2.870 13.850 ;
      RECT 3.080 13.550 3.280 15.740 ;
      RECT 3.080 20.060 3.280 21.350 ;
      RECT 3.160 26.660 3.360 27.530 ;
      RECT 3.160 32.550 3.360 34.740 ;
      RECT 3.650 0.030 3.850 0.750 ;
      RECT 3.650 28.350 3.850 29.070 ;
      RECT 3.650 30.130 3.850 30.850 ;
      RECT 3.650 52.350 3.850 53.070 ;
      RECT 3.650 72.350 3.850 73.070 ;
      RECT 3.715 54.730 3.915 57.360 ;
      RECT 3.715 64.110 3.915 66.300 ;
      RECT 4.240 35.560 4.440 38.350 ;
      RECT 4.340 21.050 4.540 25.980 ;
      RECT 4.340 62.680 4.540 63.530 ;
      RECT 4.340 71.620 4.540 72.470 ;
      RECT 4.775 38.490 4.975 44.970 ;
      RECT 4.815 31.230 5.015 34.740 ;
      RECT 5.115 0.630 5.315 8.400 ;
      RECT 5.135 56.050 5.335 57.360 ;
      RECT 5.135 64.990 5.335 66.300 ;
      RECT 5.150 28.350 5.350 29.070 ;
      RECT 5.150 30.130 5.350 30.850 ;
      RECT 5.150 52.350 5.350 53.070 ;
      RECT 5.150 54.130 5.350 54.850 ;
      RECT 5.150 72.350 5.350 73.070 ;
      RECT 5.185 38.490 5.385 39.360 ;
      RECT 5.590 44.670 5.790 46.860 ;
      RECT 5.590 51.180 5.790 52.030 ;
      RECT 5.770 21.490 5.970 31.530 ;
      RECT 6.650 0.030 6.850 0.750 ;
      RECT 6.650 28.350 6.850 29.070 ;
      RECT 6.650 30.130 6.850 30.850 ;
      RECT 6.650 52.350 6.850 53.070 ;
      RECT 6.650 54.130 6.850 54.850 ;
      RECT 6.650 72.350 6.850 73.070 ;
      RECT 6.960 55.610 7.160 57.360 ;
      RECT 6.960 65.430 7.160 66.300 ;
      RECT 7.060 21.490 7.260 22.360 ;
      RECT 7.890 14.870 8.090 38.790 ;
      RECT 8.150 0.030 8.350 0.750 ;
      RECT 8.150 72.350 8.350 73.070 ;
      RECT 8.300 7.530 8.500 63.530 ;
    LAYER Metal3 ;
      RECT -9.210 28.740 9.210 29.100 ;
      RECT -9.210 30.100 9.210 30.460 ;
      RECT -9.210 54.100 9.210 54.460 ;
      RECT -9.210 72.740 9.210 73.100 ;
  END
END comparator

END LIBRARY
