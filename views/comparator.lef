# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 9.610 0.100 ;
  FOREIGN comparator ;
  SIZE 19.220 BY 73.180 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 64.900 5.385 65.140 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.385 55.960 5.385 56.200 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.740 44.140 -4.820 44.380 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -3.785 14.460 2.140 14.700 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -9.210 52.620 9.210 52.980 ;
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
      RECT -9.210 0.360 -8.850 7.560 ;
      RECT -9.210 7.560 9.210 7.800 ;
      RECT -9.210 7.800 -8.850 14.020 ;
      RECT -9.210 14.020 9.210 14.260 ;
      RECT -9.210 14.260 -8.850 20.640 ;
      RECT -9.210 20.640 9.210 20.880 ;
      RECT -9.210 20.880 -8.850 28.140 ;
      RECT -9.210 28.140 9.210 28.380 ;
      RECT -9.210 28.380 -8.850 28.680 ;
      RECT -9.210 28.680 9.210 29.040 ;
      RECT -9.210 30.040 9.210 30.400 ;
      RECT -9.210 30.400 -8.850 36.640 ;
      RECT -9.210 36.640 9.210 36.880 ;
      RECT -9.210 36.880 -8.850 43.260 ;
      RECT -9.210 43.260 9.210 43.500 ;
      RECT -9.210 43.500 -8.850 51.640 ;
      RECT -9.210 51.640 9.210 51.880 ;
      RECT -9.210 51.880 -8.850 52.620 ;
      RECT -9.210 52.620 9.210 52.980 ;
      RECT -9.210 53.980 9.210 54.340 ;
      RECT -9.210 54.340 -8.850 55.520 ;
      RECT -9.210 55.520 9.210 55.760 ;
      RECT -9.210 55.760 -8.850 65.340 ;
      RECT -9.210 65.340 9.210 65.580 ;
      RECT -9.210 65.580 -8.850 72.620 ;
      RECT -9.210 72.620 9.210 72.980 ;
      RECT -8.250 22.960 -6.980 23.220 ;
      RECT -8.250 27.580 -6.070 27.840 ;
      RECT -8.050 56.960 -6.070 57.220 ;
      RECT -8.050 57.220 -7.790 62.580 ;
      RECT -8.050 62.580 -6.070 62.840 ;
      RECT -8.050 65.900 -6.070 66.160 ;
      RECT -8.050 66.160 -7.790 71.520 ;
      RECT -8.050 71.520 -6.070 71.780 ;
      RECT -7.765 21.520 7.310 21.760 ;
      RECT -7.680 23.400 -7.520 27.580 ;
      RECT -7.655 2.540 -6.755 2.800 ;
      RECT -7.655 5.160 -5.845 5.420 ;
      RECT -7.480 57.400 -7.320 62.580 ;
      RECT -7.480 66.340 -7.320 71.520 ;
      RECT -7.410 0.660 -7.000 0.900 ;
      RECT -7.355 21.080 -5.030 21.320 ;
      RECT -7.085 2.980 -6.925 5.160 ;
      RECT -6.800 22.960 -6.070 23.220 ;
      RECT -6.800 23.220 -6.640 27.400 ;
      RECT -6.800 57.220 -6.640 62.400 ;
      RECT -6.800 66.160 -6.640 71.340 ;
      RECT -6.670 46.460 -5.770 46.720 ;
      RECT -6.670 49.080 -4.350 49.340 ;
      RECT -6.600 9.000 3.650 9.260 ;
      RECT -6.600 13.460 6.600 13.720 ;
      RECT -6.575 2.540 -5.845 2.800 ;
      RECT -6.575 2.800 -6.415 4.980 ;
      RECT -6.425 43.700 -6.015 43.940 ;
      RECT -6.370 31.140 -3.615 31.380 ;
      RECT -6.360 1.540 -5.440 1.780 ;
      RECT -6.170 38.080 4.220 38.340 ;
      RECT -6.170 42.700 6.170 42.960 ;
      RECT -6.100 46.900 -5.940 49.080 ;
      RECT -6.030 9.260 -5.870 13.280 ;
      RECT -5.770 22.960 -3.110 23.220 ;
      RECT -5.770 23.940 -3.110 24.200 ;
      RECT -5.770 56.960 -4.700 57.220 ;
      RECT -5.770 62.580 -3.110 62.840 ;
      RECT -5.770 65.900 -4.700 66.160 ;
      RECT -5.770 71.520 -3.110 71.780 ;
      RECT -5.600 38.520 -5.440 42.700 ;
      RECT -5.590 46.460 -4.350 46.720 ;
      RECT -5.590 46.720 -5.430 48.900 ;
      RECT -5.570 33.460 -4.600 33.720 ;
      RECT -5.570 34.580 -3.110 34.840 ;
      RECT -5.545 2.540 4.705 2.800 ;
      RECT -5.545 7.000 7.655 7.260 ;
      RECT -5.235 32.020 -0.705 32.260 ;
      RECT -5.200 23.400 -5.040 23.940 ;
      RECT -5.200 57.400 -5.040 62.580 ;
      RECT -5.200 66.340 -5.040 71.520 ;
      RECT -5.080 46.900 -4.920 49.080 ;
      RECT -5.020 15.460 -2.250 15.720 ;
      RECT -5.020 18.080 -1.340 18.340 ;
      RECT -5.000 33.900 -4.840 34.580 ;
      RECT -4.975 2.800 -4.815 6.820 ;
      RECT -4.590 22.400 2.425 22.640 ;
      RECT -4.590 63.140 4.590 63.380 ;
      RECT -4.590 72.080 4.590 72.320 ;
      RECT -4.520 23.220 -4.360 23.760 ;
      RECT -4.520 56.960 -3.110 57.220 ;
      RECT -4.520 57.220 -4.360 62.400 ;
      RECT -4.520 65.900 -3.110 66.160 ;
      RECT -4.520 66.160 -4.360 71.340 ;
      RECT -4.490 37.080 4.490 37.320 ;
      RECT -4.450 15.900 -4.290 18.080 ;
      RECT -4.420 33.460 -3.110 33.720 ;
      RECT -4.420 33.720 -4.260 34.400 ;
      RECT -4.220 38.340 -4.060 42.520 ;
      RECT -4.050 46.460 -1.390 46.720 ;
      RECT -4.050 49.080 -1.390 49.340 ;
      RECT -3.965 54.640 3.965 54.880 ;
      RECT -3.965 64.020 3.965 64.260 ;
      RECT -3.840 23.400 -3.680 23.940 ;
      RECT -3.840 33.900 -3.680 34.580 ;
      RECT -3.840 57.400 -3.680 62.580 ;
      RECT -3.840 66.340 -3.680 71.520 ;
      RECT -3.650 9.440 -3.490 13.460 ;
      RECT -3.480 46.900 -3.320 49.080 ;
      RECT -2.870 45.460 0.875 45.700 ;
      RECT -2.840 38.520 -2.680 42.700 ;
      RECT -2.835 64.460 2.425 64.700 ;
      RECT -2.810 22.960 -1.740 23.220 ;
      RECT -2.810 24.090 -0.150 24.350 ;
      RECT -2.810 33.460 -1.740 33.720 ;
      RECT -2.810 36.080 -0.150 36.340 ;
      RECT -2.810 56.960 -1.740 57.220 ;
      RECT -2.810 62.580 -0.150 62.840 ;
      RECT -2.810 65.900 -1.740 66.160 ;
      RECT -2.810 71.520 -0.150 71.780 ;
      RECT -2.800 46.720 -2.640 48.900 ;
      RECT -2.595 2.980 -2.435 7.000 ;
      RECT -2.480 32.900 -2.070 33.140 ;
      RECT -2.425 21.960 4.590 22.200 ;
      RECT -2.425 56.400 2.835 56.640 ;
      RECT -2.240 23.400 -2.080 24.090 ;
      RECT -2.240 33.900 -2.080 36.080 ;
      RECT -2.240 57.400 -2.080 62.580 ;
      RECT -2.240 66.340 -2.080 71.520 ;
      RECT -2.120 46.900 -1.960 49.080 ;
      RECT -2.070 15.460 -1.340 15.720 ;
      RECT -2.070 15.720 -1.910 17.900 ;
      RECT -1.855 14.900 2.835 15.140 ;
      RECT -1.625 8.440 3.280 8.680 ;
      RECT -1.560 22.960 -0.150 23.220 ;
      RECT -1.560 23.220 -1.400 23.910 ;
      RECT -1.560 33.460 -0.150 33.720 ;
      RECT -1.560 33.720 -1.400 35.900 ;
      RECT -1.560 56.960 -0.150 57.220 ;
      RECT -1.560 57.220 -1.400 62.400 ;
      RECT -1.560 65.900 -0.150 66.160 ;
      RECT -1.560 66.160 -1.400 71.340 ;
      RECT -1.460 38.340 -1.300 42.520 ;
      RECT -1.415 55.080 1.005 55.320 ;
      RECT -1.270 9.260 -1.110 13.280 ;
      RECT -1.090 46.460 0.180 46.720 ;
      RECT -1.090 48.080 1.090 48.340 ;
      RECT -1.040 15.460 5.020 15.720 ;
      RECT -1.040 20.080 5.020 20.340 ;
      RECT -1.005 63.580 1.005 63.820 ;
      RECT -0.880 23.400 -0.720 24.090 ;
      RECT -0.880 33.900 -0.720 36.080 ;
      RECT -0.880 57.400 -0.720 62.580 ;
      RECT -0.880 66.340 -0.720 71.520 ;
      RECT -0.660 45.900 -0.250 46.140 ;
      RECT -0.570 1.980 0.560 2.220 ;
      RECT -0.520 46.900 -0.360 48.080 ;
      RECT -0.470 15.900 -0.310 20.080 ;
      RECT -0.215 2.800 -0.055 6.820 ;
      RECT -0.150 52.080 1.815 52.320 ;
      RECT -0.080 38.520 0.080 42.700 ;
      RECT 0.150 22.960 1.560 23.220 ;
      RECT 0.150 24.090 2.810 24.350 ;
      RECT 0.150 33.460 1.560 33.720 ;
      RECT 0.150 36.080 2.810 36.340 ;
      RECT 0.150 56.960 1.560 57.220 ;
      RECT 0.150 62.580 2.810 62.840 ;
      RECT 0.150 65.900 1.560 66.160 ;
      RECT 0.150 71.520 2.810 71.780 ;
      RECT 0.295 30.700 3.915 30.940 ;
      RECT 0.360 46.460 1.090 46.720 ;
      RECT 0.360 46.720 0.520 47.900 ;
      RECT 0.705 31.580 5.235 31.820 ;
      RECT 0.720 23.400 0.880 24.090 ;
      RECT 0.720 33.900 0.880 36.080 ;
      RECT 0.720 57.400 0.880 62.580 ;
      RECT 0.720 66.340 0.880 71.520 ;
      RECT 1.110 9.440 1.270 13.460 ;
      RECT 1.300 38.340 1.460 42.520 ;
      RECT 1.390 46.460 4.050 46.720 ;
      RECT 1.390 49.080 4.050 49.340 ;
      RECT 1.400 23.220 1.560 23.910 ;
      RECT 1.400 33.720 1.560 35.900 ;
      RECT 1.400 57.220 1.560 62.400 ;
      RECT 1.400 66.160 1.560 71.340 ;
      RECT 1.515 45.020 2.870 45.260 ;
      RECT 1.740 22.960 2.810 23.220 ;
      RECT 1.740 33.460 2.810 33.720 ;
      RECT 1.740 56.960 2.810 57.220 ;
      RECT 1.740 65.900 2.810 66.160 ;
      RECT 1.840 8.000 5.890 8.240 ;
      RECT 1.910 15.720 2.070 19.900 ;
      RECT 1.960 46.900 2.120 49.080 ;
      RECT 2.070 32.460 2.480 32.700 ;
      RECT 2.080 23.400 2.240 24.090 ;
      RECT 2.080 33.900 2.240 36.080 ;
      RECT 2.080 57.400 2.240 62.580 ;
      RECT 2.080 66.340 2.240 71.520 ;
      RECT 2.165 2.980 2.325 7.000 ;
      RECT 2.535 37.520 5.435 37.760 ;
      RECT 2.640 46.720 2.800 48.900 ;
      RECT 2.680 38.520 2.840 42.700 ;
      RECT 3.110 22.960 5.770 23.220 ;
      RECT 3.110 23.940 5.770 24.200 ;
      RECT 3.110 33.460 4.420 33.720 ;
      RECT 3.110 34.580 5.570 34.840 ;
      RECT 3.110 56.960 4.520 57.220 ;
      RECT 3.110 62.580 5.770 62.840 ;
      RECT 3.110 65.900 4.520 66.160 ;
      RECT 3.110 71.520 5.770 71.780 ;
      RECT 3.320 46.900 3.480 49.080 ;
      RECT 3.490 9.260 3.650 13.280 ;
      RECT 3.680 23.400 3.840 23.940 ;
      RECT 3.680 33.900 3.840 34.580 ;
      RECT 3.680 57.400 3.840 62.580 ;
      RECT 3.680 66.340 3.840 71.520 ;
      RECT 3.830 9.000 6.600 9.260 ;
      RECT 4.060 38.340 4.220 42.520 ;
      RECT 4.260 33.720 4.420 34.400 ;
      RECT 4.290 15.900 4.450 20.080 ;
      RECT 4.350 46.460 7.030 46.720 ;
      RECT 4.350 51.080 7.030 51.340 ;
      RECT 4.360 23.220 4.520 23.760 ;
      RECT 4.360 57.220 4.520 62.400 ;
      RECT 4.360 66.160 4.520 71.340 ;
      RECT 4.400 38.080 6.170 38.340 ;
      RECT 4.545 2.800 4.705 6.820 ;
      RECT 4.600 33.460 5.570 33.720 ;
      RECT 4.600 44.580 5.840 44.820 ;
      RECT 4.700 56.960 5.770 57.220 ;
      RECT 4.700 65.900 5.770 66.160 ;
      RECT 4.840 33.900 5.000 34.580 ;
      RECT 4.885 2.540 7.655 2.800 ;
      RECT 4.920 46.720 5.080 50.900 ;
      RECT 5.040 23.400 5.200 23.940 ;
      RECT 5.040 57.400 5.200 62.580 ;
      RECT 5.040 66.340 5.200 71.520 ;
      RECT 5.440 38.520 5.600 42.700 ;
      RECT 5.590 1.100 6.420 1.340 ;
      RECT 5.870 9.440 6.030 13.460 ;
      RECT 6.070 22.960 8.250 23.220 ;
      RECT 6.070 27.580 8.250 27.840 ;
      RECT 6.070 56.960 8.050 57.220 ;
      RECT 6.070 62.580 8.050 62.840 ;
      RECT 6.070 65.900 8.050 66.160 ;
      RECT 6.070 71.520 8.050 71.780 ;
      RECT 6.300 46.900 6.460 51.080 ;
      RECT 6.640 23.220 6.800 27.400 ;
      RECT 6.640 57.220 6.800 62.400 ;
      RECT 6.640 66.160 6.800 71.340 ;
      RECT 6.925 2.980 7.085 7.000 ;
      RECT 7.320 57.400 7.480 62.580 ;
      RECT 7.320 66.340 7.480 71.520 ;
      RECT 7.520 23.400 7.680 27.580 ;
      RECT 7.790 57.220 8.050 62.580 ;
      RECT 7.790 66.160 8.050 71.520 ;
      RECT 8.850 0.360 9.210 7.560 ;
      RECT 8.850 7.800 9.210 14.020 ;
      RECT 8.850 14.260 9.210 20.640 ;
      RECT 8.850 20.880 9.210 28.140 ;
      RECT 8.850 28.380 9.210 28.680 ;
      RECT 8.850 30.400 9.210 36.640 ;
      RECT 8.850 36.880 9.210 43.260 ;
      RECT 8.850 43.500 9.210 51.640 ;
      RECT 8.850 51.880 9.210 52.620 ;
      RECT 8.850 54.340 9.210 55.520 ;
      RECT 8.850 55.760 9.210 65.340 ;
      RECT 8.850 65.580 9.210 72.620 ;
    LAYER Metal2 ;
      RECT -8.200 0.030 -8.000 0.750 ;
      RECT -8.200 28.290 -8.000 29.010 ;
      RECT -8.200 30.070 -8.000 30.790 ;
      RECT -8.200 52.230 -8.000 52.950 ;
      RECT -8.200 54.010 -8.000 54.730 ;
      RECT -8.200 72.230 -8.000 72.950 ;
      RECT -7.715 21.490 -7.515 23.240 ;
      RECT -7.305 0.630 -7.105 21.350 ;
      RECT -7.260 27.560 -7.060 28.410 ;
      RECT -7.160 55.490 -6.960 57.240 ;
      RECT -7.160 65.310 -6.960 66.180 ;
      RECT -6.850 5.140 -6.650 7.830 ;
      RECT -6.700 0.030 -6.500 0.750 ;
      RECT -6.700 28.290 -6.500 29.010 ;
      RECT -6.700 30.070 -6.500 30.790 ;
      RECT -6.700 52.230 -6.500 52.950 ;
      RECT -6.700 54.010 -6.500 54.730 ;
      RECT -6.700 72.230 -6.500 72.950 ;
      RECT -6.535 21.050 -6.335 23.240 ;
      RECT -6.320 31.110 -6.120 46.740 ;
      RECT -6.310 1.510 -6.110 2.820 ;
      RECT -5.690 1.510 -5.490 44.410 ;
      RECT -5.610 49.060 -5.410 51.910 ;
      RECT -5.335 55.930 -5.135 57.240 ;
      RECT -5.335 64.870 -5.135 66.180 ;
      RECT -5.280 21.050 -5.080 31.410 ;
      RECT -5.200 0.030 -5.000 0.750 ;
      RECT -5.200 52.230 -5.000 52.950 ;
      RECT -5.200 54.010 -5.000 54.730 ;
      RECT -5.200 72.230 -5.000 72.950 ;
      RECT -5.185 31.990 -4.985 33.740 ;
      RECT -5.070 44.110 -4.870 46.740 ;
      RECT -4.540 22.370 -4.340 23.240 ;
      RECT -4.540 23.920 -4.340 28.410 ;
      RECT -4.540 62.560 -4.340 63.410 ;
      RECT -4.540 71.500 -4.340 72.350 ;
      RECT -4.440 34.560 -4.240 37.350 ;
      RECT -3.915 54.610 -3.715 57.240 ;
      RECT -3.915 63.990 -3.715 66.180 ;
      RECT -3.865 31.110 -3.665 33.740 ;
      RECT -3.735 14.430 -3.535 15.740 ;
      RECT -3.700 0.030 -3.500 0.750 ;
      RECT -3.700 28.290 -3.500 29.010 ;
      RECT -3.700 30.070 -3.500 30.790 ;
      RECT -3.700 52.230 -3.500 52.950 ;
      RECT -3.700 72.230 -3.500 72.950 ;
      RECT -3.280 18.060 -3.080 20.910 ;
      RECT -2.820 45.430 -2.620 46.740 ;
      RECT -2.820 49.060 -2.620 51.910 ;
      RECT -2.785 22.370 -2.585 32.290 ;
      RECT -2.785 55.930 -2.585 64.730 ;
      RECT -2.375 21.930 -2.175 23.240 ;
      RECT -2.375 32.870 -2.175 45.730 ;
      RECT -2.375 56.370 -2.175 57.240 ;
      RECT -2.375 64.430 -2.175 66.180 ;
      RECT -2.200 0.030 -2.000 0.750 ;
      RECT -2.200 28.290 -2.000 29.010 ;
      RECT -2.200 30.070 -2.000 30.790 ;
      RECT -2.200 52.230 -2.000 52.950 ;
      RECT -2.200 54.010 -2.000 54.730 ;
      RECT -2.200 72.230 -2.000 72.950 ;
      RECT -1.805 14.870 -1.605 15.740 ;
      RECT -1.580 24.070 -1.380 28.410 ;
      RECT -1.580 36.060 -1.380 36.910 ;
      RECT -1.580 62.560 -1.380 63.410 ;
      RECT -1.580 71.500 -1.380 72.350 ;
      RECT -1.575 8.410 -1.375 9.280 ;
      RECT -1.365 45.430 -1.165 55.350 ;
      RECT -1.075 37.050 -0.875 38.360 ;
      RECT -0.955 22.370 -0.755 23.240 ;
      RECT -0.955 31.990 -0.755 33.740 ;
      RECT -0.955 55.050 -0.755 57.240 ;
      RECT -0.955 63.550 -0.755 66.180 ;
      RECT -0.700 0.030 -0.500 0.750 ;
      RECT -0.700 28.290 -0.500 29.010 ;
      RECT -0.700 30.070 -0.500 30.790 ;
      RECT -0.700 72.230 -0.500 72.950 ;
      RECT -0.555 45.870 -0.355 54.310 ;
      RECT -0.520 1.950 -0.320 2.820 ;
      RECT -0.510 55.050 -0.310 64.290 ;
      RECT -0.100 13.440 0.100 14.290 ;
      RECT -0.100 42.680 0.100 43.530 ;
      RECT -0.100 48.060 0.100 52.350 ;
      RECT -0.100 54.610 0.100 63.850 ;
      RECT 0.310 1.950 0.510 8.710 ;
      RECT 0.310 52.050 0.510 54.910 ;
      RECT 0.310 63.110 0.510 72.350 ;
      RECT 0.345 21.490 0.545 30.970 ;
      RECT 0.625 45.430 0.825 46.740 ;
      RECT 0.755 21.930 0.955 33.740 ;
      RECT 0.755 55.050 0.955 57.240 ;
      RECT 0.755 63.550 0.955 66.180 ;
      RECT 0.800 0.030 1.000 0.750 ;
      RECT 0.800 52.230 1.000 52.950 ;
      RECT 0.800 54.010 1.000 54.730 ;
      RECT 0.800 72.230 1.000 72.950 ;
      RECT 0.955 6.980 1.155 7.830 ;
      RECT 1.380 24.070 1.580 28.410 ;
      RECT 1.380 36.060 1.580 36.910 ;
      RECT 1.380 62.560 1.580 63.410 ;
      RECT 1.380 71.500 1.580 72.350 ;
      RECT 1.565 44.990 1.765 52.350 ;
      RECT 1.890 7.970 2.090 15.740 ;
      RECT 1.890 20.060 2.090 20.910 ;
      RECT 2.175 22.370 2.375 23.240 ;
      RECT 2.175 32.430 2.375 45.290 ;
      RECT 2.175 56.370 2.375 57.240 ;
      RECT 2.175 64.430 2.375 66.180 ;
      RECT 2.300 0.030 2.500 0.750 ;
      RECT 2.300 52.230 2.500 52.950 ;
      RECT 2.300 54.010 2.500 54.730 ;
      RECT 2.300 72.230 2.500 72.950 ;
      RECT 2.585 14.870 2.785 37.790 ;
      RECT 2.585 56.370 2.785 65.170 ;
      RECT 2.620 44.990 2.820 46.740 ;
      RECT 2.620 49.060 2.820 51.910 ;
      RECT 3.030 8.410 3.230 63.410 ;
      RECT 3.665 30.670 3.865 33.740 ;
      RECT 3.715 54.610 3.915 57.240 ;
      RECT 3.715 63.990 3.915 66.180 ;
      RECT 3.800 0.030 4.000 0.750 ;
      RECT 3.800 28.290 4.000 29.010 ;
      RECT 3.800 52.230 4.000 52.950 ;
      RECT 3.800 72.230 4.000 72.950 ;
      RECT 4.240 34.560 4.440 37.350 ;
      RECT 4.340 21.930 4.540 23.240 ;
      RECT 4.340 23.920 4.540 28.410 ;
      RECT 4.340 62.560 4.540 63.410 ;
      RECT 4.340 71.500 4.540 72.350 ;
      RECT 4.650 37.490 4.850 44.850 ;
      RECT 4.985 31.550 5.185 33.740 ;
      RECT 5.115 7.970 5.315 9.280 ;
      RECT 5.135 55.930 5.335 57.240 ;
      RECT 5.135 64.870 5.335 66.180 ;
      RECT 5.185 37.490 5.385 38.360 ;
      RECT 5.300 0.030 5.500 0.750 ;
      RECT 5.300 28.290 5.500 29.010 ;
      RECT 5.300 30.070 5.500 30.790 ;
      RECT 5.300 52.230 5.500 52.950 ;
      RECT 5.300 54.010 5.500 54.730 ;
      RECT 5.300 72.230 5.500 72.950 ;
      RECT 5.590 44.550 5.790 46.740 ;
      RECT 5.590 51.060 5.790 51.910 ;
      RECT 5.640 1.070 5.840 8.270 ;
      RECT 6.170 1.070 6.370 2.820 ;
      RECT 6.800 0.030 7.000 0.750 ;
      RECT 6.800 30.070 7.000 30.790 ;
      RECT 6.800 52.230 7.000 52.950 ;
      RECT 6.800 54.010 7.000 54.730 ;
      RECT 6.800 72.230 7.000 72.950 ;
      RECT 6.960 55.490 7.160 57.240 ;
      RECT 6.960 65.310 7.160 66.180 ;
      RECT 7.060 21.490 7.260 23.240 ;
      RECT 7.060 27.560 7.260 28.410 ;
      RECT 8.300 0.030 8.500 0.750 ;
      RECT 8.300 28.290 8.500 29.010 ;
      RECT 8.300 30.070 8.500 30.790 ;
      RECT 8.300 52.230 8.500 52.950 ;
      RECT 8.300 54.010 8.500 54.730 ;
      RECT 8.300 72.230 8.500 72.950 ;
    LAYER Metal3 ;
      RECT -9.210 28.680 9.210 29.040 ;
      RECT -9.210 30.040 9.210 30.400 ;
      RECT -9.210 53.980 9.210 54.340 ;
      RECT -9.210 72.620 9.210 72.980 ;
  END
END comparator

END LIBRARY
