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
        RECT 1.280 0.830 1.480 1.635 ;
    END
  END DP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.760 0.830 28.960 1.635 ;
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
      RECT 8.845 2.295 12.645 2.535 ;
      RECT 8.895 4.575 12.595 5.015 ;
      RECT 9.470 2.770 10.170 4.325 ;
      RECT 11.320 2.770 12.020 4.325 ;
      RECT 17.595 2.295 21.395 2.535 ;
      RECT 17.645 4.575 21.345 5.015 ;
      RECT 18.220 2.770 18.920 4.325 ;
      RECT 20.070 2.770 20.770 4.325 ;
      RECT 24.760 0.220 24.920 1.220 ;
      RECT 24.760 2.060 24.920 3.560 ;
      RECT 25.270 0.480 25.430 1.400 ;
      RECT 25.270 1.400 28.330 1.660 ;
      RECT 25.270 1.660 25.430 3.240 ;
      RECT 25.780 0.220 25.940 1.220 ;
      RECT 25.780 2.060 25.940 3.560 ;
      RECT 26.290 0.480 26.450 1.400 ;
      RECT 26.290 1.660 26.450 3.240 ;
      RECT 26.800 0.220 26.960 1.220 ;
      RECT 26.800 2.060 26.960 3.560 ;
      RECT 27.310 0.480 27.470 1.400 ;
      RECT 27.310 1.660 27.470 3.240 ;
      RECT 27.820 0.220 27.980 1.220 ;
      RECT 27.820 2.060 27.980 3.560 ;
      RECT 28.330 0.480 28.490 3.240 ;
      RECT 28.670 1.400 29.110 1.660 ;
      RECT 28.840 0.220 29.000 1.220 ;
      RECT 28.840 2.060 29.000 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.235 1.425 1.280 1.635 ;
      RECT 1.480 1.425 1.525 1.635 ;
      RECT 3.215 1.425 3.505 1.635 ;
      RECT 3.260 1.635 3.460 2.315 ;
      RECT 3.260 2.315 12.250 2.515 ;
      RECT 8.895 2.770 12.595 4.325 ;
      RECT 8.895 4.575 12.595 5.015 ;
      RECT 8.950 2.310 9.240 2.315 ;
      RECT 8.950 2.515 9.240 2.520 ;
      RECT 12.250 2.310 12.540 2.520 ;
      RECT 17.645 2.770 21.345 4.325 ;
      RECT 17.645 4.575 21.345 5.015 ;
      RECT 17.700 2.310 17.990 2.315 ;
      RECT 17.700 2.315 26.780 2.515 ;
      RECT 17.700 2.515 17.990 2.520 ;
      RECT 21.000 2.310 21.290 2.315 ;
      RECT 21.000 2.515 21.290 2.520 ;
      RECT 26.735 1.425 27.025 1.635 ;
      RECT 26.780 1.635 26.980 2.515 ;
      RECT 28.715 1.425 28.760 1.635 ;
      RECT 28.960 1.425 29.005 1.635 ;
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
