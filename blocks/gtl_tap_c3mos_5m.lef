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
        RECT 7.430 4.580 11.610 4.980 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.830 4.580 18.010 4.980 ;
    END
  END OUTN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.255 0.830 1.455 1.635 ;
    END
  END DP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 23.985 0.830 24.185 1.635 ;
    END
  END DN
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.120 2.580 13.320 2.980 ;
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
      RECT 1.190 1.400 1.520 1.700 ;
      RECT 1.240 0.220 1.400 1.220 ;
      RECT 1.240 2.060 1.400 3.560 ;
      RECT 1.700 0.480 1.960 1.400 ;
      RECT 1.700 1.400 4.760 1.700 ;
      RECT 1.700 1.700 1.960 3.240 ;
      RECT 2.260 0.220 2.420 1.220 ;
      RECT 2.260 2.060 2.420 3.560 ;
      RECT 2.720 0.480 2.980 1.400 ;
      RECT 2.720 1.700 2.980 3.240 ;
      RECT 3.280 0.220 3.440 1.220 ;
      RECT 3.280 2.060 3.440 3.560 ;
      RECT 3.740 0.480 4.000 1.400 ;
      RECT 3.740 1.700 4.000 3.240 ;
      RECT 4.300 0.220 4.460 1.220 ;
      RECT 4.300 2.060 4.460 3.560 ;
      RECT 4.760 0.480 5.020 3.240 ;
      RECT 5.020 1.400 5.500 1.700 ;
      RECT 5.320 0.220 5.480 1.220 ;
      RECT 5.320 2.060 5.480 3.560 ;
      RECT 6.820 1.180 12.220 1.480 ;
      RECT 6.865 2.635 7.075 2.925 ;
      RECT 6.890 1.780 7.050 2.635 ;
      RECT 6.890 2.925 7.050 5.780 ;
      RECT 7.375 4.635 7.585 4.925 ;
      RECT 7.400 1.780 7.560 4.635 ;
      RECT 7.400 4.925 7.560 5.780 ;
      RECT 7.885 2.635 8.095 2.925 ;
      RECT 7.910 1.780 8.070 2.635 ;
      RECT 7.910 2.925 8.070 5.780 ;
      RECT 8.395 4.635 8.605 4.925 ;
      RECT 8.420 1.780 8.580 4.635 ;
      RECT 8.420 4.925 8.580 5.780 ;
      RECT 8.905 2.635 9.115 2.925 ;
      RECT 8.930 1.780 9.090 2.635 ;
      RECT 8.930 2.925 9.090 5.780 ;
      RECT 9.415 4.635 9.625 4.925 ;
      RECT 9.440 1.780 9.600 4.635 ;
      RECT 9.440 4.925 9.600 5.780 ;
      RECT 9.925 2.635 10.135 2.925 ;
      RECT 9.950 1.780 10.110 2.635 ;
      RECT 9.950 2.925 10.110 5.780 ;
      RECT 10.435 4.635 10.645 4.925 ;
      RECT 10.460 1.780 10.620 4.635 ;
      RECT 10.460 4.925 10.620 5.780 ;
      RECT 10.945 2.635 11.155 2.925 ;
      RECT 10.970 1.780 11.130 2.635 ;
      RECT 10.970 2.925 11.130 5.780 ;
      RECT 11.455 4.635 11.665 4.925 ;
      RECT 11.480 1.780 11.640 4.635 ;
      RECT 11.480 4.925 11.640 5.780 ;
      RECT 11.965 2.635 12.175 2.925 ;
      RECT 11.990 1.780 12.150 2.635 ;
      RECT 11.990 2.925 12.150 5.780 ;
      RECT 13.220 1.180 18.620 1.480 ;
      RECT 13.265 2.635 13.475 2.925 ;
      RECT 13.290 1.780 13.450 2.635 ;
      RECT 13.290 2.925 13.450 5.780 ;
      RECT 13.775 4.635 13.985 4.925 ;
      RECT 13.800 1.780 13.960 4.635 ;
      RECT 13.800 4.925 13.960 5.780 ;
      RECT 14.285 2.635 14.495 2.925 ;
      RECT 14.310 1.780 14.470 2.635 ;
      RECT 14.310 2.925 14.470 5.780 ;
      RECT 14.795 4.635 15.005 4.925 ;
      RECT 14.820 1.780 14.980 4.635 ;
      RECT 14.820 4.925 14.980 5.780 ;
      RECT 15.305 2.635 15.515 2.925 ;
      RECT 15.330 1.780 15.490 2.635 ;
      RECT 15.330 2.925 15.490 5.780 ;
      RECT 15.815 4.635 16.025 4.925 ;
      RECT 15.840 1.780 16.000 4.635 ;
      RECT 15.840 4.925 16.000 5.780 ;
      RECT 16.325 2.635 16.535 2.925 ;
      RECT 16.350 1.780 16.510 2.635 ;
      RECT 16.350 2.925 16.510 5.780 ;
      RECT 16.835 4.635 17.045 4.925 ;
      RECT 16.860 1.780 17.020 4.635 ;
      RECT 16.860 4.925 17.020 5.780 ;
      RECT 17.345 2.635 17.555 2.925 ;
      RECT 17.370 1.780 17.530 2.635 ;
      RECT 17.370 2.925 17.530 5.780 ;
      RECT 17.855 4.635 18.065 4.925 ;
      RECT 17.880 1.780 18.040 4.635 ;
      RECT 17.880 4.925 18.040 5.780 ;
      RECT 18.365 2.635 18.575 2.925 ;
      RECT 18.390 1.780 18.550 2.635 ;
      RECT 18.390 2.925 18.550 5.780 ;
      RECT 19.940 1.400 23.480 1.700 ;
      RECT 19.960 0.220 20.120 1.220 ;
      RECT 19.960 2.060 20.120 3.560 ;
      RECT 20.420 0.480 20.680 1.400 ;
      RECT 20.420 1.700 20.680 3.240 ;
      RECT 20.980 0.220 21.140 1.220 ;
      RECT 20.980 2.060 21.140 3.560 ;
      RECT 21.440 0.480 21.700 1.400 ;
      RECT 21.440 1.700 21.700 3.240 ;
      RECT 22.000 0.220 22.160 1.220 ;
      RECT 22.000 2.060 22.160 3.560 ;
      RECT 22.460 0.480 22.720 1.400 ;
      RECT 22.460 1.700 22.720 3.240 ;
      RECT 23.020 0.220 23.180 1.220 ;
      RECT 23.020 2.060 23.180 3.560 ;
      RECT 23.480 0.480 23.740 3.240 ;
      RECT 23.920 1.400 24.250 1.700 ;
      RECT 24.040 0.220 24.200 1.220 ;
      RECT 24.040 2.060 24.200 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.210 1.425 1.255 1.635 ;
      RECT 1.455 1.425 1.500 1.635 ;
      RECT 3.455 1.425 6.825 1.430 ;
      RECT 3.455 1.430 3.745 1.635 ;
      RECT 3.500 1.230 6.825 1.425 ;
      RECT 6.825 1.225 7.115 1.425 ;
      RECT 6.825 1.425 7.115 1.435 ;
      RECT 6.865 2.635 12.175 2.925 ;
      RECT 7.375 4.635 11.665 4.925 ;
      RECT 13.265 2.635 18.575 2.925 ;
      RECT 13.775 4.635 18.065 4.925 ;
      RECT 18.325 1.225 18.615 1.430 ;
      RECT 18.325 1.430 18.615 1.435 ;
      RECT 18.615 1.230 21.695 1.430 ;
      RECT 21.695 1.230 21.940 1.425 ;
      RECT 21.695 1.425 21.985 1.635 ;
      RECT 23.940 1.425 23.985 1.635 ;
      RECT 24.185 1.425 24.230 1.635 ;
      RECT 24.480 3.580 24.880 3.980 ;
      RECT 25.180 -0.145 25.380 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 6.970 2.580 12.120 2.980 ;
      RECT 13.320 2.580 18.470 2.980 ;
      RECT 24.480 3.580 24.880 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 24.880 3.980 ;
  END
END gtl_tap_c3mos_5m

END LIBRARY
