VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO gtl_term_rppd_2m
  CLASS BLOCK ;
  FOREIGN gtl_term_rppd_2m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 7.560 ;
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.400 2.860 4.200 3.260 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.400 2.860 7.200 3.260 ;
    END
  END OUTN
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.960 4.305 8.640 4.705 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
        RECT 8.640 3.560 9.600 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.000 7.340 9.600 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.320 2.910 4.280 3.210 ;
      RECT 2.320 4.355 4.280 4.655 ;
      RECT 5.320 2.910 7.280 3.210 ;
      RECT 5.320 4.355 7.280 4.655 ;
    LAYER Metal2 ;
      RECT 0.060 -0.145 0.260 7.705 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 2.400 2.860 4.200 3.260 ;
      RECT 2.400 4.305 4.200 4.705 ;
      RECT 5.400 2.860 7.200 3.260 ;
      RECT 5.400 4.305 7.200 4.705 ;
      RECT 8.640 3.580 9.040 3.980 ;
      RECT 9.340 -0.145 9.540 7.705 ;
    LAYER Metal3 ;
      RECT 0.560 3.580 0.960 3.980 ;
      RECT 8.640 3.580 9.040 3.980 ;
    LAYER Metal4 ;
      RECT 0.560 3.580 9.040 3.980 ;
  END
END gtl_term_rppd_2m

END LIBRARY
