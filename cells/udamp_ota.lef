VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO udamp_ota
  CLASS BLOCK ;
  FOREIGN udamp_ota ;
  ORIGIN 0.500 0.100 ;
  SIZE 144.220 BY 39.360 ;
  SYMMETRY X Y ;
  PIN in_pos
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 22.750 14.420 24.750 14.800 ;
    END
  END in_pos
  PIN in_neg
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 14.190 13.720 16.190 14.100 ;
    END
  END in_neg
  PIN out
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 1.460 17.220 113.720 17.600 ;
    END
  END out
  PIN ibias
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 5.460 11.620 87.930 12.000 ;
    END
  END ibias
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 3.260 8.820 57.830 9.200 ;
    END
  END en
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.200 18.620 59.715 19.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 0.800 6.020 79.880 6.400 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 129.380 38.760 ;
    LAYER Metal2 ;
      RECT 0.350 1.260 127.820 36.970 ;
    LAYER Metal3 ;
      RECT 0.350 1.410 123.710 36.990 ;
    LAYER Metal4 ;
      RECT 1.460 6.720 123.860 7.100 ;
      RECT 1.460 10.220 123.260 10.600 ;
      RECT 2.060 9.520 77.680 9.900 ;
      RECT 5.660 16.520 70.710 16.900 ;
      RECT 6.060 12.320 78.280 12.700 ;
      RECT 7.970 13.020 105.395 13.400 ;
      RECT 8.570 15.120 47.590 15.500 ;
      RECT 13.580 15.820 111.140 16.200 ;
      RECT 14.180 8.120 111.740 8.500 ;
      RECT 31.760 7.420 93.560 7.800 ;
      RECT 32.410 10.920 105.395 11.300 ;
      RECT 84.670 17.920 112.420 18.300 ;
      RECT 111.970 36.640 112.270 37.140 ;
      RECT 113.270 33.640 113.570 34.140 ;
    LAYER Metal5 ;
      RECT 111.810 11.060 143.720 39.260 ;
    LAYER TopMetal1 ;
      RECT 111.300 11.930 142.850 38.390 ;
  END
END udamp_ota

END LIBRARY
