VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_tap_bcml_2m
  CLASS BLOCK ;
  FOREIGN gtl_tap_bcml_2m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 22.560 BY 7.560 ;
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.955 4.485 8.705 4.885 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.855 4.485 15.605 4.885 ;
    END
  END OUTN
  PIN DP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.315 0.830 1.515 1.635 ;
    END
  END DP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.045 0.830 21.245 1.635 ;
    END
  END DN
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.680 3.350 11.880 3.750 ;
    END
  END E
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 18.720 3.560 22.560 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 22.560 0.220 ;
        RECT 0.000 7.340 22.560 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.250 1.400 1.580 1.700 ;
      RECT 1.300 0.220 1.460 1.220 ;
      RECT 1.300 2.060 1.460 3.560 ;
      RECT 1.760 0.480 2.020 1.400 ;
      RECT 1.760 1.400 2.780 1.700 ;
      RECT 1.760 1.700 2.020 3.240 ;
      RECT 2.320 0.220 2.480 1.220 ;
      RECT 2.320 2.060 2.480 3.560 ;
      RECT 2.780 0.480 3.040 3.240 ;
      RECT 3.040 1.400 3.580 1.700 ;
      RECT 3.340 0.220 3.500 1.220 ;
      RECT 3.340 2.060 3.500 3.560 ;
      RECT 6.855 2.295 8.805 2.535 ;
      RECT 6.905 4.565 8.755 4.805 ;
      RECT 7.480 2.770 8.180 4.325 ;
      RECT 13.755 2.295 15.705 2.535 ;
      RECT 13.805 4.565 15.655 4.805 ;
      RECT 14.380 2.770 15.080 4.325 ;
      RECT 18.980 1.400 20.540 1.700 ;
      RECT 19.060 0.220 19.220 1.220 ;
      RECT 19.060 2.060 19.220 3.560 ;
      RECT 19.520 0.480 19.780 1.400 ;
      RECT 19.520 1.700 19.780 3.240 ;
      RECT 20.080 0.220 20.240 1.220 ;
      RECT 20.080 2.060 20.240 3.560 ;
      RECT 20.540 0.480 20.800 3.240 ;
      RECT 20.980 1.400 21.310 1.700 ;
      RECT 21.100 0.220 21.260 1.220 ;
      RECT 21.100 2.060 21.260 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.270 1.425 1.315 1.635 ;
      RECT 1.515 1.425 1.560 1.635 ;
      RECT 2.525 1.425 2.815 1.635 ;
      RECT 2.570 1.635 2.770 2.315 ;
      RECT 2.570 2.315 8.410 2.515 ;
      RECT 6.905 2.770 8.755 4.325 ;
      RECT 6.905 4.565 8.755 4.805 ;
      RECT 6.960 2.310 7.250 2.315 ;
      RECT 6.960 2.515 7.250 2.520 ;
      RECT 8.410 2.310 8.700 2.520 ;
      RECT 13.805 2.770 15.655 4.325 ;
      RECT 13.805 4.565 15.655 4.805 ;
      RECT 13.860 2.310 14.150 2.315 ;
      RECT 13.860 2.315 19.790 2.515 ;
      RECT 13.860 2.515 14.150 2.520 ;
      RECT 15.310 2.310 15.600 2.315 ;
      RECT 15.310 2.515 15.600 2.520 ;
      RECT 19.745 1.425 20.035 1.635 ;
      RECT 19.790 1.635 19.990 2.515 ;
      RECT 21.000 1.425 21.045 1.635 ;
      RECT 21.245 1.425 21.290 1.635 ;
      RECT 21.600 3.580 22.000 3.980 ;
      RECT 22.300 -0.145 22.500 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 7.185 3.350 10.680 3.750 ;
      RECT 11.880 3.350 15.375 3.750 ;
      RECT 21.600 3.580 22.000 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 22.000 3.980 ;
  END
END gtl_tap_bcml_2m

END LIBRARY
