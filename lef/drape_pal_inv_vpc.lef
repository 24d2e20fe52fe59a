VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpc 0 0 ;
  SIZE 3.840 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 2.415 3.025 2.625 ;
        RECT 2.830 2.390 2.990 2.650 ;
        RECT 2.830 2.440 2.990 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.575 3.505 1.785 ;
        RECT 2.830 1.550 2.990 1.810 ;
        RECT 2.830 1.600 2.990 1.760 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.440 ;
        RECT 0.280 1.180 0.440 1.760 ;
        RECT 0.280 1.600 0.440 1.760 ;
        RECT 0.280 1.600 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.600 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.810 0.440 3.070 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 1.775 3.255 2.545 3.465 ;
        RECT 1.810 2.810 1.970 3.070 ;
        RECT 1.810 2.860 1.970 3.020 ;
        RECT 1.810 2.860 1.970 3.440 ;
        RECT 1.810 2.860 2.225 3.020 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.860 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 1.810 3.700 1.970 3.960 ;
        RECT 2.065 2.860 2.225 3.020 ;
        RECT 2.065 2.860 2.480 3.020 ;
        RECT 2.320 1.080 2.480 1.340 ;
        RECT 2.320 1.180 2.480 1.340 ;
        RECT 2.320 1.180 2.735 1.340 ;
        RECT 2.320 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.735 3.020 ;
        RECT 2.575 1.180 2.735 1.340 ;
        RECT 2.575 1.180 2.990 1.340 ;
        RECT 2.575 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.990 3.020 ;
        RECT 2.830 1.180 2.990 1.340 ;
        RECT 2.830 1.180 3.245 1.340 ;
        RECT 2.830 2.860 2.990 3.020 ;
        RECT 2.830 2.860 3.245 3.020 ;
        RECT 3.085 1.180 3.245 1.340 ;
        RECT 3.085 1.180 3.500 1.340 ;
        RECT 3.085 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.500 3.020 ;
        RECT 3.340 1.130 3.500 1.390 ;
        RECT 3.340 1.180 3.500 1.340 ;
        RECT 3.340 1.970 3.500 2.230 ;
        RECT 3.340 2.020 3.500 2.180 ;
        RECT 3.340 2.020 3.500 2.600 ;
        RECT 3.340 2.440 3.500 2.600 ;
        RECT 3.340 2.440 3.500 3.020 ;
        RECT 3.340 2.860 3.500 3.020 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.105 3.465 ;
        RECT 0.790 2.020 0.950 2.180 ;
        RECT 0.790 2.020 0.950 2.600 ;
        RECT 0.790 2.020 1.205 2.180 ;
        RECT 0.790 2.390 0.950 2.650 ;
        RECT 0.790 2.440 0.950 2.600 ;
        RECT 0.790 2.440 0.950 3.020 ;
        RECT 0.790 2.860 0.950 3.020 ;
        RECT 0.790 2.860 0.950 3.440 ;
        RECT 0.790 3.280 0.950 3.440 ;
        RECT 0.790 3.280 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.960 ;
        RECT 1.045 1.600 1.205 1.760 ;
        RECT 1.045 1.600 1.205 2.180 ;
        RECT 1.045 1.600 1.460 1.760 ;
        RECT 1.045 2.020 1.205 2.180 ;
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.440 ;
        RECT 1.300 1.180 1.460 1.760 ;
        RECT 1.300 1.600 1.460 1.760 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 3.020 ;
        RECT 1.300 2.440 1.715 2.600 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.860 ;
        RECT 1.300 3.700 1.460 3.860 ;
        RECT 1.300 3.700 1.460 3.960 ;
        RECT 1.555 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.970 2.600 ;
        RECT 1.775 1.995 2.545 2.205 ;
        RECT 1.810 1.080 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.760 ;
        RECT 1.810 1.600 1.970 1.760 ;
        RECT 1.810 1.600 1.970 2.180 ;
        RECT 1.810 2.020 1.970 2.180 ;
        RECT 1.810 2.020 1.970 2.600 ;
        RECT 1.810 2.440 1.970 2.600 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 3.840 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
        RECT 0.790 -0.080 0.950 0.080 ;
        RECT 0.790 -0.080 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.920 ;
        RECT 0.790 0.760 0.950 0.920 ;
        RECT 0.790 0.760 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.440 ;
    END
  END VSS
END drape_pal_inv_vpc

END LIBRARY
