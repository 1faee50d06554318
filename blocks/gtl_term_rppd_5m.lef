VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_term_rppd_5m
  CLASS BLOCK ;
  FOREIGN gtl_term_rppd_5m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.360 BY 7.560 ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.280 2.860 7.080 3.260 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.280 2.860 13.080 3.260 ;
    END
  END OUTN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.960 4.305 14.400 4.705 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
        RECT 14.400 3.560 15.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 0.000 7.340 15.360 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.200 2.910 7.160 3.210 ;
      RECT 2.200 4.355 7.160 4.655 ;
      RECT 8.200 2.910 13.160 3.210 ;
      RECT 8.200 4.355 13.160 4.655 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 2.280 2.860 7.080 3.260 ;
      RECT 2.280 4.305 7.080 4.705 ;
      RECT 8.280 2.860 13.080 3.260 ;
      RECT 8.280 4.305 13.080 4.705 ;
      RECT 14.400 3.580 14.800 3.980 ;
      RECT 15.100 -0.145 15.300 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 14.400 3.580 14.800 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 14.800 3.980 ;
  END
END gtl_term_rppd_5m

END LIBRARY
