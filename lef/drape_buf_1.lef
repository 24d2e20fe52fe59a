VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_buf_1 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
        RECT 1.045 2.440 1.205 2.600 ;
        RECT 1.250 2.440 1.510 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.740 0.440 1.000 ;
        RECT 0.280 0.760 0.440 0.920 ;
        RECT 0.280 0.760 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.760 ;
        RECT 0.280 1.600 0.440 1.760 ;
        RECT 0.280 1.600 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.600 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.860 ;
        RECT 0.280 3.620 0.440 4.560 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.335 1.575 1.105 1.785 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
        RECT 0.790 4.120 0.950 4.280 ;
        RECT 0.790 4.120 0.950 4.700 ;
        RECT 0.790 4.140 0.950 4.400 ;
        RECT 0.790 4.540 0.950 4.700 ;
        RECT 0.790 4.540 0.950 5.120 ;
        RECT 0.790 4.960 0.950 5.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.790 -0.080 0.950 0.080 ;
        RECT 0.790 -0.080 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.920 ;
        RECT 0.790 0.760 0.950 0.920 ;
        RECT 0.790 0.760 0.950 1.340 ;
        RECT 0.790 1.055 0.950 1.315 ;
        RECT 0.790 1.180 0.950 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.740 2.020 1.000 2.180 ;
      RECT 0.740 2.860 1.000 3.020 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 1.205 2.180 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 1.205 3.860 ;
      RECT 1.045 2.020 1.205 2.180 ;
      RECT 1.045 2.020 1.460 2.180 ;
      RECT 1.045 3.700 1.205 3.860 ;
      RECT 1.045 3.700 1.460 3.860 ;
      RECT 1.300 1.055 1.460 1.315 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.760 ;
      RECT 1.300 1.600 1.460 1.760 ;
      RECT 1.300 1.600 1.460 2.180 ;
      RECT 1.300 2.020 1.460 2.180 ;
      RECT 1.300 3.700 1.460 3.860 ;
      RECT 1.300 3.700 1.460 4.280 ;
      RECT 1.300 4.120 1.460 4.280 ;
      RECT 1.300 4.140 1.460 4.400 ;
  END
END drape_buf_1

END LIBRARY
