VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_tap_bcml_5m
  CLASS BLOCK ;
  FOREIGN gtl_tap_bcml_5m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 30.240 BY 7.560 ;
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.945 4.595 12.545 4.995 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.695 4.595 21.295 4.995 ;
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
        RECT 28.785 0.830 28.985 1.635 ;
    END
  END DN
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.520 3.350 15.720 3.750 ;
    END
  END E
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 24.480 3.560 30.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.240 0.220 ;
        RECT 0.000 7.340 30.240 7.780 ;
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
      RECT 8.845 2.295 12.645 2.535 ;
      RECT 8.895 4.575 12.595 5.015 ;
      RECT 9.470 2.770 10.170 4.325 ;
      RECT 11.320 2.770 12.020 4.325 ;
      RECT 17.595 2.295 21.395 2.535 ;
      RECT 17.645 4.575 21.345 5.015 ;
      RECT 18.220 2.770 18.920 4.325 ;
      RECT 20.070 2.770 20.770 4.325 ;
      RECT 24.740 1.400 28.280 1.700 ;
      RECT 24.760 0.220 24.920 1.220 ;
      RECT 24.760 2.060 24.920 3.560 ;
      RECT 25.220 0.480 25.480 1.400 ;
      RECT 25.220 1.700 25.480 3.240 ;
      RECT 25.780 0.220 25.940 1.220 ;
      RECT 25.780 2.060 25.940 3.560 ;
      RECT 26.240 0.480 26.500 1.400 ;
      RECT 26.240 1.700 26.500 3.240 ;
      RECT 26.800 0.220 26.960 1.220 ;
      RECT 26.800 2.060 26.960 3.560 ;
      RECT 27.260 0.480 27.520 1.400 ;
      RECT 27.260 1.700 27.520 3.240 ;
      RECT 27.820 0.220 27.980 1.220 ;
      RECT 27.820 2.060 27.980 3.560 ;
      RECT 28.280 0.480 28.540 3.240 ;
      RECT 28.720 1.400 29.050 1.700 ;
      RECT 28.840 0.220 29.000 1.220 ;
      RECT 28.840 2.060 29.000 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.210 1.425 1.255 1.635 ;
      RECT 1.455 1.425 1.500 1.635 ;
      RECT 3.455 1.425 3.745 1.635 ;
      RECT 3.500 1.635 3.700 2.315 ;
      RECT 3.500 2.315 12.250 2.515 ;
      RECT 8.895 2.770 12.595 4.325 ;
      RECT 8.895 4.575 12.595 5.015 ;
      RECT 8.950 2.310 9.240 2.315 ;
      RECT 8.950 2.515 9.240 2.520 ;
      RECT 12.250 2.310 12.540 2.520 ;
      RECT 17.645 2.770 21.345 4.325 ;
      RECT 17.645 4.575 21.345 5.015 ;
      RECT 17.700 2.310 17.990 2.315 ;
      RECT 17.700 2.315 26.540 2.515 ;
      RECT 17.700 2.515 17.990 2.520 ;
      RECT 21.000 2.310 21.290 2.315 ;
      RECT 21.000 2.515 21.290 2.520 ;
      RECT 26.495 1.425 26.785 1.635 ;
      RECT 26.540 1.635 26.740 2.515 ;
      RECT 28.740 1.425 28.785 1.635 ;
      RECT 28.985 1.425 29.030 1.635 ;
      RECT 29.280 3.580 29.680 3.980 ;
      RECT 29.980 -0.145 30.180 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 9.175 3.350 14.520 3.750 ;
      RECT 15.720 3.350 21.065 3.750 ;
      RECT 29.280 3.580 29.680 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 29.680 3.980 ;
  END
END gtl_tap_bcml_5m

END LIBRARY
