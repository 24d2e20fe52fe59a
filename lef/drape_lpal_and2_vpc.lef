VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_and2_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_and2_vpc 0 0 ;
  SIZE 11.040 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 4.070 0.440 4.330 ;
        RECT 0.280 4.120 0.440 4.280 ;
        RECT 0.335 4.095 1.105 4.305 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.415 2.065 2.625 ;
        RECT 1.865 1.970 2.025 2.230 ;
        RECT 1.865 2.020 2.025 2.180 ;
        RECT 1.865 2.020 2.025 2.600 ;
        RECT 1.865 2.440 2.025 2.600 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 3.255 1.585 3.465 ;
        RECT 1.355 2.810 1.515 3.070 ;
        RECT 1.355 2.860 1.515 3.020 ;
        RECT 1.355 2.860 1.515 3.440 ;
        RECT 1.355 2.860 1.770 3.020 ;
        RECT 1.355 3.280 1.515 3.440 ;
        RECT 1.610 2.860 1.770 3.020 ;
        RECT 1.610 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.490 3.020 ;
        RECT 2.330 2.860 2.490 3.020 ;
        RECT 2.330 2.860 2.645 3.020 ;
        RECT 2.485 2.860 2.645 3.020 ;
        RECT 2.485 2.860 2.800 3.020 ;
        RECT 2.640 2.860 2.800 3.020 ;
        RECT 2.640 2.860 2.955 3.020 ;
        RECT 2.795 2.860 2.955 3.020 ;
        RECT 2.795 2.860 3.210 3.020 ;
        RECT 3.050 2.860 3.210 3.020 ;
        RECT 3.050 2.860 3.465 3.020 ;
        RECT 3.305 2.860 3.465 3.020 ;
        RECT 3.305 2.860 3.620 3.020 ;
        RECT 3.460 2.860 3.620 3.020 ;
        RECT 3.460 2.860 3.775 3.020 ;
        RECT 3.615 2.860 3.775 3.020 ;
        RECT 3.615 2.860 3.930 3.020 ;
        RECT 3.770 2.860 3.930 3.020 ;
        RECT 3.770 2.860 4.085 3.020 ;
        RECT 3.925 2.860 4.085 3.020 ;
        RECT 3.925 2.860 4.240 3.020 ;
        RECT 4.080 2.860 4.240 3.020 ;
        RECT 4.080 2.860 4.395 3.020 ;
        RECT 4.235 2.860 4.395 3.020 ;
        RECT 4.235 2.860 4.650 3.020 ;
        RECT 4.440 2.860 4.700 3.020 ;
        RECT 4.490 2.860 4.650 3.020 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.080 1.970 4.240 2.230 ;
        RECT 4.080 2.020 4.240 2.180 ;
        RECT 4.080 2.020 4.395 2.180 ;
        RECT 4.235 2.020 4.395 2.180 ;
        RECT 4.235 2.020 4.650 2.180 ;
        RECT 4.490 2.020 4.650 2.180 ;
        RECT 4.490 2.020 4.905 2.180 ;
        RECT 4.745 2.020 4.905 2.180 ;
        RECT 4.745 2.020 5.160 2.180 ;
        RECT 5.000 2.020 5.160 2.180 ;
        RECT 5.000 2.020 5.415 2.180 ;
        RECT 5.255 2.020 5.415 2.180 ;
        RECT 5.255 2.020 5.570 2.180 ;
        RECT 5.410 2.020 5.570 2.180 ;
        RECT 5.410 2.020 5.725 2.180 ;
        RECT 5.565 2.020 5.725 2.180 ;
        RECT 5.565 2.020 5.880 2.180 ;
        RECT 5.615 0.735 6.385 0.945 ;
        RECT 5.720 2.020 5.880 2.180 ;
        RECT 5.720 2.020 6.035 2.180 ;
        RECT 5.875 2.020 6.035 2.180 ;
        RECT 5.875 2.020 6.190 2.180 ;
        RECT 5.980 2.440 6.240 2.600 ;
        RECT 6.030 0.760 6.190 0.920 ;
        RECT 6.030 0.760 6.190 1.340 ;
        RECT 6.030 1.180 6.190 1.340 ;
        RECT 6.030 1.180 6.190 1.760 ;
        RECT 6.030 1.600 6.190 1.760 ;
        RECT 6.030 1.600 6.190 2.180 ;
        RECT 6.030 2.020 6.190 2.180 ;
        RECT 6.030 2.020 6.190 2.600 ;
        RECT 6.030 2.440 6.190 2.600 ;
    END
  END B_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.015 0.735 8.785 0.945 ;
        RECT 8.735 0.710 8.895 0.970 ;
        RECT 8.735 0.760 8.895 0.920 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 2.415 5.425 2.625 ;
        RECT 5.410 2.440 5.570 2.600 ;
        RECT 5.410 2.440 5.570 3.020 ;
        RECT 5.410 2.810 5.570 3.070 ;
        RECT 5.410 2.860 5.570 3.020 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.610 1.180 1.770 1.340 ;
        RECT 1.610 1.180 1.770 1.440 ;
        RECT 1.610 1.180 1.770 1.760 ;
        RECT 1.610 1.600 1.770 1.760 ;
        RECT 1.610 1.600 2.025 1.760 ;
        RECT 1.865 1.600 2.025 1.760 ;
        RECT 1.865 1.600 2.180 1.760 ;
        RECT 2.020 1.600 2.180 1.760 ;
        RECT 2.020 1.600 2.335 1.760 ;
        RECT 2.175 1.600 2.335 1.760 ;
        RECT 2.175 1.600 2.490 1.760 ;
        RECT 2.330 1.600 2.490 1.760 ;
        RECT 2.330 1.600 2.490 2.180 ;
        RECT 2.330 2.020 2.490 2.180 ;
        RECT 2.330 2.020 2.490 2.600 ;
        RECT 2.330 2.390 2.490 2.650 ;
        RECT 2.330 2.440 2.490 2.600 ;
        RECT 2.330 2.440 2.645 2.600 ;
        RECT 2.330 3.650 2.490 3.910 ;
        RECT 2.330 3.700 2.490 3.860 ;
        RECT 2.330 3.700 2.645 3.860 ;
        RECT 2.485 2.440 2.645 2.600 ;
        RECT 2.485 2.440 2.800 2.600 ;
        RECT 2.485 3.700 2.645 3.860 ;
        RECT 2.485 3.700 2.800 3.860 ;
        RECT 2.640 2.440 2.800 2.600 ;
        RECT 2.640 2.440 2.955 2.600 ;
        RECT 2.640 3.700 2.800 3.860 ;
        RECT 2.640 3.700 2.955 3.860 ;
        RECT 2.795 2.440 2.955 2.600 ;
        RECT 2.795 2.440 3.210 2.600 ;
        RECT 2.795 3.700 2.955 3.860 ;
        RECT 2.795 3.700 3.210 3.860 ;
        RECT 3.050 2.440 3.210 2.600 ;
        RECT 3.050 2.440 3.465 2.600 ;
        RECT 3.050 3.700 3.210 3.860 ;
        RECT 3.050 3.700 3.465 3.860 ;
        RECT 3.305 1.600 3.465 1.760 ;
        RECT 3.305 1.600 3.465 2.180 ;
        RECT 3.305 1.600 3.620 1.760 ;
        RECT 3.305 2.020 3.465 2.180 ;
        RECT 3.305 2.020 3.465 2.600 ;
        RECT 3.305 2.440 3.465 2.600 ;
        RECT 3.305 3.700 3.465 3.860 ;
        RECT 3.305 3.700 3.620 3.860 ;
        RECT 3.460 1.600 3.620 1.760 ;
        RECT 3.460 1.600 3.775 1.760 ;
        RECT 3.460 3.700 3.620 3.860 ;
        RECT 3.460 3.700 3.775 3.860 ;
        RECT 3.615 1.600 3.775 1.760 ;
        RECT 3.615 1.600 3.930 1.760 ;
        RECT 3.615 3.700 3.775 3.860 ;
        RECT 3.615 3.700 3.930 3.860 ;
        RECT 3.770 1.600 3.930 1.760 ;
        RECT 3.770 1.600 4.085 1.760 ;
        RECT 3.770 3.700 3.930 3.860 ;
        RECT 3.770 3.700 4.085 3.860 ;
        RECT 3.925 1.600 4.085 1.760 ;
        RECT 3.925 1.600 4.240 1.760 ;
        RECT 3.925 3.700 4.085 3.860 ;
        RECT 3.925 3.700 4.240 3.860 ;
        RECT 4.080 1.600 4.240 1.760 ;
        RECT 4.080 1.600 4.395 1.760 ;
        RECT 4.080 3.700 4.240 3.860 ;
        RECT 4.080 3.700 4.395 3.860 ;
        RECT 4.235 1.600 4.395 1.760 ;
        RECT 4.235 1.600 4.650 1.760 ;
        RECT 4.235 3.700 4.395 3.860 ;
        RECT 4.235 3.700 4.650 3.860 ;
        RECT 4.490 1.180 4.650 1.340 ;
        RECT 4.490 1.180 4.650 1.440 ;
        RECT 4.490 1.180 4.650 1.760 ;
        RECT 4.490 1.600 4.650 1.760 ;
        RECT 4.490 3.700 4.650 3.860 ;
        RECT 4.490 3.700 4.905 3.860 ;
        RECT 4.745 3.700 4.905 3.860 ;
        RECT 4.745 3.700 5.160 3.860 ;
        RECT 5.000 3.700 5.160 3.860 ;
        RECT 5.000 3.700 5.415 3.860 ;
        RECT 5.255 3.700 5.415 3.860 ;
        RECT 5.255 3.700 5.570 3.860 ;
        RECT 5.410 3.700 5.570 3.860 ;
        RECT 5.410 3.700 5.725 3.860 ;
        RECT 5.565 3.700 5.725 3.860 ;
        RECT 5.565 3.700 5.880 3.860 ;
        RECT 5.720 3.700 5.880 3.860 ;
        RECT 5.720 3.700 6.035 3.860 ;
        RECT 5.875 3.700 6.035 3.860 ;
        RECT 5.875 3.700 6.190 3.860 ;
        RECT 6.030 3.700 6.190 3.860 ;
        RECT 6.030 3.700 6.345 3.860 ;
        RECT 6.095 3.675 6.865 3.885 ;
        RECT 6.185 3.700 6.345 3.860 ;
        RECT 6.185 3.700 6.600 3.860 ;
        RECT 6.440 3.700 6.600 3.860 ;
        RECT 6.440 3.700 6.855 3.860 ;
        RECT 6.695 3.650 6.855 3.910 ;
        RECT 6.695 3.700 6.855 3.860 ;
        RECT 7.970 1.180 8.130 1.340 ;
        RECT 7.970 1.180 8.130 1.440 ;
        RECT 7.970 1.180 8.385 1.340 ;
        RECT 8.225 1.180 8.385 1.340 ;
        RECT 8.225 1.180 8.640 1.340 ;
        RECT 8.480 1.180 8.640 1.340 ;
        RECT 8.480 1.180 8.640 1.760 ;
        RECT 8.480 1.600 8.640 1.760 ;
        RECT 8.480 1.600 8.895 1.760 ;
        RECT 8.735 1.600 8.895 1.760 ;
        RECT 8.735 1.600 8.895 2.180 ;
        RECT 8.735 1.970 8.895 2.230 ;
        RECT 8.735 2.020 8.895 2.180 ;
        RECT 8.735 2.020 9.150 2.180 ;
        RECT 8.990 2.020 9.150 2.180 ;
        RECT 8.990 2.020 9.405 2.180 ;
        RECT 9.245 2.020 9.405 2.180 ;
        RECT 9.245 2.020 9.660 2.180 ;
        RECT 9.500 2.020 9.660 2.180 ;
        RECT 9.500 2.020 9.915 2.180 ;
        RECT 9.705 2.020 9.965 2.180 ;
        RECT 9.755 2.020 9.915 2.180 ;
        RECT 10.010 3.700 10.170 3.860 ;
        RECT 10.010 3.700 10.170 3.960 ;
        RECT 10.010 3.700 10.425 3.860 ;
        RECT 10.265 3.700 10.425 3.860 ;
        RECT 10.265 3.700 10.680 3.860 ;
        RECT 10.520 3.650 10.680 3.910 ;
        RECT 10.520 3.700 10.680 3.860 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.080 0.440 1.340 ;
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
        RECT 0.535 3.700 0.695 3.860 ;
        RECT 0.535 3.700 0.950 3.860 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 0.790 3.700 1.205 3.860 ;
        RECT 1.045 3.700 1.205 3.860 ;
        RECT 1.045 3.700 1.360 3.860 ;
        RECT 1.200 3.700 1.360 3.860 ;
        RECT 1.200 3.700 1.515 3.860 ;
        RECT 1.355 3.700 1.515 3.860 ;
        RECT 1.355 3.700 1.770 3.860 ;
        RECT 1.610 3.700 1.770 3.860 ;
        RECT 1.610 3.700 2.025 3.860 ;
        RECT 1.865 3.280 2.025 3.440 ;
        RECT 1.865 3.280 2.025 3.860 ;
        RECT 1.865 3.280 2.180 3.440 ;
        RECT 1.865 3.700 2.025 3.860 ;
        RECT 2.020 3.280 2.180 3.440 ;
        RECT 2.020 3.280 2.335 3.440 ;
        RECT 2.175 3.280 2.335 3.440 ;
        RECT 2.175 3.280 2.490 3.440 ;
        RECT 2.330 3.280 2.490 3.440 ;
        RECT 2.330 3.280 2.645 3.440 ;
        RECT 2.485 3.280 2.645 3.440 ;
        RECT 2.485 3.280 2.800 3.440 ;
        RECT 2.640 3.280 2.800 3.440 ;
        RECT 2.640 3.280 2.955 3.440 ;
        RECT 2.795 3.280 2.955 3.440 ;
        RECT 2.795 3.280 3.210 3.440 ;
        RECT 3.050 3.280 3.210 3.440 ;
        RECT 3.050 3.280 3.465 3.440 ;
        RECT 3.305 3.280 3.465 3.440 ;
        RECT 3.305 3.280 3.620 3.440 ;
        RECT 3.460 3.280 3.620 3.440 ;
        RECT 3.460 3.280 3.775 3.440 ;
        RECT 3.615 3.280 3.775 3.440 ;
        RECT 3.615 3.280 3.930 3.440 ;
        RECT 3.770 3.280 3.930 3.440 ;
        RECT 3.770 3.280 4.085 3.440 ;
        RECT 3.925 3.280 4.085 3.440 ;
        RECT 3.925 3.280 4.240 3.440 ;
        RECT 4.080 3.280 4.240 3.440 ;
        RECT 4.080 3.280 4.395 3.440 ;
        RECT 4.235 3.280 4.395 3.440 ;
        RECT 4.235 3.280 4.650 3.440 ;
        RECT 4.490 3.280 4.650 3.440 ;
        RECT 4.490 3.280 4.905 3.440 ;
        RECT 4.745 3.280 4.905 3.440 ;
        RECT 4.745 3.280 5.160 3.440 ;
        RECT 5.000 3.280 5.160 3.440 ;
        RECT 5.000 3.280 5.415 3.440 ;
        RECT 5.255 3.280 5.415 3.440 ;
        RECT 5.255 3.280 5.570 3.440 ;
        RECT 5.410 3.280 5.570 3.440 ;
        RECT 5.410 3.280 5.725 3.440 ;
        RECT 5.565 3.280 5.725 3.440 ;
        RECT 5.565 3.280 5.880 3.440 ;
        RECT 5.720 3.280 5.880 3.440 ;
        RECT 5.720 3.280 6.035 3.440 ;
        RECT 5.875 3.280 6.035 3.440 ;
        RECT 5.875 3.280 6.190 3.440 ;
        RECT 6.030 3.280 6.190 3.440 ;
        RECT 6.030 3.280 6.345 3.440 ;
        RECT 6.185 2.860 6.345 3.020 ;
        RECT 6.185 2.860 6.345 3.440 ;
        RECT 6.185 2.860 6.600 3.020 ;
        RECT 6.185 3.230 6.345 3.490 ;
        RECT 6.185 3.280 6.345 3.440 ;
        RECT 6.440 1.180 6.600 1.340 ;
        RECT 6.440 1.180 6.600 1.440 ;
        RECT 6.440 1.180 6.600 1.760 ;
        RECT 6.440 1.600 6.600 1.760 ;
        RECT 6.440 1.600 6.600 2.180 ;
        RECT 6.440 2.020 6.600 2.180 ;
        RECT 6.440 2.020 6.600 2.600 ;
        RECT 6.440 2.440 6.600 2.600 ;
        RECT 6.440 2.440 6.600 3.020 ;
        RECT 6.440 2.860 6.600 3.020 ;
        RECT 7.715 3.230 7.875 3.490 ;
        RECT 7.715 3.280 7.875 3.440 ;
        RECT 7.715 3.280 8.130 3.440 ;
        RECT 7.970 3.280 8.130 3.440 ;
        RECT 7.970 3.280 8.385 3.440 ;
        RECT 8.225 3.280 8.385 3.440 ;
        RECT 8.225 3.280 8.640 3.440 ;
        RECT 8.480 3.280 8.640 3.440 ;
        RECT 8.480 3.280 8.640 3.860 ;
        RECT 8.480 3.700 8.640 3.860 ;
        RECT 8.480 3.700 8.640 3.960 ;
        RECT 9.935 3.255 10.705 3.465 ;
        RECT 9.960 2.860 10.220 3.020 ;
        RECT 10.010 1.180 10.170 1.340 ;
        RECT 10.010 1.180 10.170 1.440 ;
        RECT 10.010 1.180 10.170 1.760 ;
        RECT 10.010 1.180 10.425 1.340 ;
        RECT 10.010 1.600 10.170 1.760 ;
        RECT 10.010 1.600 10.425 1.760 ;
        RECT 10.010 2.440 10.170 2.600 ;
        RECT 10.010 2.440 10.170 3.020 ;
        RECT 10.010 2.440 10.425 2.600 ;
        RECT 10.010 2.860 10.170 3.020 ;
        RECT 10.010 2.860 10.170 3.440 ;
        RECT 10.010 3.280 10.170 3.440 ;
        RECT 10.265 0.710 10.425 0.970 ;
        RECT 10.265 0.760 10.425 0.920 ;
        RECT 10.265 0.760 10.425 1.340 ;
        RECT 10.265 1.180 10.425 1.340 ;
        RECT 10.265 1.600 10.425 1.760 ;
        RECT 10.265 1.600 10.425 2.180 ;
        RECT 10.265 2.020 10.425 2.180 ;
        RECT 10.265 2.020 10.425 2.600 ;
        RECT 10.265 2.440 10.425 2.600 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.460 0.480 7.620 1.420 ;
        RECT 7.460 1.180 7.620 1.340 ;
        RECT 7.460 1.180 7.620 1.760 ;
        RECT 7.460 1.600 7.620 1.760 ;
        RECT 7.460 1.600 7.620 2.180 ;
        RECT 7.460 2.020 7.620 2.180 ;
        RECT 7.460 2.020 7.875 2.180 ;
        RECT 7.535 1.995 8.305 2.205 ;
        RECT 7.715 2.020 7.875 2.180 ;
        RECT 7.715 2.020 8.130 2.180 ;
        RECT 7.970 2.020 8.130 2.180 ;
        RECT 7.970 2.020 8.385 2.180 ;
        RECT 8.175 2.860 8.435 3.020 ;
        RECT 8.225 1.970 8.385 2.230 ;
        RECT 8.225 2.020 8.385 2.180 ;
        RECT 8.225 2.860 8.385 3.020 ;
        RECT 8.225 2.860 8.640 3.020 ;
        RECT 8.480 2.860 8.640 3.020 ;
        RECT 8.480 2.860 8.895 3.020 ;
        RECT 8.735 2.860 8.895 3.020 ;
        RECT 8.735 2.860 9.150 3.020 ;
        RECT 8.990 2.860 9.150 3.020 ;
        RECT 8.990 2.860 9.150 3.440 ;
        RECT 8.990 3.280 9.150 3.440 ;
        RECT 8.990 3.280 9.150 3.860 ;
        RECT 8.990 3.620 9.150 4.560 ;
        RECT 8.990 3.700 9.150 3.860 ;
    END
  END VPC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 11.040 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.040 0.220 ;
        RECT 2.795 -0.080 2.955 0.080 ;
        RECT 2.795 -0.080 2.955 0.500 ;
        RECT 2.795 0.340 2.955 0.500 ;
        RECT 2.795 0.340 2.955 0.920 ;
        RECT 2.795 0.760 2.955 0.920 ;
        RECT 2.795 0.760 2.955 1.340 ;
        RECT 2.795 1.180 2.955 1.340 ;
        RECT 2.795 1.180 3.210 1.340 ;
        RECT 3.050 1.180 3.210 1.340 ;
        RECT 3.050 1.180 3.210 1.440 ;
        RECT 3.050 1.180 3.465 1.340 ;
        RECT 3.305 0.760 3.465 0.920 ;
        RECT 3.305 0.760 3.465 1.340 ;
        RECT 3.305 0.760 3.620 0.920 ;
        RECT 3.305 1.180 3.465 1.340 ;
        RECT 3.460 0.760 3.620 0.920 ;
        RECT 3.460 0.760 3.775 0.920 ;
        RECT 3.615 0.760 3.775 0.920 ;
        RECT 3.615 0.760 3.930 0.920 ;
        RECT 3.770 0.760 3.930 0.920 ;
        RECT 3.770 0.760 4.085 0.920 ;
        RECT 3.925 0.760 4.085 0.920 ;
        RECT 3.925 0.760 4.240 0.920 ;
        RECT 4.080 0.760 4.240 0.920 ;
        RECT 4.080 0.760 4.395 0.920 ;
        RECT 4.235 0.760 4.395 0.920 ;
        RECT 4.235 0.760 4.650 0.920 ;
        RECT 4.490 0.760 4.650 0.920 ;
        RECT 4.490 0.760 4.905 0.920 ;
        RECT 4.745 0.760 4.905 0.920 ;
        RECT 4.745 0.760 5.160 0.920 ;
        RECT 5.000 -0.080 5.160 0.080 ;
        RECT 5.000 -0.080 5.160 0.500 ;
        RECT 5.000 -0.080 5.415 0.080 ;
        RECT 5.000 0.340 5.160 0.500 ;
        RECT 5.000 0.340 5.160 0.920 ;
        RECT 5.000 0.760 5.160 0.920 ;
        RECT 5.000 0.760 5.160 1.340 ;
        RECT 5.000 1.180 5.160 1.340 ;
        RECT 5.000 1.180 5.160 1.440 ;
        RECT 5.255 -0.080 5.415 0.080 ;
        RECT 5.255 -0.080 5.570 0.080 ;
        RECT 5.410 -0.080 5.570 0.080 ;
        RECT 5.410 -0.080 5.725 0.080 ;
        RECT 5.565 -0.080 5.725 0.080 ;
        RECT 5.565 -0.080 5.880 0.080 ;
        RECT 5.720 -0.080 5.880 0.080 ;
        RECT 5.720 -0.080 6.035 0.080 ;
        RECT 5.875 -0.080 6.035 0.080 ;
        RECT 5.875 -0.080 6.190 0.080 ;
        RECT 6.030 -0.080 6.190 0.080 ;
        RECT 6.030 -0.080 6.345 0.080 ;
        RECT 6.185 -0.080 6.345 0.080 ;
        RECT 6.185 -0.080 6.600 0.080 ;
        RECT 6.440 -0.080 6.600 0.080 ;
        RECT 6.440 -0.080 6.855 0.080 ;
        RECT 6.695 -0.080 6.855 0.080 ;
        RECT 6.695 -0.080 7.110 0.080 ;
        RECT 6.950 -0.080 7.110 0.080 ;
        RECT 6.950 -0.080 7.365 0.080 ;
        RECT 7.205 -0.080 7.365 0.080 ;
        RECT 7.205 -0.080 7.620 0.080 ;
        RECT 7.460 -0.080 7.620 0.080 ;
        RECT 7.460 -0.080 7.875 0.080 ;
        RECT 7.715 -0.080 7.875 0.080 ;
        RECT 7.715 -0.080 8.130 0.080 ;
        RECT 7.970 -0.080 8.130 0.080 ;
        RECT 7.970 -0.080 8.385 0.080 ;
        RECT 8.225 -0.080 8.385 0.080 ;
        RECT 8.225 -0.080 8.640 0.080 ;
        RECT 8.480 -0.080 8.640 0.080 ;
        RECT 8.480 -0.080 8.895 0.080 ;
        RECT 8.735 -0.080 8.895 0.080 ;
        RECT 8.735 -0.080 9.150 0.080 ;
        RECT 8.990 -0.080 9.150 0.080 ;
        RECT 8.990 -0.080 9.405 0.080 ;
        RECT 8.990 1.180 9.150 1.340 ;
        RECT 8.990 1.180 9.150 1.440 ;
        RECT 8.990 1.180 9.405 1.340 ;
        RECT 9.245 -0.080 9.405 0.080 ;
        RECT 9.245 -0.080 9.405 0.500 ;
        RECT 9.245 0.340 9.405 0.500 ;
        RECT 9.245 0.340 9.405 0.920 ;
        RECT 9.245 0.760 9.405 0.920 ;
        RECT 9.245 0.760 9.405 1.340 ;
        RECT 9.245 1.180 9.405 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 1.080 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.760 ;
      RECT 0.790 1.600 0.950 1.760 ;
      RECT 0.790 1.600 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.180 ;
      RECT 0.790 2.020 0.950 2.600 ;
      RECT 0.790 2.440 0.950 2.600 ;
      RECT 0.790 2.440 0.950 3.020 ;
      RECT 0.790 2.810 0.950 3.070 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 1.355 4.070 1.515 4.330 ;
      RECT 1.355 4.120 1.515 4.280 ;
      RECT 1.355 4.120 1.770 4.280 ;
      RECT 1.610 4.120 1.770 4.280 ;
      RECT 1.610 4.120 2.025 4.280 ;
      RECT 1.865 4.120 2.025 4.280 ;
      RECT 1.865 4.120 2.180 4.280 ;
      RECT 2.020 4.120 2.180 4.280 ;
      RECT 2.020 4.120 2.335 4.280 ;
      RECT 2.175 4.120 2.335 4.280 ;
      RECT 2.175 4.120 2.490 4.280 ;
      RECT 2.330 4.120 2.490 4.280 ;
      RECT 2.330 4.120 2.645 4.280 ;
      RECT 2.485 4.120 2.645 4.280 ;
      RECT 2.485 4.120 2.800 4.280 ;
      RECT 2.640 4.120 2.800 4.280 ;
      RECT 2.640 4.120 2.955 4.280 ;
      RECT 2.795 4.120 2.955 4.280 ;
      RECT 2.795 4.120 3.210 4.280 ;
      RECT 3.050 4.120 3.210 4.280 ;
      RECT 3.050 4.120 3.465 4.280 ;
      RECT 3.305 4.120 3.465 4.280 ;
      RECT 3.305 4.120 3.620 4.280 ;
      RECT 3.460 4.120 3.620 4.280 ;
      RECT 3.460 4.120 3.775 4.280 ;
      RECT 3.615 4.120 3.775 4.280 ;
      RECT 3.615 4.120 3.930 4.280 ;
      RECT 3.770 4.120 3.930 4.280 ;
      RECT 3.770 4.120 4.085 4.280 ;
      RECT 3.925 4.120 4.085 4.280 ;
      RECT 3.925 4.120 4.240 4.280 ;
      RECT 4.080 4.120 4.240 4.280 ;
      RECT 4.080 4.120 4.395 4.280 ;
      RECT 4.235 4.120 4.395 4.280 ;
      RECT 4.235 4.120 4.650 4.280 ;
      RECT 4.490 4.120 4.650 4.280 ;
      RECT 4.490 4.120 4.905 4.280 ;
      RECT 4.745 4.120 4.905 4.280 ;
      RECT 4.745 4.120 5.160 4.280 ;
      RECT 5.000 4.120 5.160 4.280 ;
      RECT 5.000 4.120 5.415 4.280 ;
      RECT 5.255 4.120 5.415 4.280 ;
      RECT 5.255 4.120 5.570 4.280 ;
      RECT 5.410 4.120 5.570 4.280 ;
      RECT 5.410 4.120 5.725 4.280 ;
      RECT 5.565 4.120 5.725 4.280 ;
      RECT 5.565 4.120 5.880 4.280 ;
      RECT 5.720 4.120 5.880 4.280 ;
      RECT 5.720 4.120 6.035 4.280 ;
      RECT 5.875 4.120 6.035 4.280 ;
      RECT 5.875 4.120 6.190 4.280 ;
      RECT 6.030 4.120 6.190 4.280 ;
      RECT 6.030 4.120 6.345 4.280 ;
      RECT 6.185 4.120 6.345 4.280 ;
      RECT 6.185 4.120 6.600 4.280 ;
      RECT 6.440 4.120 6.600 4.280 ;
      RECT 6.440 4.120 6.855 4.280 ;
      RECT 6.695 4.120 6.855 4.280 ;
      RECT 6.695 4.120 7.110 4.280 ;
      RECT 6.950 1.080 7.110 1.340 ;
      RECT 6.950 1.180 7.110 1.340 ;
      RECT 6.950 1.180 7.110 1.760 ;
      RECT 6.950 1.600 7.110 1.760 ;
      RECT 6.950 1.600 7.110 2.180 ;
      RECT 6.950 2.020 7.110 2.180 ;
      RECT 6.950 2.020 7.110 2.600 ;
      RECT 6.950 2.440 7.110 2.600 ;
      RECT 6.950 2.440 7.110 3.020 ;
      RECT 6.950 2.440 7.365 2.600 ;
      RECT 6.950 2.860 7.110 3.020 ;
      RECT 6.950 2.860 7.110 3.440 ;
      RECT 6.950 3.280 7.110 3.440 ;
      RECT 6.950 3.280 7.365 3.440 ;
      RECT 6.950 4.120 7.110 4.280 ;
      RECT 6.950 4.120 7.365 4.280 ;
      RECT 7.205 2.440 7.365 2.600 ;
      RECT 7.205 2.440 7.620 2.600 ;
      RECT 7.205 3.280 7.365 3.440 ;
      RECT 7.205 3.280 7.365 3.860 ;
      RECT 7.205 3.700 7.365 3.860 ;
      RECT 7.205 3.700 7.365 4.280 ;
      RECT 7.205 4.120 7.365 4.280 ;
      RECT 7.205 4.120 7.620 4.280 ;
      RECT 7.460 2.440 7.620 2.600 ;
      RECT 7.460 2.440 7.875 2.600 ;
      RECT 7.460 4.120 7.620 4.280 ;
      RECT 7.460 4.120 7.875 4.280 ;
      RECT 7.715 2.440 7.875 2.600 ;
      RECT 7.715 2.440 8.130 2.600 ;
      RECT 7.715 4.120 7.875 4.280 ;
      RECT 7.715 4.120 8.130 4.280 ;
      RECT 7.970 2.440 8.130 2.600 ;
      RECT 7.970 2.440 8.385 2.600 ;
      RECT 7.970 3.700 8.130 3.860 ;
      RECT 7.970 3.700 8.130 3.960 ;
      RECT 7.970 3.700 8.130 4.280 ;
      RECT 7.970 4.120 8.130 4.280 ;
      RECT 8.225 2.440 8.385 2.600 ;
      RECT 8.225 2.440 8.640 2.600 ;
      RECT 8.480 2.440 8.640 2.600 ;
      RECT 8.480 2.440 8.895 2.600 ;
      RECT 8.735 2.440 8.895 2.600 ;
      RECT 8.735 2.440 9.150 2.600 ;
      RECT 8.990 2.440 9.150 2.600 ;
      RECT 8.990 2.440 9.405 2.600 ;
      RECT 9.245 2.440 9.405 2.600 ;
      RECT 9.245 2.440 9.660 2.600 ;
      RECT 9.500 2.440 9.660 2.600 ;
      RECT 9.500 2.440 9.660 3.020 ;
      RECT 9.500 2.860 9.660 3.020 ;
      RECT 9.500 2.860 9.660 3.440 ;
      RECT 9.500 3.280 9.660 3.440 ;
      RECT 9.500 3.280 9.660 3.860 ;
      RECT 9.500 3.700 9.660 3.860 ;
      RECT 9.500 3.700 9.660 3.960 ;
  END
END drape_lpal_and2_vpc

END LIBRARY
