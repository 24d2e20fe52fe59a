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
        RECT 1.775 0.735 2.545 0.945 ;
        RECT 2.220 0.710 2.380 0.970 ;
        RECT 2.220 0.760 2.380 0.920 ;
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
        RECT 2.065 2.440 2.380 2.600 ;
        RECT 2.220 2.440 2.380 2.600 ;
        RECT 2.220 2.440 2.535 2.600 ;
        RECT 2.375 2.440 2.535 2.600 ;
        RECT 2.375 2.440 2.790 2.600 ;
        RECT 2.630 2.440 2.790 2.600 ;
        RECT 2.630 2.440 3.045 2.600 ;
        RECT 2.885 2.390 3.045 2.650 ;
        RECT 2.885 2.440 3.045 2.600 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 3.255 4.465 3.465 ;
        RECT 4.070 3.230 4.230 3.490 ;
        RECT 4.070 3.280 4.230 3.440 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 2.415 4.945 2.625 ;
        RECT 4.835 2.390 4.995 2.650 ;
        RECT 4.835 2.440 4.995 2.600 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 4.070 0.440 4.330 ;
        RECT 0.280 4.120 0.440 4.280 ;
        RECT 0.280 4.120 0.695 4.280 ;
        RECT 0.535 4.120 0.695 4.280 ;
        RECT 0.535 4.120 0.950 4.280 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.440 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
        RECT 0.790 1.600 1.205 1.760 ;
        RECT 0.790 3.680 0.950 4.280 ;
        RECT 0.790 4.120 0.950 4.280 ;
        RECT 1.045 1.600 1.205 1.760 ;
        RECT 1.045 1.600 1.460 1.760 ;
        RECT 1.300 1.600 1.460 1.760 ;
        RECT 1.300 1.600 1.460 2.180 ;
        RECT 1.300 1.970 1.460 2.230 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 2.220 4.070 2.380 4.330 ;
        RECT 2.220 4.120 2.380 4.280 ;
        RECT 2.255 4.095 3.025 4.305 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.255 1.105 3.465 ;
        RECT 0.790 2.810 0.950 3.070 ;
        RECT 0.790 2.860 0.950 3.020 ;
        RECT 0.790 2.860 0.950 3.440 ;
        RECT 0.790 2.860 1.205 3.020 ;
        RECT 0.790 3.280 0.950 3.440 ;
        RECT 1.045 2.860 1.205 3.020 ;
        RECT 1.045 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.970 3.020 ;
        RECT 1.810 2.860 1.970 3.020 ;
        RECT 1.810 2.860 2.225 3.020 ;
        RECT 1.810 3.680 1.970 4.280 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 1.810 3.700 2.225 3.860 ;
        RECT 2.065 2.860 2.225 3.020 ;
        RECT 2.065 2.860 2.380 3.020 ;
        RECT 2.065 3.700 2.225 3.860 ;
        RECT 2.065 3.700 2.380 3.860 ;
        RECT 2.220 2.860 2.380 3.020 ;
        RECT 2.220 2.860 2.535 3.020 ;
        RECT 2.220 3.700 2.380 3.860 ;
        RECT 2.220 3.700 2.535 3.860 ;
        RECT 2.375 2.860 2.535 3.020 ;
        RECT 2.375 2.860 2.790 3.020 ;
        RECT 2.375 3.700 2.535 3.860 ;
        RECT 2.375 3.700 2.790 3.860 ;
        RECT 2.630 2.860 2.790 3.020 ;
        RECT 2.630 2.860 2.790 3.440 ;
        RECT 2.630 2.860 3.045 3.020 ;
        RECT 2.630 3.280 2.790 3.440 ;
        RECT 2.630 3.280 2.790 3.860 ;
        RECT 2.630 3.700 2.790 3.860 ;
        RECT 2.885 2.860 3.045 3.020 ;
        RECT 2.885 2.860 3.200 3.020 ;
        RECT 3.040 2.860 3.200 3.020 ;
        RECT 3.040 2.860 3.355 3.020 ;
        RECT 3.195 2.860 3.355 3.020 ;
        RECT 3.195 2.860 3.510 3.020 ;
        RECT 3.350 2.860 3.510 3.020 ;
        RECT 3.350 2.860 3.665 3.020 ;
        RECT 3.505 2.860 3.665 3.020 ;
        RECT 3.505 2.860 3.820 3.020 ;
        RECT 3.660 2.440 3.820 2.600 ;
        RECT 3.660 2.440 3.820 3.020 ;
        RECT 3.660 2.440 3.975 2.600 ;
        RECT 3.660 2.860 3.820 3.020 ;
        RECT 3.815 1.600 3.975 1.760 ;
        RECT 3.815 1.600 3.975 2.180 ;
        RECT 3.815 1.600 4.230 1.760 ;
        RECT 3.815 2.020 3.975 2.180 ;
        RECT 3.815 2.020 3.975 2.600 ;
        RECT 3.815 2.440 3.975 2.600 ;
        RECT 4.070 1.180 4.230 1.340 ;
        RECT 4.070 1.180 4.230 1.440 ;
        RECT 4.070 1.180 4.230 1.760 ;
        RECT 4.070 1.600 4.230 1.760 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.995 5.425 2.205 ;
        RECT 5.090 0.490 5.250 1.430 ;
        RECT 5.090 1.180 5.250 1.340 ;
        RECT 5.090 1.180 5.250 1.760 ;
        RECT 5.090 1.600 5.250 1.760 ;
        RECT 5.090 1.600 5.250 2.180 ;
        RECT 5.090 2.020 5.250 2.180 ;
        RECT 5.090 2.020 5.505 2.180 ;
        RECT 5.090 2.860 5.250 3.020 ;
        RECT 5.090 2.860 5.250 3.440 ;
        RECT 5.090 2.860 5.505 3.020 ;
        RECT 5.090 3.280 5.250 3.440 ;
        RECT 5.090 3.280 5.250 3.860 ;
        RECT 5.090 3.610 5.250 4.550 ;
        RECT 5.090 3.700 5.250 3.860 ;
        RECT 5.345 2.020 5.505 2.180 ;
        RECT 5.345 2.020 5.505 2.600 ;
        RECT 5.345 2.440 5.505 2.600 ;
        RECT 5.345 2.440 5.505 3.020 ;
        RECT 5.345 2.860 5.505 3.020 ;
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
        RECT 2.630 1.180 2.790 1.340 ;
        RECT 2.630 1.180 2.790 1.440 ;
        RECT 2.630 1.180 3.045 1.340 ;
        RECT 2.885 -0.080 3.045 0.080 ;
        RECT 2.885 -0.080 3.045 0.500 ;
        RECT 2.885 0.340 3.045 0.500 ;
        RECT 2.885 0.340 3.045 0.920 ;
        RECT 2.885 0.760 3.045 0.920 ;
        RECT 2.885 0.760 3.045 1.340 ;
        RECT 2.885 1.180 3.045 1.340 ;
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
      RECT 1.300 3.280 1.460 3.440 ;
      RECT 1.300 3.280 1.460 3.860 ;
      RECT 1.300 3.280 1.715 3.440 ;
      RECT 1.300 3.680 1.460 4.280 ;
      RECT 1.300 3.700 1.460 3.860 ;
      RECT 1.555 1.180 1.715 1.340 ;
      RECT 1.555 1.180 1.970 1.340 ;
      RECT 1.555 3.280 1.715 3.440 ;
      RECT 1.555 3.280 1.970 3.440 ;
      RECT 1.810 1.180 1.970 1.340 ;
      RECT 1.810 1.180 1.970 1.760 ;
      RECT 1.810 1.600 1.970 1.760 ;
      RECT 1.810 1.600 2.225 1.760 ;
      RECT 1.810 3.280 1.970 3.440 ;
      RECT 1.810 3.280 2.225 3.440 ;
      RECT 2.065 1.600 2.225 1.760 ;
      RECT 2.065 1.600 2.380 1.760 ;
      RECT 2.065 3.230 2.225 3.490 ;
      RECT 2.065 3.280 2.225 3.440 ;
      RECT 2.220 1.600 2.380 1.760 ;
      RECT 2.220 1.600 2.535 1.760 ;
      RECT 2.375 1.600 2.535 1.760 ;
      RECT 2.375 1.600 2.535 2.180 ;
      RECT 2.375 2.020 2.535 2.180 ;
      RECT 2.375 2.020 2.790 2.180 ;
      RECT 2.630 2.020 2.790 2.180 ;
      RECT 2.630 2.020 3.045 2.180 ;
      RECT 2.885 1.600 3.045 1.760 ;
      RECT 2.885 1.600 3.045 2.180 ;
      RECT 2.885 1.600 3.200 1.760 ;
      RECT 2.885 2.020 3.045 2.180 ;
      RECT 3.040 1.600 3.200 1.760 ;
      RECT 3.040 1.600 3.355 1.760 ;
      RECT 3.195 1.600 3.355 1.760 ;
      RECT 3.195 1.600 3.510 1.760 ;
      RECT 3.350 1.180 3.510 1.340 ;
      RECT 3.350 1.180 3.510 1.760 ;
      RECT 3.350 1.180 3.665 1.340 ;
      RECT 3.350 1.600 3.510 1.760 ;
      RECT 3.350 1.600 3.510 2.180 ;
      RECT 3.350 1.970 3.510 2.230 ;
      RECT 3.350 2.020 3.510 2.180 ;
      RECT 3.350 3.230 3.510 3.490 ;
      RECT 3.350 3.280 3.510 3.440 ;
      RECT 3.350 3.280 3.510 3.860 ;
      RECT 3.350 3.700 3.510 3.860 ;
      RECT 3.350 3.700 3.665 3.860 ;
      RECT 3.505 1.180 3.665 1.340 ;
      RECT 3.505 1.180 3.820 1.340 ;
      RECT 3.505 3.700 3.665 3.860 ;
      RECT 3.505 3.700 3.820 3.860 ;
      RECT 3.660 0.760 3.820 0.920 ;
      RECT 3.660 0.760 3.820 1.340 ;
      RECT 3.660 0.760 3.975 0.920 ;
      RECT 3.660 1.180 3.820 1.340 ;
      RECT 3.660 3.700 3.820 3.860 ;
      RECT 3.660 3.700 3.975 3.860 ;
      RECT 3.815 0.760 3.975 0.920 ;
      RECT 3.815 0.760 4.230 0.920 ;
      RECT 3.815 3.700 3.975 3.860 ;
      RECT 3.815 3.700 4.230 3.860 ;
      RECT 4.070 0.760 4.230 0.920 ;
      RECT 4.070 0.760 4.485 0.920 ;
      RECT 4.070 3.700 4.230 3.860 ;
      RECT 4.070 3.700 4.485 3.860 ;
      RECT 4.325 0.760 4.485 0.920 ;
      RECT 4.325 0.760 4.740 0.920 ;
      RECT 4.325 3.700 4.485 3.860 ;
      RECT 4.325 3.700 4.740 3.860 ;
      RECT 4.580 0.760 4.740 0.920 ;
      RECT 4.580 0.760 4.740 1.360 ;
      RECT 4.580 3.610 4.740 4.550 ;
      RECT 4.580 3.700 4.740 3.860 ;
  END
END drape_lpal_inv_vpc

END LIBRARY
