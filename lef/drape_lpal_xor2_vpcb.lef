VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_xor2_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_xor2_vpcb 0 0 ;
  SIZE 12.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 3.675 3.505 3.885 ;
        RECT 3.085 3.650 3.245 3.910 ;
        RECT 3.085 3.700 3.245 3.860 ;
        RECT 3.085 3.700 3.500 3.860 ;
        RECT 3.340 3.700 3.500 3.860 ;
        RECT 3.340 3.700 3.755 3.860 ;
        RECT 3.595 3.700 3.755 3.860 ;
        RECT 3.595 3.700 4.010 3.860 ;
        RECT 3.850 3.700 4.010 3.860 ;
        RECT 3.850 3.700 4.265 3.860 ;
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
        RECT 5.635 3.650 5.795 3.910 ;
        RECT 5.635 3.700 5.795 3.860 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 3.675 2.545 3.885 ;
        RECT 2.320 3.650 2.480 3.910 ;
        RECT 2.320 3.700 2.480 3.860 ;
        RECT 2.320 3.700 2.480 4.280 ;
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
        RECT 7.230 3.650 7.390 3.910 ;
        RECT 7.230 3.700 7.390 3.860 ;
        RECT 7.230 3.700 7.390 4.280 ;
        RECT 7.230 4.120 7.390 4.280 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 4.095 2.065 4.305 ;
        RECT 1.810 4.070 1.970 4.330 ;
        RECT 1.810 4.120 1.970 4.280 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.675 1.585 3.885 ;
        RECT 1.300 3.650 1.460 3.910 ;
        RECT 1.300 3.700 1.460 3.860 ;
    END
  END B_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.895 0.735 11.665 0.945 ;
        RECT 10.955 0.710 11.115 0.970 ;
        RECT 10.955 0.760 11.115 0.920 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 3.230 0.440 3.490 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.335 3.255 1.105 3.465 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.575 2.065 1.785 ;
        RECT 1.775 2.835 2.480 3.045 ;
        RECT 1.810 1.080 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.760 ;
        RECT 1.810 1.600 1.970 1.760 ;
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
        RECT 4.870 1.180 5.030 1.340 ;
        RECT 4.870 1.180 5.030 1.440 ;
        RECT 4.870 1.180 5.030 1.760 ;
        RECT 4.870 1.600 5.030 1.760 ;
        RECT 4.870 1.600 5.285 1.760 ;
        RECT 4.870 2.860 5.030 3.020 ;
        RECT 4.870 2.860 5.285 3.020 ;
        RECT 5.125 1.600 5.285 1.760 ;
        RECT 5.125 1.600 5.285 2.180 ;
        RECT 5.125 2.020 5.285 2.180 ;
        RECT 5.125 2.020 5.540 2.180 ;
        RECT 5.125 2.860 5.285 3.020 ;
        RECT 5.125 2.860 5.540 3.020 ;
        RECT 5.135 1.995 5.540 2.205 ;
        RECT 5.380 1.995 5.905 2.205 ;
        RECT 5.380 2.020 5.540 2.180 ;
        RECT 5.380 2.860 5.540 3.020 ;
        RECT 5.380 2.860 5.795 3.020 ;
        RECT 5.615 2.835 6.260 3.045 ;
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
        RECT 7.230 2.860 7.545 3.020 ;
        RECT 7.385 2.860 7.545 3.020 ;
        RECT 7.385 2.860 7.800 3.020 ;
        RECT 7.640 2.860 7.800 3.020 ;
        RECT 7.640 2.860 8.055 3.020 ;
        RECT 7.895 2.860 8.055 3.020 ;
        RECT 7.895 2.860 8.310 3.020 ;
        RECT 8.150 2.860 8.310 3.020 ;
        RECT 8.150 2.860 8.565 3.020 ;
        RECT 8.355 2.860 8.615 3.020 ;
        RECT 8.405 2.860 8.565 3.020 ;
        RECT 8.975 3.675 9.745 3.885 ;
        RECT 9.425 1.970 9.585 2.230 ;
        RECT 9.425 2.020 9.585 2.180 ;
        RECT 9.425 2.020 9.840 2.180 ;
        RECT 9.455 1.995 10.095 2.205 ;
        RECT 9.455 3.675 9.840 3.885 ;
        RECT 9.680 1.180 9.840 1.340 ;
        RECT 9.680 1.180 9.840 1.440 ;
        RECT 9.680 1.180 9.840 1.760 ;
        RECT 9.680 1.600 9.840 1.760 ;
        RECT 9.680 1.600 10.095 1.760 ;
        RECT 9.680 2.020 9.840 2.180 ;
        RECT 9.680 2.020 10.095 2.180 ;
        RECT 9.680 3.700 9.840 3.860 ;
        RECT 9.680 3.700 9.840 3.960 ;
        RECT 9.935 1.600 10.095 1.760 ;
        RECT 9.935 1.600 10.095 2.180 ;
        RECT 9.935 1.600 10.350 1.760 ;
        RECT 9.935 2.020 10.095 2.180 ;
        RECT 10.190 1.600 10.350 1.760 ;
        RECT 10.190 1.600 10.605 1.760 ;
        RECT 10.445 1.600 10.605 1.760 ;
        RECT 10.445 1.600 10.605 2.180 ;
        RECT 10.445 2.020 10.605 2.180 ;
        RECT 10.445 2.020 10.860 2.180 ;
        RECT 10.700 2.020 10.860 2.180 ;
        RECT 10.700 2.020 11.115 2.180 ;
        RECT 10.955 2.020 11.115 2.180 ;
        RECT 10.955 2.020 11.370 2.180 ;
        RECT 11.210 2.020 11.370 2.180 ;
        RECT 11.210 2.020 11.625 2.180 ;
        RECT 11.465 1.970 11.625 2.230 ;
        RECT 11.465 2.020 11.625 2.180 ;
      LAYER Metal2 ;
        RECT 1.820 1.320 2.020 2.040 ;
        RECT 1.820 1.680 2.020 2.100 ;
        RECT 1.820 1.740 2.020 2.460 ;
        RECT 1.820 2.100 2.020 2.520 ;
        RECT 1.820 2.160 2.020 2.880 ;
        RECT 1.820 2.520 2.020 2.940 ;
        RECT 1.820 2.580 2.020 3.300 ;
        RECT 5.180 1.740 5.380 2.460 ;
        RECT 5.660 1.740 5.860 2.460 ;
        RECT 5.660 2.100 5.860 2.520 ;
        RECT 5.660 2.160 5.860 2.880 ;
        RECT 5.660 2.520 5.860 2.940 ;
        RECT 5.660 2.580 5.860 3.300 ;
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
        RECT 3.695 1.155 4.010 1.365 ;
        RECT 3.695 1.995 4.265 2.205 ;
        RECT 3.850 0.760 4.010 0.920 ;
        RECT 3.850 0.760 4.010 1.340 ;
        RECT 3.850 1.080 4.010 1.340 ;
        RECT 3.850 1.180 4.010 1.340 ;
        RECT 4.105 2.020 4.265 2.180 ;
        RECT 4.105 2.020 4.520 2.180 ;
        RECT 4.360 2.020 4.520 2.180 ;
        RECT 4.360 2.020 4.775 2.180 ;
        RECT 4.615 2.020 4.775 2.180 ;
        RECT 4.615 2.020 4.775 2.600 ;
        RECT 4.615 2.440 4.775 2.600 ;
        RECT 4.615 2.440 5.030 2.600 ;
        RECT 4.870 2.440 5.030 2.600 ;
        RECT 4.870 2.440 5.285 2.600 ;
        RECT 5.125 2.440 5.285 2.600 ;
        RECT 5.125 2.440 5.540 2.600 ;
        RECT 5.380 2.440 5.540 2.600 ;
        RECT 5.380 2.440 5.795 2.600 ;
        RECT 5.635 2.440 5.795 2.600 ;
        RECT 5.635 2.440 5.950 2.600 ;
        RECT 5.790 2.440 5.950 2.600 ;
        RECT 5.790 2.440 6.105 2.600 ;
        RECT 5.945 2.440 6.105 2.600 ;
        RECT 5.945 2.440 6.260 2.600 ;
        RECT 6.100 2.440 6.260 2.600 ;
        RECT 6.100 2.440 6.415 2.600 ;
        RECT 6.255 2.440 6.415 2.600 ;
        RECT 6.255 2.440 6.670 2.600 ;
        RECT 6.510 2.020 6.670 2.180 ;
        RECT 6.510 2.020 6.670 2.600 ;
        RECT 6.510 2.020 6.925 2.180 ;
        RECT 6.510 2.440 6.670 2.600 ;
        RECT 6.765 1.600 6.925 1.760 ;
        RECT 6.765 1.600 6.925 2.180 ;
        RECT 6.765 1.600 7.080 1.760 ;
        RECT 6.765 2.020 6.925 2.180 ;
        RECT 6.920 1.180 7.080 1.340 ;
        RECT 6.920 1.180 7.080 1.760 ;
        RECT 6.920 1.180 7.235 1.340 ;
        RECT 6.920 1.600 7.080 1.760 ;
        RECT 7.075 1.180 7.235 1.340 ;
        RECT 7.075 1.180 7.390 1.340 ;
        RECT 7.230 0.760 7.390 0.920 ;
        RECT 7.230 0.760 7.390 1.340 ;
        RECT 7.230 0.760 7.545 0.920 ;
        RECT 7.230 1.180 7.390 1.340 ;
        RECT 7.385 0.760 7.545 0.920 ;
        RECT 7.385 0.760 7.800 0.920 ;
        RECT 7.640 0.760 7.800 0.920 ;
        RECT 7.640 0.760 8.055 0.920 ;
        RECT 7.895 0.760 8.055 0.920 ;
        RECT 7.895 0.760 8.310 0.920 ;
        RECT 8.015 1.575 8.310 1.785 ;
        RECT 8.015 3.675 8.565 3.885 ;
        RECT 8.150 0.760 8.310 0.920 ;
        RECT 8.150 0.760 8.310 1.340 ;
        RECT 8.150 1.180 8.310 1.340 ;
        RECT 8.150 1.180 8.310 1.440 ;
        RECT 8.150 1.180 8.310 1.760 ;
        RECT 8.150 1.600 8.310 1.760 ;
        RECT 8.405 3.700 8.565 3.860 ;
        RECT 8.405 3.700 8.565 4.280 ;
        RECT 8.405 4.120 8.565 4.280 ;
        RECT 8.405 4.120 8.820 4.280 ;
        RECT 8.660 4.120 8.820 4.280 ;
        RECT 8.660 4.120 9.075 4.280 ;
        RECT 8.915 4.120 9.075 4.280 ;
        RECT 8.915 4.120 9.330 4.280 ;
        RECT 9.170 4.070 9.330 4.330 ;
        RECT 9.170 4.120 9.330 4.280 ;
        RECT 9.455 0.735 10.225 0.945 ;
        RECT 9.935 0.710 10.095 0.970 ;
        RECT 9.935 0.760 10.095 0.920 ;
        RECT 11.720 1.180 11.880 1.340 ;
        RECT 11.720 1.180 11.880 1.440 ;
        RECT 11.720 1.180 11.880 1.760 ;
        RECT 11.720 1.180 12.135 1.340 ;
        RECT 11.720 1.600 11.880 1.760 ;
        RECT 11.720 1.600 12.135 1.760 ;
        RECT 11.720 2.440 11.880 2.600 ;
        RECT 11.720 2.440 11.880 3.020 ;
        RECT 11.720 2.440 12.135 2.600 ;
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
        RECT 11.975 1.600 12.135 1.760 ;
        RECT 11.975 1.600 12.135 2.180 ;
        RECT 11.975 2.020 12.135 2.180 ;
        RECT 11.975 2.020 12.135 2.600 ;
        RECT 11.975 2.440 12.135 2.600 ;
      LAYER Metal2 ;
        RECT 3.740 0.900 3.940 1.620 ;
        RECT 3.740 1.260 3.940 1.680 ;
        RECT 3.740 1.320 3.940 2.040 ;
        RECT 3.740 1.680 3.940 2.100 ;
        RECT 3.740 1.740 3.940 2.460 ;
        RECT 8.060 1.320 8.260 2.040 ;
        RECT 8.060 1.680 8.260 2.100 ;
        RECT 8.060 1.740 8.260 2.460 ;
        RECT 8.060 2.100 8.260 2.520 ;
        RECT 8.060 2.160 8.260 2.880 ;
        RECT 8.060 2.520 8.260 2.940 ;
        RECT 8.060 2.580 8.260 3.300 ;
        RECT 8.060 2.940 8.260 3.360 ;
        RECT 8.060 3.000 8.260 3.720 ;
        RECT 8.060 3.360 8.260 3.780 ;
        RECT 8.060 3.420 8.260 4.140 ;
    END
  END Y_N
  PIN VPCB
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
        RECT 0.280 2.860 0.695 3.020 ;
        RECT 0.335 2.835 1.105 3.045 ;
        RECT 0.535 2.860 0.695 3.020 ;
        RECT 0.535 2.860 0.950 3.020 ;
        RECT 0.790 2.860 0.950 3.020 ;
        RECT 0.790 2.860 1.205 3.020 ;
        RECT 1.045 2.860 1.205 3.020 ;
        RECT 1.045 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.300 3.280 1.715 3.440 ;
        RECT 1.555 3.280 1.715 3.440 ;
        RECT 1.555 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 2.225 3.440 ;
        RECT 2.065 3.280 2.225 3.440 ;
        RECT 2.065 3.280 2.480 3.440 ;
        RECT 2.320 3.280 2.480 3.440 ;
        RECT 2.320 3.280 2.735 3.440 ;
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
        RECT 6.765 3.280 6.925 3.440 ;
        RECT 6.765 3.280 7.080 3.440 ;
        RECT 6.920 3.280 7.080 3.440 ;
        RECT 6.920 3.280 7.235 3.440 ;
        RECT 7.075 3.280 7.235 3.440 ;
        RECT 7.075 3.280 7.390 3.440 ;
        RECT 7.230 3.280 7.390 3.440 ;
        RECT 7.230 3.280 7.545 3.440 ;
        RECT 7.385 3.280 7.545 3.440 ;
        RECT 7.385 3.280 7.800 3.440 ;
        RECT 7.640 3.280 7.800 3.440 ;
        RECT 7.640 3.280 8.055 3.440 ;
        RECT 7.895 3.280 8.055 3.440 ;
        RECT 7.895 3.280 8.310 3.440 ;
        RECT 8.150 3.280 8.310 3.440 ;
        RECT 8.150 3.280 8.565 3.440 ;
        RECT 8.405 3.280 8.565 3.440 ;
        RECT 8.405 3.280 8.820 3.440 ;
        RECT 8.660 3.280 8.820 3.440 ;
        RECT 8.660 3.280 9.075 3.440 ;
        RECT 8.915 2.860 9.075 3.020 ;
        RECT 8.915 2.860 9.075 3.440 ;
        RECT 8.915 2.860 9.330 3.020 ;
        RECT 8.915 3.280 9.075 3.440 ;
        RECT 9.170 2.860 9.330 3.020 ;
        RECT 9.170 2.860 9.585 3.020 ;
        RECT 9.425 2.860 9.585 3.020 ;
        RECT 9.425 2.860 9.840 3.020 ;
        RECT 9.680 2.860 9.840 3.020 ;
        RECT 9.680 2.860 10.095 3.020 ;
        RECT 9.935 2.860 10.095 3.020 ;
        RECT 9.935 2.860 10.350 3.020 ;
        RECT 10.190 2.860 10.350 3.020 ;
        RECT 10.190 2.860 10.605 3.020 ;
        RECT 10.445 2.860 10.605 3.020 ;
        RECT 10.445 2.860 10.860 3.020 ;
        RECT 10.700 2.860 10.860 3.020 ;
        RECT 10.700 2.860 10.860 3.440 ;
        RECT 10.700 3.280 10.860 3.440 ;
        RECT 10.700 3.280 10.860 3.860 ;
        RECT 10.700 3.620 10.860 4.560 ;
        RECT 10.700 3.700 10.860 3.860 ;
    END
  END VPCB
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
        RECT 6.255 -0.080 6.415 0.080 ;
        RECT 6.255 -0.080 6.415 0.500 ;
        RECT 6.255 -0.080 6.670 0.080 ;
        RECT 6.255 0.340 6.415 0.500 ;
        RECT 6.255 0.340 6.415 0.920 ;
        RECT 6.255 0.760 6.415 0.920 ;
        RECT 6.255 0.760 6.415 1.340 ;
        RECT 6.255 1.180 6.415 1.340 ;
        RECT 6.255 1.180 6.670 1.340 ;
        RECT 6.510 -0.080 6.670 0.080 ;
        RECT 6.510 -0.080 6.925 0.080 ;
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
        RECT 10.445 -0.080 10.605 0.500 ;
        RECT 10.445 0.340 10.605 0.500 ;
        RECT 10.445 0.340 10.605 0.920 ;
        RECT 10.445 0.760 10.605 0.920 ;
        RECT 10.445 0.760 10.605 1.340 ;
        RECT 10.445 1.180 10.605 1.340 ;
        RECT 10.445 1.180 10.860 1.340 ;
        RECT 10.700 1.180 10.860 1.340 ;
        RECT 10.700 1.180 10.860 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.480 0.950 1.420 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 0.950 2.180 ;
      RECT 0.790 1.970 0.950 2.230 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 1.205 2.180 ;
      RECT 1.045 2.020 1.205 2.180 ;
      RECT 1.045 2.020 1.460 2.180 ;
      RECT 1.295 1.575 1.585 1.785 ;
      RECT 1.295 2.415 1.970 2.625 ;
      RECT 1.300 1.080 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.760 ;
      RECT 1.300 1.600 1.460 1.760 ;
      RECT 1.300 2.020 1.460 2.180 ;
      RECT 1.300 2.020 1.715 2.180 ;
      RECT 1.555 2.020 1.715 2.180 ;
      RECT 1.555 2.020 1.970 2.180 ;
      RECT 1.810 2.020 1.970 2.180 ;
      RECT 1.810 2.020 2.225 2.180 ;
      RECT 1.810 2.440 1.970 2.600 ;
      RECT 1.810 2.440 2.225 2.600 ;
      RECT 2.065 2.020 2.225 2.180 ;
      RECT 2.065 2.020 2.480 2.180 ;
      RECT 2.065 2.440 2.225 2.600 ;
      RECT 2.065 2.440 2.480 2.600 ;
      RECT 2.320 1.080 2.480 1.340 ;
      RECT 2.320 1.180 2.480 1.340 ;
      RECT 2.320 1.180 2.480 1.760 ;
      RECT 2.320 1.600 2.480 1.760 ;
      RECT 2.320 1.600 2.735 1.760 ;
      RECT 2.320 1.995 3.025 2.205 ;
      RECT 2.320 2.020 2.480 2.180 ;
      RECT 2.320 2.440 2.480 2.600 ;
      RECT 2.320 2.440 2.735 2.600 ;
      RECT 2.575 1.600 2.735 1.760 ;
      RECT 2.575 1.600 2.990 1.760 ;
      RECT 2.575 2.440 2.735 2.600 ;
      RECT 2.575 2.440 2.990 2.600 ;
      RECT 2.735 1.155 3.025 1.365 ;
      RECT 2.830 0.760 2.990 0.920 ;
      RECT 2.830 0.760 2.990 1.340 ;
      RECT 2.830 1.080 2.990 1.340 ;
      RECT 2.830 1.180 2.990 1.340 ;
      RECT 2.830 1.600 2.990 1.760 ;
      RECT 2.830 1.600 3.245 1.760 ;
      RECT 2.830 2.440 2.990 2.600 ;
      RECT 2.830 2.440 3.245 2.600 ;
      RECT 3.085 1.600 3.245 1.760 ;
      RECT 3.085 1.600 3.500 1.760 ;
      RECT 3.085 2.440 3.245 2.600 ;
      RECT 3.085 2.440 3.500 2.600 ;
      RECT 3.215 1.155 3.505 1.365 ;
      RECT 3.215 1.995 3.505 2.205 ;
      RECT 3.340 0.760 3.500 0.920 ;
      RECT 3.340 0.760 3.500 1.340 ;
      RECT 3.340 1.080 3.500 1.340 ;
      RECT 3.340 1.180 3.500 1.340 ;
      RECT 3.340 1.600 3.500 1.760 ;
      RECT 3.340 1.600 3.755 1.760 ;
      RECT 3.340 2.020 3.500 2.180 ;
      RECT 3.340 2.020 3.500 2.600 ;
      RECT 3.340 2.440 3.500 2.600 ;
      RECT 3.595 1.600 3.755 1.760 ;
      RECT 3.595 1.600 4.010 1.760 ;
      RECT 3.850 1.600 4.010 1.760 ;
      RECT 3.850 1.600 4.265 1.760 ;
      RECT 4.105 1.600 4.265 1.760 ;
      RECT 4.105 1.600 4.520 1.760 ;
      RECT 4.360 1.080 4.520 1.340 ;
      RECT 4.360 1.180 4.520 1.340 ;
      RECT 4.360 1.180 4.520 1.760 ;
      RECT 4.360 1.600 4.520 1.760 ;
      RECT 5.380 1.180 5.540 1.340 ;
      RECT 5.380 1.180 5.540 1.440 ;
      RECT 5.380 1.180 5.795 1.340 ;
      RECT 5.635 1.180 5.795 1.340 ;
      RECT 5.635 1.180 5.950 1.340 ;
      RECT 5.790 1.180 5.950 1.340 ;
      RECT 5.790 1.180 5.950 1.760 ;
      RECT 5.790 1.600 5.950 1.760 ;
      RECT 5.790 1.600 6.105 1.760 ;
      RECT 5.945 1.600 6.105 1.760 ;
      RECT 5.945 1.600 6.260 1.760 ;
      RECT 6.100 1.600 6.260 1.760 ;
      RECT 6.100 1.600 6.260 2.180 ;
      RECT 6.100 1.970 6.260 2.230 ;
      RECT 6.100 2.020 6.260 2.180 ;
      RECT 6.920 2.390 7.080 2.650 ;
      RECT 6.920 2.440 7.080 2.600 ;
      RECT 6.920 2.440 7.235 2.600 ;
      RECT 7.075 2.440 7.235 2.600 ;
      RECT 7.075 2.440 7.390 2.600 ;
      RECT 7.230 2.440 7.390 2.600 ;
      RECT 7.230 2.440 7.545 2.600 ;
      RECT 7.385 2.440 7.545 2.600 ;
      RECT 7.385 2.440 7.800 2.600 ;
      RECT 7.640 1.180 7.800 1.340 ;
      RECT 7.640 1.180 7.800 1.440 ;
      RECT 7.640 1.180 7.800 1.760 ;
      RECT 7.640 1.600 7.800 1.760 ;
      RECT 7.640 1.600 7.800 2.180 ;
      RECT 7.640 2.020 7.800 2.180 ;
      RECT 7.640 2.020 8.055 2.180 ;
      RECT 7.640 2.440 7.800 2.600 ;
      RECT 7.640 2.440 8.055 2.600 ;
      RECT 7.895 2.020 8.055 2.180 ;
      RECT 7.895 2.020 8.310 2.180 ;
      RECT 7.895 2.440 8.055 2.600 ;
      RECT 7.895 2.440 8.310 2.600 ;
      RECT 8.150 2.020 8.310 2.180 ;
      RECT 8.150 2.020 8.565 2.180 ;
      RECT 8.150 2.415 8.785 2.625 ;
      RECT 8.150 2.440 8.310 2.600 ;
      RECT 8.405 2.020 8.565 2.180 ;
      RECT 8.405 2.020 8.820 2.180 ;
      RECT 8.495 1.155 8.820 1.365 ;
      RECT 8.660 0.760 8.820 0.920 ;
      RECT 8.660 0.760 8.820 1.340 ;
      RECT 8.660 1.180 8.820 1.340 ;
      RECT 8.660 1.180 8.820 1.440 ;
      RECT 8.660 2.020 8.820 2.180 ;
      RECT 8.660 2.020 9.075 2.180 ;
      RECT 8.915 1.600 9.075 1.760 ;
      RECT 8.915 1.600 9.075 2.180 ;
      RECT 8.915 1.600 9.330 1.760 ;
      RECT 8.915 2.020 9.075 2.180 ;
      RECT 9.170 1.180 9.330 1.340 ;
      RECT 9.170 1.180 9.330 1.440 ;
      RECT 9.170 1.180 9.330 1.760 ;
      RECT 9.170 1.600 9.330 1.760 ;
      RECT 9.375 3.280 9.635 3.440 ;
      RECT 9.425 3.280 9.585 3.440 ;
      RECT 9.425 3.280 9.840 3.440 ;
      RECT 9.680 3.255 10.225 3.465 ;
      RECT 9.680 3.280 9.840 3.440 ;
      RECT 9.680 3.280 10.095 3.440 ;
      RECT 9.935 2.415 10.605 2.625 ;
      RECT 9.935 3.280 10.095 3.440 ;
      RECT 9.935 3.280 10.350 3.440 ;
      RECT 10.190 3.280 10.350 3.440 ;
      RECT 10.190 3.280 10.350 3.860 ;
      RECT 10.190 3.700 10.350 3.860 ;
      RECT 10.190 3.700 10.350 3.960 ;
      RECT 10.445 2.440 10.605 2.600 ;
      RECT 10.445 2.440 10.860 2.600 ;
      RECT 10.700 2.440 10.860 2.600 ;
      RECT 10.700 2.440 11.115 2.600 ;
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
      RECT 1.340 1.320 1.540 2.040 ;
      RECT 1.340 1.680 1.540 2.100 ;
      RECT 1.340 1.740 1.540 2.460 ;
      RECT 1.340 2.100 1.540 2.520 ;
      RECT 1.340 2.160 1.540 2.880 ;
      RECT 2.780 0.900 2.980 1.620 ;
      RECT 2.780 1.260 2.980 1.680 ;
      RECT 2.780 1.320 2.980 2.040 ;
      RECT 2.780 1.680 2.980 2.100 ;
      RECT 2.780 1.740 2.980 2.460 ;
      RECT 3.260 0.900 3.460 1.620 ;
      RECT 3.260 1.260 3.460 1.680 ;
      RECT 3.260 1.320 3.460 2.040 ;
      RECT 3.260 1.680 3.460 2.100 ;
      RECT 3.260 1.740 3.460 2.460 ;
      RECT 8.540 0.900 8.740 1.620 ;
      RECT 8.540 1.260 8.740 1.680 ;
      RECT 8.540 1.320 8.740 2.040 ;
      RECT 8.540 1.680 8.740 2.100 ;
      RECT 8.540 1.740 8.740 2.460 ;
      RECT 8.540 2.100 8.740 2.520 ;
      RECT 8.540 2.160 8.740 2.880 ;
      RECT 9.980 2.160 10.180 2.880 ;
      RECT 9.980 2.520 10.180 2.940 ;
      RECT 9.980 2.580 10.180 3.300 ;
      RECT 9.980 2.940 10.180 3.360 ;
      RECT 9.980 3.000 10.180 3.720 ;
  END
END drape_lpal_xor2_vpcb

END LIBRARY
