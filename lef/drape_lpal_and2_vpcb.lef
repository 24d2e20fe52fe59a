VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_and2_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_and2_vpcb 0 0 ;
  SIZE 11.040 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.675 1.105 3.885 ;
        RECT 1.045 3.650 1.205 3.910 ;
        RECT 1.045 3.700 1.205 3.860 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.745 2.440 4.905 2.600 ;
        RECT 4.745 2.440 4.905 3.020 ;
        RECT 4.745 2.440 5.160 2.600 ;
        RECT 4.745 2.810 4.905 3.070 ;
        RECT 4.745 2.860 4.905 3.020 ;
        RECT 5.000 2.440 5.160 2.600 ;
        RECT 5.000 2.440 5.415 2.600 ;
        RECT 5.255 2.440 5.415 2.600 ;
        RECT 5.255 2.440 5.670 2.600 ;
        RECT 5.510 2.440 5.670 2.600 ;
        RECT 5.510 2.440 5.925 2.600 ;
        RECT 5.615 2.415 6.385 2.625 ;
        RECT 5.765 2.440 5.925 2.600 ;
        RECT 5.765 2.440 6.080 2.600 ;
        RECT 5.920 2.440 6.080 2.600 ;
        RECT 5.920 2.440 6.235 2.600 ;
        RECT 6.075 2.440 6.235 2.600 ;
        RECT 6.075 2.440 6.390 2.600 ;
        RECT 6.230 2.390 6.390 2.650 ;
        RECT 6.230 2.440 6.390 2.600 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 0.735 3.025 0.945 ;
        RECT 2.530 1.600 2.690 1.760 ;
        RECT 2.530 1.600 2.690 2.180 ;
        RECT 2.530 1.600 2.845 1.760 ;
        RECT 2.530 1.970 2.690 2.230 ;
        RECT 2.530 2.020 2.690 2.180 ;
        RECT 2.685 0.760 2.845 0.920 ;
        RECT 2.685 0.760 2.845 1.340 ;
        RECT 2.685 1.180 2.845 1.340 ;
        RECT 2.685 1.180 2.845 1.760 ;
        RECT 2.685 1.600 2.845 1.760 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.205 2.860 5.465 3.020 ;
        RECT 5.255 2.860 5.415 3.020 ;
        RECT 5.255 2.860 5.670 3.020 ;
        RECT 5.510 2.860 5.670 3.020 ;
        RECT 5.510 2.860 5.925 3.020 ;
        RECT 5.615 3.255 6.385 3.465 ;
        RECT 5.765 2.860 5.925 3.020 ;
        RECT 5.765 2.860 6.080 3.020 ;
        RECT 5.920 2.860 6.080 3.020 ;
        RECT 5.920 2.860 6.235 3.020 ;
        RECT 6.075 2.860 6.235 3.020 ;
        RECT 6.075 2.860 6.390 3.020 ;
        RECT 6.180 3.280 6.440 3.440 ;
        RECT 6.230 2.860 6.390 3.020 ;
        RECT 6.230 2.860 6.390 3.440 ;
        RECT 6.230 3.280 6.390 3.440 ;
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
        RECT 0.335 3.255 1.105 3.465 ;
        RECT 0.535 3.230 0.695 3.490 ;
        RECT 0.535 3.280 0.695 3.440 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.120 1.180 2.280 1.340 ;
        RECT 2.120 1.180 2.280 1.440 ;
        RECT 2.120 1.180 2.280 1.760 ;
        RECT 2.120 1.600 2.280 1.760 ;
        RECT 2.120 1.600 2.280 2.180 ;
        RECT 2.120 2.020 2.280 2.180 ;
        RECT 2.120 2.020 2.280 2.600 ;
        RECT 2.120 2.440 2.280 2.600 ;
        RECT 2.120 2.440 2.535 2.600 ;
        RECT 2.375 2.440 2.535 2.600 ;
        RECT 2.375 2.440 2.690 2.600 ;
        RECT 2.530 2.440 2.690 2.600 ;
        RECT 2.530 2.440 2.845 2.600 ;
        RECT 2.685 2.440 2.845 2.600 ;
        RECT 2.685 2.440 3.000 2.600 ;
        RECT 2.840 2.440 3.000 2.600 ;
        RECT 2.840 2.440 3.155 2.600 ;
        RECT 2.995 2.440 3.155 2.600 ;
        RECT 2.995 2.440 3.155 3.020 ;
        RECT 2.995 2.860 3.155 3.020 ;
        RECT 2.995 2.860 3.310 3.020 ;
        RECT 3.150 2.440 3.310 2.600 ;
        RECT 3.150 2.440 3.310 3.020 ;
        RECT 3.150 2.860 3.310 3.020 ;
        RECT 3.150 2.860 3.465 3.020 ;
        RECT 3.305 2.810 3.465 3.070 ;
        RECT 3.305 2.860 3.465 3.020 ;
        RECT 3.305 2.860 3.720 3.020 ;
        RECT 3.560 2.860 3.720 3.020 ;
        RECT 3.560 2.860 3.975 3.020 ;
        RECT 3.815 1.600 3.975 1.760 ;
        RECT 3.815 1.600 3.975 2.180 ;
        RECT 3.815 1.600 4.130 1.760 ;
        RECT 3.815 2.020 3.975 2.180 ;
        RECT 3.815 2.020 3.975 2.600 ;
        RECT 3.815 2.440 3.975 2.600 ;
        RECT 3.815 2.440 3.975 3.020 ;
        RECT 3.815 2.860 3.975 3.020 ;
        RECT 3.970 1.180 4.130 1.340 ;
        RECT 3.970 1.180 4.130 1.760 ;
        RECT 3.970 1.180 4.285 1.340 ;
        RECT 3.970 1.600 4.130 1.760 ;
        RECT 4.125 1.180 4.285 1.340 ;
        RECT 4.125 1.180 4.440 1.340 ;
        RECT 4.280 1.180 4.440 1.340 ;
        RECT 4.280 1.180 4.595 1.340 ;
        RECT 4.435 1.180 4.595 1.340 ;
        RECT 4.435 1.180 4.750 1.340 ;
        RECT 4.590 1.180 4.750 1.340 ;
        RECT 4.590 1.180 4.905 1.340 ;
        RECT 4.745 1.180 4.905 1.340 ;
        RECT 4.745 1.180 5.160 1.340 ;
        RECT 5.000 1.180 5.160 1.340 ;
        RECT 5.000 1.180 5.160 1.440 ;
        RECT 9.935 1.155 10.705 1.365 ;
        RECT 10.010 1.180 10.170 1.340 ;
        RECT 10.010 1.180 10.170 1.440 ;
        RECT 10.010 1.180 10.425 1.340 ;
        RECT 10.010 3.700 10.170 3.860 ;
        RECT 10.010 3.700 10.170 3.960 ;
        RECT 10.010 3.700 10.425 3.860 ;
        RECT 10.265 1.180 10.425 1.340 ;
        RECT 10.265 1.180 10.680 1.340 ;
        RECT 10.265 3.700 10.425 3.860 ;
        RECT 10.265 3.700 10.680 3.860 ;
        RECT 10.470 1.180 10.730 1.340 ;
        RECT 10.520 1.180 10.680 1.340 ;
        RECT 10.520 3.650 10.680 3.910 ;
        RECT 10.520 3.700 10.680 3.860 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.695 1.600 6.855 1.760 ;
        RECT 6.695 1.600 6.855 2.180 ;
        RECT 6.695 1.600 7.110 1.760 ;
        RECT 6.695 2.020 6.855 2.180 ;
        RECT 6.695 2.020 6.855 2.600 ;
        RECT 6.695 2.440 6.855 2.600 ;
        RECT 6.695 2.440 6.855 3.020 ;
        RECT 6.695 2.860 6.855 3.020 ;
        RECT 6.695 2.860 6.855 3.440 ;
        RECT 6.695 3.280 6.855 3.440 ;
        RECT 6.695 3.280 6.855 3.860 ;
        RECT 6.695 3.700 6.855 3.860 ;
        RECT 6.695 3.700 6.855 4.280 ;
        RECT 6.695 4.120 6.855 4.280 ;
        RECT 6.695 4.120 7.110 4.280 ;
        RECT 6.950 1.180 7.110 1.340 ;
        RECT 6.950 1.180 7.110 1.440 ;
        RECT 6.950 1.180 7.110 1.760 ;
        RECT 6.950 1.600 7.110 1.760 ;
        RECT 6.950 1.600 7.365 1.760 ;
        RECT 6.950 4.120 7.110 4.280 ;
        RECT 6.950 4.120 7.365 4.280 ;
        RECT 7.205 1.600 7.365 1.760 ;
        RECT 7.205 1.600 7.620 1.760 ;
        RECT 7.205 4.120 7.365 4.280 ;
        RECT 7.205 4.120 7.620 4.280 ;
        RECT 7.460 1.600 7.620 1.760 ;
        RECT 7.460 1.600 7.875 1.760 ;
        RECT 7.460 4.120 7.620 4.280 ;
        RECT 7.460 4.120 7.875 4.280 ;
        RECT 7.715 1.600 7.875 1.760 ;
        RECT 7.715 1.600 8.130 1.760 ;
        RECT 7.715 4.120 7.875 4.280 ;
        RECT 7.715 4.120 8.130 4.280 ;
        RECT 7.970 1.180 8.130 1.340 ;
        RECT 7.970 1.180 8.130 1.440 ;
        RECT 7.970 1.180 8.130 1.760 ;
        RECT 7.970 1.180 8.385 1.340 ;
        RECT 7.970 1.600 8.130 1.760 ;
        RECT 7.970 3.700 8.130 3.860 ;
        RECT 7.970 3.700 8.130 3.960 ;
        RECT 7.970 3.700 8.130 4.280 ;
        RECT 7.970 4.120 8.130 4.280 ;
        RECT 8.225 1.180 8.385 1.340 ;
        RECT 8.225 1.180 8.640 1.340 ;
        RECT 8.480 1.180 8.640 1.340 ;
        RECT 8.480 1.180 8.640 1.760 ;
        RECT 8.480 1.600 8.640 1.760 ;
        RECT 8.480 1.600 8.895 1.760 ;
        RECT 8.735 1.600 8.895 1.760 ;
        RECT 8.735 1.600 8.895 2.180 ;
        RECT 8.735 2.020 8.895 2.180 ;
        RECT 8.735 2.020 9.150 2.180 ;
        RECT 8.990 2.020 9.150 2.180 ;
        RECT 8.990 2.020 9.405 2.180 ;
        RECT 9.245 2.020 9.405 2.180 ;
        RECT 9.245 2.020 9.660 2.180 ;
        RECT 9.500 2.020 9.660 2.180 ;
        RECT 9.500 2.020 9.915 2.180 ;
        RECT 9.705 0.760 9.965 0.920 ;
        RECT 9.755 0.760 9.915 0.920 ;
        RECT 9.755 0.760 10.170 0.920 ;
        RECT 9.755 1.970 9.915 2.230 ;
        RECT 9.755 2.020 9.915 2.180 ;
        RECT 9.935 0.735 10.705 0.945 ;
        RECT 10.010 0.760 10.170 0.920 ;
    END
  END Y_N
  PIN VPCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.835 1.105 3.045 ;
        RECT 0.790 0.480 0.950 1.420 ;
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
        RECT 1.045 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.460 3.020 ;
        RECT 1.300 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.870 3.020 ;
        RECT 1.710 2.860 1.870 3.020 ;
        RECT 1.710 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.280 3.020 ;
        RECT 2.120 2.860 2.280 3.020 ;
        RECT 2.120 2.860 2.535 3.020 ;
        RECT 2.375 2.860 2.535 3.020 ;
        RECT 2.375 2.860 2.690 3.020 ;
        RECT 2.530 2.860 2.690 3.020 ;
        RECT 2.530 2.860 2.690 3.440 ;
        RECT 2.530 3.280 2.690 3.440 ;
        RECT 2.530 3.280 2.845 3.440 ;
        RECT 2.685 3.230 2.845 3.490 ;
        RECT 2.685 3.280 2.845 3.440 ;
        RECT 2.685 4.070 2.845 4.330 ;
        RECT 2.685 4.120 2.845 4.280 ;
        RECT 2.685 4.120 3.000 4.280 ;
        RECT 2.840 4.120 3.000 4.280 ;
        RECT 2.840 4.120 3.155 4.280 ;
        RECT 2.995 4.120 3.155 4.280 ;
        RECT 2.995 4.120 3.310 4.280 ;
        RECT 3.150 4.120 3.310 4.280 ;
        RECT 3.150 4.120 3.465 4.280 ;
        RECT 3.305 4.120 3.465 4.280 ;
        RECT 3.305 4.120 3.720 4.280 ;
        RECT 3.560 4.120 3.720 4.280 ;
        RECT 3.560 4.120 3.975 4.280 ;
        RECT 3.815 4.120 3.975 4.280 ;
        RECT 3.815 4.120 4.130 4.280 ;
        RECT 3.970 4.120 4.130 4.280 ;
        RECT 3.970 4.120 4.285 4.280 ;
        RECT 4.125 4.120 4.285 4.280 ;
        RECT 4.125 4.120 4.440 4.280 ;
        RECT 4.280 4.120 4.440 4.280 ;
        RECT 4.280 4.120 4.595 4.280 ;
        RECT 4.435 4.120 4.595 4.280 ;
        RECT 4.435 4.120 4.750 4.280 ;
        RECT 4.590 4.120 4.750 4.280 ;
        RECT 4.590 4.120 4.905 4.280 ;
        RECT 4.745 4.120 4.905 4.280 ;
        RECT 4.745 4.120 5.160 4.280 ;
        RECT 5.000 4.120 5.160 4.280 ;
        RECT 5.000 4.120 5.415 4.280 ;
        RECT 5.255 4.120 5.415 4.280 ;
        RECT 5.255 4.120 5.670 4.280 ;
        RECT 5.510 4.070 5.670 4.330 ;
        RECT 5.510 4.120 5.670 4.280 ;
        RECT 7.715 2.810 7.875 3.070 ;
        RECT 7.715 2.860 7.875 3.020 ;
        RECT 7.715 2.860 8.130 3.020 ;
        RECT 7.970 2.860 8.130 3.020 ;
        RECT 7.970 2.860 8.385 3.020 ;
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
  END VPCB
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
        RECT 3.560 -0.080 3.720 0.080 ;
        RECT 3.560 -0.080 3.720 0.500 ;
        RECT 3.560 -0.080 3.975 0.080 ;
        RECT 3.560 0.340 3.720 0.500 ;
        RECT 3.560 0.340 3.720 0.920 ;
        RECT 3.560 0.760 3.720 0.920 ;
        RECT 3.560 0.760 3.720 1.340 ;
        RECT 3.560 1.180 3.720 1.340 ;
        RECT 3.560 1.180 3.720 1.440 ;
        RECT 3.815 -0.080 3.975 0.080 ;
        RECT 3.815 -0.080 4.130 0.080 ;
        RECT 3.970 -0.080 4.130 0.080 ;
        RECT 3.970 -0.080 4.285 0.080 ;
        RECT 4.125 -0.080 4.285 0.080 ;
        RECT 4.125 -0.080 4.440 0.080 ;
        RECT 4.280 -0.080 4.440 0.080 ;
        RECT 4.280 -0.080 4.595 0.080 ;
        RECT 4.435 -0.080 4.595 0.080 ;
        RECT 4.435 -0.080 4.750 0.080 ;
        RECT 4.590 -0.080 4.750 0.080 ;
        RECT 4.590 -0.080 4.905 0.080 ;
        RECT 4.745 -0.080 4.905 0.080 ;
        RECT 4.745 -0.080 5.160 0.080 ;
        RECT 5.000 -0.080 5.160 0.080 ;
        RECT 5.000 -0.080 5.415 0.080 ;
        RECT 5.255 -0.080 5.415 0.080 ;
        RECT 5.255 -0.080 5.670 0.080 ;
        RECT 5.510 -0.080 5.670 0.080 ;
        RECT 5.510 -0.080 5.670 0.500 ;
        RECT 5.510 -0.080 5.925 0.080 ;
        RECT 5.510 0.340 5.670 0.500 ;
        RECT 5.510 0.340 5.670 0.920 ;
        RECT 5.510 0.760 5.670 0.920 ;
        RECT 5.510 0.760 5.670 1.340 ;
        RECT 5.510 1.180 5.670 1.340 ;
        RECT 5.510 1.180 5.670 1.440 ;
        RECT 5.765 -0.080 5.925 0.080 ;
        RECT 5.765 -0.080 6.080 0.080 ;
        RECT 5.920 -0.080 6.080 0.080 ;
        RECT 5.920 -0.080 6.235 0.080 ;
        RECT 6.075 -0.080 6.235 0.080 ;
        RECT 6.075 -0.080 6.390 0.080 ;
        RECT 6.230 -0.080 6.390 0.080 ;
        RECT 6.230 -0.080 6.545 0.080 ;
        RECT 6.385 -0.080 6.545 0.080 ;
        RECT 6.385 -0.080 6.700 0.080 ;
        RECT 6.540 -0.080 6.700 0.080 ;
        RECT 6.540 -0.080 6.855 0.080 ;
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
      RECT 1.300 1.080 1.460 1.340 ;
      RECT 1.300 1.180 1.460 1.340 ;
      RECT 1.300 1.180 1.715 1.340 ;
      RECT 1.555 1.180 1.715 1.340 ;
      RECT 1.555 1.180 1.870 1.340 ;
      RECT 1.710 1.180 1.870 1.340 ;
      RECT 1.710 1.180 1.870 1.760 ;
      RECT 1.710 1.600 1.870 1.760 ;
      RECT 1.710 1.600 1.870 2.180 ;
      RECT 1.710 2.020 1.870 2.180 ;
      RECT 1.710 2.020 1.870 2.600 ;
      RECT 1.710 2.390 1.870 2.650 ;
      RECT 1.710 2.440 1.870 2.600 ;
      RECT 1.710 3.230 1.870 3.490 ;
      RECT 1.710 3.280 1.870 3.440 ;
      RECT 1.710 3.280 2.025 3.440 ;
      RECT 1.865 3.280 2.025 3.440 ;
      RECT 1.865 3.280 2.280 3.440 ;
      RECT 2.120 3.280 2.280 3.440 ;
      RECT 2.120 3.280 2.280 3.860 ;
      RECT 2.120 3.700 2.280 3.860 ;
      RECT 2.120 3.700 2.535 3.860 ;
      RECT 2.375 3.700 2.535 3.860 ;
      RECT 2.375 3.700 2.690 3.860 ;
      RECT 2.530 3.700 2.690 3.860 ;
      RECT 2.530 3.700 2.845 3.860 ;
      RECT 2.685 3.700 2.845 3.860 ;
      RECT 2.685 3.700 3.000 3.860 ;
      RECT 2.840 3.700 3.000 3.860 ;
      RECT 2.840 3.700 3.155 3.860 ;
      RECT 2.995 3.700 3.155 3.860 ;
      RECT 2.995 3.700 3.310 3.860 ;
      RECT 3.150 3.280 3.310 3.440 ;
      RECT 3.150 3.280 3.310 3.860 ;
      RECT 3.150 3.280 3.465 3.440 ;
      RECT 3.150 3.700 3.310 3.860 ;
      RECT 3.305 3.280 3.465 3.440 ;
      RECT 3.305 3.280 3.720 3.440 ;
      RECT 3.560 3.280 3.720 3.440 ;
      RECT 3.560 3.280 3.975 3.440 ;
      RECT 3.815 3.280 3.975 3.440 ;
      RECT 3.815 3.280 4.130 3.440 ;
      RECT 3.970 3.280 4.130 3.440 ;
      RECT 3.970 3.280 4.285 3.440 ;
      RECT 4.125 3.280 4.285 3.440 ;
      RECT 4.125 3.280 4.440 3.440 ;
      RECT 4.280 2.020 4.440 2.180 ;
      RECT 4.280 2.020 4.440 2.600 ;
      RECT 4.280 2.020 4.595 2.180 ;
      RECT 4.280 2.440 4.440 2.600 ;
      RECT 4.280 2.440 4.440 3.020 ;
      RECT 4.280 2.860 4.440 3.020 ;
      RECT 4.280 2.860 4.440 3.440 ;
      RECT 4.280 3.280 4.440 3.440 ;
      RECT 4.280 3.280 4.595 3.440 ;
      RECT 4.435 1.600 4.595 1.760 ;
      RECT 4.435 1.600 4.595 2.180 ;
      RECT 4.435 1.600 4.750 1.760 ;
      RECT 4.435 2.020 4.595 2.180 ;
      RECT 4.435 3.280 4.595 3.440 ;
      RECT 4.435 3.280 4.750 3.440 ;
      RECT 4.590 1.600 4.750 1.760 ;
      RECT 4.590 1.600 4.750 2.180 ;
      RECT 4.590 1.600 4.905 1.760 ;
      RECT 4.590 2.020 4.750 2.180 ;
      RECT 4.590 3.280 4.750 3.440 ;
      RECT 4.590 3.280 4.750 3.860 ;
      RECT 4.590 3.700 4.750 3.860 ;
      RECT 4.590 3.700 4.905 3.860 ;
      RECT 4.745 1.600 4.905 1.760 ;
      RECT 4.745 1.600 4.905 2.180 ;
      RECT 4.745 2.020 4.905 2.180 ;
      RECT 4.745 2.020 5.160 2.180 ;
      RECT 4.745 3.700 4.905 3.860 ;
      RECT 4.745 3.700 5.160 3.860 ;
      RECT 5.000 2.020 5.160 2.180 ;
      RECT 5.000 2.020 5.415 2.180 ;
      RECT 5.000 3.700 5.160 3.860 ;
      RECT 5.000 3.700 5.415 3.860 ;
      RECT 5.255 2.020 5.415 2.180 ;
      RECT 5.255 2.020 5.670 2.180 ;
      RECT 5.255 3.700 5.415 3.860 ;
      RECT 5.255 3.700 5.670 3.860 ;
      RECT 5.510 2.020 5.670 2.180 ;
      RECT 5.510 2.020 5.925 2.180 ;
      RECT 5.510 3.700 5.670 3.860 ;
      RECT 5.510 3.700 5.925 3.860 ;
      RECT 5.765 1.600 5.925 1.760 ;
      RECT 5.765 1.600 5.925 2.180 ;
      RECT 5.765 1.600 6.080 1.760 ;
      RECT 5.765 2.020 5.925 2.180 ;
      RECT 5.765 3.700 5.925 3.860 ;
      RECT 5.765 3.700 6.080 3.860 ;
      RECT 5.920 1.600 6.080 1.760 ;
      RECT 5.920 1.600 6.235 1.760 ;
      RECT 5.920 3.700 6.080 3.860 ;
      RECT 5.920 3.700 6.080 4.280 ;
      RECT 5.920 4.120 6.080 4.280 ;
      RECT 5.920 4.120 6.235 4.280 ;
      RECT 6.075 1.180 6.235 1.340 ;
      RECT 6.075 1.180 6.235 1.760 ;
      RECT 6.075 1.180 6.390 1.340 ;
      RECT 6.075 1.600 6.235 1.760 ;
      RECT 6.075 4.120 6.235 4.280 ;
      RECT 6.075 4.120 6.390 4.280 ;
      RECT 6.180 4.120 6.440 4.280 ;
      RECT 6.230 1.180 6.390 1.340 ;
      RECT 6.230 1.180 6.545 1.340 ;
      RECT 6.230 4.120 6.390 4.280 ;
      RECT 6.385 1.180 6.545 1.340 ;
      RECT 6.385 1.180 6.700 1.340 ;
      RECT 6.540 0.760 6.700 0.920 ;
      RECT 6.540 0.760 6.700 1.340 ;
      RECT 6.540 0.760 6.855 0.920 ;
      RECT 6.540 1.180 6.700 1.340 ;
      RECT 6.695 0.760 6.855 0.920 ;
      RECT 6.695 0.760 7.110 0.920 ;
      RECT 6.950 0.760 7.110 0.920 ;
      RECT 6.950 0.760 7.365 0.920 ;
      RECT 7.155 3.700 7.415 3.860 ;
      RECT 7.205 0.760 7.365 0.920 ;
      RECT 7.205 0.760 7.620 0.920 ;
      RECT 7.205 2.440 7.365 2.600 ;
      RECT 7.205 2.440 7.365 3.020 ;
      RECT 7.205 2.440 7.620 2.600 ;
      RECT 7.205 2.860 7.365 3.020 ;
      RECT 7.205 2.860 7.365 3.440 ;
      RECT 7.205 3.280 7.365 3.440 ;
      RECT 7.205 3.280 7.620 3.440 ;
      RECT 7.205 3.700 7.365 3.860 ;
      RECT 7.205 3.700 7.620 3.860 ;
      RECT 7.460 0.760 7.620 0.920 ;
      RECT 7.460 0.760 7.620 1.340 ;
      RECT 7.460 1.080 7.620 1.340 ;
      RECT 7.460 1.180 7.620 1.340 ;
      RECT 7.460 2.440 7.620 2.600 ;
      RECT 7.460 2.440 7.875 2.600 ;
      RECT 7.460 3.280 7.620 3.440 ;
      RECT 7.460 3.280 7.620 3.860 ;
      RECT 7.460 3.280 7.875 3.440 ;
      RECT 7.460 3.700 7.620 3.860 ;
      RECT 7.715 2.440 7.875 2.600 ;
      RECT 7.715 2.440 8.130 2.600 ;
      RECT 7.715 3.280 7.875 3.440 ;
      RECT 7.715 3.280 8.130 3.440 ;
      RECT 7.970 2.440 8.130 2.600 ;
      RECT 7.970 2.440 8.385 2.600 ;
      RECT 7.970 3.280 8.130 3.440 ;
      RECT 7.970 3.280 8.385 3.440 ;
      RECT 8.225 2.440 8.385 2.600 ;
      RECT 8.225 2.440 8.640 2.600 ;
      RECT 8.225 3.280 8.385 3.440 ;
      RECT 8.225 3.280 8.640 3.440 ;
      RECT 8.480 2.440 8.640 2.600 ;
      RECT 8.480 2.440 8.895 2.600 ;
      RECT 8.480 3.280 8.640 3.440 ;
      RECT 8.480 3.280 8.640 3.860 ;
      RECT 8.480 3.700 8.640 3.860 ;
      RECT 8.480 3.700 8.640 3.960 ;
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
END drape_lpal_and2_vpcb

END LIBRARY
