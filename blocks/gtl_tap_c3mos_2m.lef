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
        RECT 7.580 4.380 9.720 4.780 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.920 4.380 13.060 4.780 ;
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
        RECT 19.185 0.830 19.385 1.635 ;
    END
  END DN
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.720 2.780 10.920 3.180 ;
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
      RECT 6.970 1.580 9.820 1.880 ;
      RECT 7.015 2.835 7.225 3.125 ;
      RECT 7.040 2.180 7.200 2.835 ;
      RECT 7.040 3.125 7.200 5.380 ;
      RECT 7.525 4.435 7.735 4.725 ;
      RECT 7.550 2.180 7.710 4.435 ;
      RECT 7.550 4.725 7.710 5.380 ;
      RECT 8.035 2.835 8.245 3.125 ;
      RECT 8.060 2.180 8.220 2.835 ;
      RECT 8.060 3.125 8.220 5.380 ;
      RECT 8.545 4.435 8.755 4.725 ;
      RECT 8.570 2.180 8.730 4.435 ;
      RECT 8.570 4.725 8.730 5.380 ;
      RECT 9.055 2.835 9.265 3.125 ;
      RECT 9.080 2.180 9.240 2.835 ;
      RECT 9.080 3.125 9.240 5.380 ;
      RECT 9.565 4.435 9.775 4.725 ;
      RECT 9.590 2.180 9.750 4.435 ;
      RECT 9.590 4.725 9.750 5.380 ;
      RECT 10.820 1.580 13.670 1.880 ;
      RECT 10.865 4.435 11.075 4.725 ;
      RECT 10.890 2.180 11.050 4.435 ;
      RECT 10.890 4.725 11.050 5.380 ;
      RECT 11.375 2.835 11.585 3.125 ;
      RECT 11.400 2.180 11.560 2.835 ;
      RECT 11.400 3.125 11.560 5.380 ;
      RECT 11.885 4.435 12.095 4.725 ;
      RECT 11.910 2.180 12.070 4.435 ;
      RECT 11.910 4.725 12.070 5.380 ;
      RECT 12.395 2.835 12.605 3.125 ;
      RECT 12.420 2.180 12.580 2.835 ;
      RECT 12.420 3.125 12.580 5.380 ;
      RECT 12.905 4.435 13.115 4.725 ;
      RECT 12.930 2.180 13.090 4.435 ;
      RECT 12.930 4.725 13.090 5.380 ;
      RECT 13.415 2.835 13.625 3.125 ;
      RECT 13.440 2.180 13.600 2.835 ;
      RECT 13.440 3.125 13.600 5.380 ;
      RECT 15.140 1.400 18.680 1.700 ;
      RECT 15.160 0.220 15.320 1.220 ;
      RECT 15.160 2.060 15.320 3.560 ;
      RECT 15.620 0.480 15.880 1.400 ;
      RECT 15.620 1.700 15.880 3.240 ;
      RECT 16.180 0.220 16.340 1.220 ;
      RECT 16.180 2.060 16.340 3.560 ;
      RECT 16.640 0.480 16.900 1.400 ;
      RECT 16.640 1.700 16.900 3.240 ;
      RECT 17.200 0.220 17.360 1.220 ;
      RECT 17.200 2.060 17.360 3.560 ;
      RECT 17.660 0.480 17.920 1.400 ;
      RECT 17.660 1.700 17.920 3.240 ;
      RECT 18.220 0.220 18.380 1.220 ;
      RECT 18.220 2.060 18.380 3.560 ;
      RECT 18.680 0.480 18.940 3.240 ;
      RECT 19.120 1.400 19.450 1.700 ;
      RECT 19.240 0.220 19.400 1.220 ;
      RECT 19.240 2.060 19.400 3.560 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.210 1.425 1.255 1.635 ;
      RECT 1.455 1.425 1.500 1.635 ;
      RECT 3.455 1.425 3.745 1.630 ;
      RECT 3.455 1.630 6.975 1.635 ;
      RECT 3.500 1.635 6.975 1.830 ;
      RECT 6.975 1.625 7.265 1.635 ;
      RECT 6.975 1.635 7.265 1.835 ;
      RECT 7.015 2.835 9.265 3.125 ;
      RECT 7.525 4.435 9.775 4.725 ;
      RECT 10.865 4.435 13.115 4.725 ;
      RECT 11.375 2.835 13.625 3.125 ;
      RECT 13.375 1.625 13.665 1.630 ;
      RECT 13.375 1.630 13.665 1.835 ;
      RECT 13.665 1.630 16.895 1.830 ;
      RECT 16.895 1.425 17.185 1.635 ;
      RECT 16.895 1.635 17.140 1.830 ;
      RECT 19.140 1.425 19.185 1.635 ;
      RECT 19.385 1.425 19.430 1.635 ;
      RECT 19.680 3.580 20.080 3.980 ;
      RECT 20.380 -0.145 20.580 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 7.120 2.780 9.720 3.180 ;
      RECT 10.920 2.780 13.520 3.180 ;
      RECT 19.680 3.580 20.080 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 20.080 3.980 ;
  END
END gtl_tap_c3mos_2m

END LIBRARY
