# comparator: written by indecomp lef from the cell's GDS, do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO comparator
  CLASS BLOCK ;
  ORIGIN 14.590 0.400 ;
  FOREIGN comparator ;
  SIZE 29.180 BY 65.810 ;
  SYMMETRY X Y ;
  PIN vp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -10.415 47.220 10.415 47.460 ;
    END
  END vp
  PIN vm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -6.385 46.780 6.385 47.020 ;
    END
  END vm
  PIN out
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.460 25.940 13.425 26.180 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -13.530 10.280 2.595 10.520 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT -14.190 39.550 14.190 39.910 ;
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
      RECT -14.190 9.100 -13.830 9.840 ;
      RECT -14.190 9.840 14.190 10.080 ;
      RECT -14.190 10.080 -13.830 17.340 ;
      RECT -14.190 17.340 14.190 17.580 ;
      RECT -14.190 17.580 -13.830 20.940 ;
      RECT -14.190 20.940 -7.270 21.200 ;
      RECT -14.190 21.200 -13.830 22.980 ;
      RECT -14.190 22.980 14.190 23.340 ;
      RECT -14.190 24.340 14.190 24.700 ;
      RECT -14.190 24.700 -13.830 32.850 ;
      RECT -14.190 32.850 14.190 33.090 ;
      RECT -14.190 33.090 -13.830 38.570 ;
      RECT -14.190 38.570 14.190 38.810 ;
      RECT -14.190 38.810 -13.830 39.550 ;
      RECT -14.190 39.550 14.190 39.910 ;
      RECT -14.190 40.910 14.190 41.270 ;
      RECT -14.190 41.270 -13.830 47.660 ;
      RECT -14.190 47.660 14.190 47.900 ;
      RECT -14.190 47.900 -13.830 57.980 ;
      RECT -14.190 57.980 14.190 58.220 ;
      RECT -14.190 58.220 -13.830 64.410 ;
      RECT -14.190 64.410 14.190 64.650 ;
      RECT -14.190 64.650 -13.830 64.950 ;
      RECT -14.190 64.950 14.190 65.310 ;
      RECT -13.530 52.430 -8.635 52.670 ;
      RECT -13.230 42.110 -11.150 42.370 ;
      RECT -13.230 45.320 -11.150 45.580 ;
      RECT -13.230 48.220 -11.150 48.480 ;
      RECT -13.230 48.480 -12.970 51.430 ;
      RECT -13.230 51.430 -11.150 51.690 ;
      RECT -13.120 0.660 0.665 0.900 ;
      RECT -13.120 33.290 6.460 33.530 ;
      RECT -12.660 42.550 -12.500 45.320 ;
      RECT -12.660 48.660 -12.500 51.430 ;
      RECT -11.880 42.370 -11.720 45.140 ;
      RECT -11.880 48.480 -11.720 51.250 ;
      RECT -11.410 42.370 -11.150 45.320 ;
      RECT -10.850 42.110 -5.650 42.370 ;
      RECT -10.850 45.320 -7.000 45.580 ;
      RECT -10.850 48.220 -9.680 48.480 ;
      RECT -10.850 51.430 -5.650 51.690 ;
      RECT -10.280 42.550 -10.120 45.320 ;
      RECT -10.280 48.660 -10.120 51.430 ;
      RECT -10.170 52.990 -7.400 53.250 ;
      RECT -10.170 57.420 10.170 57.680 ;
      RECT -9.600 53.430 -9.440 57.420 ;
      RECT -9.500 42.370 -9.340 45.140 ;
      RECT -9.500 48.220 -5.650 48.480 ;
      RECT -9.500 48.480 -9.340 51.250 ;
      RECT -9.450 18.340 -7.270 18.600 ;
      RECT -9.075 45.900 9.075 46.140 ;
      RECT -8.980 59.420 -6.210 59.680 ;
      RECT -8.980 63.850 8.980 64.110 ;
      RECT -8.935 58.420 -7.445 58.660 ;
      RECT -8.880 18.780 -8.720 20.940 ;
      RECT -8.720 42.550 -8.560 45.320 ;
      RECT -8.720 48.660 -8.560 51.430 ;
      RECT -8.590 10.840 -0.150 11.100 ;
      RECT -8.590 15.460 -0.150 15.720 ;
      RECT -8.510 17.780 8.965 18.020 ;
      RECT -8.410 59.860 -8.250 63.850 ;
      RECT -8.400 41.570 8.400 41.810 ;
      RECT -8.400 51.990 8.400 52.230 ;
      RECT -8.020 11.280 -7.860 15.460 ;
      RECT -8.000 18.600 -7.840 20.760 ;
      RECT -7.940 42.370 -7.780 45.140 ;
      RECT -7.940 48.480 -7.780 51.250 ;
      RECT -7.725 46.340 7.725 46.580 ;
      RECT -7.470 29.140 -6.230 29.400 ;
      RECT -7.470 31.020 -5.150 31.280 ;
      RECT -7.410 25.500 -6.700 25.740 ;
      RECT -7.220 52.990 10.170 53.250 ;
      RECT -7.220 53.250 -7.060 57.240 ;
      RECT -7.160 42.550 -7.000 45.320 ;
      RECT -7.160 48.660 -7.000 51.430 ;
      RECT -6.970 19.580 -3.710 19.840 ;
      RECT -6.970 20.920 -3.710 21.180 ;
      RECT -6.900 29.580 -6.740 31.020 ;
      RECT -6.820 45.320 -5.650 45.580 ;
      RECT -6.400 19.840 -6.240 20.740 ;
      RECT -6.390 29.400 -6.230 30.840 ;
      RECT -6.380 42.370 -6.220 45.140 ;
      RECT -6.380 48.480 -6.220 51.250 ;
      RECT -6.280 1.660 -3.600 1.920 ;
      RECT -6.280 6.280 -3.600 6.540 ;
      RECT -6.215 35.170 -1.515 35.430 ;
      RECT -6.215 38.010 -1.515 38.270 ;
      RECT -6.050 29.140 -5.150 29.400 ;
      RECT -6.030 59.420 8.980 59.680 ;
      RECT -6.030 59.680 -5.870 63.670 ;
      RECT -5.880 29.580 -5.720 31.020 ;
      RECT -5.710 2.100 -5.550 6.280 ;
      RECT -5.645 35.610 -5.485 38.010 ;
      RECT -5.640 11.100 -5.480 15.280 ;
      RECT -5.450 27.700 -3.300 27.940 ;
      RECT -5.420 20.020 -5.260 20.920 ;
      RECT -5.350 42.110 -0.150 42.370 ;
      RECT -5.350 45.320 -1.500 45.580 ;
      RECT -5.350 48.220 -4.180 48.480 ;
      RECT -5.350 51.430 -0.150 51.690 ;
      RECT -5.090 1.100 5.545 1.340 ;
      RECT -4.965 35.430 -4.805 37.830 ;
      RECT -4.850 29.140 -3.780 29.400 ;
      RECT -4.850 32.290 -0.150 32.550 ;
      RECT -4.840 53.430 -4.680 57.420 ;
      RECT -4.780 42.550 -4.620 45.320 ;
      RECT -4.780 48.660 -4.620 51.430 ;
      RECT -4.465 28.580 -3.715 28.820 ;
      RECT -4.440 19.840 -4.280 20.740 ;
      RECT -4.330 1.920 -4.170 6.100 ;
      RECT -4.285 35.610 -4.125 38.010 ;
      RECT -4.280 29.580 -4.120 32.290 ;
      RECT -4.015 34.170 1.000 34.410 ;
      RECT -4.010 21.940 0.450 22.180 ;
      RECT -4.000 42.370 -3.840 45.140 ;
      RECT -4.000 48.220 -0.150 48.480 ;
      RECT -4.000 48.480 -3.840 51.250 ;
      RECT -3.650 59.860 -3.490 63.850 ;
      RECT -3.605 35.430 -3.445 37.830 ;
      RECT -3.600 29.140 -0.150 29.400 ;
      RECT -3.600 29.400 -3.440 32.110 ;
      RECT -3.410 19.290 -0.150 19.550 ;
      RECT -3.410 20.920 -1.700 21.180 ;
      RECT -3.300 1.660 4.330 1.920 ;
      RECT -3.300 5.970 6.280 6.230 ;
      RECT -3.260 11.280 -3.100 15.460 ;
      RECT -3.220 42.550 -3.060 45.320 ;
      RECT -3.220 48.660 -3.060 51.430 ;
      RECT -2.925 35.610 -2.765 38.010 ;
      RECT -2.920 29.580 -2.760 32.290 ;
      RECT -2.840 19.550 -2.680 20.740 ;
      RECT -2.730 2.100 -2.570 5.970 ;
      RECT -2.460 53.250 -2.300 57.240 ;
      RECT -2.440 42.370 -2.280 45.140 ;
      RECT -2.440 48.480 -2.280 51.250 ;
      RECT -2.245 35.430 -2.085 37.830 ;
      RECT -2.240 29.400 -2.080 32.110 ;
      RECT -1.860 19.730 -1.700 20.920 ;
      RECT -1.660 42.550 -1.500 45.320 ;
      RECT -1.660 48.660 -1.500 51.430 ;
      RECT -1.560 29.580 -1.400 32.290 ;
      RECT -1.520 20.920 -0.150 21.180 ;
      RECT -1.350 1.920 -1.190 5.790 ;
      RECT -1.320 45.320 -0.150 45.580 ;
      RECT -1.270 59.680 -1.110 63.670 ;
      RECT -1.215 35.170 0.305 35.430 ;
      RECT -1.215 36.440 1.215 36.700 ;
      RECT -0.880 11.100 -0.720 15.280 ;
      RECT -0.880 19.550 -0.720 20.740 ;
      RECT -0.880 29.400 -0.720 32.110 ;
      RECT -0.880 42.370 -0.720 45.140 ;
      RECT -0.880 48.480 -0.720 51.250 ;
      RECT -0.660 34.610 -0.250 34.850 ;
      RECT -0.645 35.610 -0.485 36.440 ;
      RECT -0.450 21.500 4.010 21.740 ;
      RECT -0.150 39.010 2.370 39.250 ;
      RECT -0.080 53.430 0.080 57.420 ;
      RECT -0.045 9.400 0.665 9.640 ;
      RECT 0.030 2.100 0.190 5.970 ;
      RECT 0.150 10.840 0.880 11.100 ;
      RECT 0.150 13.460 3.830 13.720 ;
      RECT 0.150 19.290 3.410 19.550 ;
      RECT 0.150 20.920 1.520 21.180 ;
      RECT 0.150 29.140 3.600 29.400 ;
      RECT 0.150 32.290 4.850 32.550 ;
      RECT 0.150 42.110 5.350 42.370 ;
      RECT 0.150 45.320 1.320 45.580 ;
      RECT 0.150 48.220 4.000 48.480 ;
      RECT 0.150 51.430 5.350 51.690 ;
      RECT 0.485 35.170 1.215 35.430 ;
      RECT 0.485 35.430 0.645 36.260 ;
      RECT 0.720 11.100 0.880 13.280 ;
      RECT 0.720 19.550 0.880 20.740 ;
      RECT 0.720 29.400 0.880 32.110 ;
      RECT 0.720 42.370 0.880 45.140 ;
      RECT 0.720 48.480 0.880 51.250 ;
      RECT 1.060 10.840 3.830 11.100 ;
      RECT 1.110 59.860 1.270 63.850 ;
      RECT 1.270 58.860 1.680 59.100 ;
      RECT 1.400 29.580 1.560 32.290 ;
      RECT 1.410 1.920 1.570 5.790 ;
      RECT 1.500 42.550 1.660 45.320 ;
      RECT 1.500 45.320 5.350 45.580 ;
      RECT 1.500 48.660 1.660 51.430 ;
      RECT 1.515 35.170 6.215 35.430 ;
      RECT 1.515 38.010 6.215 38.270 ;
      RECT 1.700 19.730 1.860 20.920 ;
      RECT 1.700 20.920 3.410 21.180 ;
      RECT 2.070 33.730 4.015 33.970 ;
      RECT 2.080 29.400 2.240 32.110 ;
      RECT 2.085 35.430 2.245 37.830 ;
      RECT 2.280 42.370 2.440 45.140 ;
      RECT 2.280 48.480 2.440 51.250 ;
      RECT 2.300 53.250 2.460 57.240 ;
      RECT 2.680 19.550 2.840 20.740 ;
      RECT 2.760 29.580 2.920 32.290 ;
      RECT 2.765 35.610 2.925 38.010 ;
      RECT 2.790 2.100 2.950 5.970 ;
      RECT 3.060 42.550 3.220 45.320 ;
      RECT 3.060 48.660 3.220 51.430 ;
      RECT 3.100 11.280 3.260 13.460 ;
      RECT 3.300 27.260 5.450 27.500 ;
      RECT 3.440 29.400 3.600 32.110 ;
      RECT 3.445 35.430 3.605 37.830 ;
      RECT 3.490 59.680 3.650 63.670 ;
      RECT 3.710 19.580 6.970 19.840 ;
      RECT 3.710 20.920 6.970 21.180 ;
      RECT 3.715 28.140 4.465 28.380 ;
      RECT 3.780 29.140 4.850 29.400 ;
      RECT 3.840 42.370 4.000 45.140 ;
      RECT 3.840 48.480 4.000 51.250 ;
      RECT 4.120 29.580 4.280 32.290 ;
      RECT 4.125 35.610 4.285 38.010 ;
      RECT 4.170 1.920 4.330 5.790 ;
      RECT 4.180 48.220 5.350 48.480 ;
      RECT 4.280 19.840 4.440 20.740 ;
      RECT 4.510 1.660 6.280 1.920 ;
      RECT 4.620 42.550 4.780 45.320 ;
      RECT 4.620 48.660 4.780 51.430 ;
      RECT 4.680 53.430 4.840 57.420 ;
      RECT 4.805 35.430 4.965 37.830 ;
      RECT 5.150 29.140 6.050 29.400 ;
      RECT 5.150 31.020 7.470 31.280 ;
      RECT 5.260 20.020 5.420 20.920 ;
      RECT 5.485 35.610 5.645 38.010 ;
      RECT 5.550 2.100 5.710 5.970 ;
      RECT 5.650 42.110 10.850 42.370 ;
      RECT 5.650 45.320 6.820 45.580 ;
      RECT 5.650 48.220 9.500 48.480 ;
      RECT 5.650 51.430 10.850 51.690 ;
      RECT 5.720 29.580 5.880 31.020 ;
      RECT 5.870 59.860 6.030 63.850 ;
      RECT 6.220 42.370 6.380 45.140 ;
      RECT 6.220 48.480 6.380 51.250 ;
      RECT 6.230 29.140 7.470 29.400 ;
      RECT 6.230 29.400 6.390 30.840 ;
      RECT 6.240 19.840 6.400 20.740 ;
      RECT 6.700 26.820 9.400 27.060 ;
      RECT 6.740 29.580 6.900 31.020 ;
      RECT 7.000 42.550 7.160 45.320 ;
      RECT 7.000 45.320 10.850 45.580 ;
      RECT 7.000 48.660 7.160 51.430 ;
      RECT 7.060 53.250 7.220 57.240 ;
      RECT 7.270 18.340 8.000 18.600 ;
      RECT 7.270 20.940 14.190 21.200 ;
      RECT 7.485 16.900 9.910 17.140 ;
      RECT 7.780 42.370 7.940 45.140 ;
      RECT 7.780 48.480 7.940 51.250 ;
      RECT 7.840 18.600 8.000 20.760 ;
      RECT 8.180 18.340 9.450 18.600 ;
      RECT 8.250 59.680 8.410 63.670 ;
      RECT 8.560 42.550 8.720 45.320 ;
      RECT 8.560 48.660 8.720 51.430 ;
      RECT 8.720 18.780 8.880 20.940 ;
      RECT 8.800 29.140 9.700 29.400 ;
      RECT 8.800 30.260 10.610 30.520 ;
      RECT 9.310 14.520 11.120 14.780 ;
      RECT 9.310 15.440 10.210 15.700 ;
      RECT 9.340 42.370 9.500 45.140 ;
      RECT 9.340 48.480 9.500 51.250 ;
      RECT 9.370 29.580 9.530 30.260 ;
      RECT 9.440 53.430 9.600 57.420 ;
      RECT 9.680 48.220 10.850 48.480 ;
      RECT 9.880 14.780 10.040 15.260 ;
      RECT 9.880 29.140 10.610 29.400 ;
      RECT 9.880 29.400 10.040 30.080 ;
      RECT 10.095 26.380 11.510 26.620 ;
      RECT 10.120 42.550 10.280 45.320 ;
      RECT 10.120 48.660 10.280 51.430 ;
      RECT 10.390 14.960 10.550 15.440 ;
      RECT 10.390 15.440 11.120 15.700 ;
      RECT 10.605 16.020 12.020 16.260 ;
      RECT 10.910 29.140 11.810 29.400 ;
      RECT 10.910 31.420 13.230 31.680 ;
      RECT 11.150 42.110 13.230 42.370 ;
      RECT 11.150 42.370 11.410 45.320 ;
      RECT 11.150 45.320 13.230 45.580 ;
      RECT 11.150 48.220 13.230 48.480 ;
      RECT 11.150 51.430 13.230 51.690 ;
      RECT 11.420 13.280 13.230 13.540 ;
      RECT 11.420 15.440 12.320 15.700 ;
      RECT 11.480 29.580 11.640 31.420 ;
      RECT 11.720 42.370 11.880 45.140 ;
      RECT 11.720 48.480 11.880 51.250 ;
      RECT 11.990 13.540 12.150 15.260 ;
      RECT 11.990 29.140 13.230 29.400 ;
      RECT 11.990 29.400 12.150 31.240 ;
      RECT 12.500 13.720 12.660 15.440 ;
      RECT 12.500 15.440 13.230 15.700 ;
      RECT 12.500 29.580 12.660 31.420 ;
      RECT 12.500 42.550 12.660 45.320 ;
      RECT 12.500 48.660 12.660 51.430 ;
      RECT 12.715 16.460 13.425 16.700 ;
      RECT 12.970 48.480 13.230 51.430 ;
      RECT 13.830 0.360 14.190 6.840 ;
      RECT 13.830 7.080 14.190 7.380 ;
      RECT 13.830 9.100 14.190 9.840 ;
      RECT 13.830 10.080 14.190 17.340 ;
      RECT 13.830 17.580 14.190 20.940 ;
      RECT 13.830 21.200 14.190 22.980 ;
      RECT 13.830 24.700 14.190 32.850 ;
      RECT 13.830 33.090 14.190 38.570 ;
      RECT 13.830 38.810 14.190 39.550 ;
      RECT 13.830 41.270 14.190 47.660 ;
      RECT 13.830 47.900 14.190 57.980 ;
      RECT 13.830 58.220 14.190 64.410 ;
      RECT 13.830 64.650 14.190 64.950 ;
    LAYER Metal2 ;
      RECT -14.590 0.030 -13.830 39.880 ;
      RECT -13.480 10.250 -13.280 52.700 ;
      RECT -13.070 0.630 -12.870 33.560 ;
      RECT -12.850 39.160 -12.650 39.880 ;
      RECT -12.850 40.940 -12.650 41.660 ;
      RECT -12.850 64.560 -12.650 65.280 ;
      RECT -12.290 45.300 -12.090 48.500 ;
      RECT -11.350 0.030 -11.150 0.750 ;
      RECT -11.350 6.990 -11.150 7.710 ;
      RECT -11.350 8.770 -11.150 9.490 ;
      RECT -11.350 22.590 -11.150 23.310 ;
      RECT -11.350 24.370 -11.150 25.090 ;
      RECT -11.350 39.160 -11.150 39.880 ;
      RECT -11.350 40.940 -11.150 41.660 ;
      RECT -11.350 64.560 -11.150 65.280 ;
      RECT -10.365 47.190 -10.165 48.500 ;
      RECT -9.850 0.030 -9.650 0.750 ;
      RECT -9.850 6.990 -9.650 7.710 ;
      RECT -9.850 8.770 -9.650 9.490 ;
      RECT -9.850 22.590 -9.650 23.310 ;
      RECT -9.850 24.370 -9.650 25.090 ;
      RECT -9.850 39.160 -9.650 39.880 ;
      RECT -9.850 40.940 -9.650 41.660 ;
      RECT -9.850 64.560 -9.650 65.280 ;
      RECT -9.025 45.300 -8.825 46.170 ;
      RECT -8.885 52.400 -8.685 58.690 ;
      RECT -8.460 17.750 -8.260 18.620 ;
      RECT -8.350 0.030 -8.150 0.750 ;
      RECT -8.350 6.990 -8.150 7.710 ;
      RECT -8.350 8.770 -8.150 9.490 ;
      RECT -8.350 22.590 -8.150 23.310 ;
      RECT -8.350 24.370 -8.150 25.090 ;
      RECT -8.350 39.160 -8.150 39.880 ;
      RECT -8.350 41.540 -8.150 42.390 ;
      RECT -8.350 51.410 -8.150 52.260 ;
      RECT -8.350 64.560 -8.150 65.280 ;
      RECT -7.695 58.390 -7.495 59.700 ;
      RECT -7.675 46.310 -7.475 48.500 ;
      RECT -7.360 17.750 -7.160 25.770 ;
      RECT -6.950 25.470 -6.750 29.420 ;
      RECT -6.850 0.030 -6.650 0.750 ;
      RECT -6.850 6.990 -6.650 7.710 ;
      RECT -6.850 8.770 -6.650 9.490 ;
      RECT -6.850 22.590 -6.650 23.310 ;
      RECT -6.850 24.370 -6.650 25.090 ;
      RECT -6.850 39.160 -6.650 39.880 ;
      RECT -6.850 40.940 -6.650 41.660 ;
      RECT -6.850 64.560 -6.650 65.280 ;
      RECT -6.410 31.000 -6.210 33.560 ;
      RECT -6.335 45.300 -6.135 47.050 ;
      RECT -5.440 17.310 -5.240 19.860 ;
      RECT -5.400 27.670 -5.200 29.420 ;
      RECT -5.350 0.030 -5.150 0.750 ;
      RECT -5.350 8.770 -5.150 9.490 ;
      RECT -5.350 22.590 -5.150 23.310 ;
      RECT -5.350 24.370 -5.150 25.090 ;
      RECT -5.350 39.160 -5.150 39.880 ;
      RECT -5.350 40.940 -5.150 41.660 ;
      RECT -5.350 64.560 -5.150 65.280 ;
      RECT -5.040 1.070 -4.840 1.940 ;
      RECT -5.040 6.260 -4.840 7.110 ;
      RECT -4.865 46.750 -4.665 48.500 ;
      RECT -4.470 10.250 -4.270 11.120 ;
      RECT -4.470 15.440 -4.270 17.610 ;
      RECT -4.415 28.550 -4.215 29.420 ;
      RECT -3.965 28.550 -3.765 35.450 ;
      RECT -3.965 37.990 -3.765 38.840 ;
      RECT -3.960 20.900 -3.760 27.970 ;
      RECT -3.850 0.030 -3.650 0.750 ;
      RECT -3.850 6.990 -3.650 7.710 ;
      RECT -3.850 8.770 -3.650 9.490 ;
      RECT -3.850 39.160 -3.650 39.880 ;
      RECT -3.850 40.940 -3.650 41.660 ;
      RECT -3.850 64.560 -3.650 65.280 ;
      RECT -3.550 27.670 -3.350 29.420 ;
      RECT -3.525 45.300 -3.325 46.610 ;
      RECT -3.360 20.900 -3.160 22.210 ;
      RECT -2.850 41.540 -2.650 42.390 ;
      RECT -2.850 51.410 -2.650 52.260 ;
      RECT -2.600 32.270 -2.400 33.120 ;
      RECT -2.350 0.030 -2.150 0.750 ;
      RECT -2.350 6.990 -2.150 7.710 ;
      RECT -2.350 8.770 -2.150 9.490 ;
      RECT -2.350 22.590 -2.150 23.310 ;
      RECT -2.350 24.370 -2.150 25.090 ;
      RECT -2.350 39.160 -2.150 39.880 ;
      RECT -2.350 40.940 -2.150 41.660 ;
      RECT -2.350 64.560 -2.150 65.280 ;
      RECT -2.175 45.870 -1.975 48.500 ;
      RECT -1.880 17.310 -1.680 19.570 ;
      RECT -1.245 34.140 -1.045 46.610 ;
      RECT -0.850 0.030 -0.650 0.750 ;
      RECT -0.850 6.990 -0.650 7.710 ;
      RECT -0.850 8.770 -0.650 9.490 ;
      RECT -0.850 22.590 -0.650 23.310 ;
      RECT -0.850 24.370 -0.650 25.090 ;
      RECT -0.850 64.560 -0.650 65.280 ;
      RECT -0.835 45.300 -0.635 47.490 ;
      RECT -0.555 34.580 -0.355 41.240 ;
      RECT -0.400 20.900 -0.200 21.770 ;
      RECT -0.100 36.420 0.100 39.280 ;
      RECT -0.100 57.400 0.100 58.250 ;
      RECT -0.100 63.830 0.100 64.680 ;
      RECT 0.005 1.070 0.205 9.670 ;
      RECT 0.065 41.540 0.265 52.260 ;
      RECT 0.200 20.900 0.400 22.210 ;
      RECT 0.415 0.630 0.615 1.940 ;
      RECT 0.415 9.370 0.615 11.120 ;
      RECT 0.635 45.300 0.835 47.490 ;
      RECT 0.650 6.990 0.850 7.710 ;
      RECT 0.650 22.590 0.850 23.310 ;
      RECT 0.650 24.370 0.850 25.090 ;
      RECT 0.650 64.560 0.850 65.280 ;
      RECT 0.750 34.140 0.950 35.450 ;
      RECT 1.045 38.980 1.245 46.170 ;
      RECT 1.375 51.960 1.575 59.700 ;
      RECT 1.390 5.950 1.590 7.110 ;
      RECT 1.680 17.310 1.880 19.570 ;
      RECT 1.975 45.870 2.175 48.500 ;
      RECT 2.090 13.440 2.290 17.610 ;
      RECT 2.120 33.700 2.320 39.280 ;
      RECT 2.150 0.030 2.350 0.750 ;
      RECT 2.150 6.990 2.350 7.710 ;
      RECT 2.150 8.770 2.350 9.490 ;
      RECT 2.150 22.590 2.350 23.310 ;
      RECT 2.150 24.370 2.350 25.090 ;
      RECT 2.150 40.940 2.350 41.660 ;
      RECT 2.150 64.560 2.350 65.280 ;
      RECT 2.345 10.250 2.545 11.120 ;
      RECT 2.400 32.270 2.600 33.120 ;
      RECT 2.650 41.540 2.850 42.390 ;
      RECT 2.650 51.410 2.850 52.260 ;
      RECT 3.160 20.900 3.360 21.770 ;
      RECT 3.325 45.300 3.525 46.610 ;
      RECT 3.350 27.230 3.550 29.420 ;
      RECT 3.650 0.030 3.850 0.750 ;
      RECT 3.650 6.990 3.850 7.710 ;
      RECT 3.650 8.770 3.850 9.490 ;
      RECT 3.650 39.160 3.850 39.880 ;
      RECT 3.650 40.940 3.850 41.660 ;
      RECT 3.650 64.560 3.850 65.280 ;
      RECT 3.760 20.900 3.960 27.530 ;
      RECT 3.765 28.110 3.965 35.450 ;
      RECT 3.765 37.990 3.965 38.840 ;
      RECT 4.215 28.110 4.415 29.420 ;
      RECT 4.665 46.750 4.865 48.500 ;
      RECT 5.150 0.030 5.350 0.750 ;
      RECT 5.150 6.990 5.350 7.710 ;
      RECT 5.150 8.770 5.350 9.490 ;
      RECT 5.150 22.590 5.350 23.310 ;
      RECT 5.150 24.370 5.350 25.090 ;
      RECT 5.150 39.160 5.350 39.880 ;
      RECT 5.150 40.940 5.350 41.660 ;
      RECT 5.150 64.560 5.350 65.280 ;
      RECT 5.200 27.230 5.400 29.420 ;
      RECT 5.240 17.310 5.440 19.860 ;
      RECT 5.295 1.070 5.495 1.940 ;
      RECT 6.135 45.300 6.335 47.050 ;
      RECT 6.210 31.000 6.410 33.560 ;
      RECT 6.650 0.030 6.850 0.750 ;
      RECT 6.650 6.990 6.850 7.710 ;
      RECT 6.650 8.770 6.850 9.490 ;
      RECT 6.650 22.590 6.850 23.310 ;
      RECT 6.650 24.370 6.850 25.090 ;
      RECT 6.650 39.160 6.850 39.880 ;
      RECT 6.650 40.940 6.850 41.660 ;
      RECT 6.650 64.560 6.850 65.280 ;
      RECT 6.750 26.790 6.950 29.420 ;
      RECT 7.475 46.310 7.675 48.500 ;
      RECT 7.535 16.870 7.735 18.620 ;
      RECT 8.150 0.030 8.350 0.750 ;
      RECT 8.150 6.990 8.350 7.710 ;
      RECT 8.150 8.770 8.350 9.490 ;
      RECT 8.150 39.160 8.350 39.880 ;
      RECT 8.150 41.540 8.350 42.390 ;
      RECT 8.150 51.410 8.350 52.260 ;
      RECT 8.150 64.560 8.350 65.280 ;
      RECT 8.275 16.870 8.475 27.090 ;
      RECT 8.715 17.750 8.915 18.620 ;
      RECT 8.825 45.300 9.025 46.170 ;
      RECT 9.150 26.790 9.350 29.420 ;
      RECT 9.605 30.240 9.805 33.120 ;
      RECT 9.650 0.030 9.850 0.750 ;
      RECT 9.650 6.990 9.850 7.710 ;
      RECT 9.650 8.770 9.850 9.490 ;
      RECT 9.650 22.590 9.850 23.310 ;
      RECT 9.650 24.370 9.850 25.090 ;
      RECT 9.650 39.160 9.850 39.880 ;
      RECT 9.650 40.940 9.850 41.660 ;
      RECT 9.650 64.560 9.850 65.280 ;
      RECT 9.660 15.420 9.860 17.170 ;
      RECT 10.115 9.810 10.315 14.800 ;
      RECT 10.145 26.350 10.345 29.420 ;
      RECT 10.165 47.190 10.365 48.500 ;
      RECT 10.655 15.420 10.855 26.650 ;
      RECT 11.150 0.030 11.350 0.750 ;
      RECT 11.150 6.990 11.350 7.710 ;
      RECT 11.150 8.770 11.350 9.490 ;
      RECT 11.150 22.590 11.350 23.310 ;
      RECT 11.150 24.370 11.350 25.090 ;
      RECT 11.150 39.160 11.350 39.880 ;
      RECT 11.150 40.940 11.350 41.660 ;
      RECT 11.150 64.560 11.350 65.280 ;
      RECT 11.260 26.350 11.460 29.420 ;
      RECT 11.770 15.420 11.970 16.290 ;
      RECT 11.970 31.400 12.170 33.120 ;
      RECT 12.090 45.300 12.290 48.500 ;
      RECT 12.225 9.810 12.425 13.560 ;
      RECT 12.510 25.910 12.710 29.420 ;
      RECT 12.650 0.030 12.850 0.750 ;
      RECT 12.650 6.990 12.850 7.710 ;
      RECT 12.650 8.770 12.850 9.490 ;
      RECT 12.650 22.590 12.850 23.310 ;
      RECT 12.650 24.370 12.850 25.090 ;
      RECT 12.650 39.160 12.850 39.880 ;
      RECT 12.650 40.940 12.850 41.660 ;
      RECT 12.650 64.560 12.850 65.280 ;
      RECT 12.765 15.420 12.965 16.730 ;
      RECT 13.175 16.430 13.375 26.210 ;
      RECT 13.830 8.770 14.590 65.280 ;
    LAYER Metal3 ;
      RECT -14.190 0.000 14.190 0.360 ;
      RECT -14.190 7.380 14.190 7.740 ;
      RECT -14.190 22.980 14.190 23.340 ;
      RECT -14.190 24.340 14.190 24.700 ;
      RECT -14.190 40.910 14.190 41.270 ;
      RECT -14.190 64.950 14.190 65.310 ;
  END
END comparator

END LIBRARY
