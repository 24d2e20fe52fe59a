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
        RECT 2.735 2.440 3.505 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.440 1.105 2.600 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.280 1.585 3.440 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 4.120 3.025 4.280 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 2.020 3.505 2.180 ;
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
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.280 -0.080 0.440 0.080 ;
      RECT 0.280 -0.080 0.440 0.500 ;
      RECT 0.280 0.340 0.440 0.500 ;
      RECT 0.280 0.340 0.440 0.920 ;
      RECT 0.280 0.760 0.440 0.920 ;
      RECT 0.280 0.760 0.440 1.340 ;
      RECT 0.280 1.180 0.440 1.340 ;
      RECT 0.280 1.180 0.440 1.440 ;
      RECT 0.280 1.970 0.440 2.230 ;
      RECT 0.280 2.020 0.440 2.180 ;
      RECT 0.280 2.020 0.440 2.600 ;
      RECT 0.280 2.440 0.440 2.600 ;
      RECT 0.280 2.860 0.440 3.020 ;
      RECT 0.280 2.860 0.440 3.440 ;
      RECT 0.280 2.860 0.950 3.020 ;
      RECT 0.280 3.230 0.440 3.490 ;
      RECT 0.280 3.280 0.440 3.440 ;
      RECT 0.765 1.955 0.975 2.245 ;
      RECT 0.765 3.215 0.975 3.505 ;
      RECT 0.790 -0.080 0.950 0.080 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.440 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.440 0.950 2.600 ;
      RECT 0.790 2.440 1.460 2.600 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 1.460 3.020 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 0.950 3.960 ;
      RECT 1.275 1.535 1.485 1.825 ;
      RECT 1.275 3.635 1.485 3.925 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.460 1.340 ;
      RECT 1.300 0.760 1.970 0.920 ;
      RECT 1.300 1.080 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.760 ;
      RECT 1.300 1.600 1.460 1.760 ;
      RECT 1.300 2.020 1.460 2.180 ;
      RECT 1.300 2.020 1.460 2.600 ;
      RECT 1.300 2.020 1.970 2.180 ;
      RECT 1.300 2.440 1.460 2.600 ;
      RECT 1.300 2.860 1.460 3.020 ;
      RECT 1.300 2.860 1.970 3.020 ;
      RECT 1.300 3.280 1.460 3.440 ;
      RECT 1.300 3.280 1.970 3.440 ;
      RECT 1.300 3.700 1.460 3.860 ;
      RECT 1.300 3.700 1.460 3.960 ;
      RECT 1.300 3.700 1.460 4.280 ;
      RECT 1.300 4.120 1.460 4.280 ;
      RECT 1.785 1.535 1.995 1.825 ;
      RECT 1.785 4.055 1.995 4.345 ;
      RECT 1.810 0.760 1.970 0.920 ;
      RECT 1.810 0.760 2.480 0.920 ;
      RECT 1.810 1.180 1.970 1.340 ;
      RECT 1.810 1.180 1.970 1.440 ;
      RECT 1.810 1.180 1.970 1.760 ;
      RECT 1.810 1.600 1.970 1.760 ;
      RECT 1.810 2.020 1.970 2.180 ;
      RECT 1.810 2.020 2.480 2.180 ;
      RECT 1.810 2.390 1.970 2.650 ;
      RECT 1.810 2.440 1.970 2.600 ;
      RECT 1.810 2.440 2.480 2.600 ;
      RECT 1.810 2.860 1.970 3.020 ;
      RECT 1.810 2.860 2.480 3.020 ;
      RECT 1.810 3.230 1.970 3.490 ;
      RECT 1.810 3.280 1.970 3.440 ;
      RECT 1.810 3.700 1.970 3.860 ;
      RECT 1.810 3.700 1.970 3.960 ;
      RECT 1.810 3.700 1.970 4.280 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 1.810 4.120 2.480 4.280 ;
      RECT 2.295 1.955 2.505 2.245 ;
      RECT 2.295 3.215 2.505 3.505 ;
      RECT 2.320 0.760 2.480 0.920 ;
      RECT 2.320 0.760 2.990 0.920 ;
      RECT 2.320 1.180 2.480 1.340 ;
      RECT 2.320 1.180 2.480 1.440 ;
      RECT 2.320 1.180 2.990 1.340 ;
      RECT 2.320 2.020 2.480 2.180 ;
      RECT 2.320 2.440 2.480 2.600 ;
      RECT 2.320 2.440 2.990 2.600 ;
      RECT 2.320 2.860 2.480 3.020 ;
      RECT 2.320 2.860 2.990 3.020 ;
      RECT 2.320 3.230 2.480 3.490 ;
      RECT 2.320 3.280 2.480 3.440 ;
      RECT 2.320 3.280 2.480 3.860 ;
      RECT 2.320 3.700 2.480 3.860 ;
      RECT 2.320 4.120 2.480 4.280 ;
      RECT 2.805 0.695 3.015 0.985 ;
      RECT 2.805 1.535 3.015 1.825 ;
      RECT 2.830 0.760 2.990 0.920 ;
      RECT 2.830 1.180 2.990 1.340 ;
      RECT 2.830 1.180 3.500 1.340 ;
      RECT 2.830 1.600 2.990 1.760 ;
      RECT 2.830 1.600 2.990 2.180 ;
      RECT 2.830 2.020 2.990 2.180 ;
      RECT 2.830 2.440 2.990 2.600 ;
      RECT 2.830 2.860 2.990 3.020 ;
      RECT 2.830 2.860 2.990 3.440 ;
      RECT 2.830 3.280 2.990 3.440 ;
      RECT 2.830 3.280 2.990 3.860 ;
      RECT 2.830 3.700 2.990 3.860 ;
      RECT 2.830 3.700 2.990 4.280 ;
      RECT 2.830 4.120 2.990 4.280 ;
      RECT 3.340 -0.080 3.500 0.080 ;
      RECT 3.340 -0.080 3.500 0.500 ;
      RECT 3.340 0.340 3.500 0.500 ;
      RECT 3.340 0.340 3.500 0.920 ;
      RECT 3.340 0.760 3.500 0.920 ;
      RECT 3.340 0.760 3.500 1.340 ;
      RECT 3.340 1.180 3.500 1.340 ;
      RECT 3.340 2.390 3.500 2.650 ;
      RECT 3.340 2.440 3.500 2.600 ;
    LAYER Metal2 ;
      RECT 0.770 1.955 0.970 2.245 ;
      RECT 0.770 2.000 0.970 2.200 ;
      RECT 0.770 2.000 0.970 2.620 ;
      RECT 0.770 2.420 0.970 2.620 ;
      RECT 0.770 2.420 0.970 3.040 ;
      RECT 0.770 2.840 0.970 3.040 ;
      RECT 0.770 2.840 0.970 3.460 ;
      RECT 0.770 3.215 0.970 3.505 ;
      RECT 0.770 3.260 0.970 3.460 ;
      RECT 1.280 1.535 1.480 1.825 ;
      RECT 1.280 1.580 1.480 1.780 ;
      RECT 1.280 1.580 1.480 2.200 ;
      RECT 1.280 2.000 1.480 2.200 ;
      RECT 1.280 2.000 1.480 2.620 ;
      RECT 1.280 2.420 1.480 2.620 ;
      RECT 1.280 2.420 1.480 3.040 ;
      RECT 1.280 2.840 1.480 3.040 ;
      RECT 1.280 2.840 1.480 3.460 ;
      RECT 1.280 3.260 1.480 3.460 ;
      RECT 1.280 3.260 1.480 3.880 ;
      RECT 1.280 3.635 1.480 3.925 ;
      RECT 1.280 3.680 1.480 3.880 ;
      RECT 1.790 1.535 1.990 1.825 ;
      RECT 1.790 1.580 1.990 1.780 ;
      RECT 1.790 1.580 1.990 2.200 ;
      RECT 1.790 2.000 1.990 2.200 ;
      RECT 1.790 2.000 1.990 2.620 ;
      RECT 1.790 2.420 1.990 2.620 ;
      RECT 1.790 2.420 1.990 3.040 ;
      RECT 1.790 2.840 1.990 3.040 ;
      RECT 1.790 2.840 1.990 3.460 ;
      RECT 1.790 3.260 1.990 3.460 ;
      RECT 1.790 3.260 1.990 3.880 ;
      RECT 1.790 3.680 1.990 3.880 ;
      RECT 1.790 3.680 1.990 4.300 ;
      RECT 1.790 4.055 1.990 4.345 ;
      RECT 1.790 4.100 1.990 4.300 ;
      RECT 2.300 1.955 2.500 2.245 ;
      RECT 2.300 2.000 2.500 2.200 ;
      RECT 2.300 2.000 2.500 2.620 ;
      RECT 2.300 2.420 2.500 2.620 ;
      RECT 2.300 2.420 2.500 3.040 ;
      RECT 2.300 2.840 2.500 3.040 ;
      RECT 2.300 2.840 2.500 3.460 ;
      RECT 2.300 3.215 2.500 3.505 ;
      RECT 2.300 3.260 2.500 3.460 ;
      RECT 2.810 0.695 3.010 0.985 ;
      RECT 2.810 0.740 3.010 0.940 ;
      RECT 2.810 0.740 3.010 1.360 ;
      RECT 2.810 1.160 3.010 1.360 ;
      RECT 2.810 1.160 3.010 1.780 ;
      RECT 2.810 1.535 3.010 1.825 ;
      RECT 2.810 1.580 3.010 1.780 ;
  END
END drape_pal_inv_vpc

END LIBRARY
