VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_tiehi 0 0 ;
  SIZE 1.440 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.970 0.440 2.230 ;
        RECT 0.280 2.020 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.600 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.860 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.335 3.675 1.105 3.885 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 0.790 3.700 0.950 4.280 ;
        RECT 0.790 4.120 0.950 4.280 ;
        RECT 0.790 4.140 0.950 4.400 ;
        RECT 1.045 3.700 1.205 3.860 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.440 5.260 ;
        RECT 0.280 4.120 0.440 4.280 ;
        RECT 0.280 4.120 0.440 4.700 ;
        RECT 0.280 4.140 0.440 4.400 ;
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
        RECT 0.280 0.760 0.440 0.920 ;
        RECT 0.280 0.760 0.440 1.340 ;
        RECT 0.280 1.120 0.440 1.380 ;
        RECT 0.280 1.180 0.440 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.740 2.860 1.000 3.020 ;
      RECT 0.790 1.120 0.950 1.380 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.600 ;
      RECT 0.790 2.440 0.950 2.600 ;
      RECT 0.790 2.440 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.020 ;
  END
END drape_tiehi

END LIBRARY
