VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_decap
  CLASS BLOCK ;
  FOREIGN gtl_decap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.600 BY 7.560 ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 6.540 21.600 6.940 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
        RECT 20.640 3.560 21.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.600 0.220 ;
        RECT 0.000 7.340 21.600 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.680 6.590 19.920 6.890 ;
      RECT 1.750 0.220 1.910 6.380 ;
      RECT 3.130 0.220 3.290 6.380 ;
      RECT 4.510 0.220 4.670 6.380 ;
      RECT 5.890 0.220 6.050 6.380 ;
      RECT 7.270 0.220 7.430 6.380 ;
      RECT 8.650 0.220 8.810 6.380 ;
      RECT 10.030 0.220 10.190 6.380 ;
      RECT 11.410 0.220 11.570 6.380 ;
      RECT 12.790 0.220 12.950 6.380 ;
      RECT 14.170 0.220 14.330 6.380 ;
      RECT 15.550 0.220 15.710 6.380 ;
      RECT 16.930 0.220 17.090 6.380 ;
      RECT 18.310 0.220 18.470 6.380 ;
      RECT 19.690 0.220 19.850 6.380 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 1.830 6.590 19.770 6.890 ;
      RECT 20.640 3.580 21.040 3.980 ;
      RECT 21.340 -0.145 21.540 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 20.640 3.580 21.040 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 21.040 3.980 ;
  END
END gtl_decap

END LIBRARY
