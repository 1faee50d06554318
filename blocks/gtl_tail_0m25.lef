VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_tail_0m25
  CLASS BLOCK ;
  FOREIGN gtl_tail_0m25 0 0 ;
  ORIGIN 0 0 ;
  SIZE 48.000 BY 30.240 ;
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.250 1.085 25.450 1.375 ;
    END
  END E
  PIN IB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.540 14.975 46.740 15.275 ;
    END
  END IB
  PIN H
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.540 9.575 46.740 9.875 ;
    END
  END H
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 45.540 14.375 46.740 14.675 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
        RECT 47.040 3.560 48.000 4.000 ;
        RECT 0.000 11.120 0.960 11.560 ;
        RECT 47.040 11.120 48.000 11.560 ;
        RECT 0.000 18.680 0.960 19.120 ;
        RECT 47.040 18.680 48.000 19.120 ;
        RECT 0.000 26.240 0.960 26.680 ;
        RECT 47.040 26.240 48.000 26.680 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 48.000 0.220 ;
        RECT 0.000 7.340 0.960 7.780 ;
        RECT 47.040 7.340 48.000 7.780 ;
        RECT 0.000 14.900 0.960 15.340 ;
        RECT 47.040 14.900 48.000 15.340 ;
        RECT 0.000 22.460 0.960 22.900 ;
        RECT 47.040 22.460 48.000 22.900 ;
        RECT 0.000 30.020 48.000 30.460 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.300 4.570 3.700 4.970 ;
      RECT 3.400 17.485 3.800 17.885 ;
      RECT 3.400 21.285 34.600 21.585 ;
      RECT 4.150 1.680 4.550 2.080 ;
      RECT 4.150 3.680 4.550 4.080 ;
      RECT 4.245 0.585 4.455 0.875 ;
      RECT 4.245 2.585 4.455 2.875 ;
      RECT 4.270 0.480 4.430 0.585 ;
      RECT 4.270 0.875 4.430 1.480 ;
      RECT 4.270 2.480 4.430 2.585 ;
      RECT 4.270 2.875 4.430 3.480 ;
      RECT 4.545 5.235 4.755 5.525 ;
      RECT 4.570 5.130 4.730 5.235 ;
      RECT 4.570 5.525 4.730 6.130 ;
      RECT 4.645 16.930 4.855 17.220 ;
      RECT 4.670 16.325 4.830 16.930 ;
      RECT 4.670 17.220 4.830 17.325 ;
      RECT 4.885 1.085 5.095 1.375 ;
      RECT 4.885 3.085 5.095 3.375 ;
      RECT 4.910 0.480 5.070 1.085 ;
      RECT 4.910 1.375 5.070 1.480 ;
      RECT 4.910 2.480 5.070 3.085 ;
      RECT 4.910 3.375 5.070 3.480 ;
      RECT 5.185 5.735 5.395 6.025 ;
      RECT 5.210 5.130 5.370 5.735 ;
      RECT 5.210 6.025 5.370 6.130 ;
      RECT 5.525 0.585 5.735 0.875 ;
      RECT 5.525 2.585 5.735 2.875 ;
      RECT 5.525 16.430 5.735 16.720 ;
      RECT 5.550 0.480 5.710 0.585 ;
      RECT 5.550 0.875 5.710 1.480 ;
      RECT 5.550 2.480 5.710 2.585 ;
      RECT 5.550 2.875 5.710 3.480 ;
      RECT 5.550 16.325 5.710 16.430 ;
      RECT 5.550 16.720 5.710 17.325 ;
      RECT 6.165 1.085 6.375 1.375 ;
      RECT 6.165 3.085 6.375 3.375 ;
      RECT 6.190 0.480 6.350 1.085 ;
      RECT 6.190 1.375 6.350 1.480 ;
      RECT 6.190 2.480 6.350 3.085 ;
      RECT 6.190 3.375 6.350 3.480 ;
      RECT 6.490 4.600 6.790 4.940 ;
      RECT 6.710 1.680 7.110 2.080 ;
      RECT 6.710 3.680 7.110 4.080 ;
      RECT 6.780 17.485 7.180 17.885 ;
      RECT 6.805 0.585 7.015 0.875 ;
      RECT 6.805 2.585 7.015 2.875 ;
      RECT 6.830 0.480 6.990 0.585 ;
      RECT 6.830 0.875 6.990 1.480 ;
      RECT 6.830 2.480 6.990 2.585 ;
      RECT 6.830 2.875 6.990 3.480 ;
      RECT 7.685 5.235 7.895 5.525 ;
      RECT 7.710 5.130 7.870 5.235 ;
      RECT 7.710 5.525 7.870 7.130 ;
      RECT 8.025 16.930 8.235 17.220 ;
      RECT 8.050 16.325 8.210 16.930 ;
      RECT 8.050 17.220 8.210 17.325 ;
      RECT 8.195 6.735 8.405 7.025 ;
      RECT 8.220 5.130 8.380 6.735 ;
      RECT 8.220 7.025 8.380 7.130 ;
      RECT 8.705 5.235 8.915 5.525 ;
      RECT 8.730 5.130 8.890 5.235 ;
      RECT 8.730 5.525 8.890 7.130 ;
      RECT 8.905 16.430 9.115 16.720 ;
      RECT 8.930 16.325 9.090 16.430 ;
      RECT 8.930 16.720 9.090 17.325 ;
      RECT 9.215 6.735 9.425 7.025 ;
      RECT 9.240 5.130 9.400 6.735 ;
      RECT 9.240 7.025 9.400 7.130 ;
      RECT 9.725 5.235 9.935 5.525 ;
      RECT 9.750 5.130 9.910 5.235 ;
      RECT 9.750 5.525 9.910 7.130 ;
      RECT 9.785 16.930 9.995 17.220 ;
      RECT 9.810 16.325 9.970 16.930 ;
      RECT 9.810 17.220 9.970 17.325 ;
      RECT 10.665 16.430 10.875 16.720 ;
      RECT 10.690 16.325 10.850 16.430 ;
      RECT 10.690 16.720 10.850 17.325 ;
      RECT 11.030 4.600 11.330 4.940 ;
      RECT 11.545 16.930 11.755 17.220 ;
      RECT 11.570 16.325 11.730 16.930 ;
      RECT 11.570 17.220 11.730 17.325 ;
      RECT 12.225 5.235 12.435 5.525 ;
      RECT 12.250 5.130 12.410 5.235 ;
      RECT 12.250 5.525 12.410 6.130 ;
      RECT 12.800 17.485 13.200 17.885 ;
      RECT 13.105 5.735 13.315 6.025 ;
      RECT 13.130 5.130 13.290 5.735 ;
      RECT 13.130 6.025 13.290 6.130 ;
      RECT 14.045 16.930 14.255 17.220 ;
      RECT 14.070 16.325 14.230 16.930 ;
      RECT 14.070 17.220 14.230 17.325 ;
      RECT 14.410 4.600 14.710 4.940 ;
      RECT 15.425 16.430 15.635 16.720 ;
      RECT 15.450 16.325 15.610 16.430 ;
      RECT 15.450 16.720 15.610 17.325 ;
      RECT 15.605 5.235 15.815 5.525 ;
      RECT 15.630 5.130 15.790 5.235 ;
      RECT 15.630 5.525 15.790 6.130 ;
      RECT 16.485 5.735 16.695 6.025 ;
      RECT 16.510 5.130 16.670 5.735 ;
      RECT 16.510 6.025 16.670 6.130 ;
      RECT 16.680 17.485 17.080 17.885 ;
      RECT 17.790 4.600 18.090 4.940 ;
      RECT 17.925 16.930 18.135 17.220 ;
      RECT 17.950 16.325 18.110 16.930 ;
      RECT 17.950 17.220 18.110 17.325 ;
      RECT 18.985 5.235 19.195 5.525 ;
      RECT 19.010 5.130 19.170 5.235 ;
      RECT 19.010 5.525 19.170 6.130 ;
      RECT 19.305 16.430 19.515 16.720 ;
      RECT 19.330 16.325 19.490 16.430 ;
      RECT 19.330 16.720 19.490 17.325 ;
      RECT 19.865 5.735 20.075 6.025 ;
      RECT 19.890 5.130 20.050 5.735 ;
      RECT 19.890 6.025 20.050 6.130 ;
      RECT 20.610 18.515 20.910 18.855 ;
      RECT 20.745 5.235 20.955 5.525 ;
      RECT 20.770 5.130 20.930 5.235 ;
      RECT 20.770 5.525 20.930 6.130 ;
      RECT 21.805 17.930 22.015 18.220 ;
      RECT 21.830 16.325 21.990 17.930 ;
      RECT 21.830 18.220 21.990 18.325 ;
      RECT 22.685 16.430 22.895 16.720 ;
      RECT 22.710 16.325 22.870 16.430 ;
      RECT 22.710 16.720 22.870 18.325 ;
      RECT 23.990 18.515 24.290 18.855 ;
      RECT 25.185 17.930 25.395 18.220 ;
      RECT 25.210 16.325 25.370 17.930 ;
      RECT 25.210 18.220 25.370 18.325 ;
      RECT 26.065 16.430 26.275 16.720 ;
      RECT 26.090 16.325 26.250 16.430 ;
      RECT 26.090 16.720 26.250 18.325 ;
      RECT 26.420 0.980 26.880 1.240 ;
      RECT 26.420 8.895 26.880 9.155 ;
      RECT 26.450 0.910 26.850 0.980 ;
      RECT 26.450 1.240 26.850 1.310 ;
      RECT 26.450 8.825 26.850 8.895 ;
      RECT 26.450 9.155 26.850 9.225 ;
      RECT 27.370 20.515 27.670 20.855 ;
      RECT 28.565 19.930 28.775 20.220 ;
      RECT 28.590 16.325 28.750 19.930 ;
      RECT 28.590 20.220 28.750 20.325 ;
      RECT 32.945 16.430 33.155 16.720 ;
      RECT 32.970 16.325 33.130 16.430 ;
      RECT 32.970 16.720 33.130 20.325 ;
    LAYER Metal2 ;
      RECT 0.015 10.180 0.305 10.470 ;
      RECT 0.060 -0.145 0.260 10.180 ;
      RECT 0.060 10.470 0.260 30.385 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 0.560 11.140 0.960 11.540 ;
      RECT 0.560 18.700 0.960 19.100 ;
      RECT 0.560 26.260 0.960 26.660 ;
      RECT 0.660 3.980 0.860 11.140 ;
      RECT 0.660 11.540 0.860 18.700 ;
      RECT 0.660 19.100 0.860 26.260 ;
      RECT 3.300 -0.200 3.700 0.200 ;
      RECT 3.300 4.570 3.700 4.970 ;
      RECT 3.400 17.485 3.800 17.885 ;
      RECT 3.855 10.180 4.145 10.470 ;
      RECT 3.900 5.235 4.755 5.525 ;
      RECT 3.900 5.525 4.100 10.180 ;
      RECT 3.955 14.380 4.245 14.670 ;
      RECT 4.000 14.670 4.200 16.930 ;
      RECT 4.000 16.930 4.855 17.220 ;
      RECT 4.150 1.680 4.550 2.080 ;
      RECT 4.150 3.680 4.550 4.080 ;
      RECT 4.245 0.585 7.015 0.875 ;
      RECT 4.245 2.585 7.015 2.875 ;
      RECT 4.885 1.085 6.375 1.375 ;
      RECT 4.885 3.085 6.375 3.375 ;
      RECT 5.185 5.735 6.040 6.025 ;
      RECT 5.380 16.430 5.880 16.720 ;
      RECT 5.795 10.780 6.085 11.070 ;
      RECT 5.840 6.025 6.040 10.780 ;
      RECT 6.495 4.625 6.785 4.915 ;
      RECT 6.495 12.580 6.785 12.870 ;
      RECT 6.540 4.915 6.740 12.580 ;
      RECT 6.710 1.680 7.110 2.080 ;
      RECT 6.710 3.680 7.110 4.080 ;
      RECT 6.780 17.485 7.180 17.885 ;
      RECT 6.995 10.780 7.285 11.070 ;
      RECT 7.040 5.235 9.935 5.525 ;
      RECT 7.040 5.525 7.240 10.780 ;
      RECT 7.335 14.380 7.625 14.670 ;
      RECT 7.380 14.670 7.580 17.220 ;
      RECT 7.580 16.930 11.755 17.220 ;
      RECT 8.195 6.735 9.425 7.025 ;
      RECT 8.905 16.430 10.875 16.720 ;
      RECT 11.035 4.625 11.325 4.915 ;
      RECT 11.035 11.380 11.325 11.670 ;
      RECT 11.080 4.915 11.280 11.380 ;
      RECT 11.535 10.180 11.825 10.470 ;
      RECT 11.580 5.235 12.435 5.525 ;
      RECT 11.580 5.525 11.780 10.180 ;
      RECT 12.800 17.485 13.200 17.885 ;
      RECT 13.105 5.735 13.960 6.025 ;
      RECT 13.355 14.380 13.645 14.670 ;
      RECT 13.400 14.670 13.600 16.930 ;
      RECT 13.400 16.930 14.255 17.220 ;
      RECT 13.715 11.380 14.005 11.670 ;
      RECT 13.760 6.025 13.960 11.380 ;
      RECT 14.415 4.625 14.705 4.915 ;
      RECT 14.415 11.380 14.705 11.670 ;
      RECT 14.460 4.915 14.660 11.380 ;
      RECT 14.915 10.180 15.205 10.470 ;
      RECT 14.960 5.235 15.815 5.525 ;
      RECT 14.960 5.525 15.160 10.180 ;
      RECT 15.425 16.430 16.280 16.720 ;
      RECT 16.035 13.180 16.325 13.470 ;
      RECT 16.080 13.470 16.280 16.430 ;
      RECT 16.485 5.735 17.340 6.025 ;
      RECT 16.680 17.485 17.080 17.885 ;
      RECT 17.095 11.980 17.385 12.270 ;
      RECT 17.140 6.025 17.340 11.980 ;
      RECT 17.235 14.380 17.525 14.670 ;
      RECT 17.280 14.670 17.480 16.930 ;
      RECT 17.280 16.930 18.135 17.220 ;
      RECT 17.795 4.625 18.085 4.915 ;
      RECT 17.795 11.980 18.085 12.270 ;
      RECT 17.840 4.915 18.040 11.980 ;
      RECT 18.295 10.180 18.585 10.470 ;
      RECT 18.340 5.235 20.955 5.525 ;
      RECT 18.340 5.525 18.540 10.180 ;
      RECT 19.305 16.430 20.160 16.720 ;
      RECT 19.865 5.735 21.600 6.025 ;
      RECT 19.915 12.580 20.205 12.870 ;
      RECT 19.960 12.870 20.160 16.430 ;
      RECT 20.615 10.780 20.905 11.070 ;
      RECT 20.615 18.540 20.905 18.830 ;
      RECT 20.660 11.070 20.860 18.540 ;
      RECT 21.115 13.180 21.405 13.470 ;
      RECT 21.160 13.470 21.360 17.930 ;
      RECT 21.160 17.930 22.015 18.220 ;
      RECT 21.355 12.580 21.645 12.870 ;
      RECT 21.400 6.025 21.600 12.580 ;
      RECT 22.685 16.430 23.540 16.720 ;
      RECT 23.295 11.380 23.585 11.670 ;
      RECT 23.340 11.670 23.540 16.430 ;
      RECT 23.995 13.780 24.285 14.070 ;
      RECT 23.995 18.540 24.285 18.830 ;
      RECT 24.040 14.070 24.240 18.540 ;
      RECT 24.495 13.180 24.785 13.470 ;
      RECT 24.540 13.470 24.740 17.930 ;
      RECT 24.540 17.930 25.395 18.220 ;
      RECT 26.065 16.430 26.920 16.720 ;
      RECT 26.450 0.910 26.850 1.310 ;
      RECT 26.450 8.825 26.850 9.225 ;
      RECT 26.675 11.980 26.965 12.270 ;
      RECT 26.720 12.270 26.920 16.430 ;
      RECT 27.375 13.780 27.665 14.070 ;
      RECT 27.375 20.540 27.665 20.830 ;
      RECT 27.420 14.070 27.620 20.540 ;
      RECT 27.875 14.380 28.165 14.670 ;
      RECT 27.920 14.670 28.120 19.930 ;
      RECT 27.920 19.930 28.775 20.220 ;
      RECT 32.945 16.430 33.800 16.720 ;
      RECT 33.555 14.380 33.845 14.670 ;
      RECT 33.600 14.670 33.800 16.430 ;
      RECT 34.205 14.380 34.495 14.670 ;
      RECT 34.205 21.290 34.495 21.580 ;
      RECT 34.250 14.670 34.450 21.290 ;
      RECT 47.040 3.580 47.440 3.980 ;
      RECT 47.040 11.140 47.440 11.540 ;
      RECT 47.040 18.700 47.440 19.100 ;
      RECT 47.040 26.260 47.440 26.660 ;
      RECT 47.140 3.980 47.340 11.140 ;
      RECT 47.140 11.540 47.340 18.700 ;
      RECT 47.140 19.100 47.340 26.260 ;
      RECT 47.740 -0.145 47.940 30.385 ;
    LAYER Metal3 ;
      RECT 0.010 10.175 18.590 10.475 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 0.560 11.140 0.960 11.540 ;
      RECT 0.560 18.700 0.960 19.100 ;
      RECT 0.560 26.260 0.960 26.660 ;
      RECT 2.500 1.680 7.110 2.080 ;
      RECT 2.500 3.680 7.110 4.080 ;
      RECT 2.550 9.575 45.540 9.875 ;
      RECT 3.300 -0.200 3.700 0.200 ;
      RECT 3.300 4.570 3.700 4.970 ;
      RECT 3.350 0.585 6.910 0.875 ;
      RECT 3.350 2.585 6.910 2.875 ;
      RECT 3.400 17.485 3.800 17.885 ;
      RECT 3.450 14.975 45.540 15.275 ;
      RECT 3.950 14.375 45.540 14.675 ;
      RECT 4.990 1.085 24.250 1.375 ;
      RECT 4.990 3.085 24.550 3.375 ;
      RECT 5.430 16.375 5.830 16.775 ;
      RECT 5.790 10.775 20.910 11.075 ;
      RECT 6.490 12.575 45.350 12.875 ;
      RECT 6.780 17.485 7.180 17.885 ;
      RECT 9.120 6.680 9.520 7.080 ;
      RECT 10.570 16.375 10.970 16.775 ;
      RECT 11.030 11.375 23.590 11.675 ;
      RECT 12.800 17.485 13.200 17.885 ;
      RECT 16.030 13.175 24.790 13.475 ;
      RECT 16.680 17.485 17.080 17.885 ;
      RECT 17.090 11.975 43.650 12.275 ;
      RECT 23.990 13.775 27.750 14.075 ;
      RECT 24.250 0.910 26.850 1.085 ;
      RECT 25.450 1.085 26.850 1.310 ;
      RECT 26.450 8.825 27.750 9.225 ;
      RECT 47.040 3.580 47.440 3.980 ;
      RECT 47.040 11.140 47.440 11.540 ;
      RECT 47.040 18.700 47.440 19.100 ;
      RECT 47.040 26.260 47.440 26.660 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 0.560 11.140 0.960 11.540 ;
      RECT 0.560 18.700 0.960 19.100 ;
      RECT 0.560 26.260 47.440 26.660 ;
      RECT 2.550 1.680 2.850 14.480 ;
      RECT 3.300 -0.200 3.700 0.200 ;
      RECT 3.300 4.570 3.700 4.970 ;
      RECT 3.350 0.200 3.650 2.875 ;
      RECT 3.350 4.970 3.650 9.875 ;
      RECT 3.400 17.485 3.800 17.885 ;
      RECT 3.450 14.975 3.750 17.485 ;
      RECT 3.650 0.580 6.550 0.880 ;
      RECT 5.430 16.375 5.830 16.775 ;
      RECT 5.480 14.975 5.780 16.375 ;
      RECT 6.780 17.485 7.180 17.885 ;
      RECT 6.830 14.975 7.130 17.485 ;
      RECT 9.120 6.680 9.520 7.080 ;
      RECT 9.170 7.080 9.470 9.875 ;
      RECT 10.570 16.375 10.970 16.775 ;
      RECT 10.620 9.575 10.920 16.375 ;
      RECT 12.800 17.485 13.200 17.885 ;
      RECT 12.850 14.975 13.150 17.485 ;
      RECT 16.680 17.485 17.080 17.885 ;
      RECT 16.730 14.975 17.030 17.485 ;
      RECT 24.250 1.085 24.550 3.375 ;
      RECT 27.450 8.825 27.750 14.125 ;
      RECT 43.300 11.925 43.700 12.325 ;
      RECT 45.050 8.430 45.350 12.925 ;
      RECT 45.100 8.280 45.300 8.430 ;
      RECT 47.040 3.580 47.440 3.980 ;
      RECT 47.040 11.140 47.440 11.540 ;
      RECT 47.040 18.700 47.440 19.100 ;
    LAYER Metal5 ;
      RECT 2.390 13.730 3.010 14.430 ;
      RECT 6.100 0.480 33.300 27.680 ;
      RECT 35.600 4.530 43.800 12.730 ;
      RECT 44.890 8.280 45.510 8.980 ;
    LAYER TopMetal1 ;
      RECT 1.880 13.260 7.100 14.900 ;
      RECT 7.100 1.480 32.300 26.680 ;
      RECT 36.550 5.480 42.850 11.780 ;
      RECT 42.850 7.810 46.020 9.450 ;
  END
END gtl_tail_0m25

END LIBRARY
