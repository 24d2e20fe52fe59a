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
        RECT 1.200 0.760 1.360 0.920 ;
        RECT 1.200 0.760 1.360 1.340 ;
        RECT 1.200 1.180 1.360 1.340 ;
        RECT 1.200 1.180 1.360 1.760 ;
        RECT 1.200 1.600 1.360 1.760 ;
        RECT 1.200 1.600 1.360 2.180 ;
        RECT 1.200 1.970 1.360 2.230 ;
        RECT 1.200 2.020 1.360 2.180 ;
        RECT 1.200 2.020 1.515 2.180 ;
        RECT 1.295 0.735 2.065 0.945 ;
        RECT 1.355 2.020 1.515 2.180 ;
        RECT 1.355 2.020 1.515 2.600 ;
        RECT 1.355 2.440 1.515 2.600 ;
        RECT 1.355 2.440 1.770 2.600 ;
        RECT 1.610 2.440 1.770 2.600 ;
        RECT 1.610 2.440 1.770 3.020 ;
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
        RECT 3.305 2.810 3.465 3.070 ;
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
        RECT 4.235 2.440 4.395 2.600 ;
        RECT 4.235 2.440 4.395 3.020 ;
        RECT 4.235 2.440 4.650 2.600 ;
        RECT 4.235 2.860 4.395 3.020 ;
        RECT 4.490 2.440 4.650 2.600 ;
        RECT 4.490 2.440 4.905 2.600 ;
        RECT 4.745 2.390 4.905 2.650 ;
        RECT 4.745 2.440 4.905 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.675 1.105 3.885 ;
        RECT 0.535 3.650 0.695 3.910 ;
        RECT 0.535 3.700 0.695 3.860 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 0.735 4.945 0.945 ;
        RECT 4.745 0.710 4.905 0.970 ;
        RECT 4.745 0.760 4.905 0.920 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 3.255 5.905 3.465 ;
        RECT 5.565 3.230 5.725 3.490 ;
        RECT 5.565 3.280 5.725 3.440 ;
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
        RECT 6.575 3.255 7.345 3.465 ;
        RECT 7.205 2.810 7.365 3.070 ;
        RECT 7.205 2.860 7.365 3.020 ;
        RECT 7.205 2.860 7.365 3.440 ;
        RECT 7.205 3.280 7.365 3.440 ;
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
        RECT 2.020 1.600 2.180 2.180 ;
        RECT 2.020 2.020 2.180 2.180 ;
        RECT 2.020 2.020 2.180 2.600 ;
        RECT 2.020 2.440 2.180 2.600 ;
        RECT 2.020 2.440 2.335 2.600 ;
        RECT 2.175 2.440 2.335 2.600 ;
        RECT 2.175 2.440 2.490 2.600 ;
        RECT 2.330 2.440 2.490 2.600 ;
        RECT 2.330 2.440 2.645 2.600 ;
        RECT 2.485 2.440 2.645 2.600 ;
        RECT 2.485 2.440 2.800 2.600 ;
        RECT 2.640 2.440 2.800 2.600 ;
        RECT 2.640 2.440 2.955 2.600 ;
        RECT 2.795 2.440 2.955 2.600 ;
        RECT 2.795 2.440 3.210 2.600 ;
        RECT 3.050 2.440 3.210 2.600 ;
        RECT 3.050 2.440 3.465 2.600 ;
        RECT 3.305 2.440 3.465 2.600 ;
        RECT 3.305 2.440 3.620 2.600 ;
        RECT 3.460 2.020 3.620 2.180 ;
        RECT 3.460 2.020 3.620 2.600 ;
        RECT 3.460 2.020 3.775 2.180 ;
        RECT 3.460 2.440 3.620 2.600 ;
        RECT 3.615 2.020 3.775 2.180 ;
        RECT 3.615 2.020 3.775 2.600 ;
        RECT 3.615 2.020 3.930 2.180 ;
        RECT 3.615 2.440 3.775 2.600 ;
        RECT 3.770 1.970 3.930 2.230 ;
        RECT 3.770 2.020 3.930 2.180 ;
        RECT 3.770 2.020 4.085 2.180 ;
        RECT 3.770 4.070 3.930 4.330 ;
        RECT 3.770 4.120 3.930 4.280 ;
        RECT 3.770 4.120 4.085 4.280 ;
        RECT 3.925 1.600 4.085 1.760 ;
        RECT 3.925 1.600 4.085 2.180 ;
        RECT 3.925 2.020 4.085 2.180 ;
        RECT 3.925 2.020 4.240 2.180 ;
        RECT 3.925 4.120 4.085 4.280 ;
        RECT 3.925 4.120 4.240 4.280 ;
        RECT 4.080 1.600 4.240 1.760 ;
        RECT 4.080 1.600 4.240 2.180 ;
        RECT 4.080 1.600 4.395 1.760 ;
        RECT 4.080 2.020 4.240 2.180 ;
        RECT 4.080 4.120 4.240 4.280 ;
        RECT 4.080 4.120 4.395 4.280 ;
        RECT 4.235 1.600 4.395 1.760 ;
        RECT 4.235 1.600 4.650 1.760 ;
        RECT 4.235 4.120 4.395 4.280 ;
        RECT 4.235 4.120 4.650 4.280 ;
        RECT 4.490 1.180 4.650 1.340 ;
        RECT 4.490 1.180 4.650 1.440 ;
        RECT 4.490 1.180 4.650 1.760 ;
        RECT 4.490 1.600 4.650 1.760 ;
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
        RECT 6.575 4.095 7.345 4.305 ;
        RECT 6.695 4.120 6.855 4.280 ;
        RECT 6.695 4.120 7.110 4.280 ;
        RECT 6.950 4.070 7.110 4.330 ;
        RECT 6.950 4.120 7.110 4.280 ;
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
        RECT 9.245 1.600 9.405 1.760 ;
        RECT 9.245 1.600 9.405 2.180 ;
        RECT 9.245 1.600 9.660 1.760 ;
        RECT 9.245 2.020 9.405 2.180 ;
        RECT 9.500 1.600 9.660 1.760 ;
        RECT 9.500 1.600 9.915 1.760 ;
        RECT 9.755 1.600 9.915 1.760 ;
        RECT 9.755 1.600 9.915 2.180 ;
        RECT 9.755 1.970 9.915 2.230 ;
        RECT 9.755 2.020 9.915 2.180 ;
        RECT 9.755 2.020 10.170 2.180 ;
        RECT 10.010 2.020 10.170 2.180 ;
        RECT 10.010 2.020 10.425 2.180 ;
        RECT 10.010 3.700 10.170 3.860 ;
        RECT 10.010 3.700 10.170 3.960 ;
        RECT 10.010 3.700 10.425 3.860 ;
        RECT 10.265 2.020 10.425 2.180 ;
        RECT 10.265 2.020 10.425 2.600 ;
        RECT 10.265 2.440 10.425 2.600 ;
        RECT 10.265 2.440 10.425 3.020 ;
        RECT 10.265 2.860 10.425 3.020 ;
        RECT 10.265 2.860 10.425 3.440 ;
        RECT 10.265 3.280 10.425 3.440 ;
        RECT 10.265 3.280 10.425 3.860 ;
        RECT 10.265 3.700 10.425 3.860 ;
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
        RECT 0.280 3.280 0.695 3.440 ;
        RECT 0.535 3.280 0.695 3.440 ;
        RECT 0.535 3.280 0.950 3.440 ;
        RECT 0.790 3.280 0.950 3.440 ;
        RECT 0.790 3.280 1.205 3.440 ;
        RECT 1.045 3.280 1.205 3.440 ;
        RECT 1.045 3.280 1.360 3.440 ;
        RECT 1.200 3.280 1.360 3.440 ;
        RECT 1.200 3.280 1.515 3.440 ;
        RECT 1.355 3.280 1.515 3.440 ;
        RECT 1.355 3.280 1.770 3.440 ;
        RECT 1.610 3.280 1.770 3.440 ;
        RECT 1.610 3.280 1.770 3.860 ;
        RECT 1.610 3.700 1.770 3.860 ;
        RECT 1.610 3.700 2.025 3.860 ;
        RECT 1.865 3.700 2.025 3.860 ;
        RECT 1.865 3.700 2.180 3.860 ;
        RECT 2.020 3.700 2.180 3.860 ;
        RECT 2.020 3.700 2.335 3.860 ;
        RECT 2.175 3.700 2.335 3.860 ;
        RECT 2.175 3.700 2.335 4.280 ;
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
        RECT 3.305 3.700 3.465 3.860 ;
        RECT 3.305 3.700 3.465 4.280 ;
        RECT 3.305 3.700 3.620 3.860 ;
        RECT 3.305 4.120 3.465 4.280 ;
        RECT 3.460 3.700 3.620 3.860 ;
        RECT 3.460 3.700 3.775 3.860 ;
        RECT 3.615 3.700 3.775 3.860 ;
        RECT 3.615 3.700 3.930 3.860 ;
        RECT 3.770 3.700 3.930 3.860 ;
        RECT 3.770 3.700 4.085 3.860 ;
        RECT 3.925 3.700 4.085 3.860 ;
        RECT 3.925 3.700 4.240 3.860 ;
        RECT 4.080 3.700 4.240 3.860 ;
        RECT 4.080 3.700 4.395 3.860 ;
        RECT 4.235 3.700 4.395 3.860 ;
        RECT 4.235 3.700 4.650 3.860 ;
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
        RECT 6.185 1.600 6.345 1.760 ;
        RECT 6.185 1.600 6.345 2.180 ;
        RECT 6.185 1.600 6.600 1.760 ;
        RECT 6.185 2.020 6.345 2.180 ;
        RECT 6.185 2.020 6.345 2.600 ;
        RECT 6.185 2.440 6.345 2.600 ;
        RECT 6.185 2.440 6.345 3.020 ;
        RECT 6.185 2.860 6.345 3.020 ;
        RECT 6.185 2.860 6.345 3.440 ;
        RECT 6.185 3.230 6.345 3.490 ;
        RECT 6.185 3.280 6.345 3.440 ;
        RECT 6.185 3.280 6.345 3.860 ;
        RECT 6.185 3.700 6.345 3.860 ;
        RECT 6.440 1.180 6.600 1.340 ;
        RECT 6.440 1.180 6.600 1.440 ;
        RECT 6.440 1.180 6.600 1.760 ;
        RECT 6.440 1.600 6.600 1.760 ;
        RECT 7.715 2.810 7.875 3.070 ;
        RECT 7.715 2.860 7.875 3.020 ;
        RECT 7.715 2.860 7.875 3.440 ;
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
        RECT 9.935 1.155 10.705 1.365 ;
        RECT 10.010 1.180 10.170 1.340 ;
        RECT 10.010 1.180 10.170 1.440 ;
        RECT 10.010 1.180 10.425 1.340 ;
        RECT 10.265 1.180 10.425 1.340 ;
        RECT 10.265 1.180 10.680 1.340 ;
        RECT 10.520 1.130 10.680 1.390 ;
        RECT 10.520 1.180 10.680 1.340 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.460 0.490 7.620 1.430 ;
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
        RECT 8.225 1.970 8.385 2.230 ;
        RECT 8.225 2.020 8.385 2.180 ;
        RECT 8.225 2.810 8.385 3.070 ;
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
        RECT 8.990 3.610 9.150 4.550 ;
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
        RECT 2.795 -0.080 3.210 0.080 ;
        RECT 2.795 0.340 2.955 0.500 ;
        RECT 2.795 0.340 2.955 0.920 ;
        RECT 2.795 0.760 2.955 0.920 ;
        RECT 2.795 0.760 2.955 1.340 ;
        RECT 2.795 1.180 2.955 1.340 ;
        RECT 2.795 1.180 3.210 1.340 ;
        RECT 3.050 -0.080 3.210 0.080 ;
        RECT 3.050 -0.080 3.465 0.080 ;
        RECT 3.050 1.180 3.210 1.340 ;
        RECT 3.050 1.180 3.210 1.440 ;
        RECT 3.305 -0.080 3.465 0.080 ;
        RECT 3.305 -0.080 3.620 0.080 ;
        RECT 3.460 -0.080 3.620 0.080 ;
        RECT 3.460 -0.080 3.775 0.080 ;
        RECT 3.615 -0.080 3.775 0.080 ;
        RECT 3.615 -0.080 3.930 0.080 ;
        RECT 3.770 -0.080 3.930 0.080 ;
        RECT 3.770 -0.080 4.085 0.080 ;
        RECT 3.925 -0.080 4.085 0.080 ;
        RECT 3.925 -0.080 4.240 0.080 ;
        RECT 4.080 -0.080 4.240 0.080 ;
        RECT 4.080 -0.080 4.395 0.080 ;
        RECT 4.235 -0.080 4.395 0.080 ;
        RECT 4.235 -0.080 4.650 0.080 ;
        RECT 4.490 -0.080 4.650 0.080 ;
        RECT 4.490 -0.080 4.905 0.080 ;
        RECT 4.745 -0.080 4.905 0.080 ;
        RECT 4.745 -0.080 5.160 0.080 ;
        RECT 5.000 -0.080 5.160 0.080 ;
        RECT 5.000 -0.080 5.415 0.080 ;
        RECT 5.000 1.180 5.160 1.340 ;
        RECT 5.000 1.180 5.160 1.440 ;
        RECT 5.000 1.180 5.415 1.340 ;
        RECT 5.255 -0.080 5.415 0.080 ;
        RECT 5.255 -0.080 5.415 0.500 ;
        RECT 5.255 -0.080 5.570 0.080 ;
        RECT 5.255 0.340 5.415 0.500 ;
        RECT 5.255 0.340 5.415 0.920 ;
        RECT 5.255 0.760 5.415 0.920 ;
        RECT 5.255 0.760 5.415 1.340 ;
        RECT 5.255 1.180 5.415 1.340 ;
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
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 1.205 3.020 ;
      RECT 1.045 2.860 1.205 3.020 ;
      RECT 1.045 2.860 1.360 3.020 ;
      RECT 1.200 2.810 1.360 3.070 ;
      RECT 1.200 2.860 1.360 3.020 ;
      RECT 4.745 2.860 4.905 3.020 ;
      RECT 4.745 2.860 4.905 3.440 ;
      RECT 4.745 2.860 5.160 3.020 ;
      RECT 4.745 3.230 4.905 3.490 ;
      RECT 4.745 3.280 4.905 3.440 ;
      RECT 5.000 2.860 5.160 3.020 ;
      RECT 5.000 2.860 5.415 3.020 ;
      RECT 5.255 2.860 5.415 3.020 ;
      RECT 5.255 2.860 5.570 3.020 ;
      RECT 5.410 2.860 5.570 3.020 ;
      RECT 5.410 2.860 5.725 3.020 ;
      RECT 5.565 1.600 5.725 1.760 ;
      RECT 5.565 1.600 5.725 2.180 ;
      RECT 5.565 1.600 5.880 1.760 ;
      RECT 5.565 2.020 5.725 2.180 ;
      RECT 5.565 2.020 5.725 2.600 ;
      RECT 5.565 2.440 5.725 2.600 ;
      RECT 5.565 2.440 5.725 3.020 ;
      RECT 5.565 2.860 5.725 3.020 ;
      RECT 5.720 0.760 5.880 0.920 ;
      RECT 5.720 0.760 5.880 1.340 ;
      RECT 5.720 0.760 6.035 0.920 ;
      RECT 5.720 1.180 5.880 1.340 ;
      RECT 5.720 1.180 5.880 1.760 ;
      RECT 5.720 1.600 5.880 1.760 ;
      RECT 5.875 0.760 6.035 0.920 ;
      RECT 5.875 0.760 6.190 0.920 ;
      RECT 6.030 0.760 6.190 0.920 ;
      RECT 6.030 0.760 6.345 0.920 ;
      RECT 6.185 0.760 6.345 0.920 ;
      RECT 6.185 0.760 6.600 0.920 ;
      RECT 6.440 0.760 6.600 0.920 ;
      RECT 6.440 0.760 6.855 0.920 ;
      RECT 6.695 0.760 6.855 0.920 ;
      RECT 6.695 0.760 7.110 0.920 ;
      RECT 6.950 0.760 7.110 0.920 ;
      RECT 6.950 0.760 7.110 1.340 ;
      RECT 6.950 1.080 7.110 1.340 ;
      RECT 6.950 1.180 7.110 1.340 ;
      RECT 6.950 1.180 7.110 1.760 ;
      RECT 6.950 1.600 7.110 1.760 ;
      RECT 6.950 1.600 7.110 2.180 ;
      RECT 6.950 2.020 7.110 2.180 ;
      RECT 6.950 2.020 7.110 2.600 ;
      RECT 6.950 2.440 7.110 2.600 ;
      RECT 6.950 2.440 7.365 2.600 ;
      RECT 7.205 2.440 7.365 2.600 ;
      RECT 7.205 2.440 7.620 2.600 ;
      RECT 7.460 2.440 7.620 2.600 ;
      RECT 7.460 2.440 7.875 2.600 ;
      RECT 7.460 3.650 7.620 3.910 ;
      RECT 7.460 3.700 7.620 3.860 ;
      RECT 7.460 3.700 7.875 3.860 ;
      RECT 7.715 2.440 7.875 2.600 ;
      RECT 7.715 2.440 8.130 2.600 ;
      RECT 7.715 3.700 7.875 3.860 ;
      RECT 7.715 3.700 8.130 3.860 ;
      RECT 7.970 2.440 8.130 2.600 ;
      RECT 7.970 2.440 8.385 2.600 ;
      RECT 7.970 3.700 8.130 3.860 ;
      RECT 7.970 3.700 8.130 3.960 ;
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
