VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpcb 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 2.415 3.025 2.625 ;
        RECT 2.320 1.970 2.480 2.230 ;
        RECT 2.320 2.020 2.480 2.180 ;
        RECT 2.320 2.020 2.480 2.600 ;
        RECT 2.320 2.020 2.735 2.180 ;
        RECT 2.320 2.440 2.480 2.600 ;
        RECT 2.575 2.020 2.735 2.180 ;
        RECT 2.575 2.020 2.990 2.180 ;
        RECT 2.830 0.710 2.990 0.970 ;
        RECT 2.830 0.760 2.990 0.920 ;
        RECT 2.830 0.760 2.990 1.340 ;
        RECT 2.830 1.180 2.990 1.340 ;
        RECT 2.830 1.180 2.990 1.760 ;
        RECT 2.830 1.600 2.990 1.760 ;
        RECT 2.830 1.600 2.990 2.180 ;
        RECT 2.830 2.020 2.990 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 3.675 3.025 3.885 ;
        RECT 2.830 3.650 2.990 3.910 ;
        RECT 2.830 3.700 2.990 3.860 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.440 0.695 2.600 ;
        RECT 0.280 2.810 0.440 3.070 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.695 3.440 ;
        RECT 0.535 2.440 0.695 2.600 ;
        RECT 0.535 2.440 0.950 2.600 ;
        RECT 0.535 3.280 0.695 3.440 ;
        RECT 0.535 3.280 0.950 3.440 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.440 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
        RECT 0.790 1.600 0.950 2.180 ;
        RECT 0.790 2.020 0.950 2.180 ;
        RECT 0.790 2.020 0.950 2.600 ;
        RECT 0.790 2.440 0.950 2.600 ;
        RECT 0.790 3.280 0.950 3.440 ;
        RECT 0.790 3.280 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.960 ;
        RECT 2.255 3.255 3.025 3.465 ;
        RECT 2.320 3.230 2.480 3.490 ;
        RECT 2.320 3.280 2.480 3.440 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 4.095 2.545 4.305 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.440 ;
        RECT 1.810 1.180 1.970 1.760 ;
        RECT 1.810 1.600 1.970 1.760 ;
        RECT 1.810 1.600 1.970 2.180 ;
        RECT 1.810 2.020 1.970 2.180 ;
        RECT 1.810 2.020 1.970 2.600 ;
        RECT 1.810 2.440 1.970 2.600 ;
        RECT 1.810 2.440 1.970 3.020 ;
        RECT 1.810 2.860 1.970 3.020 ;
        RECT 1.810 2.860 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.860 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 1.810 3.700 1.970 3.960 ;
        RECT 1.810 3.700 1.970 4.280 ;
        RECT 1.810 4.120 1.970 4.280 ;
        RECT 2.065 4.120 2.225 4.280 ;
        RECT 2.320 4.070 2.480 4.330 ;
        RECT 2.320 4.120 2.480 4.280 ;
    END
  END Y_N
  PIN VPCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.835 1.585 3.045 ;
        RECT 1.300 1.080 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.760 ;
        RECT 1.300 1.600 1.460 1.760 ;
        RECT 1.300 1.600 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.860 ;
        RECT 1.300 3.700 1.460 3.860 ;
        RECT 1.300 3.700 1.460 3.960 ;
    END
  END VPCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 3.360 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.280 -0.080 0.440 0.080 ;
        RECT 0.280 -0.080 0.440 0.500 ;
        RECT 0.280 -0.080 0.695 0.080 ;
        RECT 0.280 0.340 0.440 0.500 ;
        RECT 0.280 0.340 0.440 0.920 ;
        RECT 0.280 0.760 0.440 0.920 ;
        RECT 0.280 0.760 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.440 ;
        RECT 0.535 -0.080 0.695 0.080 ;
        RECT 1.045 -0.080 1.205 0.080 ;
        RECT 1.555 -0.080 1.715 0.080 ;
        RECT 1.555 -0.080 1.970 0.080 ;
        RECT 1.810 -0.080 1.970 0.080 ;
        RECT 1.810 -0.080 2.225 0.080 ;
        RECT 2.065 -0.080 2.225 0.080 ;
        RECT 2.065 -0.080 2.480 0.080 ;
        RECT 2.320 -0.080 2.480 0.080 ;
        RECT 2.320 -0.080 2.480 0.500 ;
        RECT 2.320 0.340 2.480 0.500 ;
        RECT 2.320 0.340 2.480 0.920 ;
        RECT 2.320 0.760 2.480 0.920 ;
        RECT 2.320 0.760 2.480 1.340 ;
        RECT 2.320 1.180 2.480 1.340 ;
        RECT 2.320 1.180 2.480 1.440 ;
    END
  END VSS
END drape_pal_inv_vpcb

END LIBRARY
