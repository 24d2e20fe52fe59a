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
        RECT 2.255 2.440 3.025 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 3.280 3.505 3.440 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 4.120 1.105 4.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 3.700 2.545 3.860 ;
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
      RECT 0.255 3.215 0.465 3.505 ;
      RECT 0.255 4.055 0.465 4.345 ;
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
      RECT 0.280 2.020 0.950 2.180 ;
      RECT 0.280 2.440 0.440 2.600 ;
      RECT 0.280 3.230 0.440 3.490 ;
      RECT 0.280 3.280 0.440 3.440 ;
      RECT 0.280 3.280 0.950 3.440 ;
      RECT 0.280 3.700 0.440 3.860 ;
      RECT 0.280 3.700 0.440 4.280 ;
      RECT 0.280 3.700 0.950 3.860 ;
      RECT 0.280 4.120 0.440 4.280 ;
      RECT 0.280 4.120 0.950 4.280 ;
      RECT 0.765 1.535 0.975 1.825 ;
      RECT 0.765 4.055 0.975 4.345 ;
      RECT 0.790 -0.080 0.950 0.080 ;
      RECT 0.790 -0.080 1.460 0.080 ;
      RECT 0.790 0.760 0.950 0.920 ;
      RECT 0.790 0.760 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.440 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 1.460 1.760 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 1.460 2.180 ;
      RECT 0.790 2.440 0.950 2.600 ;
      RECT 0.790 2.440 0.950 3.020 ;
      RECT 0.790 2.440 1.460 2.600 ;
      RECT 0.790 2.810 0.950 3.070 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 1.460 3.440 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 0.950 3.960 ;
      RECT 0.790 3.700 0.950 4.280 ;
      RECT 0.790 4.120 0.950 4.280 ;
      RECT 1.275 1.115 1.485 1.405 ;
      RECT 1.275 3.635 1.485 3.925 ;
      RECT 1.300 -0.080 1.460 0.080 ;
      RECT 1.300 -0.080 1.970 0.080 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.460 1.340 ;
      RECT 1.300 0.760 1.970 0.920 ;
      RECT 1.300 1.080 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.600 1.460 1.760 ;
      RECT 1.300 2.020 1.460 2.180 ;
      RECT 1.300 2.020 1.970 2.180 ;
      RECT 1.300 2.440 1.460 2.600 ;
      RECT 1.300 2.440 1.460 3.020 ;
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
      RECT 1.810 -0.080 1.970 0.080 ;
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
      RECT 1.810 3.700 2.480 3.860 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 1.810 4.120 2.480 4.280 ;
      RECT 2.295 0.695 2.505 0.985 ;
      RECT 2.295 1.955 2.505 2.245 ;
      RECT 2.295 3.215 2.505 3.505 ;
      RECT 2.320 -0.080 2.480 0.080 ;
      RECT 2.320 -0.080 2.480 0.500 ;
      RECT 2.320 -0.080 2.990 0.080 ;
      RECT 2.320 0.340 2.480 0.500 ;
      RECT 2.320 0.760 2.480 0.920 ;
      RECT 2.320 0.760 2.990 0.920 ;
      RECT 2.320 1.180 2.480 1.340 ;
      RECT 2.320 1.180 2.480 1.440 ;
      RECT 2.320 1.180 2.480 1.760 ;
      RECT 2.320 1.180 2.990 1.340 ;
      RECT 2.320 1.600 2.480 1.760 ;
      RECT 2.320 1.600 2.990 1.760 ;
      RECT 2.320 2.020 2.480 2.180 ;
      RECT 2.320 2.440 2.480 2.600 ;
      RECT 2.320 2.860 2.480 3.020 ;
      RECT 2.320 2.860 2.990 3.020 ;
      RECT 2.320 3.230 2.480 3.490 ;
      RECT 2.320 3.280 2.480 3.440 ;
      RECT 2.320 3.280 2.990 3.440 ;
      RECT 2.320 3.700 2.480 3.860 ;
      RECT 2.320 3.700 2.480 4.280 ;
      RECT 2.320 3.700 2.990 3.860 ;
      RECT 2.320 4.120 2.480 4.280 ;
      RECT 2.805 0.695 3.015 0.985 ;
      RECT 2.805 1.955 3.015 2.245 ;
      RECT 2.805 2.795 3.015 3.085 ;
      RECT 2.805 3.635 3.015 3.925 ;
      RECT 2.830 -0.080 2.990 0.080 ;
      RECT 2.830 -0.080 2.990 0.500 ;
      RECT 2.830 -0.080 3.500 0.080 ;
      RECT 2.830 0.340 2.990 0.500 ;
      RECT 2.830 0.760 2.990 0.920 ;
      RECT 2.830 1.180 2.990 1.340 ;
      RECT 2.830 1.180 2.990 1.760 ;
      RECT 2.830 1.180 3.500 1.340 ;
      RECT 2.830 1.600 2.990 1.760 ;
      RECT 2.830 2.020 2.990 2.180 ;
      RECT 2.830 2.020 3.500 2.180 ;
      RECT 2.830 2.440 2.990 2.600 ;
      RECT 2.830 2.440 3.500 2.600 ;
      RECT 2.830 2.860 2.990 3.020 ;
      RECT 2.830 3.280 2.990 3.440 ;
      RECT 2.830 3.280 3.500 3.440 ;
      RECT 2.830 3.700 2.990 3.860 ;
      RECT 2.830 3.700 2.990 4.280 ;
      RECT 2.830 3.700 3.500 3.860 ;
      RECT 2.830 4.120 2.990 4.280 ;
      RECT 2.830 4.120 3.500 4.280 ;
      RECT 3.315 1.535 3.525 1.825 ;
      RECT 3.340 -0.080 3.500 0.080 ;
      RECT 3.340 -0.080 3.500 0.500 ;
      RECT 3.340 0.340 3.500 0.500 ;
      RECT 3.340 0.340 3.500 0.920 ;
      RECT 3.340 0.760 3.500 0.920 ;
      RECT 3.340 0.760 3.500 1.340 ;
      RECT 3.340 1.180 3.500 1.340 ;
      RECT 3.340 1.600 3.500 1.760 ;
      RECT 3.340 1.600 3.500 2.180 ;
      RECT 3.340 2.020 3.500 2.180 ;
      RECT 3.340 2.390 3.500 2.650 ;
      RECT 3.340 2.440 3.500 2.600 ;
      RECT 3.340 3.280 3.500 3.440 ;
      RECT 3.340 3.700 3.500 3.860 ;
      RECT 3.340 4.120 3.500 4.280 ;
    LAYER Metal2 ;
      RECT 0.260 2.420 0.460 2.620 ;
      RECT 0.260 2.420 0.460 3.040 ;
      RECT 0.260 2.840 0.460 3.040 ;
      RECT 0.260 2.840 0.460 3.460 ;
      RECT 0.260 3.215 0.460 3.505 ;
      RECT 0.260 3.260 0.460 3.460 ;
      RECT 0.260 3.260 0.460 3.880 ;
      RECT 0.260 3.680 0.460 3.880 ;
      RECT 0.260 3.680 0.460 4.300 ;
      RECT 0.260 4.055 0.460 4.345 ;
      RECT 0.260 4.100 0.460 4.300 ;
      RECT 0.260 4.100 0.460 4.720 ;
      RECT 0.260 4.520 0.460 4.720 ;
      RECT 0.770 0.320 0.970 0.520 ;
      RECT 0.770 0.320 0.970 0.940 ;
      RECT 0.770 0.740 0.970 0.940 ;
      RECT 0.770 0.740 0.970 1.360 ;
      RECT 0.770 1.160 0.970 1.360 ;
      RECT 0.770 1.160 0.970 1.780 ;
      RECT 0.770 1.535 0.970 1.825 ;
      RECT 0.770 1.580 0.970 1.780 ;
      RECT 0.770 1.580 0.970 2.200 ;
      RECT 0.770 2.000 0.970 2.200 ;
      RECT 0.770 2.000 0.970 2.620 ;
      RECT 0.770 2.420 0.970 2.620 ;
      RECT 0.770 2.420 0.970 3.040 ;
      RECT 0.770 2.840 0.970 3.040 ;
      RECT 0.770 2.840 0.970 3.460 ;
      RECT 0.770 3.260 0.970 3.460 ;
      RECT 0.770 3.260 0.970 3.880 ;
      RECT 0.770 3.680 0.970 3.880 ;
      RECT 0.770 3.680 0.970 4.300 ;
      RECT 0.770 4.055 0.970 4.345 ;
      RECT 0.770 4.100 0.970 4.300 ;
      RECT 0.770 4.100 0.970 4.720 ;
      RECT 0.770 4.520 0.970 4.720 ;
      RECT 1.280 0.320 1.480 0.520 ;
      RECT 1.280 0.320 1.480 0.940 ;
      RECT 1.280 0.740 1.480 0.940 ;
      RECT 1.280 0.740 1.480 1.360 ;
      RECT 1.280 1.115 1.480 1.405 ;
      RECT 1.280 1.160 1.480 1.360 ;
      RECT 1.280 1.160 1.480 1.780 ;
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
      RECT 1.280 3.680 1.480 4.300 ;
      RECT 1.280 4.100 1.480 4.300 ;
      RECT 1.280 4.100 1.480 4.720 ;
      RECT 1.280 4.520 1.480 4.720 ;
      RECT 1.790 0.320 1.990 0.520 ;
      RECT 1.790 0.320 1.990 0.940 ;
      RECT 1.790 0.740 1.990 0.940 ;
      RECT 1.790 0.740 1.990 1.360 ;
      RECT 1.790 1.160 1.990 1.360 ;
      RECT 1.790 1.160 1.990 1.780 ;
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
      RECT 1.790 4.100 1.990 4.720 ;
      RECT 1.790 4.520 1.990 4.720 ;
      RECT 2.300 0.320 2.500 0.520 ;
      RECT 2.300 0.320 2.500 0.940 ;
      RECT 2.300 0.695 2.500 0.985 ;
      RECT 2.300 0.740 2.500 0.940 ;
      RECT 2.300 0.740 2.500 1.360 ;
      RECT 2.300 1.160 2.500 1.360 ;
      RECT 2.300 1.955 2.500 2.245 ;
      RECT 2.300 2.000 2.500 2.200 ;
      RECT 2.300 2.000 2.500 2.620 ;
      RECT 2.300 2.420 2.500 2.620 ;
      RECT 2.300 2.420 2.500 3.040 ;
      RECT 2.300 2.840 2.500 3.040 ;
      RECT 2.300 2.840 2.500 3.460 ;
      RECT 2.300 3.215 2.500 3.505 ;
      RECT 2.300 3.260 2.500 3.460 ;
      RECT 2.300 3.260 2.500 3.880 ;
      RECT 2.300 3.680 2.500 3.880 ;
      RECT 2.300 3.680 2.500 4.300 ;
      RECT 2.300 4.100 2.500 4.300 ;
      RECT 2.300 4.100 2.500 4.720 ;
      RECT 2.300 4.520 2.500 4.720 ;
      RECT 2.810 0.320 3.010 0.520 ;
      RECT 2.810 0.320 3.010 0.940 ;
      RECT 2.810 0.695 3.010 0.985 ;
      RECT 2.810 0.740 3.010 0.940 ;
      RECT 2.810 0.740 3.010 1.360 ;
      RECT 2.810 1.160 3.010 1.360 ;
      RECT 2.810 1.160 3.010 1.780 ;
      RECT 2.810 1.580 3.010 1.780 ;
      RECT 2.810 1.580 3.010 2.200 ;
      RECT 2.810 1.955 3.010 2.245 ;
      RECT 2.810 2.000 3.010 2.200 ;
      RECT 2.810 2.795 3.010 3.085 ;
      RECT 2.810 2.840 3.010 3.040 ;
      RECT 2.810 2.840 3.010 3.460 ;
      RECT 2.810 3.260 3.010 3.460 ;
      RECT 2.810 3.260 3.010 3.880 ;
      RECT 2.810 3.635 3.010 3.925 ;
      RECT 2.810 3.680 3.010 3.880 ;
      RECT 2.810 3.680 3.010 4.300 ;
      RECT 2.810 4.100 3.010 4.300 ;
      RECT 2.810 4.100 3.010 4.720 ;
      RECT 2.810 4.520 3.010 4.720 ;
      RECT 3.320 1.160 3.520 1.360 ;
      RECT 3.320 1.160 3.520 1.780 ;
      RECT 3.320 1.535 3.520 1.825 ;
      RECT 3.320 1.580 3.520 1.780 ;
      RECT 3.320 1.580 3.520 2.200 ;
      RECT 3.320 2.000 3.520 2.200 ;
  END
END drape_pal_inv_vpc

END LIBRARY
