VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpc 0 0 ;
  SIZE 6.240 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.065 1.970 2.225 2.230 ;
        RECT 2.065 2.020 2.225 2.180 ;
        RECT 2.065 2.020 2.225 2.600 ;
        RECT 2.065 2.440 2.225 2.600 ;
        RECT 2.065 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.735 2.600 ;
        RECT 2.575 2.440 2.735 2.600 ;
        RECT 2.575 2.440 2.990 2.600 ;
        RECT 2.830 2.440 2.990 2.600 ;
        RECT 2.830 2.440 3.245 2.600 ;
        RECT 3.085 2.440 3.245 2.600 ;
        RECT 3.085 2.440 3.500 2.600 ;
        RECT 3.215 2.415 3.985 2.625 ;
        RECT 3.340 2.440 3.500 2.600 ;
        RECT 3.340 2.440 3.755 2.600 ;
        RECT 3.595 1.970 3.755 2.230 ;
        RECT 3.595 2.020 3.755 2.180 ;
        RECT 3.595 2.020 3.755 2.600 ;
        RECT 3.595 2.440 3.755 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.575 4.465 1.785 ;
        RECT 4.105 1.550 4.265 1.810 ;
        RECT 4.105 1.600 4.265 1.760 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.555 1.600 1.715 1.760 ;
        RECT 1.555 1.600 1.715 2.180 ;
        RECT 1.555 1.600 1.970 1.760 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.715 2.600 ;
        RECT 1.555 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.715 3.020 ;
        RECT 1.555 2.810 1.715 3.070 ;
        RECT 1.555 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.970 3.020 ;
        RECT 1.555 3.650 1.715 3.910 ;
        RECT 1.555 3.700 1.715 3.860 ;
        RECT 1.555 3.700 1.970 3.860 ;
        RECT 1.810 1.600 1.970 1.760 ;
        RECT 1.810 1.600 2.225 1.760 ;
        RECT 1.810 2.860 1.970 3.020 ;
        RECT 1.810 2.860 2.225 3.020 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 1.810 3.700 2.225 3.860 ;
        RECT 2.065 1.600 2.225 1.760 ;
        RECT 2.065 1.600 2.480 1.760 ;
        RECT 2.065 2.860 2.225 3.020 ;
        RECT 2.065 2.860 2.480 3.020 ;
        RECT 2.065 3.700 2.225 3.860 ;
        RECT 2.065 3.700 2.480 3.860 ;
        RECT 2.320 1.180 2.480 1.340 ;
        RECT 2.320 1.180 2.480 1.440 ;
        RECT 2.320 1.180 2.480 1.760 ;
        RECT 2.320 1.600 2.480 1.760 ;
        RECT 2.320 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.735 3.020 ;
        RECT 2.320 3.680 2.480 4.280 ;
        RECT 2.320 3.700 2.480 3.860 ;
        RECT 2.575 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.990 3.020 ;
        RECT 2.830 2.860 2.990 3.020 ;
        RECT 2.830 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.500 3.020 ;
        RECT 3.340 2.860 3.500 3.020 ;
        RECT 3.340 2.860 3.500 3.440 ;
        RECT 3.340 3.280 3.500 3.440 ;
        RECT 3.340 3.280 3.755 3.440 ;
        RECT 3.595 3.280 3.755 3.440 ;
        RECT 3.595 3.280 4.010 3.440 ;
        RECT 3.695 4.095 4.465 4.305 ;
        RECT 3.850 3.280 4.010 3.440 ;
        RECT 3.850 3.280 4.265 3.440 ;
        RECT 4.105 3.280 4.265 3.440 ;
        RECT 4.105 3.280 4.520 3.440 ;
        RECT 4.360 3.280 4.520 3.440 ;
        RECT 4.360 3.280 4.520 3.860 ;
        RECT 4.360 3.700 4.520 3.860 ;
        RECT 4.360 3.700 4.520 4.280 ;
        RECT 4.360 4.070 4.520 4.330 ;
        RECT 4.360 4.120 4.520 4.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 4.095 1.105 4.305 ;
        RECT 1.045 4.070 1.205 4.330 ;
        RECT 1.045 4.120 1.205 4.280 ;
        RECT 3.340 1.180 3.500 1.340 ;
        RECT 3.340 1.180 3.500 1.440 ;
        RECT 3.340 1.180 3.755 1.340 ;
        RECT 3.340 3.680 3.500 4.280 ;
        RECT 3.340 3.700 3.500 3.860 ;
        RECT 3.340 3.700 3.755 3.860 ;
        RECT 3.595 1.180 3.755 1.340 ;
        RECT 3.595 1.180 4.010 1.340 ;
        RECT 3.595 3.700 3.755 3.860 ;
        RECT 3.595 3.700 4.010 3.860 ;
        RECT 3.850 1.180 4.010 1.340 ;
        RECT 3.850 1.180 4.265 1.340 ;
        RECT 3.850 2.810 4.010 3.070 ;
        RECT 3.850 2.860 4.010 3.020 ;
        RECT 3.850 2.860 4.265 3.020 ;
        RECT 3.850 3.650 4.010 3.910 ;
        RECT 3.850 3.700 4.010 3.860 ;
        RECT 4.105 1.180 4.265 1.340 ;
        RECT 4.105 1.180 4.520 1.340 ;
        RECT 4.105 2.860 4.265 3.020 ;
        RECT 4.105 2.860 4.520 3.020 ;
        RECT 4.360 1.180 4.520 1.340 ;
        RECT 4.360 1.180 4.775 1.340 ;
        RECT 4.360 2.860 4.520 3.020 ;
        RECT 4.360 2.860 4.775 3.020 ;
        RECT 4.615 1.180 4.775 1.340 ;
        RECT 4.615 1.180 5.030 1.340 ;
        RECT 4.615 2.020 4.775 2.180 ;
        RECT 4.615 2.020 4.775 2.600 ;
        RECT 4.615 2.020 5.030 2.180 ;
        RECT 4.615 2.440 4.775 2.600 ;
        RECT 4.615 2.440 4.775 3.020 ;
        RECT 4.615 2.860 4.775 3.020 ;
        RECT 4.870 1.180 5.030 1.340 ;
        RECT 4.870 1.180 5.030 1.760 ;
        RECT 4.870 1.600 5.030 1.760 ;
        RECT 4.870 1.600 5.030 2.180 ;
        RECT 4.870 2.020 5.030 2.180 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.995 1.105 2.205 ;
        RECT 1.045 0.760 1.205 0.920 ;
        RECT 1.045 0.760 1.205 1.340 ;
        RECT 1.045 0.760 1.460 0.920 ;
        RECT 1.045 1.180 1.205 1.340 ;
        RECT 1.045 1.180 1.205 1.760 ;
        RECT 1.045 1.600 1.205 1.760 ;
        RECT 1.045 1.600 1.205 2.180 ;
        RECT 1.045 2.020 1.205 2.180 ;
        RECT 1.045 2.020 1.205 2.600 ;
        RECT 1.045 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.205 3.020 ;
        RECT 1.045 2.860 1.205 3.020 ;
        RECT 1.045 2.860 1.205 3.440 ;
        RECT 1.045 3.280 1.205 3.440 ;
        RECT 1.045 3.280 1.460 3.440 ;
        RECT 1.300 0.760 1.460 0.920 ;
        RECT 1.300 0.760 1.715 0.920 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.300 3.280 1.715 3.440 ;
        RECT 1.555 0.760 1.715 0.920 ;
        RECT 1.555 0.760 1.970 0.920 ;
        RECT 1.555 3.280 1.715 3.440 ;
        RECT 1.555 3.280 1.970 3.440 ;
        RECT 1.810 0.760 1.970 0.920 ;
        RECT 1.810 0.760 2.225 0.920 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 2.225 3.440 ;
        RECT 2.065 0.760 2.225 0.920 ;
        RECT 2.065 0.760 2.480 0.920 ;
        RECT 2.065 3.280 2.225 3.440 ;
        RECT 2.065 3.280 2.480 3.440 ;
        RECT 2.320 0.760 2.480 0.920 ;
        RECT 2.320 0.760 2.735 0.920 ;
        RECT 2.320 3.280 2.480 3.440 ;
        RECT 2.320 3.280 2.735 3.440 ;
        RECT 2.575 0.760 2.735 0.920 ;
        RECT 2.575 0.760 2.990 0.920 ;
        RECT 2.575 3.280 2.735 3.440 ;
        RECT 2.575 3.280 2.990 3.440 ;
        RECT 2.830 0.760 2.990 0.920 ;
        RECT 2.830 0.760 2.990 1.360 ;
        RECT 2.830 3.280 2.990 3.440 ;
        RECT 2.830 3.280 2.990 3.860 ;
        RECT 2.830 3.680 2.990 4.280 ;
        RECT 2.830 3.700 2.990 3.860 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 6.240 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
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
        RECT 4.360 -0.080 4.775 0.080 ;
        RECT 4.615 -0.080 4.775 0.080 ;
        RECT 4.615 -0.080 5.030 0.080 ;
        RECT 4.870 -0.080 5.030 0.080 ;
        RECT 4.870 -0.080 5.285 0.080 ;
        RECT 5.125 -0.080 5.285 0.080 ;
        RECT 5.125 -0.080 5.540 0.080 ;
        RECT 5.380 -0.080 5.540 0.080 ;
        RECT 5.380 -0.080 5.540 0.500 ;
        RECT 5.380 0.340 5.540 0.500 ;
        RECT 5.380 0.340 5.540 0.920 ;
        RECT 5.380 0.760 5.540 0.920 ;
        RECT 5.380 0.760 5.540 1.340 ;
        RECT 5.380 1.180 5.540 1.340 ;
        RECT 5.380 1.180 5.540 1.440 ;
    END
  END VSS
END drape_pal_inv_vpc

END LIBRARY
