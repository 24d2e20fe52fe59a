VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_inv_vpc 0 0 ;
  SIZE 5.760 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 2.415 4.945 2.625 ;
        RECT 4.835 1.970 4.995 2.230 ;
        RECT 4.835 2.020 4.995 2.180 ;
        RECT 4.835 2.020 4.995 2.600 ;
        RECT 4.835 2.440 4.995 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
        RECT 1.300 2.390 1.460 2.650 ;
        RECT 1.300 2.440 1.460 2.600 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 3.255 2.065 3.465 ;
        RECT 1.300 3.230 1.460 3.490 ;
        RECT 1.300 3.280 1.460 3.440 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 4.095 2.065 4.305 ;
        RECT 1.710 4.070 1.870 4.330 ;
        RECT 1.710 4.120 1.870 4.280 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.440 ;
        RECT 1.300 1.180 1.460 1.760 ;
        RECT 1.300 1.600 1.460 1.760 ;
        RECT 1.300 1.600 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.870 2.180 ;
        RECT 1.710 2.020 1.870 2.180 ;
        RECT 1.710 2.020 2.025 2.180 ;
        RECT 1.865 2.020 2.025 2.180 ;
        RECT 1.865 2.020 2.025 2.600 ;
        RECT 1.865 2.390 2.025 2.650 ;
        RECT 1.865 2.440 2.025 2.600 ;
        RECT 2.330 3.650 2.490 3.910 ;
        RECT 2.330 3.700 2.490 3.860 ;
        RECT 2.330 3.700 2.645 3.860 ;
        RECT 2.485 3.700 2.645 3.860 ;
        RECT 2.485 3.700 2.900 3.860 ;
        RECT 2.740 3.680 2.900 4.280 ;
        RECT 2.740 3.700 2.900 3.860 ;
        RECT 4.170 3.230 4.330 3.490 ;
        RECT 4.170 3.280 4.330 3.440 ;
        RECT 4.175 3.255 4.945 3.465 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 2.415 3.505 2.625 ;
        RECT 2.995 2.440 3.155 2.600 ;
        RECT 2.995 2.440 3.155 3.020 ;
        RECT 2.995 2.440 3.410 2.600 ;
        RECT 2.995 2.810 3.155 3.070 ;
        RECT 2.995 2.860 3.155 3.020 ;
        RECT 3.250 2.440 3.410 2.600 ;
        RECT 3.250 2.440 3.665 2.600 ;
        RECT 3.505 2.440 3.665 2.600 ;
        RECT 3.505 2.440 3.920 2.600 ;
        RECT 3.760 2.440 3.920 2.600 ;
        RECT 3.760 2.440 3.920 3.020 ;
        RECT 3.760 2.860 3.920 3.020 ;
        RECT 3.760 2.860 3.920 3.440 ;
        RECT 3.760 2.860 4.175 3.020 ;
        RECT 3.760 3.280 3.920 3.440 ;
        RECT 3.760 3.280 3.920 3.860 ;
        RECT 3.760 3.680 3.920 4.280 ;
        RECT 3.760 3.700 3.920 3.860 ;
        RECT 4.015 2.860 4.175 3.020 ;
        RECT 4.015 2.860 4.330 3.020 ;
        RECT 4.170 2.860 4.330 3.020 ;
        RECT 4.170 2.860 4.485 3.020 ;
        RECT 4.325 2.860 4.485 3.020 ;
        RECT 4.325 2.860 4.740 3.020 ;
        RECT 4.580 1.180 4.740 1.340 ;
        RECT 4.580 1.180 4.740 1.440 ;
        RECT 4.580 1.180 4.740 1.760 ;
        RECT 4.580 1.600 4.740 1.760 ;
        RECT 4.580 1.600 4.995 1.760 ;
        RECT 4.580 2.860 4.740 3.020 ;
        RECT 4.580 2.860 4.995 3.020 ;
        RECT 4.835 1.600 4.995 1.760 ;
        RECT 4.835 1.600 5.250 1.760 ;
        RECT 4.835 2.860 4.995 3.020 ;
        RECT 4.835 2.860 5.250 3.020 ;
        RECT 5.090 1.600 5.250 1.760 ;
        RECT 5.090 1.600 5.505 1.760 ;
        RECT 5.090 2.860 5.250 3.020 ;
        RECT 5.090 2.860 5.505 3.020 ;
        RECT 5.345 1.600 5.505 1.760 ;
        RECT 5.345 1.600 5.505 2.180 ;
        RECT 5.345 2.020 5.505 2.180 ;
        RECT 5.345 2.020 5.505 2.600 ;
        RECT 5.345 2.440 5.505 2.600 ;
        RECT 5.345 2.440 5.505 3.020 ;
        RECT 5.345 2.860 5.505 3.020 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.490 0.440 1.430 ;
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
        RECT 0.280 3.610 0.440 4.550 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.335 1.995 1.105 2.205 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 5.760 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.760 0.220 ;
        RECT 2.740 -0.080 2.900 0.080 ;
        RECT 2.740 -0.080 2.900 0.500 ;
        RECT 2.740 0.340 2.900 0.500 ;
        RECT 2.740 0.340 2.900 0.920 ;
        RECT 2.740 0.760 2.900 0.920 ;
        RECT 2.740 0.760 2.900 1.340 ;
        RECT 2.740 1.180 2.900 1.340 ;
        RECT 2.740 1.180 2.900 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.760 0.950 0.920 ;
      RECT 0.790 0.760 0.950 1.360 ;
      RECT 0.790 0.760 1.205 0.920 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.440 ;
      RECT 0.790 2.860 1.205 3.020 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.610 0.950 4.550 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 1.045 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.460 0.920 ;
      RECT 1.045 2.860 1.205 3.020 ;
      RECT 1.045 2.860 1.460 3.020 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.715 0.920 ;
      RECT 1.300 2.860 1.460 3.020 ;
      RECT 1.300 2.860 1.715 3.020 ;
      RECT 1.555 0.760 1.715 0.920 ;
      RECT 1.555 0.760 1.870 0.920 ;
      RECT 1.555 2.860 1.715 3.020 ;
      RECT 1.555 2.860 1.870 3.020 ;
      RECT 1.710 0.760 1.870 0.920 ;
      RECT 1.710 0.760 1.870 1.340 ;
      RECT 1.710 1.180 1.870 1.340 ;
      RECT 1.710 1.180 2.025 1.340 ;
      RECT 1.710 2.860 1.870 3.020 ;
      RECT 1.710 2.860 2.025 3.020 ;
      RECT 1.865 1.180 2.025 1.340 ;
      RECT 1.865 1.180 2.180 1.340 ;
      RECT 1.865 2.860 2.025 3.020 ;
      RECT 1.865 2.860 2.180 3.020 ;
      RECT 2.020 1.180 2.180 1.340 ;
      RECT 2.020 1.180 2.335 1.340 ;
      RECT 2.020 2.860 2.180 3.020 ;
      RECT 2.020 2.860 2.335 3.020 ;
      RECT 2.175 1.180 2.335 1.340 ;
      RECT 2.175 1.180 2.490 1.340 ;
      RECT 2.175 2.860 2.335 3.020 ;
      RECT 2.175 2.860 2.490 3.020 ;
      RECT 2.330 1.180 2.490 1.340 ;
      RECT 2.330 1.180 2.490 1.760 ;
      RECT 2.330 1.600 2.490 1.760 ;
      RECT 2.330 1.600 2.490 2.180 ;
      RECT 2.330 2.020 2.490 2.180 ;
      RECT 2.330 2.020 2.490 2.600 ;
      RECT 2.330 2.020 2.645 2.180 ;
      RECT 2.330 2.440 2.490 2.600 ;
      RECT 2.330 2.440 2.490 3.020 ;
      RECT 2.330 2.860 2.490 3.020 ;
      RECT 2.330 2.860 2.645 3.020 ;
      RECT 2.485 2.020 2.645 2.180 ;
      RECT 2.485 2.020 2.900 2.180 ;
      RECT 2.485 2.860 2.645 3.020 ;
      RECT 2.485 2.860 2.645 3.440 ;
      RECT 2.485 3.280 2.645 3.440 ;
      RECT 2.485 3.280 2.900 3.440 ;
      RECT 2.740 2.020 2.900 2.180 ;
      RECT 2.740 2.020 3.155 2.180 ;
      RECT 2.740 3.280 2.900 3.440 ;
      RECT 2.740 3.280 3.155 3.440 ;
      RECT 2.995 1.600 3.155 1.760 ;
      RECT 2.995 1.600 3.155 2.180 ;
      RECT 2.995 1.600 3.410 1.760 ;
      RECT 2.995 2.020 3.155 2.180 ;
      RECT 2.995 3.280 3.155 3.440 ;
      RECT 2.995 3.280 3.410 3.440 ;
      RECT 3.250 1.600 3.410 1.760 ;
      RECT 3.250 1.600 3.665 1.760 ;
      RECT 3.250 3.280 3.410 3.440 ;
      RECT 3.250 3.280 3.410 3.860 ;
      RECT 3.250 3.680 3.410 4.280 ;
      RECT 3.250 3.700 3.410 3.860 ;
      RECT 3.505 1.600 3.665 1.760 ;
      RECT 3.505 1.600 3.920 1.760 ;
      RECT 3.760 1.600 3.920 1.760 ;
      RECT 3.760 1.600 4.175 1.760 ;
      RECT 4.015 1.600 4.175 1.760 ;
      RECT 4.015 1.600 4.330 1.760 ;
      RECT 4.170 0.760 4.330 0.920 ;
      RECT 4.170 0.760 4.330 1.340 ;
      RECT 4.170 0.760 4.485 0.920 ;
      RECT 4.170 1.180 4.330 1.340 ;
      RECT 4.170 1.180 4.330 1.760 ;
      RECT 4.170 1.600 4.330 1.760 ;
      RECT 4.325 0.760 4.485 0.920 ;
      RECT 4.325 0.760 4.740 0.920 ;
      RECT 4.580 0.760 4.740 0.920 ;
      RECT 4.580 0.760 4.995 0.920 ;
      RECT 4.835 0.760 4.995 0.920 ;
      RECT 4.835 0.760 5.250 0.920 ;
      RECT 5.090 0.760 5.250 0.920 ;
      RECT 5.090 0.760 5.250 1.360 ;
  END
END drape_lpal_inv_vpc

END LIBRARY
