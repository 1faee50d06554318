VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_tail_5m
  CLASS BLOCK ;
  FOREIGN gtl_tail_5m 0 0 ;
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
        RECT 45.540 19.280 46.740 19.580 ;
    END
  END IB
  PIN H
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.540 13.880 46.740 14.180 ;
    END
  END H
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 45.540 18.680 46.740 18.980 ;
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
      RECT 3.300 10.570 3.700 10.970 ;
      RECT 3.400 21.790 3.800 22.190 ;
      RECT 3.400 25.590 34.600 25.890 ;
      RECT 4.150 1.680 4.550 2.080 ;
      RECT 4.150 3.680 4.550 4.080 ;
      RECT 4.150 5.680 4.550 6.080 ;
      RECT 4.150 7.680 4.550 8.080 ;
      RECT 4.150 9.680 4.550 10.080 ;
      RECT 4.245 0.585 4.455 0.875 ;
      RECT 4.245 2.585 4.455 2.875 ;
      RECT 4.245 4.585 4.455 4.875 ;
      RECT 4.245 6.585 4.455 6.875 ;
      RECT 4.245 8.585 4.455 8.875 ;
      RECT 4.270 0.480 4.430 0.585 ;
      RECT 4.270 0.875 4.430 1.480 ;
      RECT 4.270 2.480 4.430 2.585 ;
      RECT 4.270 2.875 4.430 3.480 ;
      RECT 4.270 4.480 4.430 4.585 ;
      RECT 4.270 4.875 4.430 5.480 ;
      RECT 4.270 6.480 4.430 6.585 ;
      RECT 4.270 6.875 4.430 7.480 ;
      RECT 4.270 8.480 4.430 8.585 ;
      RECT 4.270 8.875 4.430 9.480 ;
      RECT 4.545 11.235 4.755 11.525 ;
      RECT 4.570 11.130 4.730 11.235 ;
      RECT 4.570 11.525 4.730 12.130 ;
      RECT 4.645 21.235 4.855 21.525 ;
      RECT 4.670 20.630 4.830 21.235 ;
      RECT 4.670 21.525 4.830 21.630 ;
      RECT 4.885 1.085 5.095 1.375 ;
      RECT 4.885 3.085 5.095 3.375 ;
      RECT 4.885 5.085 5.095 5.375 ;
      RECT 4.885 7.085 5.095 7.375 ;
      RECT 4.885 9.085 5.095 9.375 ;
      RECT 4.910 0.480 5.070 1.085 ;
      RECT 4.910 1.375 5.070 1.480 ;
      RECT 4.910 2.480 5.070 3.085 ;
      RECT 4.910 3.375 5.070 3.480 ;
      RECT 4.910 4.480 5.070 5.085 ;
      RECT 4.910 5.375 5.070 5.480 ;
      RECT 4.910 6.480 5.070 7.085 ;
      RECT 4.910 7.375 5.070 7.480 ;
      RECT 4.910 8.480 5.070 9.085 ;
      RECT 4.910 9.375 5.070 9.480 ;
      RECT 5.185 11.735 5.395 12.025 ;
      RECT 5.210 11.130 5.370 11.735 ;
      RECT 5.210 12.025 5.370 12.130 ;
      RECT 5.525 0.585 5.735 0.875 ;
      RECT 5.525 2.585 5.735 2.875 ;
      RECT 5.525 4.585 5.735 4.875 ;
      RECT 5.525 6.585 5.735 6.875 ;
      RECT 5.525 8.585 5.735 8.875 ;
      RECT 5.525 20.735 5.735 21.025 ;
      RECT 5.550 0.480 5.710 0.585 ;
      RECT 5.550 0.875 5.710 1.480 ;
      RECT 5.550 2.480 5.710 2.585 ;
      RECT 5.550 2.875 5.710 3.480 ;
      RECT 5.550 4.480 5.710 4.585 ;
      RECT 5.550 4.875 5.710 5.480 ;
      RECT 5.550 6.480 5.710 6.585 ;
      RECT 5.550 6.875 5.710 7.480 ;
      RECT 5.550 8.480 5.710 8.585 ;
      RECT 5.550 8.875 5.710 9.480 ;
      RECT 5.550 20.630 5.710 20.735 ;
      RECT 5.550 21.025 5.710 21.630 ;
      RECT 6.165 1.085 6.375 1.375 ;
      RECT 6.165 3.085 6.375 3.375 ;
      RECT 6.165 5.085 6.375 5.375 ;
      RECT 6.165 7.085 6.375 7.375 ;
      RECT 6.165 9.085 6.375 9.375 ;
      RECT 6.190 0.480 6.350 1.085 ;
      RECT 6.190 1.375 6.350 1.480 ;
      RECT 6.190 2.480 6.350 3.085 ;
      RECT 6.190 3.375 6.350 3.480 ;
      RECT 6.190 4.480 6.350 5.085 ;
      RECT 6.190 5.375 6.350 5.480 ;
      RECT 6.190 6.480 6.350 7.085 ;
      RECT 6.190 7.375 6.350 7.480 ;
      RECT 6.190 8.480 6.350 9.085 ;
      RECT 6.190 9.375 6.350 9.480 ;
      RECT 6.490 10.600 6.790 10.940 ;
      RECT 6.710 1.680 7.110 2.080 ;
      RECT 6.710 3.680 7.110 4.080 ;
      RECT 6.710 5.680 7.110 6.080 ;
      RECT 6.710 7.680 7.110 8.080 ;
      RECT 6.710 9.680 7.110 10.080 ;
      RECT 6.780 21.790 7.180 22.190 ;
      RECT 6.805 0.585 7.015 0.875 ;
      RECT 6.805 2.585 7.015 2.875 ;
      RECT 6.805 4.585 7.015 4.875 ;
      RECT 6.805 6.585 7.015 6.875 ;
      RECT 6.805 8.585 7.015 8.875 ;
      RECT 6.830 0.480 6.990 0.585 ;
      RECT 6.830 0.875 6.990 1.480 ;
      RECT 6.830 2.480 6.990 2.585 ;
      RECT 6.830 2.875 6.990 3.480 ;
      RECT 6.830 4.480 6.990 4.585 ;
      RECT 6.830 4.875 6.990 5.480 ;
      RECT 6.830 6.480 6.990 6.585 ;
      RECT 6.830 6.875 6.990 7.480 ;
      RECT 6.830 8.480 6.990 8.585 ;
      RECT 6.830 8.875 6.990 9.480 ;
      RECT 7.445 1.085 7.655 1.375 ;
      RECT 7.445 3.085 7.655 3.375 ;
      RECT 7.445 5.085 7.655 5.375 ;
      RECT 7.445 7.085 7.655 7.375 ;
      RECT 7.445 9.085 7.655 9.375 ;
      RECT 7.470 0.480 7.630 1.085 ;
      RECT 7.470 1.375 7.630 1.480 ;
      RECT 7.470 2.480 7.630 3.085 ;
      RECT 7.470 3.375 7.630 3.480 ;
      RECT 7.470 4.480 7.630 5.085 ;
      RECT 7.470 5.375 7.630 5.480 ;
      RECT 7.470 6.480 7.630 7.085 ;
      RECT 7.470 7.375 7.630 7.480 ;
      RECT 7.470 8.480 7.630 9.085 ;
      RECT 7.470 9.375 7.630 9.480 ;
      RECT 7.685 11.235 7.895 11.525 ;
      RECT 7.710 11.130 7.870 11.235 ;
      RECT 7.710 11.525 7.870 13.130 ;
      RECT 8.025 21.235 8.235 21.525 ;
      RECT 8.050 20.630 8.210 21.235 ;
      RECT 8.050 21.525 8.210 21.630 ;
      RECT 8.085 0.585 8.295 0.875 ;
      RECT 8.085 2.585 8.295 2.875 ;
      RECT 8.085 4.585 8.295 4.875 ;
      RECT 8.085 6.585 8.295 6.875 ;
      RECT 8.085 8.585 8.295 8.875 ;
      RECT 8.110 0.480 8.270 0.585 ;
      RECT 8.110 0.875 8.270 1.480 ;
      RECT 8.110 2.480 8.270 2.585 ;
      RECT 8.110 2.875 8.270 3.480 ;
      RECT 8.110 4.480 8.270 4.585 ;
      RECT 8.110 4.875 8.270 5.480 ;
      RECT 8.110 6.480 8.270 6.585 ;
      RECT 8.110 6.875 8.270 7.480 ;
      RECT 8.110 8.480 8.270 8.585 ;
      RECT 8.110 8.875 8.270 9.480 ;
      RECT 8.195 12.735 8.405 13.025 ;
      RECT 8.220 11.130 8.380 12.735 ;
      RECT 8.220 13.025 8.380 13.130 ;
      RECT 8.705 11.235 8.915 11.525 ;
      RECT 8.725 1.085 8.935 1.375 ;
      RECT 8.725 3.085 8.935 3.375 ;
      RECT 8.725 5.085 8.935 5.375 ;
      RECT 8.725 7.085 8.935 7.375 ;
      RECT 8.725 9.085 8.935 9.375 ;
      RECT 8.730 11.130 8.890 11.235 ;
      RECT 8.730 11.525 8.890 13.130 ;
      RECT 8.750 0.480 8.910 1.085 ;
      RECT 8.750 1.375 8.910 1.480 ;
      RECT 8.750 2.480 8.910 3.085 ;
      RECT 8.750 3.375 8.910 3.480 ;
      RECT 8.750 4.480 8.910 5.085 ;
      RECT 8.750 5.375 8.910 5.480 ;
      RECT 8.750 6.480 8.910 7.085 ;
      RECT 8.750 7.375 8.910 7.480 ;
      RECT 8.750 8.480 8.910 9.085 ;
      RECT 8.750 9.375 8.910 9.480 ;
      RECT 8.905 20.735 9.115 21.025 ;
      RECT 8.930 20.630 9.090 20.735 ;
      RECT 8.930 21.025 9.090 21.630 ;
      RECT 9.215 12.735 9.425 13.025 ;
      RECT 9.240 11.130 9.400 12.735 ;
      RECT 9.240 13.025 9.400 13.130 ;
      RECT 9.270 1.680 9.670 2.080 ;
      RECT 9.270 3.680 9.670 4.080 ;
      RECT 9.270 5.680 9.670 6.080 ;
      RECT 9.270 7.680 9.670 8.080 ;
      RECT 9.270 9.680 9.670 10.080 ;
      RECT 9.365 0.585 9.575 0.875 ;
      RECT 9.365 2.585 9.575 2.875 ;
      RECT 9.365 4.585 9.575 4.875 ;
      RECT 9.365 6.585 9.575 6.875 ;
      RECT 9.365 8.585 9.575 8.875 ;
      RECT 9.390 0.480 9.550 0.585 ;
      RECT 9.390 0.875 9.550 1.480 ;
      RECT 9.390 2.480 9.550 2.585 ;
      RECT 9.390 2.875 9.550 3.480 ;
      RECT 9.390 4.480 9.550 4.585 ;
      RECT 9.390 4.875 9.550 5.480 ;
      RECT 9.390 6.480 9.550 6.585 ;
      RECT 9.390 6.875 9.550 7.480 ;
      RECT 9.390 8.480 9.550 8.585 ;
      RECT 9.390 8.875 9.550 9.480 ;
      RECT 9.725 11.235 9.935 11.525 ;
      RECT 9.750 11.130 9.910 11.235 ;
      RECT 9.750 11.525 9.910 13.130 ;
      RECT 9.785 21.235 9.995 21.525 ;
      RECT 9.810 20.630 9.970 21.235 ;
      RECT 9.810 21.525 9.970 21.630 ;
      RECT 10.005 1.085 10.215 1.375 ;
      RECT 10.005 3.085 10.215 3.375 ;
      RECT 10.005 5.085 10.215 5.375 ;
      RECT 10.005 7.085 10.215 7.375 ;
      RECT 10.005 9.085 10.215 9.375 ;
      RECT 10.030 0.480 10.190 1.085 ;
      RECT 10.030 1.375 10.190 1.480 ;
      RECT 10.030 2.480 10.190 3.085 ;
      RECT 10.030 3.375 10.190 3.480 ;
      RECT 10.030 4.480 10.190 5.085 ;
      RECT 10.030 5.375 10.190 5.480 ;
      RECT 10.030 6.480 10.190 7.085 ;
      RECT 10.030 7.375 10.190 7.480 ;
      RECT 10.030 8.480 10.190 9.085 ;
      RECT 10.030 9.375 10.190 9.480 ;
      RECT 10.645 0.585 10.855 0.875 ;
      RECT 10.645 2.585 10.855 2.875 ;
      RECT 10.645 4.585 10.855 4.875 ;
      RECT 10.645 6.585 10.855 6.875 ;
      RECT 10.645 8.585 10.855 8.875 ;
      RECT 10.665 20.735 10.875 21.025 ;
      RECT 10.670 0.480 10.830 0.585 ;
      RECT 10.670 0.875 10.830 1.480 ;
      RECT 10.670 2.480 10.830 2.585 ;
      RECT 10.670 2.875 10.830 3.480 ;
      RECT 10.670 4.480 10.830 4.585 ;
      RECT 10.670 4.875 10.830 5.480 ;
      RECT 10.670 6.480 10.830 6.585 ;
      RECT 10.670 6.875 10.830 7.480 ;
      RECT 10.670 8.480 10.830 8.585 ;
      RECT 10.670 8.875 10.830 9.480 ;
      RECT 10.690 20.630 10.850 20.735 ;
      RECT 10.690 21.025 10.850 21.630 ;
      RECT 11.030 10.600 11.330 10.940 ;
      RECT 11.285 1.085 11.495 1.375 ;
      RECT 11.285 3.085 11.495 3.375 ;
      RECT 11.285 5.085 11.495 5.375 ;
      RECT 11.285 7.085 11.495 7.375 ;
      RECT 11.285 9.085 11.495 9.375 ;
      RECT 11.310 0.480 11.470 1.085 ;
      RECT 11.310 1.375 11.470 1.480 ;
      RECT 11.310 2.480 11.470 3.085 ;
      RECT 11.310 3.375 11.470 3.480 ;
      RECT 11.310 4.480 11.470 5.085 ;
      RECT 11.310 5.375 11.470 5.480 ;
      RECT 11.310 6.480 11.470 7.085 ;
      RECT 11.310 7.375 11.470 7.480 ;
      RECT 11.310 8.480 11.470 9.085 ;
      RECT 11.310 9.375 11.470 9.480 ;
      RECT 11.545 21.235 11.755 21.525 ;
      RECT 11.570 20.630 11.730 21.235 ;
      RECT 11.570 21.525 11.730 21.630 ;
      RECT 11.830 1.680 12.230 2.080 ;
      RECT 11.830 3.680 12.230 4.080 ;
      RECT 11.830 5.680 12.230 6.080 ;
      RECT 11.830 7.680 12.230 8.080 ;
      RECT 11.830 9.680 12.230 10.080 ;
      RECT 11.925 0.585 12.135 0.875 ;
      RECT 11.925 2.585 12.135 2.875 ;
      RECT 11.925 4.585 12.135 4.875 ;
      RECT 11.925 6.585 12.135 6.875 ;
      RECT 11.925 8.585 12.135 8.875 ;
      RECT 11.950 0.480 12.110 0.585 ;
      RECT 11.950 0.875 12.110 1.480 ;
      RECT 11.950 2.480 12.110 2.585 ;
      RECT 11.950 2.875 12.110 3.480 ;
      RECT 11.950 4.480 12.110 4.585 ;
      RECT 11.950 4.875 12.110 5.480 ;
      RECT 11.950 6.480 12.110 6.585 ;
      RECT 11.950 6.875 12.110 7.480 ;
      RECT 11.950 8.480 12.110 8.585 ;
      RECT 11.950 8.875 12.110 9.480 ;
      RECT 12.225 11.235 12.435 11.525 ;
      RECT 12.250 11.130 12.410 11.235 ;
      RECT 12.250 11.525 12.410 12.130 ;
      RECT 12.565 1.085 12.775 1.375 ;
      RECT 12.565 3.085 12.775 3.375 ;
      RECT 12.565 5.085 12.775 5.375 ;
      RECT 12.565 7.085 12.775 7.375 ;
      RECT 12.565 9.085 12.775 9.375 ;
      RECT 12.590 0.480 12.750 1.085 ;
      RECT 12.590 1.375 12.750 1.480 ;
      RECT 12.590 2.480 12.750 3.085 ;
      RECT 12.590 3.375 12.750 3.480 ;
      RECT 12.590 4.480 12.750 5.085 ;
      RECT 12.590 5.375 12.750 5.480 ;
      RECT 12.590 6.480 12.750 7.085 ;
      RECT 12.590 7.375 12.750 7.480 ;
      RECT 12.590 8.480 12.750 9.085 ;
      RECT 12.590 9.375 12.750 9.480 ;
      RECT 12.800 21.790 13.200 22.190 ;
      RECT 13.105 11.735 13.315 12.025 ;
      RECT 13.130 11.130 13.290 11.735 ;
      RECT 13.130 12.025 13.290 12.130 ;
      RECT 13.205 0.585 13.415 0.875 ;
      RECT 13.205 2.585 13.415 2.875 ;
      RECT 13.205 4.585 13.415 4.875 ;
      RECT 13.205 6.585 13.415 6.875 ;
      RECT 13.205 8.585 13.415 8.875 ;
      RECT 13.230 0.480 13.390 0.585 ;
      RECT 13.230 0.875 13.390 1.480 ;
      RECT 13.230 2.480 13.390 2.585 ;
      RECT 13.230 2.875 13.390 3.480 ;
      RECT 13.230 4.480 13.390 4.585 ;
      RECT 13.230 4.875 13.390 5.480 ;
      RECT 13.230 6.480 13.390 6.585 ;
      RECT 13.230 6.875 13.390 7.480 ;
      RECT 13.230 8.480 13.390 8.585 ;
      RECT 13.230 8.875 13.390 9.480 ;
      RECT 13.845 1.085 14.055 1.375 ;
      RECT 13.845 3.085 14.055 3.375 ;
      RECT 13.845 5.085 14.055 5.375 ;
      RECT 13.845 7.085 14.055 7.375 ;
      RECT 13.845 9.085 14.055 9.375 ;
      RECT 13.870 0.480 14.030 1.085 ;
      RECT 13.870 1.375 14.030 1.480 ;
      RECT 13.870 2.480 14.030 3.085 ;
      RECT 13.870 3.375 14.030 3.480 ;
      RECT 13.870 4.480 14.030 5.085 ;
      RECT 13.870 5.375 14.030 5.480 ;
      RECT 13.870 6.480 14.030 7.085 ;
      RECT 13.870 7.375 14.030 7.480 ;
      RECT 13.870 8.480 14.030 9.085 ;
      RECT 13.870 9.375 14.030 9.480 ;
      RECT 14.045 21.235 14.255 21.525 ;
      RECT 14.070 20.630 14.230 21.235 ;
      RECT 14.070 21.525 14.230 21.630 ;
      RECT 14.390 1.680 14.790 2.080 ;
      RECT 14.390 3.680 14.790 4.080 ;
      RECT 14.390 5.680 14.790 6.080 ;
      RECT 14.390 7.680 14.790 8.080 ;
      RECT 14.390 9.680 14.790 10.080 ;
      RECT 14.410 10.600 14.710 10.940 ;
      RECT 14.485 0.585 14.695 0.875 ;
      RECT 14.485 2.585 14.695 2.875 ;
      RECT 14.485 4.585 14.695 4.875 ;
      RECT 14.485 6.585 14.695 6.875 ;
      RECT 14.485 8.585 14.695 8.875 ;
      RECT 14.510 0.480 14.670 0.585 ;
      RECT 14.510 0.875 14.670 1.480 ;
      RECT 14.510 2.480 14.670 2.585 ;
      RECT 14.510 2.875 14.670 3.480 ;
      RECT 14.510 4.480 14.670 4.585 ;
      RECT 14.510 4.875 14.670 5.480 ;
      RECT 14.510 6.480 14.670 6.585 ;
      RECT 14.510 6.875 14.670 7.480 ;
      RECT 14.510 8.480 14.670 8.585 ;
      RECT 14.510 8.875 14.670 9.480 ;
      RECT 15.125 1.085 15.335 1.375 ;
      RECT 15.125 3.085 15.335 3.375 ;
      RECT 15.125 5.085 15.335 5.375 ;
      RECT 15.125 7.085 15.335 7.375 ;
      RECT 15.125 9.085 15.335 9.375 ;
      RECT 15.150 0.480 15.310 1.085 ;
      RECT 15.150 1.375 15.310 1.480 ;
      RECT 15.150 2.480 15.310 3.085 ;
      RECT 15.150 3.375 15.310 3.480 ;
      RECT 15.150 4.480 15.310 5.085 ;
      RECT 15.150 5.375 15.310 5.480 ;
      RECT 15.150 6.480 15.310 7.085 ;
      RECT 15.150 7.375 15.310 7.480 ;
      RECT 15.150 8.480 15.310 9.085 ;
      RECT 15.150 9.375 15.310 9.480 ;
      RECT 15.425 20.735 15.635 21.025 ;
      RECT 15.450 20.630 15.610 20.735 ;
      RECT 15.450 21.025 15.610 21.630 ;
      RECT 15.605 11.235 15.815 11.525 ;
      RECT 15.630 11.130 15.790 11.235 ;
      RECT 15.630 11.525 15.790 12.130 ;
      RECT 15.765 0.585 15.975 0.875 ;
      RECT 15.765 2.585 15.975 2.875 ;
      RECT 15.765 4.585 15.975 4.875 ;
      RECT 15.765 6.585 15.975 6.875 ;
      RECT 15.765 8.585 15.975 8.875 ;
      RECT 15.790 0.480 15.950 0.585 ;
      RECT 15.790 0.875 15.950 1.480 ;
      RECT 15.790 2.480 15.950 2.585 ;
      RECT 15.790 2.875 15.950 3.480 ;
      RECT 15.790 4.480 15.950 4.585 ;
      RECT 15.790 4.875 15.950 5.480 ;
      RECT 15.790 6.480 15.950 6.585 ;
      RECT 15.790 6.875 15.950 7.480 ;
      RECT 15.790 8.480 15.950 8.585 ;
      RECT 15.790 8.875 15.950 9.480 ;
      RECT 16.405 1.085 16.615 1.375 ;
      RECT 16.405 3.085 16.615 3.375 ;
      RECT 16.405 5.085 16.615 5.375 ;
      RECT 16.405 7.085 16.615 7.375 ;
      RECT 16.405 9.085 16.615 9.375 ;
      RECT 16.430 0.480 16.590 1.085 ;
      RECT 16.430 1.375 16.590 1.480 ;
      RECT 16.430 2.480 16.590 3.085 ;
      RECT 16.430 3.375 16.590 3.480 ;
      RECT 16.430 4.480 16.590 5.085 ;
      RECT 16.430 5.375 16.590 5.480 ;
      RECT 16.430 6.480 16.590 7.085 ;
      RECT 16.430 7.375 16.590 7.480 ;
      RECT 16.430 8.480 16.590 9.085 ;
      RECT 16.430 9.375 16.590 9.480 ;
      RECT 16.485 11.735 16.695 12.025 ;
      RECT 16.510 11.130 16.670 11.735 ;
      RECT 16.510 12.025 16.670 12.130 ;
      RECT 16.680 21.790 17.080 22.190 ;
      RECT 16.950 1.680 17.350 2.080 ;
      RECT 16.950 3.680 17.350 4.080 ;
      RECT 16.950 5.680 17.350 6.080 ;
      RECT 16.950 7.680 17.350 8.080 ;
      RECT 16.950 9.680 17.350 10.080 ;
      RECT 17.045 0.585 17.255 0.875 ;
      RECT 17.045 2.585 17.255 2.875 ;
      RECT 17.045 4.585 17.255 4.875 ;
      RECT 17.045 6.585 17.255 6.875 ;
      RECT 17.045 8.585 17.255 8.875 ;
      RECT 17.070 0.480 17.230 0.585 ;
      RECT 17.070 0.875 17.230 1.480 ;
      RECT 17.070 2.480 17.230 2.585 ;
      RECT 17.070 2.875 17.230 3.480 ;
      RECT 17.070 4.480 17.230 4.585 ;
      RECT 17.070 4.875 17.230 5.480 ;
      RECT 17.070 6.480 17.230 6.585 ;
      RECT 17.070 6.875 17.230 7.480 ;
      RECT 17.070 8.480 17.230 8.585 ;
      RECT 17.070 8.875 17.230 9.480 ;
      RECT 17.685 1.085 17.895 1.375 ;
      RECT 17.685 3.085 17.895 3.375 ;
      RECT 17.685 5.085 17.895 5.375 ;
      RECT 17.685 7.085 17.895 7.375 ;
      RECT 17.685 9.085 17.895 9.375 ;
      RECT 17.710 0.480 17.870 1.085 ;
      RECT 17.710 1.375 17.870 1.480 ;
      RECT 17.710 2.480 17.870 3.085 ;
      RECT 17.710 3.375 17.870 3.480 ;
      RECT 17.710 4.480 17.870 5.085 ;
      RECT 17.710 5.375 17.870 5.480 ;
      RECT 17.710 6.480 17.870 7.085 ;
      RECT 17.710 7.375 17.870 7.480 ;
      RECT 17.710 8.480 17.870 9.085 ;
      RECT 17.710 9.375 17.870 9.480 ;
      RECT 17.790 10.600 18.090 10.940 ;
      RECT 17.925 21.235 18.135 21.525 ;
      RECT 17.950 20.630 18.110 21.235 ;
      RECT 17.950 21.525 18.110 21.630 ;
      RECT 18.325 0.585 18.535 0.875 ;
      RECT 18.325 2.585 18.535 2.875 ;
      RECT 18.325 4.585 18.535 4.875 ;
      RECT 18.325 6.585 18.535 6.875 ;
      RECT 18.325 8.585 18.535 8.875 ;
      RECT 18.350 0.480 18.510 0.585 ;
      RECT 18.350 0.875 18.510 1.480 ;
      RECT 18.350 2.480 18.510 2.585 ;
      RECT 18.350 2.875 18.510 3.480 ;
      RECT 18.350 4.480 18.510 4.585 ;
      RECT 18.350 4.875 18.510 5.480 ;
      RECT 18.350 6.480 18.510 6.585 ;
      RECT 18.350 6.875 18.510 7.480 ;
      RECT 18.350 8.480 18.510 8.585 ;
      RECT 18.350 8.875 18.510 9.480 ;
      RECT 18.965 1.085 19.175 1.375 ;
      RECT 18.965 3.085 19.175 3.375 ;
      RECT 18.965 5.085 19.175 5.375 ;
      RECT 18.965 7.085 19.175 7.375 ;
      RECT 18.965 9.085 19.175 9.375 ;
      RECT 18.985 11.235 19.195 11.525 ;
      RECT 18.990 0.480 19.150 1.085 ;
      RECT 18.990 1.375 19.150 1.480 ;
      RECT 18.990 2.480 19.150 3.085 ;
      RECT 18.990 3.375 19.150 3.480 ;
      RECT 18.990 4.480 19.150 5.085 ;
      RECT 18.990 5.375 19.150 5.480 ;
      RECT 18.990 6.480 19.150 7.085 ;
      RECT 18.990 7.375 19.150 7.480 ;
      RECT 18.990 8.480 19.150 9.085 ;
      RECT 18.990 9.375 19.150 9.480 ;
      RECT 19.010 11.130 19.170 11.235 ;
      RECT 19.010 11.525 19.170 12.130 ;
      RECT 19.305 20.735 19.515 21.025 ;
      RECT 19.330 20.630 19.490 20.735 ;
      RECT 19.330 21.025 19.490 21.630 ;
      RECT 19.510 1.680 19.910 2.080 ;
      RECT 19.510 3.680 19.910 4.080 ;
      RECT 19.510 5.680 19.910 6.080 ;
      RECT 19.510 7.680 19.910 8.080 ;
      RECT 19.510 9.680 19.910 10.080 ;
      RECT 19.605 0.585 19.815 0.875 ;
      RECT 19.605 2.585 19.815 2.875 ;
      RECT 19.605 4.585 19.815 4.875 ;
      RECT 19.605 6.585 19.815 6.875 ;
      RECT 19.605 8.585 19.815 8.875 ;
      RECT 19.630 0.480 19.790 0.585 ;
      RECT 19.630 0.875 19.790 1.480 ;
      RECT 19.630 2.480 19.790 2.585 ;
      RECT 19.630 2.875 19.790 3.480 ;
      RECT 19.630 4.480 19.790 4.585 ;
      RECT 19.630 4.875 19.790 5.480 ;
      RECT 19.630 6.480 19.790 6.585 ;
      RECT 19.630 6.875 19.790 7.480 ;
      RECT 19.630 8.480 19.790 8.585 ;
      RECT 19.630 8.875 19.790 9.480 ;
      RECT 19.865 11.735 20.075 12.025 ;
      RECT 19.890 11.130 20.050 11.735 ;
      RECT 19.890 12.025 20.050 12.130 ;
      RECT 20.245 1.085 20.455 1.375 ;
      RECT 20.245 3.085 20.455 3.375 ;
      RECT 20.245 5.085 20.455 5.375 ;
      RECT 20.245 7.085 20.455 7.375 ;
      RECT 20.245 9.085 20.455 9.375 ;
      RECT 20.270 0.480 20.430 1.085 ;
      RECT 20.270 1.375 20.430 1.480 ;
      RECT 20.270 2.480 20.430 3.085 ;
      RECT 20.270 3.375 20.430 3.480 ;
      RECT 20.270 4.480 20.430 5.085 ;
      RECT 20.270 5.375 20.430 5.480 ;
      RECT 20.270 6.480 20.430 7.085 ;
      RECT 20.270 7.375 20.430 7.480 ;
      RECT 20.270 8.480 20.430 9.085 ;
      RECT 20.270 9.375 20.430 9.480 ;
      RECT 20.610 22.820 20.910 23.160 ;
      RECT 20.745 11.235 20.955 11.525 ;
      RECT 20.770 11.130 20.930 11.235 ;
      RECT 20.770 11.525 20.930 12.130 ;
      RECT 20.885 0.585 21.095 0.875 ;
      RECT 20.885 2.585 21.095 2.875 ;
      RECT 20.885 4.585 21.095 4.875 ;
      RECT 20.885 6.585 21.095 6.875 ;
      RECT 20.885 8.585 21.095 8.875 ;
      RECT 20.910 0.480 21.070 0.585 ;
      RECT 20.910 0.875 21.070 1.480 ;
      RECT 20.910 2.480 21.070 2.585 ;
      RECT 20.910 2.875 21.070 3.480 ;
      RECT 20.910 4.480 21.070 4.585 ;
      RECT 20.910 4.875 21.070 5.480 ;
      RECT 20.910 6.480 21.070 6.585 ;
      RECT 20.910 6.875 21.070 7.480 ;
      RECT 20.910 8.480 21.070 8.585 ;
      RECT 20.910 8.875 21.070 9.480 ;
      RECT 21.525 1.085 21.735 1.375 ;
      RECT 21.525 3.085 21.735 3.375 ;
      RECT 21.525 5.085 21.735 5.375 ;
      RECT 21.525 7.085 21.735 7.375 ;
      RECT 21.525 9.085 21.735 9.375 ;
      RECT 21.550 0.480 21.710 1.085 ;
      RECT 21.550 1.375 21.710 1.480 ;
      RECT 21.550 2.480 21.710 3.085 ;
      RECT 21.550 3.375 21.710 3.480 ;
      RECT 21.550 4.480 21.710 5.085 ;
      RECT 21.550 5.375 21.710 5.480 ;
      RECT 21.550 6.480 21.710 7.085 ;
      RECT 21.550 7.375 21.710 7.480 ;
      RECT 21.550 8.480 21.710 9.085 ;
      RECT 21.550 9.375 21.710 9.480 ;
      RECT 21.805 22.235 22.015 22.525 ;
      RECT 21.830 20.630 21.990 22.235 ;
      RECT 21.830 22.525 21.990 22.630 ;
      RECT 22.070 1.680 22.470 2.080 ;
      RECT 22.070 3.680 22.470 4.080 ;
      RECT 22.070 5.680 22.470 6.080 ;
      RECT 22.070 7.680 22.470 8.080 ;
      RECT 22.070 9.680 22.470 10.080 ;
      RECT 22.165 0.585 22.375 0.875 ;
      RECT 22.165 2.585 22.375 2.875 ;
      RECT 22.165 4.585 22.375 4.875 ;
      RECT 22.165 6.585 22.375 6.875 ;
      RECT 22.165 8.585 22.375 8.875 ;
      RECT 22.190 0.480 22.350 0.585 ;
      RECT 22.190 0.875 22.350 1.480 ;
      RECT 22.190 2.480 22.350 2.585 ;
      RECT 22.190 2.875 22.350 3.480 ;
      RECT 22.190 4.480 22.350 4.585 ;
      RECT 22.190 4.875 22.350 5.480 ;
      RECT 22.190 6.480 22.350 6.585 ;
      RECT 22.190 6.875 22.350 7.480 ;
      RECT 22.190 8.480 22.350 8.585 ;
      RECT 22.190 8.875 22.350 9.480 ;
      RECT 22.685 20.735 22.895 21.025 ;
      RECT 22.710 20.630 22.870 20.735 ;
      RECT 22.710 21.025 22.870 22.630 ;
      RECT 22.805 1.085 23.015 1.375 ;
      RECT 22.805 3.085 23.015 3.375 ;
      RECT 22.805 5.085 23.015 5.375 ;
      RECT 22.805 7.085 23.015 7.375 ;
      RECT 22.805 9.085 23.015 9.375 ;
      RECT 22.830 0.480 22.990 1.085 ;
      RECT 22.830 1.375 22.990 1.480 ;
      RECT 22.830 2.480 22.990 3.085 ;
      RECT 22.830 3.375 22.990 3.480 ;
      RECT 22.830 4.480 22.990 5.085 ;
      RECT 22.830 5.375 22.990 5.480 ;
      RECT 22.830 6.480 22.990 7.085 ;
      RECT 22.830 7.375 22.990 7.480 ;
      RECT 22.830 8.480 22.990 9.085 ;
      RECT 22.830 9.375 22.990 9.480 ;
      RECT 23.445 0.585 23.655 0.875 ;
      RECT 23.445 2.585 23.655 2.875 ;
      RECT 23.445 4.585 23.655 4.875 ;
      RECT 23.445 6.585 23.655 6.875 ;
      RECT 23.445 8.585 23.655 8.875 ;
      RECT 23.470 0.480 23.630 0.585 ;
      RECT 23.470 0.875 23.630 1.480 ;
      RECT 23.470 2.480 23.630 2.585 ;
      RECT 23.470 2.875 23.630 3.480 ;
      RECT 23.470 4.480 23.630 4.585 ;
      RECT 23.470 4.875 23.630 5.480 ;
      RECT 23.470 6.480 23.630 6.585 ;
      RECT 23.470 6.875 23.630 7.480 ;
      RECT 23.470 8.480 23.630 8.585 ;
      RECT 23.470 8.875 23.630 9.480 ;
      RECT 23.990 22.820 24.290 23.160 ;
      RECT 25.185 22.235 25.395 22.525 ;
      RECT 25.210 20.630 25.370 22.235 ;
      RECT 25.210 22.525 25.370 22.630 ;
      RECT 26.065 20.735 26.275 21.025 ;
      RECT 26.090 20.630 26.250 20.735 ;
      RECT 26.090 21.025 26.250 22.630 ;
      RECT 26.420 0.980 26.880 1.240 ;
      RECT 26.420 8.895 26.880 9.155 ;
      RECT 26.450 0.910 26.850 0.980 ;
      RECT 26.450 1.240 26.850 1.310 ;
      RECT 26.450 8.825 26.850 8.895 ;
      RECT 26.450 9.155 26.850 9.225 ;
      RECT 27.370 24.820 27.670 25.160 ;
      RECT 28.565 24.235 28.775 24.525 ;
      RECT 28.590 20.630 28.750 24.235 ;
      RECT 28.590 24.525 28.750 24.630 ;
      RECT 32.945 20.735 33.155 21.025 ;
      RECT 32.970 20.630 33.130 20.735 ;
      RECT 32.970 21.025 33.130 24.630 ;
    LAYER Metal2 ;
      RECT 0.015 14.485 0.305 14.775 ;
      RECT 0.060 -0.145 0.260 14.485 ;
      RECT 0.060 14.775 0.260 30.385 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 0.560 11.140 0.960 11.540 ;
      RECT 0.560 18.700 0.960 19.100 ;
      RECT 0.560 26.260 0.960 26.660 ;
      RECT 0.660 3.980 0.860 11.140 ;
      RECT 0.660 11.540 0.860 18.700 ;
      RECT 0.660 19.100 0.860 26.260 ;
      RECT 3.300 -0.200 3.700 0.200 ;
      RECT 3.300 10.570 3.700 10.970 ;
      RECT 3.400 21.790 3.800 22.190 ;
      RECT 3.855 14.485 4.145 14.775 ;
      RECT 3.900 11.235 4.755 11.525 ;
      RECT 3.900 11.525 4.100 14.485 ;
      RECT 3.955 18.685 4.245 18.975 ;
      RECT 4.000 18.975 4.200 21.235 ;
      RECT 4.000 21.235 4.855 21.525 ;
      RECT 4.150 1.680 4.550 2.080 ;
      RECT 4.150 3.680 4.550 4.080 ;
      RECT 4.150 5.680 4.550 6.080 ;
      RECT 4.150 7.680 4.550 8.080 ;
      RECT 4.150 9.680 4.550 10.080 ;
      RECT 4.245 0.585 23.655 0.875 ;
      RECT 4.245 2.585 23.655 2.875 ;
      RECT 4.245 4.585 23.655 4.875 ;
      RECT 4.245 6.585 23.655 6.875 ;
      RECT 4.245 8.585 23.655 8.875 ;
      RECT 4.885 1.085 23.015 1.375 ;
      RECT 4.885 3.085 23.015 3.375 ;
      RECT 4.885 5.085 23.015 5.375 ;
      RECT 4.885 7.085 23.015 7.375 ;
      RECT 4.885 9.085 23.015 9.375 ;
      RECT 5.185 11.735 6.040 12.025 ;
      RECT 5.380 20.735 5.880 21.025 ;
      RECT 5.795 15.085 6.085 15.375 ;
      RECT 5.840 12.025 6.040 15.085 ;
      RECT 6.495 10.625 6.785 10.915 ;
      RECT 6.495 16.885 6.785 17.175 ;
      RECT 6.540 10.915 6.740 16.885 ;
      RECT 6.710 1.680 7.110 2.080 ;
      RECT 6.710 3.680 7.110 4.080 ;
      RECT 6.710 5.680 7.110 6.080 ;
      RECT 6.710 7.680 7.110 8.080 ;
      RECT 6.710 9.680 7.110 10.080 ;
      RECT 6.780 21.790 7.180 22.190 ;
      RECT 6.995 15.085 7.285 15.375 ;
      RECT 7.040 11.235 7.240 15.085 ;
      RECT 7.240 11.235 9.935 11.525 ;
      RECT 7.335 18.685 7.625 18.975 ;
      RECT 7.380 18.975 7.580 21.525 ;
      RECT 7.580 21.235 11.755 21.525 ;
      RECT 8.195 12.735 9.425 13.025 ;
      RECT 8.905 20.735 10.875 21.025 ;
      RECT 9.270 1.680 9.670 2.080 ;
      RECT 9.270 3.680 9.670 4.080 ;
      RECT 9.270 5.680 9.670 6.080 ;
      RECT 9.270 7.680 9.670 8.080 ;
      RECT 9.270 9.680 9.670 10.080 ;
      RECT 11.035 10.625 11.325 10.915 ;
      RECT 11.035 15.685 11.325 15.975 ;
      RECT 11.080 10.915 11.280 15.685 ;
      RECT 11.535 14.485 11.825 14.775 ;
      RECT 11.580 11.235 12.435 11.525 ;
      RECT 11.580 11.525 11.780 14.485 ;
      RECT 11.830 1.680 12.230 2.080 ;
      RECT 11.830 3.680 12.230 4.080 ;
      RECT 11.830 5.680 12.230 6.080 ;
      RECT 11.830 7.680 12.230 8.080 ;
      RECT 11.830 9.680 12.230 10.080 ;
      RECT 12.800 21.790 13.200 22.190 ;
      RECT 13.105 11.735 13.960 12.025 ;
      RECT 13.355 18.685 13.645 18.975 ;
      RECT 13.400 18.975 13.600 21.235 ;
      RECT 13.400 21.235 14.255 21.525 ;
      RECT 13.715 15.685 14.005 15.975 ;
      RECT 13.760 12.025 13.960 15.685 ;
      RECT 14.390 1.680 14.790 2.080 ;
      RECT 14.390 3.680 14.790 4.080 ;
      RECT 14.390 5.680 14.790 6.080 ;
      RECT 14.390 7.680 14.790 8.080 ;
      RECT 14.390 9.680 14.790 10.080 ;
      RECT 14.415 10.625 14.705 10.915 ;
      RECT 14.415 15.685 14.705 15.975 ;
      RECT 14.460 10.915 14.660 15.685 ;
      RECT 14.915 14.485 15.205 14.775 ;
      RECT 14.960 11.235 15.815 11.525 ;
      RECT 14.960 11.525 15.160 14.485 ;
      RECT 15.425 20.735 16.280 21.025 ;
      RECT 16.035 17.485 16.325 17.775 ;
      RECT 16.080 17.775 16.280 20.735 ;
      RECT 16.485 11.735 17.340 12.025 ;
      RECT 16.680 21.790 17.080 22.190 ;
      RECT 16.950 1.680 17.350 2.080 ;
      RECT 16.950 3.680 17.350 4.080 ;
      RECT 16.950 5.680 17.350 6.080 ;
      RECT 16.950 7.680 17.350 8.080 ;
      RECT 16.950 9.680 17.350 10.080 ;
      RECT 17.095 16.285 17.385 16.575 ;
      RECT 17.140 12.025 17.340 16.285 ;
      RECT 17.235 18.685 17.525 18.975 ;
      RECT 17.280 18.975 17.480 21.235 ;
      RECT 17.280 21.235 18.135 21.525 ;
      RECT 17.795 10.625 18.085 10.915 ;
      RECT 17.795 16.285 18.085 16.575 ;
      RECT 17.840 10.915 18.040 16.285 ;
      RECT 18.295 14.485 18.585 14.775 ;
      RECT 18.340 11.235 18.540 14.485 ;
      RECT 18.540 11.235 20.955 11.525 ;
      RECT 19.305 20.735 20.160 21.025 ;
      RECT 19.510 1.680 19.910 2.080 ;
      RECT 19.510 3.680 19.910 4.080 ;
      RECT 19.510 5.680 19.910 6.080 ;
      RECT 19.510 7.680 19.910 8.080 ;
      RECT 19.510 9.680 19.910 10.080 ;
      RECT 19.865 11.735 21.600 12.025 ;
      RECT 19.915 16.885 20.205 17.175 ;
      RECT 19.960 17.175 20.160 20.735 ;
      RECT 20.615 15.085 20.905 15.375 ;
      RECT 20.615 22.845 20.905 23.135 ;
      RECT 20.660 15.375 20.860 22.845 ;
      RECT 21.115 17.485 21.405 17.775 ;
      RECT 21.160 17.775 21.360 22.235 ;
      RECT 21.160 22.235 22.015 22.525 ;
      RECT 21.355 16.885 21.645 17.175 ;
      RECT 21.400 12.025 21.600 16.885 ;
      RECT 22.070 1.680 22.470 2.080 ;
      RECT 22.070 3.680 22.470 4.080 ;
      RECT 22.070 5.680 22.470 6.080 ;
      RECT 22.070 7.680 22.470 8.080 ;
      RECT 22.070 9.680 22.470 10.080 ;
      RECT 22.685 20.735 23.540 21.025 ;
      RECT 23.295 15.685 23.585 15.975 ;
      RECT 23.340 15.975 23.540 20.735 ;
      RECT 23.995 18.085 24.285 18.375 ;
      RECT 23.995 22.845 24.285 23.135 ;
      RECT 24.040 18.375 24.240 22.845 ;
      RECT 24.495 17.485 24.785 17.775 ;
      RECT 24.540 17.775 24.740 22.235 ;
      RECT 24.540 22.235 25.395 22.525 ;
      RECT 26.065 20.735 26.920 21.025 ;
      RECT 26.450 0.910 26.850 1.310 ;
      RECT 26.450 8.825 26.850 9.225 ;
      RECT 26.675 16.285 26.965 16.575 ;
      RECT 26.720 16.575 26.920 20.735 ;
      RECT 27.375 18.085 27.665 18.375 ;
      RECT 27.375 24.845 27.665 25.135 ;
      RECT 27.420 18.375 27.620 24.845 ;
      RECT 27.875 18.685 28.165 18.975 ;
      RECT 27.920 18.975 28.120 24.235 ;
      RECT 27.920 24.235 28.775 24.525 ;
      RECT 32.945 20.735 33.800 21.025 ;
      RECT 33.555 18.685 33.845 18.975 ;
      RECT 33.600 18.975 33.800 20.735 ;
      RECT 34.205 18.685 34.495 18.975 ;
      RECT 34.205 25.595 34.495 25.885 ;
      RECT 34.250 18.975 34.450 25.595 ;
      RECT 47.040 3.580 47.440 3.980 ;
      RECT 47.040 11.140 47.440 11.540 ;
      RECT 47.040 18.700 47.440 19.100 ;
      RECT 47.040 26.260 47.440 26.660 ;
      RECT 47.140 3.980 47.340 11.140 ;
      RECT 47.140 11.540 47.340 18.700 ;
      RECT 47.140 19.100 47.340 26.260 ;
      RECT 47.740 -0.145 47.940 30.385 ;
    LAYER Metal3 ;
      RECT 0.010 14.480 18.590 14.780 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 0.560 11.140 0.960 11.540 ;
      RECT 0.560 18.700 0.960 19.100 ;
      RECT 0.560 26.260 0.960 26.660 ;
      RECT 2.500 1.680 23.750 2.080 ;
      RECT 2.500 3.680 23.750 4.080 ;
      RECT 2.500 5.680 23.750 6.080 ;
      RECT 2.500 7.680 23.750 8.080 ;
      RECT 2.500 9.680 23.750 10.080 ;
      RECT 2.550 13.880 45.540 14.180 ;
      RECT 3.300 -0.200 3.700 0.200 ;
      RECT 3.300 10.570 3.700 10.970 ;
      RECT 3.350 0.585 23.550 0.875 ;
      RECT 3.350 2.585 23.550 2.875 ;
      RECT 3.350 4.585 23.550 4.875 ;
      RECT 3.350 6.585 23.550 6.875 ;
      RECT 3.350 8.585 23.550 8.875 ;
      RECT 3.400 21.790 3.800 22.190 ;
      RECT 3.450 19.280 45.540 19.580 ;
      RECT 3.950 18.680 45.540 18.980 ;
      RECT 4.990 1.085 24.250 1.375 ;
      RECT 4.990 3.085 24.550 3.375 ;
      RECT 4.990 5.085 24.550 5.375 ;
      RECT 4.990 7.085 24.550 7.375 ;
      RECT 4.990 9.085 24.550 9.375 ;
      RECT 5.430 20.680 5.830 21.080 ;
      RECT 5.790 15.080 20.910 15.380 ;
      RECT 6.490 16.880 45.350 17.180 ;
      RECT 6.780 21.790 7.180 22.190 ;
      RECT 9.120 12.680 9.520 13.080 ;
      RECT 10.570 20.680 10.970 21.080 ;
      RECT 11.030 15.680 23.590 15.980 ;
      RECT 12.800 21.790 13.200 22.190 ;
      RECT 16.030 17.480 24.790 17.780 ;
      RECT 16.680 21.790 17.080 22.190 ;
      RECT 17.090 16.280 43.650 16.580 ;
      RECT 23.990 18.080 27.750 18.380 ;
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
      RECT 3.300 10.570 3.700 10.970 ;
      RECT 3.350 0.200 3.650 8.875 ;
      RECT 3.350 10.970 3.650 14.180 ;
      RECT 3.400 21.790 3.800 22.190 ;
      RECT 3.450 19.280 3.750 21.790 ;
      RECT 3.650 0.580 6.550 0.880 ;
      RECT 5.430 20.680 5.830 21.080 ;
      RECT 5.480 19.280 5.780 20.680 ;
      RECT 6.780 21.790 7.180 22.190 ;
      RECT 6.830 19.280 7.130 21.790 ;
      RECT 9.120 12.680 9.520 13.080 ;
      RECT 9.170 13.080 9.470 14.180 ;
      RECT 10.570 20.680 10.970 21.080 ;
      RECT 10.620 13.880 10.920 20.680 ;
      RECT 12.800 21.790 13.200 22.190 ;
      RECT 12.850 19.280 13.150 21.790 ;
      RECT 16.680 21.790 17.080 22.190 ;
      RECT 16.730 19.280 17.030 21.790 ;
      RECT 24.250 1.085 24.550 9.375 ;
      RECT 27.450 8.825 27.750 18.430 ;
      RECT 43.300 16.230 43.700 16.630 ;
      RECT 45.050 14.430 45.350 17.230 ;
      RECT 45.100 14.280 45.300 14.430 ;
      RECT 47.040 3.580 47.440 3.980 ;
      RECT 47.040 11.140 47.440 11.540 ;
      RECT 47.040 18.700 47.440 19.100 ;
    LAYER Metal5 ;
      RECT 2.390 13.730 3.010 14.430 ;
      RECT 6.100 0.480 33.300 27.680 ;
      RECT 35.600 10.530 43.800 18.730 ;
      RECT 44.890 14.280 45.510 14.980 ;
    LAYER TopMetal1 ;
      RECT 1.880 13.260 7.100 14.900 ;
      RECT 7.100 1.480 32.300 26.680 ;
      RECT 36.550 11.480 42.850 17.780 ;
      RECT 42.850 13.810 46.020 15.450 ;
  END
END gtl_tail_5m

END LIBRARY
