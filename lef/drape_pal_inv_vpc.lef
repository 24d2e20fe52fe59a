VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpc 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.065 1.970 2.225 2.230 ;
        RECT 2.065 2.020 2.225 2.180 ;
        RECT 2.065 2.020 2.480 2.180 ;
        RECT 2.320 2.020 2.480 2.180 ;
        RECT 2.320 2.020 2.735 2.180 ;
        RECT 2.575 2.020 2.735 2.180 ;
        RECT 2.575 2.020 2.990 2.180 ;
        RECT 2.735 2.415 3.505 2.625 ;
        RECT 2.830 2.020 2.990 2.180 ;
        RECT 2.830 2.020 2.990 2.600 ;
        RECT 2.830 2.440 2.990 2.600 ;
        RECT 2.830 2.440 3.245 2.600 ;
        RECT 3.085 2.440 3.245 2.600 ;
        RECT 3.085 2.440 3.500 2.600 ;
        RECT 3.340 2.440 3.500 2.600 ;
        RECT 3.340 2.440 3.755 2.600 ;
        RECT 3.595 2.440 3.755 2.600 ;
        RECT 3.595 2.440 4.010 2.600 ;
        RECT 3.850 2.440 4.010 2.600 ;
        RECT 3.850 2.440 4.265 2.600 ;
        RECT 4.105 2.440 4.265 2.600 ;
        RECT 4.105 2.440 4.520 2.600 ;
        RECT 4.360 1.970 4.520 2.230 ;
        RECT 4.360 2.020 4.520 2.180 ;
        RECT 4.360 2.020 4.520 2.600 ;
        RECT 4.360 2.440 4.520 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.105 2.625 ;
        RECT 0.535 2.390 0.695 2.650 ;
        RECT 0.535 2.440 0.695 2.600 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.810 2.810 1.970 3.070 ;
        RECT 1.810 2.860 1.970 3.020 ;
        RECT 1.810 2.860 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.860 ;
        RECT 1.810 3.680 1.970 4.280 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 2.830 1.180 2.990 1.340 ;
        RECT 2.830 1.180 2.990 1.440 ;
        RECT 2.830 1.180 3.245 1.340 ;
        RECT 3.085 1.180 3.245 1.340 ;
        RECT 3.085 1.180 3.500 1.340 ;
        RECT 3.215 3.675 3.985 3.885 ;
        RECT 3.340 1.180 3.500 1.340 ;
        RECT 3.340 1.180 3.500 1.760 ;
        RECT 3.340 1.600 3.500 1.760 ;
        RECT 3.340 1.600 3.500 2.180 ;
        RECT 3.340 1.970 3.500 2.230 ;
        RECT 3.340 2.020 3.500 2.180 ;
        RECT 3.340 3.650 3.500 3.910 ;
        RECT 3.340 3.700 3.500 3.860 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.585 3.465 ;
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.760 ;
        RECT 1.300 1.180 1.715 1.340 ;
        RECT 1.300 1.600 1.460 1.760 ;
        RECT 1.300 1.600 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 3.020 ;
        RECT 1.300 2.440 1.715 2.600 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.440 ;
        RECT 1.300 3.230 1.460 3.490 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.555 1.180 1.715 1.340 ;
        RECT 1.555 1.180 1.970 1.340 ;
        RECT 1.555 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.970 2.600 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.440 ;
        RECT 1.810 2.440 1.970 2.600 ;
        RECT 1.810 2.440 2.225 2.600 ;
        RECT 2.065 2.440 2.225 2.600 ;
        RECT 2.065 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.480 3.020 ;
        RECT 2.320 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.990 3.020 ;
        RECT 2.830 2.860 2.990 3.020 ;
        RECT 2.830 2.860 3.245 3.020 ;
        RECT 2.830 3.680 2.990 4.280 ;
        RECT 2.830 4.120 2.990 4.280 ;
        RECT 2.830 4.120 3.245 4.280 ;
        RECT 3.085 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.500 3.020 ;
        RECT 3.085 4.120 3.245 4.280 ;
        RECT 3.085 4.120 3.500 4.280 ;
        RECT 3.340 2.860 3.500 3.020 ;
        RECT 3.340 2.860 3.755 3.020 ;
        RECT 3.340 4.120 3.500 4.280 ;
        RECT 3.340 4.120 3.755 4.280 ;
        RECT 3.595 2.860 3.755 3.020 ;
        RECT 3.595 2.860 4.010 3.020 ;
        RECT 3.595 4.120 3.755 4.280 ;
        RECT 3.595 4.120 4.010 4.280 ;
        RECT 3.850 2.860 4.010 3.020 ;
        RECT 3.850 2.860 4.265 3.020 ;
        RECT 3.850 4.120 4.010 4.280 ;
        RECT 3.850 4.120 4.265 4.280 ;
        RECT 4.105 2.860 4.265 3.020 ;
        RECT 4.105 2.860 4.520 3.020 ;
        RECT 4.105 4.120 4.265 4.280 ;
        RECT 4.105 4.120 4.520 4.280 ;
        RECT 4.360 2.860 4.520 3.020 ;
        RECT 4.360 2.860 4.520 3.440 ;
        RECT 4.360 3.280 4.520 3.440 ;
        RECT 4.360 3.280 4.520 3.860 ;
        RECT 4.360 3.700 4.520 3.860 ;
        RECT 4.360 3.700 4.520 4.280 ;
        RECT 4.360 4.120 4.520 4.280 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.995 1.105 2.205 ;
        RECT 0.790 0.760 0.950 0.920 ;
        RECT 0.790 0.760 0.950 1.340 ;
        RECT 0.790 0.760 1.205 0.920 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
        RECT 0.790 1.600 0.950 2.180 ;
        RECT 0.790 2.020 0.950 2.180 ;
        RECT 1.045 0.760 1.205 0.920 ;
        RECT 1.045 0.760 1.460 0.920 ;
        RECT 1.300 0.760 1.460 0.920 ;
        RECT 1.300 0.760 1.715 0.920 ;
        RECT 1.555 0.760 1.715 0.920 ;
        RECT 1.555 0.760 1.970 0.920 ;
        RECT 1.810 0.760 1.970 0.920 ;
        RECT 1.810 0.760 2.225 0.920 ;
        RECT 2.065 0.760 2.225 0.920 ;
        RECT 2.065 0.760 2.480 0.920 ;
        RECT 2.320 0.760 2.480 0.920 ;
        RECT 2.320 0.760 2.480 1.360 ;
        RECT 2.320 0.760 2.735 0.920 ;
        RECT 2.320 3.280 2.480 3.440 ;
        RECT 2.320 3.280 2.480 3.860 ;
        RECT 2.320 3.280 2.735 3.440 ;
        RECT 2.320 3.680 2.480 4.280 ;
        RECT 2.320 3.700 2.480 3.860 ;
        RECT 2.575 0.760 2.735 0.920 ;
        RECT 2.575 0.760 2.990 0.920 ;
        RECT 2.575 3.280 2.735 3.440 ;
        RECT 2.575 3.280 2.990 3.440 ;
        RECT 2.830 0.760 2.990 0.920 ;
        RECT 2.830 0.760 3.245 0.920 ;
        RECT 2.830 3.280 2.990 3.440 ;
        RECT 2.830 3.280 3.245 3.440 ;
        RECT 3.085 0.760 3.245 0.920 ;
        RECT 3.085 0.760 3.500 0.920 ;
        RECT 3.085 3.280 3.245 3.440 ;
        RECT 3.085 3.280 3.500 3.440 ;
        RECT 3.340 0.760 3.500 0.920 ;
        RECT 3.340 0.760 3.755 0.920 ;
        RECT 3.340 3.280 3.500 3.440 ;
        RECT 3.340 3.280 3.755 3.440 ;
        RECT 3.595 0.760 3.755 0.920 ;
        RECT 3.595 0.760 4.010 0.920 ;
        RECT 3.595 3.280 3.755 3.440 ;
        RECT 3.595 3.280 4.010 3.440 ;
        RECT 3.850 0.760 4.010 0.920 ;
        RECT 3.850 0.760 4.010 1.340 ;
        RECT 3.850 1.180 4.010 1.340 ;
        RECT 3.850 1.180 4.010 1.760 ;
        RECT 3.850 1.600 4.010 1.760 ;
        RECT 3.850 1.600 4.010 2.180 ;
        RECT 3.850 1.970 4.010 2.230 ;
        RECT 3.850 2.020 4.010 2.180 ;
        RECT 3.850 3.230 4.010 3.490 ;
        RECT 3.850 3.280 4.010 3.440 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.800 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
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
        RECT 0.535 -0.080 0.950 0.080 ;
        RECT 0.790 -0.080 0.950 0.080 ;
        RECT 0.790 -0.080 1.205 0.080 ;
        RECT 1.045 -0.080 1.205 0.080 ;
        RECT 1.045 -0.080 1.460 0.080 ;
        RECT 1.300 -0.080 1.460 0.080 ;
        RECT 1.300 -0.080 1.715 0.080 ;
        RECT 1.555 -0.080 1.715 0.080 ;
        RECT 1.555 -0.080 1.970 0.080 ;
        RECT 1.810 -0.080 1.970 0.080 ;
        RECT 1.810 -0.080 2.225 0.080 ;
        RECT 2.065 -0.080 2.225 0.080 ;
        RECT 2.065 -0.080 2.480 0.080 ;
        RECT 2.320 -0.080 2.480 0.080 ;
        RECT 2.320 -0.080 2.735 0.080 ;
        RECT 2.575 -0.080 2.735 0.080 ;
        RECT 2.575 -0.080 2.990 0.080 ;
        RECT 2.830 -0.080 2.990 0.080 ;
        RECT 2.830 -0.080 3.245 0.080 ;
        RECT 3.085 -0.080 3.245 0.080 ;
        RECT 3.085 -0.080 3.500 0.080 ;
        RECT 3.340 -0.080 3.500 0.080 ;
        RECT 3.340 -0.080 3.755 0.080 ;
        RECT 3.595 -0.080 3.755 0.080 ;
        RECT 3.595 -0.080 4.010 0.080 ;
        RECT 3.850 -0.080 4.010 0.080 ;
        RECT 3.850 -0.080 4.265 0.080 ;
        RECT 4.105 -0.080 4.265 0.080 ;
        RECT 4.105 -0.080 4.520 0.080 ;
        RECT 4.360 -0.080 4.520 0.080 ;
        RECT 4.360 -0.080 4.520 0.500 ;
        RECT 4.360 0.340 4.520 0.500 ;
        RECT 4.360 0.340 4.520 0.920 ;
        RECT 4.360 0.760 4.520 0.920 ;
        RECT 4.360 0.760 4.520 1.340 ;
        RECT 4.360 1.180 4.520 1.340 ;
        RECT 4.360 1.180 4.520 1.440 ;
    END
  END VSS
END drape_pal_inv_vpc

END LIBRARY
