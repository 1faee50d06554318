VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_tap_c3mos_5m
  CLASS BLOCK ;
  FOREIGN gtl_tap_c3mos_5m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 25.440 BY 7.560 ;
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.430 4.080 11.610 4.480 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.830 4.080 18.010 4.480 ;
    END
  END OUTN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.280 0.830 1.480 1.635 ;
    END
  END DP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.960 0.830 24.160 1.635 ;
    END
  END DN
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.120 3.080 13.320 3.480 ;
    END
  END E
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 19.680 3.560 25.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 25.440 0.220 ;
        RECT 0.000 7.340 25.440 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.130 1.400 1.570 1.660 ;
      RECT 1.240 0.220 1.400 1.220 ;
      RECT 1.240 2.060 1.400 3.560 ;
      RECT 1.750 0.480 1.910 1.400 ;
      RECT 1.750 1.400 4.810 1.660 ;
      RECT 1.750 1.660 1.910 3.240 ;
      RECT 2.260 0.220 2.420 1.220 ;
      RECT 2.260 2.060 2.420 3.560 ;
      RECT 2.770 0.480 2.930 1.400 ;
      RECT 2.770 1.660 2.930 3.240 ;
      RECT 3.280 0.220 3.440 1.220 ;
      RECT 3.280 2.060 3.440 3.560 ;
      RECT 3.790 0.480 3.950 1.400 ;
      RECT 3.790 1.660 3.950 3.240 ;
      RECT 4.300 0.220 4.460 1.220 ;
      RECT 4.300 2.060 4.460 3.560 ;
      RECT 4.810 0.480 4.970 3.240 ;
      RECT 5.320 0.220 5.480 1.220 ;
      RECT 5.320 2.060 5.480 3.560 ;
      RECT 6.820 2.180 12.220 2.480 ;
      RECT 6.865 3.135 7.075 3.425 ;
      RECT 6.890 2.780 7.050 3.135 ;
      RECT 6.890 3.425 7.050 4.780 ;
      RECT 7.375 4.135 7.585 4.425 ;
      RECT 7.400 2.780 7.560 4.135 ;
      RECT 7.400 4.425 7.560 4.780 ;
      RECT 7.885 3.135 8.095 3.425 ;
      RECT 7.910 2.780 8.070 3.135 ;
      RECT 7.910 3.425 8.070 4.780 ;
      RECT 8.395 4.135 8.605 4.425 ;
      RECT 8.420 2.780 8.580 4.135 ;
      RECT 8.420 4.425 8.580 4.780 ;
      RECT 8.905 3.135 9.115 3.425 ;
      RECT 8.930 2.780 9.090 3.135 ;
      RECT 8.930 3.425 9.090 4.780 ;
      RECT 9.415 4.135 9.625 4.425 ;
      RECT 9.440 2.780 9.600 4.135 ;
      RECT 9.440 4.425 9.600 4.780 ;
      RECT 9.925 3.135 10.135 3.425 ;
      RECT 9.950 2.780 10.110 3.135 ;
      RECT 9.950 3.425 10.110 4.780 ;
      RECT 10.435 4.135 10.645 4.425 ;
      RECT 10.460 2.780 10.620 4.135 ;
      RECT 10.460 4.425 10.620 4.780 ;
      RECT 10.945 3.135 11.155 3.425 ;
      RECT 10.970 2.780 11.130 3.135 ;
      RECT 10.970 3.425 11.130 4.780 ;
      RECT 11.455 4.135 11.665 4.425 ;
      RECT 11.480 2.780 11.640 4.135 ;
      RECT 11.480 4.425 11.640 4.780 ;
      RECT 11.965 3.135 12.175 3.425 ;
      RECT 11.990 2.780 12.150 3.135 ;
      RECT 11.990 3.425 12.150 4.780 ;
      RECT 13.220 2.180 18.620 2.480 ;
      RECT 13.265 3.135 13.475 3.425 ;
      RECT 13.290 2.780 13.450 3.135 ;
      RECT 13.290 3.425 13.450 4.780 ;
      RECT 13.775 4.135 13.985 4.425 ;
      RECT 13.800 2.780 13.960 4.135 ;
      RECT 13.800 4.425 13.960 4.780 ;
      RECT 14.285 3.135 14.495 3.425 ;
      RECT 14.310 2.780 14.470 3.135 ;
      RECT 14.310 3.425 14.470 4.780 ;
      RECT 14.795 4.135 15.005 4.425 ;
      RECT 14.820 2.780 14.980 4.135 ;
      RECT 14.820 4.425 14.980 4.780 ;
      RECT 15.305 3.135 15.515 3.425 ;
      RECT 15.330 2.780 15.490 3.135 ;
      RECT 15.330 3.425 15.490 4.780 ;
      RECT 15.815 4.135 16.025 4.425 ;
      RECT 15.840 2.780 16.000 4.135 ;
      RECT 15.840 4.425 16.000 4.780 ;
      RECT 16.325 3.135 16.535 3.425 ;
      RECT 16.350 2.780 16.510 3.135 ;
      RECT 16.350 3.425 16.510 4.780 ;
      RECT 16.835 4.135 17.045 4.425 ;
      RECT 16.860 2.780 17.020 4.135 ;
      RECT 16.860 4.425 17.020 4.780 ;
      RECT 17.345 3.135 17.555 3.425 ;
      RECT 17.370 2.780 17.530 3.135 ;
      RECT 17.370 3.425 17.530 4.780 ;
      RECT 17.855 4.135 18.065 4.425 ;
      RECT 17.880 2.780 18.040 4.135 ;
      RECT 17.880 4.425 18.040 4.780 ;
      RECT 18.365 3.135 18.575 3.425 ;
      RECT 18.390 2.780 18.550 3.135 ;
      RECT 18.390 3.425 18.550 4.780 ;
      RECT 19.960 0.220 20.120 1.220 ;
      RECT 19.960 2.060 20.120 3.560 ;
      RECT 20.470 0.480 20.630 1.400 ;
      RECT 20.470 1.400 23.530 1.660 ;
      RECT 20.470 1.660 20.630 3.240 ;
      RECT 20.980 0.220 21.140 1.220 ;
      RECT 20.980 2.060 21.140 3.560 ;
      RECT 21.490 0.480 21.650 1.400 ;
      RECT 21.490 1.660 21.650 3.240 ;
      RECT 22.000 0.220 22.160 1.220 ;
      RECT 22.000 2.060 22.160 3.560 ;
      RECT 22.510 0.480 22.670 1.400 ;
      RECT 22.510 1.660 22.670 3.240 ;
      RECT 23.020 0.220 23.180 1.220 ;
      RECT 23.020 2.060 23.180 3.560 ;
      RECT 23.530 0.480 23.690 3.240 ;
      RECT 23.870 1.400 24.310 1.660 ;
      RECT 24.040 0.220 24.200 1.220 ;
      RECT 24.040 2.060 24.200 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.235 1.425 1.280 1.635 ;
      RECT 1.480 1.425 1.525 1.635 ;
      RECT 3.215 1.425 3.505 1.635 ;
      RECT 3.260 1.635 3.460 2.230 ;
      RECT 3.260 2.230 6.825 2.430 ;
      RECT 6.825 2.225 7.115 2.435 ;
      RECT 6.865 3.135 12.175 3.425 ;
      RECT 7.375 4.135 11.665 4.425 ;
      RECT 13.265 3.135 18.575 3.425 ;
      RECT 13.775 4.135 18.065 4.425 ;
      RECT 18.325 2.225 18.615 2.230 ;
      RECT 18.325 2.230 18.615 2.435 ;
      RECT 18.615 2.230 21.980 2.430 ;
      RECT 21.935 1.425 22.225 1.635 ;
      RECT 21.980 1.635 22.180 2.430 ;
      RECT 23.915 1.425 23.960 1.635 ;
      RECT 24.160 1.425 24.205 1.635 ;
      RECT 24.480 3.580 24.880 3.980 ;
      RECT 25.180 -0.145 25.380 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 6.970 3.080 12.120 3.480 ;
      RECT 13.320 3.080 18.470 3.480 ;
      RECT 24.480 3.580 24.880 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 24.880 3.980 ;
  END
END gtl_tap_c3mos_5m

END LIBRARY
