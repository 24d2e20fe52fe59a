VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_tielo 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.600 0.440 1.760 ;
        RECT 0.280 1.600 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.600 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.810 0.440 3.070 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.335 1.575 1.105 1.785 ;
        RECT 0.790 0.740 0.950 1.000 ;
        RECT 0.790 0.760 0.950 0.920 ;
        RECT 0.790 0.760 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
        RECT 1.045 1.600 1.205 1.760 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.280 3.660 0.440 3.920 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.280 3.700 0.440 4.280 ;
        RECT 0.280 4.120 0.440 4.280 ;
        RECT 0.280 4.120 0.440 4.700 ;
        RECT 0.280 4.540 0.440 4.700 ;
        RECT 0.280 4.540 0.440 5.120 ;
        RECT 0.280 4.960 0.440 5.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.280 -0.080 0.440 0.080 ;
        RECT 0.280 -0.080 0.440 0.500 ;
        RECT 0.280 0.340 0.440 0.500 ;
        RECT 0.280 0.340 0.440 0.920 ;
        RECT 0.280 0.740 0.440 1.000 ;
        RECT 0.280 0.760 0.440 0.920 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.740 2.020 1.000 2.180 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.600 ;
      RECT 0.790 2.440 0.950 2.600 ;
      RECT 0.790 2.440 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.660 0.950 3.920 ;
      RECT 0.790 3.700 0.950 3.860 ;
  END
END drape_tielo

END LIBRARY
