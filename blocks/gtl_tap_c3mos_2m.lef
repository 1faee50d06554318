VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_tap_c3mos_2m
  CLASS BLOCK ;
  FOREIGN gtl_tap_c3mos_2m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.640 BY 7.560 ;
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.580 4.080 9.720 4.480 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.920 4.080 13.060 4.480 ;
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
        RECT 19.160 0.830 19.360 1.635 ;
    END
  END DN
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.720 3.080 10.920 3.480 ;
    END
  END E
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.760 4.000 ;
        RECT 14.880 3.560 20.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.640 0.220 ;
        RECT 0.000 7.340 20.640 7.780 ;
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
      RECT 6.970 2.180 9.820 2.480 ;
      RECT 7.015 3.135 7.225 3.425 ;
      RECT 7.040 2.780 7.200 3.135 ;
      RECT 7.040 3.425 7.200 4.780 ;
      RECT 7.525 4.135 7.735 4.425 ;
      RECT 7.550 2.780 7.710 4.135 ;
      RECT 7.550 4.425 7.710 4.780 ;
      RECT 8.035 3.135 8.245 3.425 ;
      RECT 8.060 2.780 8.220 3.135 ;
      RECT 8.060 3.425 8.220 4.780 ;
      RECT 8.545 4.135 8.755 4.425 ;
      RECT 8.570 2.780 8.730 4.135 ;
      RECT 8.570 4.425 8.730 4.780 ;
      RECT 9.055 3.135 9.265 3.425 ;
      RECT 9.080 2.780 9.240 3.135 ;
      RECT 9.080 3.425 9.240 4.780 ;
      RECT 9.565 4.135 9.775 4.425 ;
      RECT 9.590 2.780 9.750 4.135 ;
      RECT 9.590 4.425 9.750 4.780 ;
      RECT 10.820 2.180 13.670 2.480 ;
      RECT 10.865 4.135 11.075 4.425 ;
      RECT 10.890 2.780 11.050 4.135 ;
      RECT 10.890 4.425 11.050 4.780 ;
      RECT 11.375 3.135 11.585 3.425 ;
      RECT 11.400 2.780 11.560 3.135 ;
      RECT 11.400 3.425 11.560 4.780 ;
      RECT 11.885 4.135 12.095 4.425 ;
      RECT 11.910 2.780 12.070 4.135 ;
      RECT 11.910 4.425 12.070 4.780 ;
      RECT 12.395 3.135 12.605 3.425 ;
      RECT 12.420 2.780 12.580 3.135 ;
      RECT 12.420 3.425 12.580 4.780 ;
      RECT 12.905 4.135 13.115 4.425 ;
      RECT 12.930 2.780 13.090 4.135 ;
      RECT 12.930 4.425 13.090 4.780 ;
      RECT 13.415 3.135 13.625 3.425 ;
      RECT 13.440 2.780 13.600 3.135 ;
      RECT 13.440 3.425 13.600 4.780 ;
      RECT 15.160 0.220 15.320 1.220 ;
      RECT 15.160 2.060 15.320 3.560 ;
      RECT 15.670 0.480 15.830 1.400 ;
      RECT 15.670 1.400 18.730 1.660 ;
      RECT 15.670 1.660 15.830 3.240 ;
      RECT 16.180 0.220 16.340 1.220 ;
      RECT 16.180 2.060 16.340 3.560 ;
      RECT 16.690 0.480 16.850 1.400 ;
      RECT 16.690 1.660 16.850 3.240 ;
      RECT 17.200 0.220 17.360 1.220 ;
      RECT 17.200 2.060 17.360 3.560 ;
      RECT 17.710 0.480 17.870 1.400 ;
      RECT 17.710 1.660 17.870 3.240 ;
      RECT 18.220 0.220 18.380 1.220 ;
      RECT 18.220 2.060 18.380 3.560 ;
      RECT 18.730 0.480 18.890 3.240 ;
      RECT 19.070 1.400 19.510 1.660 ;
      RECT 19.240 0.220 19.400 1.220 ;
      RECT 19.240 2.060 19.400 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.235 1.425 1.280 1.635 ;
      RECT 1.480 1.425 1.525 1.635 ;
      RECT 3.215 1.425 3.505 1.635 ;
      RECT 3.260 1.635 3.460 2.230 ;
      RECT 3.260 2.230 6.975 2.430 ;
      RECT 6.975 2.225 7.265 2.435 ;
      RECT 7.015 3.135 9.265 3.425 ;
      RECT 7.525 4.135 9.775 4.425 ;
      RECT 10.865 4.135 13.115 4.425 ;
      RECT 11.375 3.135 13.625 3.425 ;
      RECT 13.375 2.225 13.665 2.230 ;
      RECT 13.375 2.230 13.665 2.435 ;
      RECT 13.665 2.230 17.180 2.430 ;
      RECT 17.135 1.425 17.425 1.635 ;
      RECT 17.180 1.635 17.380 2.430 ;
      RECT 19.115 1.425 19.160 1.635 ;
      RECT 19.360 1.425 19.405 1.635 ;
      RECT 19.680 3.580 20.080 3.980 ;
      RECT 20.380 -0.145 20.580 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 7.120 3.080 9.720 3.480 ;
      RECT 10.920 3.080 13.520 3.480 ;
      RECT 19.680 3.580 20.080 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 20.080 3.980 ;
  END
END gtl_tap_c3mos_2m

END LIBRARY
