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
        RECT 1.710 1.600 1.870 1.760 ;
        RECT 1.710 1.600 1.870 2.180 ;
        RECT 1.710 1.600 2.025 1.760 ;
        RECT 1.710 1.970 1.870 2.230 ;
        RECT 1.710 2.020 1.870 2.180 ;
        RECT 1.775 1.575 2.545 1.785 ;
        RECT 1.865 1.600 2.025 1.760 ;
        RECT 1.865 1.600 2.180 1.760 ;
        RECT 2.020 1.600 2.180 1.760 ;
        RECT 2.020 1.600 2.335 1.760 ;
        RECT 2.175 1.600 2.335 1.760 ;
        RECT 2.175 1.600 2.490 1.760 ;
        RECT 2.330 0.760 2.490 0.920 ;
        RECT 2.330 0.760 2.490 1.340 ;
        RECT 2.330 0.760 2.645 0.920 ;
        RECT 2.330 1.180 2.490 1.340 ;
        RECT 2.330 1.180 2.490 1.760 ;
        RECT 2.330 1.600 2.490 1.760 ;
        RECT 2.485 0.760 2.645 0.920 ;
        RECT 2.485 0.760 2.900 0.920 ;
        RECT 2.740 0.760 2.900 0.920 ;
        RECT 2.740 0.760 3.155 0.920 ;
        RECT 2.995 0.710 3.155 0.970 ;
        RECT 2.995 0.760 3.155 0.920 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.575 3.985 1.785 ;
        RECT 3.250 1.600 3.410 1.760 ;
        RECT 3.250 1.600 3.410 2.180 ;
        RECT 3.250 1.970 3.410 2.230 ;
        RECT 3.250 2.020 3.410 2.180 ;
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
        RECT 1.775 2.415 2.545 2.625 ;
        RECT 2.175 2.390 2.335 2.650 ;
        RECT 2.175 2.440 2.335 2.600 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.760 2.860 3.920 3.020 ;
        RECT 3.760 2.860 3.920 3.440 ;
        RECT 3.760 2.860 4.175 3.020 ;
        RECT 3.760 3.280 3.920 3.440 ;
        RECT 3.760 3.280 3.920 3.860 ;
        RECT 3.760 3.680 3.920 4.280 ;
        RECT 3.760 3.700 3.920 3.860 ;
        RECT 4.015 2.860 4.175 3.020 ;
        RECT 4.015 2.860 4.430 3.020 ;
        RECT 4.175 2.415 4.945 2.625 ;
        RECT 4.270 2.440 4.430 2.600 ;
        RECT 4.270 2.440 4.430 3.020 ;
        RECT 4.270 2.440 4.685 2.600 ;
        RECT 4.270 2.810 4.430 3.070 ;
        RECT 4.270 2.860 4.430 3.020 ;
        RECT 4.525 2.440 4.685 2.600 ;
        RECT 4.525 2.440 4.940 2.600 ;
        RECT 4.780 1.180 4.940 1.340 ;
        RECT 4.780 1.180 4.940 1.440 ;
        RECT 4.780 1.180 4.940 1.760 ;
        RECT 4.780 1.600 4.940 1.760 ;
        RECT 4.780 1.600 4.940 2.180 ;
        RECT 4.780 2.020 4.940 2.180 ;
        RECT 4.780 2.020 4.940 2.600 ;
        RECT 4.780 2.440 4.940 2.600 ;
    END
  END Y
  PIN Y_N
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
        RECT 1.300 2.020 1.460 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.870 3.020 ;
        RECT 1.710 2.860 1.870 3.020 ;
        RECT 1.710 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.490 3.020 ;
        RECT 2.255 3.255 3.025 3.465 ;
        RECT 2.330 2.860 2.490 3.020 ;
        RECT 2.330 2.860 2.645 3.020 ;
        RECT 2.485 2.860 2.645 3.020 ;
        RECT 2.485 2.860 2.900 3.020 ;
        RECT 2.740 2.860 2.900 3.020 ;
        RECT 2.740 2.860 2.900 3.440 ;
        RECT 2.740 3.230 2.900 3.490 ;
        RECT 2.740 3.280 2.900 3.440 ;
        RECT 4.270 3.280 4.430 3.440 ;
        RECT 4.270 3.280 4.430 3.860 ;
        RECT 4.270 3.280 4.685 3.440 ;
        RECT 4.270 3.680 4.430 4.280 ;
        RECT 4.270 3.700 4.430 3.860 ;
        RECT 4.525 3.280 4.685 3.440 ;
        RECT 4.525 3.280 4.940 3.440 ;
        RECT 4.780 2.810 4.940 3.070 ;
        RECT 4.780 2.860 4.940 3.020 ;
        RECT 4.780 2.860 4.940 3.440 ;
        RECT 4.780 3.280 4.940 3.440 ;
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
        RECT 0.280 2.810 0.440 3.070 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.860 ;
        RECT 0.280 3.610 0.440 4.550 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 2.255 1.995 3.025 2.205 ;
        RECT 2.740 2.020 2.900 2.180 ;
        RECT 2.740 2.020 2.900 2.600 ;
        RECT 2.740 2.390 2.900 2.650 ;
        RECT 2.740 2.440 2.900 2.600 ;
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
        RECT 2.740 1.180 2.900 1.340 ;
        RECT 2.740 1.180 2.900 1.440 ;
        RECT 2.740 1.180 3.155 1.340 ;
        RECT 2.995 1.180 3.155 1.340 ;
        RECT 2.995 1.180 3.410 1.340 ;
        RECT 3.250 1.180 3.410 1.340 ;
        RECT 3.250 1.180 3.665 1.340 ;
        RECT 3.505 -0.080 3.665 0.080 ;
        RECT 3.505 -0.080 3.665 0.500 ;
        RECT 3.505 0.340 3.665 0.500 ;
        RECT 3.505 0.340 3.665 0.920 ;
        RECT 3.505 0.760 3.665 0.920 ;
        RECT 3.505 0.760 3.665 1.340 ;
        RECT 3.505 1.180 3.665 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.760 0.950 1.360 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.600 ;
      RECT 0.790 2.440 0.950 2.600 ;
      RECT 0.790 2.440 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.610 0.950 4.550 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 1.205 3.860 ;
      RECT 1.045 3.700 1.205 3.860 ;
      RECT 1.045 3.700 1.460 3.860 ;
      RECT 1.300 3.700 1.460 3.860 ;
      RECT 1.300 3.700 1.715 3.860 ;
      RECT 1.555 3.700 1.715 3.860 ;
      RECT 1.555 3.700 1.870 3.860 ;
      RECT 1.710 3.700 1.870 3.860 ;
      RECT 1.710 3.700 2.025 3.860 ;
      RECT 1.865 3.700 2.025 3.860 ;
      RECT 1.865 3.700 2.180 3.860 ;
      RECT 2.020 3.700 2.180 3.860 ;
      RECT 2.020 3.700 2.335 3.860 ;
      RECT 2.175 3.700 2.335 3.860 ;
      RECT 2.175 3.700 2.490 3.860 ;
      RECT 2.330 3.700 2.490 3.860 ;
      RECT 2.330 3.700 2.645 3.860 ;
      RECT 2.485 3.700 2.645 3.860 ;
      RECT 2.485 3.700 2.900 3.860 ;
      RECT 2.740 3.700 2.900 3.860 ;
      RECT 2.740 3.700 3.155 3.860 ;
      RECT 2.995 3.700 3.155 3.860 ;
      RECT 2.995 3.700 3.410 3.860 ;
      RECT 3.250 2.440 3.410 2.600 ;
      RECT 3.250 2.440 3.410 3.020 ;
      RECT 3.250 2.440 3.665 2.600 ;
      RECT 3.250 2.860 3.410 3.020 ;
      RECT 3.250 2.860 3.410 3.440 ;
      RECT 3.250 3.280 3.410 3.440 ;
      RECT 3.250 3.280 3.410 3.860 ;
      RECT 3.250 3.680 3.410 4.280 ;
      RECT 3.250 3.700 3.410 3.860 ;
      RECT 3.505 2.440 3.665 2.600 ;
      RECT 3.505 2.440 3.920 2.600 ;
      RECT 3.760 2.020 3.920 2.180 ;
      RECT 3.760 2.020 3.920 2.600 ;
      RECT 3.760 2.020 4.175 2.180 ;
      RECT 3.760 2.440 3.920 2.600 ;
      RECT 4.015 2.020 4.175 2.180 ;
      RECT 4.015 2.020 4.430 2.180 ;
      RECT 4.270 0.760 4.430 0.920 ;
      RECT 4.270 0.760 4.430 1.340 ;
      RECT 4.270 0.760 4.685 0.920 ;
      RECT 4.270 1.180 4.430 1.340 ;
      RECT 4.270 1.180 4.430 1.760 ;
      RECT 4.270 1.600 4.430 1.760 ;
      RECT 4.270 1.600 4.430 2.180 ;
      RECT 4.270 2.020 4.430 2.180 ;
      RECT 4.525 0.760 4.685 0.920 ;
      RECT 4.525 0.760 4.940 0.920 ;
      RECT 4.780 0.760 4.940 0.920 ;
      RECT 4.780 0.760 5.195 0.920 ;
      RECT 4.780 3.680 4.940 4.280 ;
      RECT 4.780 3.700 4.940 3.860 ;
      RECT 4.780 3.700 5.195 3.860 ;
      RECT 5.035 0.760 5.195 0.920 ;
      RECT 5.035 0.760 5.450 0.920 ;
      RECT 5.035 3.700 5.195 3.860 ;
      RECT 5.035 3.700 5.450 3.860 ;
      RECT 5.290 0.760 5.450 0.920 ;
      RECT 5.290 0.760 5.450 1.340 ;
      RECT 5.290 0.760 5.450 1.360 ;
      RECT 5.290 1.180 5.450 1.340 ;
      RECT 5.290 1.180 5.450 1.760 ;
      RECT 5.290 1.600 5.450 1.760 ;
      RECT 5.290 1.600 5.450 2.180 ;
      RECT 5.290 2.020 5.450 2.180 ;
      RECT 5.290 2.020 5.450 2.600 ;
      RECT 5.290 2.440 5.450 2.600 ;
      RECT 5.290 2.440 5.450 3.020 ;
      RECT 5.290 2.860 5.450 3.020 ;
      RECT 5.290 2.860 5.450 3.440 ;
      RECT 5.290 3.280 5.450 3.440 ;
      RECT 5.290 3.280 5.450 3.860 ;
      RECT 5.290 3.700 5.450 3.860 ;
  END
END drape_lpal_inv_vpc

END LIBRARY
