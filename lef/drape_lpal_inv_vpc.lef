VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_inv_vpc 0 0 ;
  SIZE 6.720 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 0.735 2.545 0.945 ;
        RECT 2.065 0.710 2.225 0.970 ;
        RECT 2.065 0.760 2.225 0.920 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.415 1.105 2.625 ;
        RECT 0.535 1.970 0.695 2.230 ;
        RECT 0.535 2.020 0.695 2.180 ;
        RECT 0.535 2.020 0.695 2.600 ;
        RECT 0.535 2.440 0.695 2.600 ;
        RECT 0.535 2.440 0.950 2.600 ;
        RECT 0.790 2.440 0.950 2.600 ;
        RECT 0.790 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.970 2.600 ;
        RECT 1.810 2.440 1.970 2.600 ;
        RECT 1.810 2.440 2.225 2.600 ;
        RECT 2.065 2.440 2.225 2.600 ;
        RECT 2.065 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.735 2.600 ;
        RECT 2.575 2.440 2.735 2.600 ;
        RECT 2.575 2.440 2.990 2.600 ;
        RECT 2.830 2.440 2.990 2.600 ;
        RECT 2.830 2.440 3.245 2.600 ;
        RECT 3.085 2.390 3.245 2.650 ;
        RECT 3.085 2.440 3.245 2.600 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 4.095 4.945 4.305 ;
        RECT 4.870 3.650 5.030 3.910 ;
        RECT 4.870 3.700 5.030 3.860 ;
        RECT 4.870 3.700 5.030 4.280 ;
        RECT 4.870 4.120 5.030 4.280 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 2.415 6.385 2.625 ;
        RECT 5.635 2.390 5.795 2.650 ;
        RECT 5.635 2.440 5.795 2.600 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.440 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
        RECT 0.790 1.600 1.205 1.760 ;
        RECT 1.045 1.600 1.205 1.760 ;
        RECT 1.045 1.600 1.205 2.180 ;
        RECT 1.045 2.020 1.205 2.180 ;
        RECT 1.045 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.715 2.180 ;
        RECT 1.555 1.970 1.715 2.230 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.555 2.810 1.715 3.070 ;
        RECT 1.555 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.715 3.440 ;
        RECT 1.555 3.280 1.715 3.440 ;
        RECT 1.555 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.860 ;
        RECT 1.810 3.680 1.970 4.280 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 3.215 4.095 3.985 4.305 ;
        RECT 3.340 4.070 3.500 4.330 ;
        RECT 3.340 4.120 3.500 4.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.105 3.465 ;
        RECT 1.045 3.230 1.205 3.490 ;
        RECT 1.045 3.280 1.205 3.440 ;
        RECT 2.065 2.810 2.225 3.070 ;
        RECT 2.065 2.860 2.225 3.020 ;
        RECT 2.065 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.990 3.020 ;
        RECT 2.830 2.860 2.990 3.020 ;
        RECT 2.830 2.860 3.245 3.020 ;
        RECT 2.830 3.680 2.990 4.280 ;
        RECT 2.830 3.700 2.990 3.860 ;
        RECT 2.830 3.700 3.245 3.860 ;
        RECT 3.085 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.500 3.020 ;
        RECT 3.085 3.700 3.245 3.860 ;
        RECT 3.085 3.700 3.500 3.860 ;
        RECT 3.340 2.860 3.500 3.020 ;
        RECT 3.340 2.860 3.755 3.020 ;
        RECT 3.340 3.700 3.500 3.860 ;
        RECT 3.340 3.700 3.755 3.860 ;
        RECT 3.595 2.860 3.755 3.020 ;
        RECT 3.595 2.860 4.010 3.020 ;
        RECT 3.595 3.700 3.755 3.860 ;
        RECT 3.595 3.700 4.010 3.860 ;
        RECT 3.850 2.810 4.010 3.070 ;
        RECT 3.850 2.860 4.010 3.020 ;
        RECT 3.850 2.860 4.265 3.020 ;
        RECT 3.850 3.650 4.010 3.910 ;
        RECT 3.850 3.700 4.010 3.860 ;
        RECT 4.105 2.860 4.265 3.020 ;
        RECT 4.105 2.860 4.520 3.020 ;
        RECT 4.360 2.020 4.520 2.180 ;
        RECT 4.360 2.020 4.520 2.600 ;
        RECT 4.360 2.020 4.775 2.180 ;
        RECT 4.360 2.440 4.520 2.600 ;
        RECT 4.360 2.440 4.520 3.020 ;
        RECT 4.360 2.860 4.520 3.020 ;
        RECT 4.615 1.600 4.775 1.760 ;
        RECT 4.615 1.600 4.775 2.180 ;
        RECT 4.615 1.600 5.030 1.760 ;
        RECT 4.615 2.020 4.775 2.180 ;
        RECT 4.870 1.180 5.030 1.340 ;
        RECT 4.870 1.180 5.030 1.440 ;
        RECT 4.870 1.180 5.030 1.760 ;
        RECT 4.870 1.600 5.030 1.760 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.995 5.905 2.205 ;
        RECT 5.635 1.600 5.795 1.760 ;
        RECT 5.635 1.600 5.795 2.180 ;
        RECT 5.635 1.600 6.050 1.760 ;
        RECT 5.635 2.020 5.795 2.180 ;
        RECT 5.635 2.020 6.050 2.180 ;
        RECT 5.890 0.490 6.050 1.430 ;
        RECT 5.890 1.180 6.050 1.340 ;
        RECT 5.890 1.180 6.050 1.760 ;
        RECT 5.890 1.600 6.050 1.760 ;
        RECT 5.890 2.020 6.050 2.180 ;
        RECT 5.890 2.020 6.305 2.180 ;
        RECT 5.890 3.280 6.050 3.440 ;
        RECT 5.890 3.280 6.050 3.860 ;
        RECT 5.890 3.280 6.305 3.440 ;
        RECT 5.890 3.610 6.050 4.550 ;
        RECT 5.890 3.700 6.050 3.860 ;
        RECT 6.145 1.970 6.305 2.230 ;
        RECT 6.145 2.020 6.305 2.180 ;
        RECT 6.145 2.810 6.305 3.070 ;
        RECT 6.145 2.860 6.305 3.020 ;
        RECT 6.145 2.860 6.305 3.440 ;
        RECT 6.145 3.280 6.305 3.440 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 6.720 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 2.830 -0.080 2.990 0.080 ;
        RECT 2.830 -0.080 2.990 0.500 ;
        RECT 2.830 0.340 2.990 0.500 ;
        RECT 2.830 0.340 2.990 0.920 ;
        RECT 2.830 0.760 2.990 0.920 ;
        RECT 2.830 0.760 2.990 1.340 ;
        RECT 2.830 1.180 2.990 1.340 ;
        RECT 2.830 1.180 2.990 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.280 0.760 0.440 0.920 ;
      RECT 0.280 0.760 0.440 1.360 ;
      RECT 0.280 0.760 0.695 0.920 ;
      RECT 0.535 0.760 0.695 0.920 ;
      RECT 0.535 0.760 0.950 0.920 ;
      RECT 0.790 0.760 0.950 0.920 ;
      RECT 0.790 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.180 1.715 1.340 ;
      RECT 1.555 1.180 1.715 1.340 ;
      RECT 1.555 1.180 1.715 1.760 ;
      RECT 1.555 1.600 1.715 1.760 ;
      RECT 1.555 1.600 1.970 1.760 ;
      RECT 1.810 1.600 1.970 1.760 ;
      RECT 1.810 1.600 2.225 1.760 ;
      RECT 2.065 1.600 2.225 1.760 ;
      RECT 2.065 1.600 2.480 1.760 ;
      RECT 2.320 1.600 2.480 1.760 ;
      RECT 2.320 1.600 2.735 1.760 ;
      RECT 2.320 3.280 2.480 3.440 ;
      RECT 2.320 3.280 2.480 3.860 ;
      RECT 2.320 3.280 2.735 3.440 ;
      RECT 2.320 3.680 2.480 4.280 ;
      RECT 2.320 3.700 2.480 3.860 ;
      RECT 2.575 1.600 2.735 1.760 ;
      RECT 2.575 1.600 2.735 2.180 ;
      RECT 2.575 2.020 2.735 2.180 ;
      RECT 2.575 2.020 2.990 2.180 ;
      RECT 2.575 3.280 2.735 3.440 ;
      RECT 2.575 3.280 2.990 3.440 ;
      RECT 2.830 2.020 2.990 2.180 ;
      RECT 2.830 2.020 3.245 2.180 ;
      RECT 2.830 3.280 2.990 3.440 ;
      RECT 2.830 3.280 3.245 3.440 ;
      RECT 3.085 2.020 3.245 2.180 ;
      RECT 3.085 2.020 3.500 2.180 ;
      RECT 3.085 3.280 3.245 3.440 ;
      RECT 3.085 3.280 3.500 3.440 ;
      RECT 3.340 1.600 3.500 1.760 ;
      RECT 3.340 1.600 3.500 2.180 ;
      RECT 3.340 1.600 3.755 1.760 ;
      RECT 3.340 2.020 3.500 2.180 ;
      RECT 3.340 3.280 3.500 3.440 ;
      RECT 3.340 3.280 3.755 3.440 ;
      RECT 3.595 1.600 3.755 1.760 ;
      RECT 3.595 1.600 4.010 1.760 ;
      RECT 3.595 3.280 3.755 3.440 ;
      RECT 3.595 3.280 4.010 3.440 ;
      RECT 3.850 1.600 4.010 1.760 ;
      RECT 3.850 1.600 4.010 2.180 ;
      RECT 3.850 1.600 4.265 1.760 ;
      RECT 3.850 1.970 4.010 2.230 ;
      RECT 3.850 2.020 4.010 2.180 ;
      RECT 3.850 3.280 4.010 3.440 ;
      RECT 3.850 3.280 4.265 3.440 ;
      RECT 4.105 1.180 4.265 1.340 ;
      RECT 4.105 1.180 4.265 1.760 ;
      RECT 4.105 1.180 4.520 1.340 ;
      RECT 4.105 1.600 4.265 1.760 ;
      RECT 4.105 3.280 4.265 3.440 ;
      RECT 4.105 3.280 4.520 3.440 ;
      RECT 4.360 0.760 4.520 0.920 ;
      RECT 4.360 0.760 4.520 1.340 ;
      RECT 4.360 0.760 4.775 0.920 ;
      RECT 4.360 1.180 4.520 1.340 ;
      RECT 4.360 3.280 4.520 3.440 ;
      RECT 4.360 3.280 4.775 3.440 ;
      RECT 4.615 0.760 4.775 0.920 ;
      RECT 4.615 0.760 5.030 0.920 ;
      RECT 4.615 3.280 4.775 3.440 ;
      RECT 4.615 3.280 5.030 3.440 ;
      RECT 4.870 0.760 5.030 0.920 ;
      RECT 4.870 0.760 5.285 0.920 ;
      RECT 4.870 2.390 5.030 2.650 ;
      RECT 4.870 2.440 5.030 2.600 ;
      RECT 4.870 2.440 5.030 3.020 ;
      RECT 4.870 2.860 5.030 3.020 ;
      RECT 4.870 2.860 5.030 3.440 ;
      RECT 4.870 2.860 5.285 3.020 ;
      RECT 4.870 3.280 5.030 3.440 ;
      RECT 5.125 0.760 5.285 0.920 ;
      RECT 5.125 0.760 5.540 0.920 ;
      RECT 5.125 2.860 5.285 3.020 ;
      RECT 5.125 2.860 5.540 3.020 ;
      RECT 5.380 0.760 5.540 0.920 ;
      RECT 5.380 0.760 5.540 1.360 ;
      RECT 5.380 2.860 5.540 3.020 ;
      RECT 5.380 2.860 5.540 3.440 ;
      RECT 5.380 3.280 5.540 3.440 ;
      RECT 5.380 3.280 5.540 3.860 ;
      RECT 5.380 3.610 5.540 4.550 ;
      RECT 5.380 3.700 5.540 3.860 ;
  END
END drape_lpal_inv_vpc

END LIBRARY
