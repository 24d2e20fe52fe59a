VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_domino_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_domino_buf 0 0 ;
  SIZE 2.880 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 1.600 1.765 1.760 ;
        RECT 1.555 1.600 1.715 1.760 ;
        RECT 1.555 1.600 1.970 1.760 ;
        RECT 1.775 1.575 2.545 1.785 ;
        RECT 1.810 1.600 1.970 1.760 ;
    END
  END A
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
        RECT 0.995 1.600 1.255 1.760 ;
        RECT 1.045 1.600 1.205 1.760 ;
        RECT 1.045 1.600 1.205 2.180 ;
        RECT 1.045 2.020 1.205 2.180 ;
        RECT 1.045 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.715 2.600 ;
        RECT 1.555 2.390 1.715 2.650 ;
        RECT 1.555 2.440 1.715 2.600 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.120 0.440 1.380 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.760 ;
        RECT 0.280 1.600 0.440 1.760 ;
        RECT 0.280 1.600 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.600 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.695 3.020 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.860 ;
        RECT 0.280 3.280 0.695 3.440 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.280 3.700 0.440 4.280 ;
        RECT 0.280 4.120 0.440 4.280 ;
        RECT 0.280 4.260 0.440 4.520 ;
        RECT 0.335 3.255 1.105 3.465 ;
        RECT 0.535 2.860 0.695 3.020 ;
        RECT 0.535 2.860 0.950 3.020 ;
        RECT 0.535 3.280 0.695 3.440 ;
        RECT 0.535 3.280 0.950 3.440 ;
        RECT 0.790 2.860 0.950 3.020 ;
        RECT 0.790 2.860 0.950 3.440 ;
        RECT 0.790 2.860 1.205 3.020 ;
        RECT 0.790 3.280 0.950 3.440 ;
        RECT 0.995 2.860 1.255 3.020 ;
        RECT 1.045 2.860 1.205 3.020 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 2.880 5.260 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.960 ;
        RECT 0.790 3.700 0.950 4.280 ;
        RECT 0.790 4.120 0.950 4.280 ;
        RECT 0.790 4.120 0.950 4.700 ;
        RECT 0.790 4.120 1.205 4.280 ;
        RECT 0.790 4.540 0.950 4.700 ;
        RECT 0.790 4.540 0.950 5.120 ;
        RECT 0.790 4.960 0.950 5.120 ;
        RECT 1.045 4.120 1.205 4.280 ;
        RECT 1.045 4.120 1.460 4.280 ;
        RECT 1.300 4.120 1.460 4.280 ;
        RECT 1.300 4.120 1.715 4.280 ;
        RECT 1.555 4.120 1.715 4.280 ;
        RECT 1.555 4.120 1.970 4.280 ;
        RECT 1.810 3.600 1.970 3.860 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 1.810 3.700 1.970 4.280 ;
        RECT 1.810 4.120 1.970 4.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.790 -0.080 0.950 0.080 ;
        RECT 0.790 -0.080 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.920 ;
        RECT 0.790 0.760 0.950 0.920 ;
        RECT 0.790 0.760 0.950 1.340 ;
        RECT 0.790 1.120 0.950 1.380 ;
        RECT 0.790 1.180 0.950 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.300 3.280 1.460 3.440 ;
      RECT 1.300 3.280 1.460 3.860 ;
      RECT 1.300 3.280 1.715 3.440 ;
      RECT 1.300 3.600 1.460 3.860 ;
      RECT 1.300 3.700 1.460 3.860 ;
      RECT 1.555 2.860 1.715 3.020 ;
      RECT 1.555 2.860 1.715 3.440 ;
      RECT 1.555 2.860 1.970 3.020 ;
      RECT 1.555 3.280 1.715 3.440 ;
      RECT 1.810 0.740 1.970 1.000 ;
      RECT 1.810 0.760 1.970 0.920 ;
      RECT 1.810 0.760 1.970 1.340 ;
      RECT 1.810 1.180 1.970 1.340 ;
      RECT 1.810 1.180 2.225 1.340 ;
      RECT 1.810 2.860 1.970 3.020 ;
      RECT 1.810 2.860 2.225 3.020 ;
      RECT 2.065 1.180 2.225 1.340 ;
      RECT 2.065 1.180 2.480 1.340 ;
      RECT 2.065 2.860 2.225 3.020 ;
      RECT 2.065 2.860 2.480 3.020 ;
      RECT 2.320 1.130 2.480 1.390 ;
      RECT 2.320 1.180 2.480 1.340 ;
      RECT 2.320 1.970 2.480 2.230 ;
      RECT 2.320 2.020 2.480 2.180 ;
      RECT 2.320 2.020 2.480 2.600 ;
      RECT 2.320 2.440 2.480 2.600 ;
      RECT 2.320 2.440 2.480 3.020 ;
      RECT 2.320 2.860 2.480 3.020 ;
  END
END drape_domino_buf

END LIBRARY
