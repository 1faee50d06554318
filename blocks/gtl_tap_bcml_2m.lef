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
        RECT 1.340 0.830 1.540 1.635 ;
    END
  END DP
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 21.020 0.830 21.220 1.635 ;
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
      RECT 1.190 1.400 1.630 1.660 ;
      RECT 1.300 0.220 1.460 1.220 ;
      RECT 1.300 2.060 1.460 3.560 ;
      RECT 1.810 0.480 1.970 1.400 ;
      RECT 1.810 1.400 2.830 1.660 ;
      RECT 1.810 1.660 1.970 3.240 ;
      RECT 2.320 0.220 2.480 1.220 ;
      RECT 2.320 2.060 2.480 3.560 ;
      RECT 2.830 0.480 2.990 3.240 ;
      RECT 3.340 0.220 3.500 1.220 ;
      RECT 3.340 2.060 3.500 3.560 ;
      RECT 6.855 2.295 8.805 2.535 ;
      RECT 6.905 4.565 8.755 4.805 ;
      RECT 7.480 2.770 8.180 4.325 ;
      RECT 13.755 2.295 15.705 2.535 ;
      RECT 13.805 4.565 15.655 4.805 ;
      RECT 14.380 2.770 15.080 4.325 ;
      RECT 19.060 0.220 19.220 1.220 ;
      RECT 19.060 2.060 19.220 3.560 ;
      RECT 19.570 0.480 19.730 1.400 ;
      RECT 19.570 1.400 20.590 1.660 ;
      RECT 19.570 1.660 19.730 3.240 ;
      RECT 20.080 0.220 20.240 1.220 ;
      RECT 20.080 2.060 20.240 3.560 ;
      RECT 20.590 0.480 20.750 3.240 ;
      RECT 20.930 1.400 21.370 1.660 ;
      RECT 21.100 0.220 21.260 1.220 ;
      RECT 21.100 2.060 21.260 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.295 1.425 1.340 1.635 ;
      RECT 1.540 1.425 1.585 1.635 ;
      RECT 2.255 1.425 2.545 1.635 ;
      RECT 2.300 1.635 2.500 2.315 ;
      RECT 2.300 2.315 8.410 2.515 ;
      RECT 6.905 2.770 8.755 4.325 ;
      RECT 6.905 4.565 8.755 4.805 ;
      RECT 6.960 2.310 7.250 2.315 ;
      RECT 6.960 2.515 7.250 2.520 ;
      RECT 8.410 2.310 8.700 2.520 ;
      RECT 13.805 2.770 15.655 4.325 ;
      RECT 13.805 4.565 15.655 4.805 ;
      RECT 13.860 2.310 14.150 2.315 ;
      RECT 13.860 2.315 20.060 2.515 ;
      RECT 13.860 2.515 14.150 2.520 ;
      RECT 15.310 2.310 15.600 2.315 ;
      RECT 15.310 2.515 15.600 2.520 ;
      RECT 20.015 1.425 20.305 1.635 ;
      RECT 20.060 1.635 20.260 2.515 ;
      RECT 20.975 1.425 21.020 1.635 ;
      RECT 21.220 1.425 21.265 1.635 ;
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
