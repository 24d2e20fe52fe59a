VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_xor2_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_xor2_vpc 0 0 ;
  SIZE 12.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 2.415 5.425 2.625 ;
        RECT 4.870 2.390 5.030 2.650 ;
        RECT 4.870 2.440 5.030 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 3.255 3.025 3.465 ;
        RECT 2.575 3.230 2.735 3.490 ;
        RECT 2.575 3.280 2.735 3.440 ;
        RECT 2.575 3.280 2.990 3.440 ;
        RECT 2.830 3.280 2.990 3.440 ;
        RECT 2.830 3.280 3.245 3.440 ;
        RECT 3.085 3.280 3.245 3.440 ;
        RECT 3.085 3.280 3.500 3.440 ;
        RECT 3.340 3.280 3.500 3.440 ;
        RECT 3.340 3.280 3.755 3.440 ;
        RECT 3.595 3.280 3.755 3.440 ;
        RECT 3.595 3.280 4.010 3.440 ;
        RECT 3.850 3.280 4.010 3.440 ;
        RECT 3.850 3.280 4.265 3.440 ;
        RECT 4.105 3.280 4.265 3.440 ;
        RECT 4.105 3.280 4.520 3.440 ;
        RECT 4.360 3.280 4.520 3.440 ;
        RECT 4.360 3.280 4.775 3.440 ;
        RECT 4.615 3.280 4.775 3.440 ;
        RECT 4.615 3.280 5.030 3.440 ;
        RECT 4.870 3.280 5.030 3.440 ;
        RECT 4.870 3.280 5.285 3.440 ;
        RECT 5.125 3.280 5.285 3.440 ;
        RECT 5.125 3.280 5.540 3.440 ;
        RECT 5.380 3.280 5.540 3.440 ;
        RECT 5.380 3.280 5.795 3.440 ;
        RECT 5.635 3.280 5.795 3.440 ;
        RECT 5.635 3.280 5.950 3.440 ;
        RECT 5.790 3.280 5.950 3.440 ;
        RECT 5.790 3.280 6.105 3.440 ;
        RECT 5.945 3.280 6.105 3.440 ;
        RECT 5.945 3.280 6.260 3.440 ;
        RECT 6.100 3.280 6.260 3.440 ;
        RECT 6.100 3.280 6.415 3.440 ;
        RECT 6.255 3.280 6.415 3.440 ;
        RECT 6.255 3.280 6.670 3.440 ;
        RECT 6.510 3.280 6.670 3.440 ;
        RECT 6.510 3.280 6.925 3.440 ;
        RECT 6.765 3.230 6.925 3.490 ;
        RECT 6.765 3.280 6.925 3.440 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 3.675 2.545 3.885 ;
        RECT 2.065 3.650 2.225 3.910 ;
        RECT 2.065 3.700 2.225 3.860 ;
        RECT 2.065 3.700 2.480 3.860 ;
        RECT 2.320 3.700 2.480 3.860 ;
        RECT 2.320 3.700 2.735 3.860 ;
        RECT 2.575 3.700 2.735 3.860 ;
        RECT 2.575 3.700 2.990 3.860 ;
        RECT 2.830 3.700 2.990 3.860 ;
        RECT 2.830 3.700 3.245 3.860 ;
        RECT 3.085 3.700 3.245 3.860 ;
        RECT 3.085 3.700 3.500 3.860 ;
        RECT 3.340 3.675 3.985 3.885 ;
        RECT 3.340 3.700 3.500 3.860 ;
        RECT 3.340 3.700 3.755 3.860 ;
        RECT 3.595 3.700 3.755 3.860 ;
        RECT 3.595 3.700 4.010 3.860 ;
        RECT 3.695 1.995 4.265 2.205 ;
        RECT 3.850 2.020 4.010 2.180 ;
        RECT 3.850 2.020 4.265 2.180 ;
        RECT 3.850 3.700 4.010 3.860 ;
        RECT 3.850 3.700 4.265 3.860 ;
        RECT 4.105 1.970 4.265 2.230 ;
        RECT 4.105 2.020 4.265 2.180 ;
        RECT 4.105 3.700 4.265 3.860 ;
        RECT 4.105 3.700 4.520 3.860 ;
        RECT 4.360 3.700 4.520 3.860 ;
        RECT 4.360 3.700 4.775 3.860 ;
        RECT 4.615 3.700 4.775 3.860 ;
        RECT 4.615 3.700 5.030 3.860 ;
        RECT 4.870 3.700 5.030 3.860 ;
        RECT 4.870 3.700 5.285 3.860 ;
        RECT 5.125 3.700 5.285 3.860 ;
        RECT 5.125 3.700 5.540 3.860 ;
        RECT 5.380 3.700 5.540 3.860 ;
        RECT 5.380 3.700 5.795 3.860 ;
        RECT 5.635 3.700 5.795 3.860 ;
        RECT 5.635 3.700 5.950 3.860 ;
        RECT 5.790 3.700 5.950 3.860 ;
        RECT 5.790 3.700 6.105 3.860 ;
        RECT 5.945 3.700 6.105 3.860 ;
        RECT 5.945 3.700 6.260 3.860 ;
        RECT 6.100 3.700 6.260 3.860 ;
        RECT 6.100 3.700 6.415 3.860 ;
        RECT 6.255 3.675 6.865 3.885 ;
        RECT 6.255 3.700 6.415 3.860 ;
        RECT 6.575 2.415 7.235 2.625 ;
        RECT 7.075 2.440 7.235 2.600 ;
        RECT 7.075 2.440 7.390 2.600 ;
        RECT 7.230 1.970 7.390 2.230 ;
        RECT 7.230 2.020 7.390 2.180 ;
        RECT 7.230 2.020 7.390 2.600 ;
        RECT 7.230 2.440 7.390 2.600 ;
      LAYER Metal2 ;
        RECT 3.740 1.740 3.940 2.460 ;
        RECT 3.740 2.100 3.940 2.520 ;
        RECT 3.740 2.160 3.940 2.880 ;
        RECT 3.740 2.520 3.940 2.940 ;
        RECT 3.740 2.580 3.940 3.300 ;
        RECT 3.740 2.940 3.940 3.360 ;
        RECT 3.740 3.000 3.940 3.720 ;
        RECT 3.740 3.360 3.940 3.780 ;
        RECT 3.740 3.420 3.940 4.140 ;
        RECT 6.620 2.160 6.820 2.880 ;
        RECT 6.620 2.520 6.820 2.940 ;
        RECT 6.620 2.580 6.820 3.300 ;
        RECT 6.620 2.940 6.820 3.360 ;
        RECT 6.620 3.000 6.820 3.720 ;
        RECT 6.620 3.360 6.820 3.780 ;
        RECT 6.620 3.420 6.820 4.140 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.585 3.465 ;
        RECT 1.045 2.810 1.205 3.070 ;
        RECT 1.045 2.860 1.205 3.020 ;
        RECT 1.045 2.860 1.205 3.440 ;
        RECT 1.045 3.280 1.205 3.440 ;
    END
  END B_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 0.735 10.705 0.945 ;
        RECT 10.445 0.710 10.605 0.970 ;
        RECT 10.445 0.760 10.605 0.920 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 4.095 1.105 4.305 ;
        RECT 0.535 4.070 0.695 4.330 ;
        RECT 0.535 4.120 0.695 4.280 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.155 2.065 1.365 ;
        RECT 1.775 2.835 2.480 3.045 ;
        RECT 1.810 0.760 1.970 0.920 ;
        RECT 1.810 0.760 1.970 1.340 ;
        RECT 1.810 1.080 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 2.320 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.990 3.020 ;
        RECT 2.830 2.860 2.990 3.020 ;
        RECT 2.830 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.245 3.020 ;
        RECT 3.085 2.860 3.500 3.020 ;
        RECT 3.340 2.860 3.500 3.020 ;
        RECT 3.340 2.860 3.755 3.020 ;
        RECT 3.595 2.860 3.755 3.020 ;
        RECT 3.595 2.860 4.010 3.020 ;
        RECT 3.850 2.860 4.010 3.020 ;
        RECT 3.850 2.860 4.265 3.020 ;
        RECT 4.105 2.860 4.265 3.020 ;
        RECT 4.105 2.860 4.520 3.020 ;
        RECT 4.360 2.860 4.520 3.020 ;
        RECT 4.360 2.860 4.775 3.020 ;
        RECT 4.615 2.860 4.775 3.020 ;
        RECT 4.615 2.860 5.030 3.020 ;
        RECT 4.870 0.735 5.425 0.945 ;
        RECT 4.870 0.760 5.030 0.920 ;
        RECT 4.870 0.760 5.030 1.340 ;
        RECT 4.870 1.180 5.030 1.340 ;
        RECT 4.870 1.180 5.030 1.440 ;
        RECT 4.870 2.835 5.425 3.045 ;
        RECT 4.870 2.860 5.030 3.020 ;
        RECT 4.870 2.860 5.285 3.020 ;
        RECT 5.125 2.860 5.285 3.020 ;
        RECT 5.125 2.860 5.540 3.020 ;
        RECT 5.380 2.860 5.540 3.020 ;
        RECT 5.380 2.860 5.795 3.020 ;
        RECT 5.635 2.860 5.795 3.020 ;
        RECT 5.635 2.860 5.950 3.020 ;
        RECT 5.790 2.860 5.950 3.020 ;
        RECT 5.790 2.860 6.105 3.020 ;
        RECT 5.945 2.860 6.105 3.020 ;
        RECT 5.945 2.860 6.260 3.020 ;
        RECT 6.100 2.860 6.260 3.020 ;
        RECT 6.100 2.860 6.415 3.020 ;
        RECT 6.255 2.860 6.415 3.020 ;
        RECT 6.255 2.860 6.670 3.020 ;
        RECT 6.510 2.860 6.670 3.020 ;
        RECT 6.510 2.860 6.925 3.020 ;
        RECT 6.765 2.860 6.925 3.020 ;
        RECT 6.765 2.860 7.080 3.020 ;
        RECT 6.920 2.860 7.080 3.020 ;
        RECT 6.920 2.860 7.235 3.020 ;
        RECT 7.075 2.860 7.235 3.020 ;
        RECT 7.075 2.860 7.390 3.020 ;
        RECT 7.230 2.860 7.390 3.020 ;
        RECT 7.230 2.860 7.390 3.440 ;
        RECT 7.230 3.280 7.390 3.440 ;
        RECT 7.230 3.280 7.390 3.860 ;
        RECT 7.230 3.700 7.390 3.860 ;
        RECT 7.230 3.700 7.545 3.860 ;
        RECT 7.385 3.700 7.545 3.860 ;
        RECT 7.385 3.700 7.800 3.860 ;
        RECT 7.640 3.700 7.800 3.860 ;
        RECT 7.640 3.700 8.055 3.860 ;
        RECT 7.895 3.700 8.055 3.860 ;
        RECT 7.895 3.700 8.310 3.860 ;
        RECT 8.150 3.700 8.310 3.860 ;
        RECT 8.150 3.700 8.565 3.860 ;
        RECT 8.405 3.700 8.565 3.860 ;
        RECT 8.405 3.700 8.820 3.860 ;
        RECT 8.660 3.700 8.820 3.860 ;
        RECT 8.660 3.700 9.075 3.860 ;
        RECT 8.915 3.700 9.075 3.860 ;
        RECT 8.915 3.700 9.330 3.860 ;
        RECT 8.975 3.675 9.745 3.885 ;
        RECT 9.170 3.700 9.330 3.860 ;
        RECT 9.170 3.700 9.585 3.860 ;
        RECT 9.425 3.700 9.585 3.860 ;
        RECT 9.425 3.700 9.840 3.860 ;
        RECT 9.455 1.995 10.095 2.205 ;
        RECT 9.455 3.675 9.840 3.885 ;
        RECT 9.680 1.180 9.840 1.340 ;
        RECT 9.680 1.180 9.840 1.440 ;
        RECT 9.680 1.180 9.840 1.760 ;
        RECT 9.680 1.600 9.840 1.760 ;
        RECT 9.680 1.600 10.095 1.760 ;
        RECT 9.680 3.700 9.840 3.860 ;
        RECT 9.680 3.700 9.840 3.960 ;
        RECT 9.935 1.600 10.095 1.760 ;
        RECT 9.935 1.600 10.095 2.180 ;
        RECT 9.935 2.020 10.095 2.180 ;
        RECT 9.935 2.020 10.350 2.180 ;
        RECT 10.190 2.020 10.350 2.180 ;
        RECT 10.190 2.020 10.605 2.180 ;
        RECT 10.445 2.020 10.605 2.180 ;
        RECT 10.445 2.020 10.860 2.180 ;
        RECT 10.700 2.020 10.860 2.180 ;
        RECT 10.700 2.020 11.115 2.180 ;
        RECT 10.955 2.020 11.115 2.180 ;
        RECT 10.955 2.020 11.370 2.180 ;
        RECT 11.210 2.020 11.370 2.180 ;
        RECT 11.210 2.020 11.625 2.180 ;
        RECT 11.465 2.020 11.625 2.180 ;
        RECT 11.465 2.020 11.880 2.180 ;
        RECT 11.720 2.020 11.880 2.180 ;
        RECT 11.720 2.020 12.135 2.180 ;
        RECT 11.975 1.970 12.135 2.230 ;
        RECT 11.975 2.020 12.135 2.180 ;
      LAYER Metal2 ;
        RECT 1.820 0.900 2.020 1.620 ;
        RECT 1.820 1.260 2.020 1.680 ;
        RECT 1.820 1.320 2.020 2.040 ;
        RECT 1.820 1.680 2.020 2.100 ;
        RECT 1.820 1.740 2.020 2.460 ;
        RECT 1.820 2.100 2.020 2.520 ;
        RECT 1.820 2.160 2.020 2.880 ;
        RECT 1.820 2.520 2.020 2.940 ;
        RECT 1.820 2.580 2.020 3.300 ;
        RECT 5.180 0.480 5.380 1.200 ;
        RECT 5.180 0.840 5.380 1.260 ;
        RECT 5.180 0.900 5.380 1.620 ;
        RECT 5.180 1.260 5.380 1.680 ;
        RECT 5.180 1.320 5.380 2.040 ;
        RECT 5.180 1.680 5.380 2.100 ;
        RECT 5.180 1.740 5.380 2.460 ;
        RECT 5.180 2.100 5.380 2.520 ;
        RECT 5.180 2.160 5.380 2.880 ;
        RECT 5.180 2.520 5.380 2.940 ;
        RECT 5.180 2.580 5.380 3.300 ;
        RECT 9.500 1.740 9.700 2.460 ;
        RECT 9.500 2.100 9.700 2.520 ;
        RECT 9.500 2.160 9.700 2.880 ;
        RECT 9.500 2.520 9.700 2.940 ;
        RECT 9.500 2.580 9.700 3.300 ;
        RECT 9.500 2.940 9.700 3.360 ;
        RECT 9.500 3.000 9.700 3.720 ;
        RECT 9.500 3.360 9.700 3.780 ;
        RECT 9.500 3.420 9.700 4.140 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.850 1.080 4.010 1.340 ;
        RECT 3.850 1.180 4.010 1.340 ;
        RECT 3.850 1.180 4.010 1.760 ;
        RECT 3.850 1.600 4.010 1.760 ;
        RECT 3.850 1.600 4.265 1.760 ;
        RECT 4.105 1.600 4.265 1.760 ;
        RECT 4.105 1.600 4.520 1.760 ;
        RECT 4.360 1.600 4.520 1.760 ;
        RECT 4.360 1.600 4.775 1.760 ;
        RECT 4.615 1.600 4.775 1.760 ;
        RECT 4.615 1.600 4.775 2.180 ;
        RECT 4.615 2.020 4.775 2.180 ;
        RECT 4.615 2.020 5.030 2.180 ;
        RECT 4.870 2.020 5.030 2.180 ;
        RECT 4.870 2.020 5.285 2.180 ;
        RECT 5.125 2.020 5.285 2.180 ;
        RECT 5.125 2.020 5.540 2.180 ;
        RECT 5.380 2.020 5.540 2.180 ;
        RECT 5.380 2.020 5.795 2.180 ;
        RECT 5.635 2.020 5.795 2.180 ;
        RECT 5.635 2.020 5.795 2.600 ;
        RECT 5.635 2.440 5.795 2.600 ;
        RECT 5.635 2.440 5.950 2.600 ;
        RECT 5.790 2.440 5.950 2.600 ;
        RECT 5.790 2.440 6.105 2.600 ;
        RECT 5.945 2.440 6.105 2.600 ;
        RECT 5.945 2.440 6.260 2.600 ;
        RECT 6.100 2.390 6.260 2.650 ;
        RECT 6.100 2.440 6.260 2.600 ;
        RECT 8.150 1.180 8.310 1.340 ;
        RECT 8.150 1.180 8.310 1.440 ;
        RECT 8.150 1.180 8.310 1.760 ;
        RECT 8.150 1.600 8.310 1.760 ;
        RECT 8.150 1.600 8.565 1.760 ;
        RECT 8.150 2.810 8.310 3.070 ;
        RECT 8.150 2.835 8.785 3.045 ;
        RECT 8.150 2.860 8.310 3.020 ;
        RECT 8.150 2.860 8.565 3.020 ;
        RECT 8.355 2.020 8.615 2.180 ;
        RECT 8.405 1.600 8.565 1.760 ;
        RECT 8.405 1.600 8.565 2.180 ;
        RECT 8.405 2.020 8.565 2.180 ;
        RECT 8.405 2.860 8.565 3.020 ;
        RECT 8.495 4.095 9.075 4.305 ;
        RECT 8.495 4.095 9.265 4.305 ;
        RECT 8.915 4.120 9.075 4.280 ;
        RECT 8.915 4.120 9.330 4.280 ;
        RECT 9.170 4.070 9.330 4.330 ;
        RECT 9.170 4.120 9.330 4.280 ;
        RECT 11.720 1.180 11.880 1.340 ;
        RECT 11.720 1.180 11.880 1.440 ;
        RECT 11.720 1.180 11.880 1.760 ;
        RECT 11.720 1.180 12.135 1.340 ;
        RECT 11.720 1.575 12.145 1.785 ;
        RECT 11.720 1.600 11.880 1.760 ;
        RECT 11.720 2.415 12.145 2.625 ;
        RECT 11.720 2.440 11.880 2.600 ;
        RECT 11.720 2.440 11.880 3.020 ;
        RECT 11.720 2.860 11.880 3.020 ;
        RECT 11.720 2.860 11.880 3.440 ;
        RECT 11.720 3.280 11.880 3.440 ;
        RECT 11.720 3.280 11.880 3.860 ;
        RECT 11.720 3.700 11.880 3.860 ;
        RECT 11.720 3.700 11.880 3.960 ;
        RECT 11.925 0.760 12.185 0.920 ;
        RECT 11.975 0.760 12.135 0.920 ;
        RECT 11.975 0.760 12.135 1.340 ;
        RECT 11.975 1.180 12.135 1.340 ;
      LAYER Metal2 ;
        RECT 8.540 2.580 8.740 3.300 ;
        RECT 8.540 2.940 8.740 3.360 ;
        RECT 8.540 3.000 8.740 3.720 ;
        RECT 8.540 3.360 8.740 3.780 ;
        RECT 8.540 3.420 8.740 4.140 ;
        RECT 8.540 3.780 8.740 4.200 ;
        RECT 8.540 3.840 8.740 4.560 ;
        RECT 11.900 1.320 12.100 2.040 ;
        RECT 11.900 1.680 12.100 2.100 ;
        RECT 11.900 1.740 12.100 2.460 ;
        RECT 11.900 2.100 12.100 2.520 ;
        RECT 11.900 2.160 12.100 2.880 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.480 0.440 1.420 ;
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
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.280 3.700 0.695 3.860 ;
        RECT 0.335 1.995 1.105 2.205 ;
        RECT 0.535 3.700 0.695 3.860 ;
        RECT 0.535 3.700 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 0.790 3.700 1.205 3.860 ;
        RECT 1.045 3.700 1.205 3.860 ;
        RECT 1.045 3.700 1.460 3.860 ;
        RECT 1.300 3.700 1.460 3.860 ;
        RECT 1.300 3.700 1.460 4.280 ;
        RECT 1.300 4.120 1.460 4.280 ;
        RECT 1.300 4.120 1.715 4.280 ;
        RECT 1.555 4.120 1.715 4.280 ;
        RECT 1.555 4.120 1.970 4.280 ;
        RECT 1.810 4.120 1.970 4.280 ;
        RECT 1.810 4.120 2.225 4.280 ;
        RECT 2.065 4.120 2.225 4.280 ;
        RECT 2.065 4.120 2.480 4.280 ;
        RECT 2.320 4.120 2.480 4.280 ;
        RECT 2.320 4.120 2.735 4.280 ;
        RECT 2.575 4.120 2.735 4.280 ;
        RECT 2.575 4.120 2.990 4.280 ;
        RECT 2.830 4.120 2.990 4.280 ;
        RECT 2.830 4.120 3.245 4.280 ;
        RECT 3.085 4.120 3.245 4.280 ;
        RECT 3.085 4.120 3.500 4.280 ;
        RECT 3.340 4.120 3.500 4.280 ;
        RECT 3.340 4.120 3.755 4.280 ;
        RECT 3.595 4.120 3.755 4.280 ;
        RECT 3.595 4.120 4.010 4.280 ;
        RECT 3.850 4.120 4.010 4.280 ;
        RECT 3.850 4.120 4.265 4.280 ;
        RECT 4.105 4.120 4.265 4.280 ;
        RECT 4.105 4.120 4.520 4.280 ;
        RECT 4.360 4.120 4.520 4.280 ;
        RECT 4.360 4.120 4.775 4.280 ;
        RECT 4.615 4.120 4.775 4.280 ;
        RECT 4.615 4.120 5.030 4.280 ;
        RECT 4.870 4.120 5.030 4.280 ;
        RECT 4.870 4.120 5.285 4.280 ;
        RECT 5.125 4.120 5.285 4.280 ;
        RECT 5.125 4.120 5.540 4.280 ;
        RECT 5.380 4.120 5.540 4.280 ;
        RECT 5.380 4.120 5.795 4.280 ;
        RECT 5.635 4.120 5.795 4.280 ;
        RECT 5.635 4.120 5.950 4.280 ;
        RECT 5.790 4.120 5.950 4.280 ;
        RECT 5.790 4.120 6.105 4.280 ;
        RECT 5.945 4.120 6.105 4.280 ;
        RECT 5.945 4.120 6.260 4.280 ;
        RECT 6.100 4.120 6.260 4.280 ;
        RECT 6.100 4.120 6.415 4.280 ;
        RECT 6.255 4.120 6.415 4.280 ;
        RECT 6.255 4.120 6.670 4.280 ;
        RECT 6.510 4.120 6.670 4.280 ;
        RECT 6.510 4.120 6.925 4.280 ;
        RECT 6.765 4.120 6.925 4.280 ;
        RECT 6.765 4.120 7.080 4.280 ;
        RECT 6.920 4.120 7.080 4.280 ;
        RECT 6.920 4.120 7.235 4.280 ;
        RECT 7.075 4.120 7.235 4.280 ;
        RECT 7.075 4.120 7.390 4.280 ;
        RECT 7.230 4.120 7.390 4.280 ;
        RECT 7.230 4.120 7.545 4.280 ;
        RECT 7.385 4.120 7.545 4.280 ;
        RECT 7.385 4.120 7.800 4.280 ;
        RECT 7.640 4.095 8.305 4.305 ;
        RECT 7.640 4.120 7.800 4.280 ;
        RECT 8.015 3.255 8.565 3.465 ;
        RECT 8.405 3.280 8.565 3.440 ;
        RECT 8.405 3.280 8.820 3.440 ;
        RECT 8.660 3.280 8.820 3.440 ;
        RECT 8.660 3.280 9.075 3.440 ;
        RECT 8.915 3.280 9.075 3.440 ;
        RECT 8.915 3.280 9.330 3.440 ;
        RECT 9.170 2.860 9.330 3.020 ;
        RECT 9.170 2.860 9.330 3.440 ;
        RECT 9.170 2.860 9.585 3.020 ;
        RECT 9.170 3.280 9.330 3.440 ;
        RECT 9.425 2.440 9.585 2.600 ;
        RECT 9.425 2.440 9.585 3.020 ;
        RECT 9.425 2.440 9.840 2.600 ;
        RECT 9.425 2.860 9.585 3.020 ;
        RECT 9.680 2.440 9.840 2.600 ;
        RECT 9.680 2.440 10.095 2.600 ;
        RECT 9.935 2.440 10.095 2.600 ;
        RECT 9.935 2.440 10.350 2.600 ;
        RECT 10.190 2.440 10.350 2.600 ;
        RECT 10.190 2.440 10.605 2.600 ;
        RECT 10.445 2.440 10.605 2.600 ;
        RECT 10.445 2.440 10.605 3.020 ;
        RECT 10.445 2.860 10.605 3.020 ;
        RECT 10.445 2.860 10.860 3.020 ;
        RECT 10.700 2.860 10.860 3.020 ;
        RECT 10.700 2.860 10.860 3.440 ;
        RECT 10.700 3.280 10.860 3.440 ;
        RECT 10.700 3.280 10.860 3.860 ;
        RECT 10.700 3.620 10.860 4.560 ;
        RECT 10.700 3.700 10.860 3.860 ;
      LAYER Metal2 ;
        RECT 8.060 3.000 8.260 3.720 ;
        RECT 8.060 3.360 8.260 3.780 ;
        RECT 8.060 3.420 8.260 4.140 ;
        RECT 8.060 3.780 8.260 4.200 ;
        RECT 8.060 3.840 8.260 4.560 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 12.480 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
        RECT 6.510 -0.080 6.670 0.080 ;
        RECT 6.510 -0.080 6.670 0.500 ;
        RECT 6.510 -0.080 6.925 0.080 ;
        RECT 6.510 0.340 6.670 0.500 ;
        RECT 6.510 0.340 6.670 0.920 ;
        RECT 6.510 0.760 6.670 0.920 ;
        RECT 6.510 0.760 6.670 1.340 ;
        RECT 6.510 1.180 6.670 1.340 ;
        RECT 6.510 1.180 6.670 1.440 ;
        RECT 6.765 -0.080 6.925 0.080 ;
        RECT 6.765 -0.080 7.080 0.080 ;
        RECT 6.920 -0.080 7.080 0.080 ;
        RECT 6.920 -0.080 7.235 0.080 ;
        RECT 7.075 -0.080 7.235 0.080 ;
        RECT 7.075 -0.080 7.390 0.080 ;
        RECT 7.230 -0.080 7.390 0.080 ;
        RECT 7.230 -0.080 7.545 0.080 ;
        RECT 7.385 -0.080 7.545 0.080 ;
        RECT 7.385 -0.080 7.800 0.080 ;
        RECT 7.640 -0.080 7.800 0.080 ;
        RECT 7.640 -0.080 8.055 0.080 ;
        RECT 7.895 -0.080 8.055 0.080 ;
        RECT 7.895 -0.080 8.310 0.080 ;
        RECT 8.150 -0.080 8.310 0.080 ;
        RECT 8.150 -0.080 8.565 0.080 ;
        RECT 8.405 -0.080 8.565 0.080 ;
        RECT 8.405 -0.080 8.820 0.080 ;
        RECT 8.660 -0.080 8.820 0.080 ;
        RECT 8.660 -0.080 9.075 0.080 ;
        RECT 8.915 -0.080 9.075 0.080 ;
        RECT 8.915 -0.080 9.330 0.080 ;
        RECT 9.170 -0.080 9.330 0.080 ;
        RECT 9.170 -0.080 9.585 0.080 ;
        RECT 9.425 -0.080 9.585 0.080 ;
        RECT 9.425 -0.080 9.840 0.080 ;
        RECT 9.680 -0.080 9.840 0.080 ;
        RECT 9.680 -0.080 10.095 0.080 ;
        RECT 9.935 -0.080 10.095 0.080 ;
        RECT 9.935 -0.080 10.350 0.080 ;
        RECT 10.190 -0.080 10.350 0.080 ;
        RECT 10.190 -0.080 10.605 0.080 ;
        RECT 10.445 -0.080 10.605 0.080 ;
        RECT 10.445 -0.080 10.860 0.080 ;
        RECT 10.700 -0.080 10.860 0.080 ;
        RECT 10.700 -0.080 11.115 0.080 ;
        RECT 10.700 1.180 10.860 1.340 ;
        RECT 10.700 1.180 10.860 1.440 ;
        RECT 10.700 1.180 11.115 1.340 ;
        RECT 10.955 -0.080 11.115 0.080 ;
        RECT 10.955 -0.080 11.115 0.500 ;
        RECT 10.955 0.340 11.115 0.500 ;
        RECT 10.955 0.340 11.115 0.920 ;
        RECT 10.955 0.760 11.115 0.920 ;
        RECT 10.955 0.760 11.115 1.340 ;
        RECT 10.955 1.180 11.115 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.480 0.950 1.420 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.575 1.105 1.785 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 1.205 1.760 ;
      RECT 0.815 2.415 1.460 2.625 ;
      RECT 1.045 1.600 1.205 1.760 ;
      RECT 1.045 1.600 1.460 1.760 ;
      RECT 1.295 1.155 1.585 1.365 ;
      RECT 1.295 1.995 1.970 2.205 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.460 1.340 ;
      RECT 1.300 1.080 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.600 1.460 1.760 ;
      RECT 1.300 1.600 1.715 1.760 ;
      RECT 1.300 2.440 1.460 2.600 ;
      RECT 1.300 2.440 1.715 2.600 ;
      RECT 1.505 2.440 1.765 2.600 ;
      RECT 1.555 1.600 1.715 1.760 ;
      RECT 1.555 1.600 1.970 1.760 ;
      RECT 1.555 2.440 1.715 2.600 ;
      RECT 1.810 1.600 1.970 1.760 ;
      RECT 1.810 1.600 2.225 1.760 ;
      RECT 1.810 2.020 1.970 2.180 ;
      RECT 1.810 2.020 2.225 2.180 ;
      RECT 2.065 1.600 2.225 1.760 ;
      RECT 2.065 1.600 2.480 1.760 ;
      RECT 2.065 2.020 2.225 2.180 ;
      RECT 2.065 2.020 2.480 2.180 ;
      RECT 2.255 1.155 2.545 1.365 ;
      RECT 2.255 2.415 2.735 2.625 ;
      RECT 2.320 0.760 2.480 0.920 ;
      RECT 2.320 0.760 2.480 1.340 ;
      RECT 2.320 1.080 2.480 1.340 ;
      RECT 2.320 1.180 2.480 1.340 ;
      RECT 2.320 1.600 2.480 1.760 ;
      RECT 2.320 1.600 2.735 1.760 ;
      RECT 2.320 2.020 2.480 2.180 ;
      RECT 2.320 2.020 2.735 2.180 ;
      RECT 2.575 1.600 2.735 1.760 ;
      RECT 2.575 1.600 2.990 1.760 ;
      RECT 2.575 2.020 2.735 2.180 ;
      RECT 2.575 2.020 2.990 2.180 ;
      RECT 2.575 2.440 2.735 2.600 ;
      RECT 2.575 2.440 2.990 2.600 ;
      RECT 2.830 1.080 2.990 1.340 ;
      RECT 2.830 1.180 2.990 1.340 ;
      RECT 2.830 1.180 2.990 1.760 ;
      RECT 2.830 1.600 2.990 1.760 ;
      RECT 2.830 2.020 2.990 2.180 ;
      RECT 2.830 2.020 3.245 2.180 ;
      RECT 2.830 2.440 2.990 2.600 ;
      RECT 2.830 2.440 3.245 2.600 ;
      RECT 3.085 2.020 3.245 2.180 ;
      RECT 3.085 2.020 3.500 2.180 ;
      RECT 3.085 2.440 3.245 2.600 ;
      RECT 3.085 2.440 3.500 2.600 ;
      RECT 3.340 1.080 3.500 1.340 ;
      RECT 3.340 1.180 3.500 1.340 ;
      RECT 3.340 1.180 3.500 1.760 ;
      RECT 3.340 1.600 3.500 1.760 ;
      RECT 3.340 1.600 3.500 2.180 ;
      RECT 3.340 2.020 3.500 2.180 ;
      RECT 3.340 2.440 3.500 2.600 ;
      RECT 3.340 2.440 3.755 2.600 ;
      RECT 3.595 2.440 3.755 2.600 ;
      RECT 3.595 2.440 4.010 2.600 ;
      RECT 3.850 2.415 4.465 2.625 ;
      RECT 3.850 2.440 4.010 2.600 ;
      RECT 4.175 0.735 4.520 0.945 ;
      RECT 4.360 0.760 4.520 0.920 ;
      RECT 4.360 0.760 4.520 1.340 ;
      RECT 4.360 1.080 4.520 1.340 ;
      RECT 4.360 1.180 4.520 1.340 ;
      RECT 5.380 1.180 5.540 1.340 ;
      RECT 5.380 1.180 5.540 1.440 ;
      RECT 5.380 1.180 5.795 1.340 ;
      RECT 5.635 1.180 5.795 1.340 ;
      RECT 5.635 1.180 5.950 1.340 ;
      RECT 5.790 1.180 5.950 1.340 ;
      RECT 5.790 1.180 6.105 1.340 ;
      RECT 5.945 1.180 6.105 1.340 ;
      RECT 5.945 1.180 6.260 1.340 ;
      RECT 6.100 1.180 6.260 1.340 ;
      RECT 6.100 1.180 6.260 1.760 ;
      RECT 6.100 1.600 6.260 1.760 ;
      RECT 6.100 1.600 6.415 1.760 ;
      RECT 6.255 1.600 6.415 1.760 ;
      RECT 6.255 1.600 6.415 2.180 ;
      RECT 6.255 2.020 6.415 2.180 ;
      RECT 6.255 2.020 6.670 2.180 ;
      RECT 6.510 2.020 6.670 2.180 ;
      RECT 6.510 2.020 6.925 2.180 ;
      RECT 6.765 1.600 6.925 1.760 ;
      RECT 6.765 1.600 6.925 2.180 ;
      RECT 6.765 1.600 7.080 1.760 ;
      RECT 6.765 2.020 6.925 2.180 ;
      RECT 6.920 1.600 7.080 1.760 ;
      RECT 6.920 1.600 7.235 1.760 ;
      RECT 7.075 1.600 7.235 1.760 ;
      RECT 7.075 1.600 7.390 1.760 ;
      RECT 7.230 0.760 7.390 0.920 ;
      RECT 7.230 0.760 7.390 1.340 ;
      RECT 7.230 0.760 7.545 0.920 ;
      RECT 7.230 1.180 7.390 1.340 ;
      RECT 7.230 1.180 7.390 1.760 ;
      RECT 7.230 1.600 7.390 1.760 ;
      RECT 7.385 0.760 7.545 0.920 ;
      RECT 7.385 0.760 7.800 0.920 ;
      RECT 7.640 0.760 7.800 0.920 ;
      RECT 7.640 0.760 8.055 0.920 ;
      RECT 7.640 1.180 7.800 1.340 ;
      RECT 7.640 1.180 7.800 1.440 ;
      RECT 7.640 1.180 7.800 1.760 ;
      RECT 7.640 1.600 7.800 1.760 ;
      RECT 7.640 1.600 7.800 2.180 ;
      RECT 7.640 2.020 7.800 2.180 ;
      RECT 7.640 2.020 7.800 2.600 ;
      RECT 7.640 2.440 7.800 2.600 ;
      RECT 7.640 2.440 8.055 2.600 ;
      RECT 7.895 0.760 8.055 0.920 ;
      RECT 7.895 0.760 8.310 0.920 ;
      RECT 7.895 2.440 8.055 2.600 ;
      RECT 7.895 2.440 8.310 2.600 ;
      RECT 8.150 0.760 8.310 0.920 ;
      RECT 8.150 0.760 8.565 0.920 ;
      RECT 8.150 2.440 8.310 2.600 ;
      RECT 8.150 2.440 8.565 2.600 ;
      RECT 8.405 0.760 8.565 0.920 ;
      RECT 8.405 0.760 8.820 0.920 ;
      RECT 8.405 2.440 8.565 2.600 ;
      RECT 8.405 2.440 8.820 2.600 ;
      RECT 8.660 0.760 8.820 0.920 ;
      RECT 8.660 0.760 8.820 1.340 ;
      RECT 8.660 1.180 8.820 1.340 ;
      RECT 8.660 1.180 8.820 1.440 ;
      RECT 8.660 2.440 8.820 2.600 ;
      RECT 8.660 2.440 9.075 2.600 ;
      RECT 8.915 1.600 9.075 1.760 ;
      RECT 8.915 1.600 9.075 2.180 ;
      RECT 8.915 1.600 9.330 1.760 ;
      RECT 8.915 2.020 9.075 2.180 ;
      RECT 8.915 2.020 9.075 2.600 ;
      RECT 8.915 2.440 9.075 2.600 ;
      RECT 9.170 1.180 9.330 1.340 ;
      RECT 9.170 1.180 9.330 1.440 ;
      RECT 9.170 1.180 9.330 1.760 ;
      RECT 9.170 1.600 9.330 1.760 ;
      RECT 9.935 2.810 10.095 3.070 ;
      RECT 9.935 2.860 10.095 3.020 ;
      RECT 9.935 2.860 10.095 3.440 ;
      RECT 9.935 3.280 10.095 3.440 ;
      RECT 9.935 3.280 10.350 3.440 ;
      RECT 10.190 3.280 10.350 3.440 ;
      RECT 10.190 3.280 10.350 3.860 ;
      RECT 10.190 3.700 10.350 3.860 ;
      RECT 10.190 3.700 10.350 3.960 ;
      RECT 10.905 2.440 11.165 2.600 ;
      RECT 10.955 2.440 11.115 2.600 ;
      RECT 10.955 2.440 11.370 2.600 ;
      RECT 11.210 2.440 11.370 2.600 ;
      RECT 11.210 2.440 11.370 3.020 ;
      RECT 11.210 2.860 11.370 3.020 ;
      RECT 11.210 2.860 11.370 3.440 ;
      RECT 11.210 3.280 11.370 3.440 ;
      RECT 11.210 3.280 11.370 3.860 ;
      RECT 11.210 3.700 11.370 3.860 ;
      RECT 11.210 3.700 11.370 3.960 ;
    LAYER Metal2 ;
      RECT 0.860 1.320 1.060 2.040 ;
      RECT 0.860 1.680 1.060 2.100 ;
      RECT 0.860 1.740 1.060 2.460 ;
      RECT 0.860 2.100 1.060 2.520 ;
      RECT 0.860 2.160 1.060 2.880 ;
      RECT 1.340 0.900 1.540 1.620 ;
      RECT 1.340 1.260 1.540 1.680 ;
      RECT 1.340 1.320 1.540 2.040 ;
      RECT 1.340 1.680 1.540 2.100 ;
      RECT 1.340 1.740 1.540 2.460 ;
      RECT 2.300 0.900 2.500 1.620 ;
      RECT 2.300 1.260 2.500 1.680 ;
      RECT 2.300 1.320 2.500 2.040 ;
      RECT 2.300 1.680 2.500 2.100 ;
      RECT 2.300 1.740 2.500 2.460 ;
      RECT 2.300 2.100 2.500 2.520 ;
      RECT 2.300 2.160 2.500 2.880 ;
      RECT 4.220 0.480 4.420 1.200 ;
      RECT 4.220 0.840 4.420 1.260 ;
      RECT 4.220 0.900 4.420 1.620 ;
      RECT 4.220 1.260 4.420 1.680 ;
      RECT 4.220 1.320 4.420 2.040 ;
      RECT 4.220 1.680 4.420 2.100 ;
      RECT 4.220 1.740 4.420 2.460 ;
      RECT 4.220 2.100 4.420 2.520 ;
      RECT 4.220 2.160 4.420 2.880 ;
  END
END drape_lpal_xor2_vpc

END LIBRARY
