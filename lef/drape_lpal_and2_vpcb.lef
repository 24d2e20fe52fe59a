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
        RECT 0.790 3.650 0.950 3.910 ;
        RECT 0.790 3.700 0.950 3.860 ;
        RECT 3.255 0.760 3.515 0.920 ;
        RECT 3.305 0.760 3.465 0.920 ;
        RECT 3.305 0.760 3.720 0.920 ;
        RECT 3.560 0.760 3.720 0.920 ;
        RECT 3.560 0.760 3.975 0.920 ;
        RECT 3.815 0.760 3.975 0.920 ;
        RECT 3.815 0.760 4.230 0.920 ;
        RECT 4.070 0.760 4.230 0.920 ;
        RECT 4.070 0.760 4.485 0.920 ;
        RECT 4.325 0.760 4.485 0.920 ;
        RECT 4.325 0.760 4.640 0.920 ;
        RECT 4.480 0.760 4.640 0.920 ;
        RECT 4.480 0.760 4.795 0.920 ;
        RECT 4.635 0.760 4.795 0.920 ;
        RECT 4.635 0.760 5.050 0.920 ;
        RECT 4.890 0.760 5.050 0.920 ;
        RECT 4.890 0.760 5.305 0.920 ;
        RECT 5.145 0.760 5.305 0.920 ;
        RECT 5.145 0.760 5.560 0.920 ;
        RECT 5.400 0.760 5.560 0.920 ;
        RECT 5.400 0.760 5.560 1.340 ;
        RECT 5.400 1.180 5.560 1.340 ;
        RECT 5.400 1.180 5.560 1.760 ;
        RECT 5.400 1.600 5.560 1.760 ;
        RECT 5.400 1.600 5.815 1.760 ;
        RECT 5.655 1.600 5.815 1.760 ;
        RECT 5.655 1.600 5.815 2.180 ;
        RECT 5.655 2.020 5.815 2.180 ;
        RECT 5.655 2.020 6.070 2.180 ;
        RECT 5.910 2.020 6.070 2.180 ;
        RECT 5.910 2.020 6.325 2.180 ;
        RECT 6.165 2.020 6.325 2.180 ;
        RECT 6.165 2.020 6.480 2.180 ;
        RECT 6.320 1.970 6.480 2.230 ;
        RECT 6.320 2.020 6.480 2.180 ;
        RECT 6.320 2.020 6.635 2.180 ;
        RECT 6.475 2.020 6.635 2.180 ;
        RECT 6.475 2.020 6.790 2.180 ;
        RECT 6.630 2.020 6.790 2.180 ;
        RECT 6.630 2.020 6.945 2.180 ;
        RECT 6.785 2.020 6.945 2.180 ;
        RECT 6.785 2.020 7.200 2.180 ;
        RECT 7.040 2.020 7.200 2.180 ;
        RECT 7.040 2.020 7.455 2.180 ;
        RECT 7.295 1.970 7.455 2.230 ;
        RECT 7.295 2.020 7.455 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.890 1.970 5.050 2.230 ;
        RECT 4.890 2.020 5.050 2.180 ;
        RECT 4.890 2.020 5.050 2.600 ;
        RECT 4.890 2.440 5.050 2.600 ;
        RECT 4.890 2.440 5.305 2.600 ;
        RECT 5.145 2.440 5.305 2.600 ;
        RECT 5.145 2.440 5.560 2.600 ;
        RECT 5.400 2.440 5.560 2.600 ;
        RECT 5.400 2.440 5.815 2.600 ;
        RECT 5.655 2.440 5.815 2.600 ;
        RECT 5.655 2.440 6.070 2.600 ;
        RECT 5.910 2.440 6.070 2.600 ;
        RECT 5.910 2.440 6.325 2.600 ;
        RECT 6.165 2.440 6.325 2.600 ;
        RECT 6.165 2.440 6.480 2.600 ;
        RECT 6.320 2.440 6.480 2.600 ;
        RECT 6.320 2.440 6.635 2.600 ;
        RECT 6.475 2.440 6.635 2.600 ;
        RECT 6.475 2.440 6.790 2.600 ;
        RECT 6.630 2.440 6.790 2.600 ;
        RECT 6.630 2.440 6.945 2.600 ;
        RECT 6.785 2.440 6.945 2.600 ;
        RECT 6.785 2.440 7.200 2.600 ;
        RECT 7.040 2.440 7.200 2.600 ;
        RECT 7.040 2.440 7.455 2.600 ;
        RECT 7.295 2.440 7.455 2.600 ;
        RECT 7.295 2.440 7.710 2.600 ;
        RECT 7.535 2.415 8.305 2.625 ;
        RECT 7.550 2.440 7.710 2.600 ;
        RECT 7.550 2.440 7.965 2.600 ;
        RECT 7.755 2.020 8.015 2.180 ;
        RECT 7.805 2.020 7.965 2.180 ;
        RECT 7.805 2.020 7.965 2.600 ;
        RECT 7.805 2.440 7.965 2.600 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.415 2.545 2.625 ;
        RECT 1.865 1.970 2.025 2.230 ;
        RECT 1.865 2.020 2.025 2.180 ;
        RECT 1.865 2.020 2.025 2.600 ;
        RECT 1.865 2.440 2.025 2.600 ;
        RECT 1.865 2.440 2.180 2.600 ;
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
        RECT 3.305 2.390 3.465 2.650 ;
        RECT 3.305 2.440 3.465 2.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.155 4.465 1.365 ;
        RECT 3.765 1.600 4.025 1.760 ;
        RECT 3.815 1.180 3.975 1.340 ;
        RECT 3.815 1.180 3.975 1.760 ;
        RECT 3.815 1.600 3.975 1.760 ;
    END
  END B_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.585 3.280 4.845 3.440 ;
        RECT 4.635 2.860 4.795 3.020 ;
        RECT 4.635 2.860 4.795 3.440 ;
        RECT 4.635 2.860 5.050 3.020 ;
        RECT 4.635 3.280 4.795 3.440 ;
        RECT 4.655 3.255 5.425 3.465 ;
        RECT 4.890 2.860 5.050 3.020 ;
        RECT 4.890 2.860 5.305 3.020 ;
        RECT 5.145 2.860 5.305 3.020 ;
        RECT 5.145 2.860 5.560 3.020 ;
        RECT 5.400 2.860 5.560 3.020 ;
        RECT 5.400 2.860 5.815 3.020 ;
        RECT 5.655 2.860 5.815 3.020 ;
        RECT 5.655 2.860 6.070 3.020 ;
        RECT 5.910 2.860 6.070 3.020 ;
        RECT 5.910 2.860 6.325 3.020 ;
        RECT 6.165 2.860 6.325 3.020 ;
        RECT 6.165 2.860 6.480 3.020 ;
        RECT 6.320 2.860 6.480 3.020 ;
        RECT 6.320 2.860 6.635 3.020 ;
        RECT 6.475 2.860 6.635 3.020 ;
        RECT 6.475 2.860 6.790 3.020 ;
        RECT 6.630 2.860 6.790 3.020 ;
        RECT 6.630 2.860 6.945 3.020 ;
        RECT 6.785 2.860 6.945 3.020 ;
        RECT 6.785 2.860 7.200 3.020 ;
        RECT 7.040 2.860 7.200 3.020 ;
        RECT 7.040 2.860 7.455 3.020 ;
        RECT 7.295 2.860 7.455 3.020 ;
        RECT 7.295 2.860 7.710 3.020 ;
        RECT 7.550 2.860 7.710 3.020 ;
        RECT 7.550 2.860 7.965 3.020 ;
        RECT 7.805 2.860 7.965 3.020 ;
        RECT 7.805 2.860 8.220 3.020 ;
        RECT 8.060 2.860 8.220 3.020 ;
        RECT 8.060 2.860 8.475 3.020 ;
        RECT 8.315 2.860 8.475 3.020 ;
        RECT 8.315 2.860 8.730 3.020 ;
        RECT 8.570 2.860 8.730 3.020 ;
        RECT 8.570 2.860 8.985 3.020 ;
        RECT 8.825 2.860 8.985 3.020 ;
        RECT 8.825 2.860 9.240 3.020 ;
        RECT 9.080 2.860 9.240 3.020 ;
        RECT 9.080 2.860 9.495 3.020 ;
        RECT 9.335 2.860 9.495 3.020 ;
        RECT 9.335 2.860 9.750 3.020 ;
        RECT 9.540 2.440 9.800 2.600 ;
        RECT 9.590 2.440 9.750 2.600 ;
        RECT 9.590 2.440 9.750 3.020 ;
        RECT 9.590 2.860 9.750 3.020 ;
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
        RECT 1.610 1.180 1.770 1.340 ;
        RECT 1.610 1.180 1.770 1.440 ;
        RECT 1.610 1.180 2.025 1.340 ;
        RECT 1.865 1.180 2.025 1.340 ;
        RECT 1.865 1.180 2.180 1.340 ;
        RECT 2.020 1.180 2.180 1.340 ;
        RECT 2.020 1.180 2.180 1.760 ;
        RECT 2.020 1.600 2.180 1.760 ;
        RECT 2.020 1.600 2.335 1.760 ;
        RECT 2.175 1.600 2.335 1.760 ;
        RECT 2.175 1.600 2.490 1.760 ;
        RECT 2.330 1.600 2.490 1.760 ;
        RECT 2.330 1.600 2.490 2.180 ;
        RECT 2.330 2.020 2.490 2.180 ;
        RECT 2.330 2.020 2.645 2.180 ;
        RECT 2.485 2.020 2.645 2.180 ;
        RECT 2.485 2.020 2.800 2.180 ;
        RECT 2.640 2.020 2.800 2.180 ;
        RECT 2.640 2.020 2.955 2.180 ;
        RECT 2.795 2.020 2.955 2.180 ;
        RECT 2.795 2.020 3.210 2.180 ;
        RECT 3.050 2.020 3.210 2.180 ;
        RECT 3.050 2.020 3.465 2.180 ;
        RECT 3.305 2.020 3.465 2.180 ;
        RECT 3.305 2.020 3.720 2.180 ;
        RECT 3.560 2.020 3.720 2.180 ;
        RECT 3.560 2.020 3.975 2.180 ;
        RECT 3.815 2.020 3.975 2.180 ;
        RECT 3.815 2.020 4.230 2.180 ;
        RECT 4.070 2.020 4.230 2.180 ;
        RECT 4.070 2.020 4.485 2.180 ;
        RECT 4.070 2.440 4.230 2.600 ;
        RECT 4.070 2.440 4.230 3.020 ;
        RECT 4.070 2.440 4.485 2.600 ;
        RECT 4.070 2.810 4.230 3.070 ;
        RECT 4.070 2.860 4.230 3.020 ;
        RECT 4.325 2.020 4.485 2.180 ;
        RECT 4.325 2.020 4.485 2.600 ;
        RECT 4.325 2.020 4.640 2.180 ;
        RECT 4.325 2.440 4.485 2.600 ;
        RECT 4.480 1.600 4.640 1.760 ;
        RECT 4.480 1.600 4.640 2.180 ;
        RECT 4.480 1.600 4.795 1.760 ;
        RECT 4.480 2.020 4.640 2.180 ;
        RECT 4.635 1.600 4.795 1.760 ;
        RECT 4.635 1.600 5.050 1.760 ;
        RECT 4.890 1.180 5.050 1.340 ;
        RECT 4.890 1.180 5.050 1.440 ;
        RECT 4.890 1.180 5.050 1.760 ;
        RECT 4.890 1.600 5.050 1.760 ;
        RECT 7.550 3.700 7.710 3.860 ;
        RECT 7.550 3.700 7.710 3.960 ;
        RECT 7.550 3.700 7.710 4.280 ;
        RECT 7.550 4.120 7.710 4.280 ;
        RECT 7.550 4.120 7.965 4.280 ;
        RECT 7.805 4.120 7.965 4.280 ;
        RECT 7.805 4.120 8.220 4.280 ;
        RECT 8.060 4.070 8.220 4.330 ;
        RECT 8.060 4.120 8.220 4.280 ;
        RECT 9.455 3.675 10.225 3.885 ;
        RECT 9.590 3.650 9.750 3.910 ;
        RECT 9.590 3.700 9.750 3.860 ;
        RECT 9.590 3.700 10.005 3.860 ;
        RECT 9.845 3.700 10.005 3.860 ;
        RECT 9.845 3.700 10.160 3.860 ;
        RECT 10.000 3.700 10.160 3.860 ;
        RECT 10.000 3.700 10.315 3.860 ;
        RECT 10.155 3.700 10.315 3.860 ;
        RECT 10.155 3.700 10.570 3.860 ;
        RECT 10.410 1.180 10.570 1.340 ;
        RECT 10.410 1.180 10.570 1.440 ;
        RECT 10.410 1.180 10.570 1.760 ;
        RECT 10.410 1.600 10.570 1.760 ;
        RECT 10.410 1.600 10.570 2.180 ;
        RECT 10.410 2.020 10.570 2.180 ;
        RECT 10.410 2.020 10.570 2.600 ;
        RECT 10.410 2.440 10.570 2.600 ;
        RECT 10.410 2.440 10.570 3.020 ;
        RECT 10.410 2.860 10.570 3.020 ;
        RECT 10.410 2.860 10.570 3.440 ;
        RECT 10.410 3.280 10.570 3.440 ;
        RECT 10.410 3.280 10.570 3.860 ;
        RECT 10.410 3.700 10.570 3.860 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 3.255 6.385 3.465 ;
        RECT 6.320 3.230 6.480 3.490 ;
        RECT 6.320 3.280 6.480 3.440 ;
        RECT 7.550 1.180 7.710 1.340 ;
        RECT 7.550 1.180 7.710 1.440 ;
        RECT 7.550 1.180 7.710 1.760 ;
        RECT 7.550 1.600 7.710 1.760 ;
        RECT 7.550 1.600 7.965 1.760 ;
        RECT 7.805 1.600 7.965 1.760 ;
        RECT 7.805 1.600 8.220 1.760 ;
        RECT 8.060 1.600 8.220 1.760 ;
        RECT 8.060 1.600 8.475 1.760 ;
        RECT 8.315 1.600 8.475 1.760 ;
        RECT 8.315 1.600 8.730 1.760 ;
        RECT 8.570 1.180 8.730 1.340 ;
        RECT 8.570 1.180 8.730 1.440 ;
        RECT 8.570 1.180 8.730 1.760 ;
        RECT 8.570 1.600 8.730 1.760 ;
        RECT 8.570 1.600 8.730 2.180 ;
        RECT 8.570 2.020 8.730 2.180 ;
        RECT 8.570 2.020 8.730 2.600 ;
        RECT 8.570 2.440 8.730 2.600 ;
        RECT 8.570 2.440 8.985 2.600 ;
        RECT 8.775 2.440 9.035 2.600 ;
        RECT 8.825 2.440 8.985 2.600 ;
        RECT 9.080 3.700 9.240 3.860 ;
        RECT 9.080 3.700 9.240 3.960 ;
        RECT 9.080 3.700 9.240 4.280 ;
        RECT 9.080 4.120 9.240 4.280 ;
        RECT 9.080 4.120 9.495 4.280 ;
        RECT 9.335 4.120 9.495 4.280 ;
        RECT 9.335 4.120 9.750 4.280 ;
        RECT 9.590 4.120 9.750 4.280 ;
        RECT 9.590 4.120 10.005 4.280 ;
        RECT 9.845 4.120 10.005 4.280 ;
        RECT 9.845 4.120 10.160 4.280 ;
        RECT 10.000 4.120 10.160 4.280 ;
        RECT 10.000 4.120 10.315 4.280 ;
        RECT 10.155 4.070 10.315 4.330 ;
        RECT 10.155 4.120 10.315 4.280 ;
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
        RECT 1.045 2.860 1.360 3.020 ;
        RECT 1.200 2.860 1.360 3.020 ;
        RECT 1.200 2.860 1.515 3.020 ;
        RECT 1.355 2.860 1.515 3.020 ;
        RECT 1.355 2.860 1.770 3.020 ;
        RECT 1.610 2.860 1.770 3.020 ;
        RECT 1.610 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.335 3.440 ;
        RECT 2.175 3.280 2.335 3.440 ;
        RECT 2.175 3.280 2.335 3.860 ;
        RECT 2.175 3.700 2.335 3.860 ;
        RECT 2.175 3.700 2.490 3.860 ;
        RECT 2.330 3.700 2.490 3.860 ;
        RECT 2.330 3.700 2.645 3.860 ;
        RECT 2.485 3.700 2.645 3.860 ;
        RECT 2.485 3.700 2.800 3.860 ;
        RECT 2.640 3.700 2.800 3.860 ;
        RECT 2.640 3.700 2.955 3.860 ;
        RECT 2.795 3.700 2.955 3.860 ;
        RECT 2.795 3.700 3.210 3.860 ;
        RECT 3.050 3.700 3.210 3.860 ;
        RECT 3.050 3.700 3.465 3.860 ;
        RECT 3.305 3.700 3.465 3.860 ;
        RECT 3.305 3.700 3.720 3.860 ;
        RECT 3.560 3.620 3.720 4.560 ;
        RECT 3.560 3.700 3.720 3.860 ;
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
        RECT 3.305 -0.080 3.720 0.080 ;
        RECT 3.560 -0.080 3.720 0.080 ;
        RECT 3.560 -0.080 3.975 0.080 ;
        RECT 3.815 -0.080 3.975 0.080 ;
        RECT 3.815 -0.080 4.230 0.080 ;
        RECT 4.070 -0.080 4.230 0.080 ;
        RECT 4.070 -0.080 4.485 0.080 ;
        RECT 4.325 -0.080 4.485 0.080 ;
        RECT 4.325 -0.080 4.640 0.080 ;
        RECT 4.480 -0.080 4.640 0.080 ;
        RECT 4.480 -0.080 4.795 0.080 ;
        RECT 4.635 -0.080 4.795 0.080 ;
        RECT 4.635 -0.080 5.050 0.080 ;
        RECT 4.890 -0.080 5.050 0.080 ;
        RECT 4.890 -0.080 5.305 0.080 ;
        RECT 5.145 -0.080 5.305 0.080 ;
        RECT 5.145 -0.080 5.560 0.080 ;
        RECT 5.400 -0.080 5.560 0.080 ;
        RECT 5.400 -0.080 5.815 0.080 ;
        RECT 5.655 -0.080 5.815 0.080 ;
        RECT 5.655 -0.080 6.070 0.080 ;
        RECT 5.910 -0.080 6.070 0.080 ;
        RECT 5.910 -0.080 6.070 0.500 ;
        RECT 5.910 -0.080 6.325 0.080 ;
        RECT 5.910 0.340 6.070 0.500 ;
        RECT 5.910 0.340 6.070 0.920 ;
        RECT 5.910 0.760 6.070 0.920 ;
        RECT 5.910 0.760 6.070 1.340 ;
        RECT 5.910 1.180 6.070 1.340 ;
        RECT 5.910 1.180 6.070 1.440 ;
        RECT 6.165 -0.080 6.325 0.080 ;
        RECT 6.165 -0.080 6.480 0.080 ;
        RECT 6.320 -0.080 6.480 0.080 ;
        RECT 6.320 -0.080 6.635 0.080 ;
        RECT 6.475 -0.080 6.635 0.080 ;
        RECT 6.475 -0.080 6.790 0.080 ;
        RECT 6.630 -0.080 6.790 0.080 ;
        RECT 6.630 -0.080 6.945 0.080 ;
        RECT 6.785 -0.080 6.945 0.080 ;
        RECT 6.785 -0.080 7.200 0.080 ;
        RECT 7.040 -0.080 7.200 0.080 ;
        RECT 7.040 -0.080 7.455 0.080 ;
        RECT 7.295 -0.080 7.455 0.080 ;
        RECT 7.295 -0.080 7.710 0.080 ;
        RECT 7.550 -0.080 7.710 0.080 ;
        RECT 7.550 -0.080 7.965 0.080 ;
        RECT 7.805 -0.080 7.965 0.080 ;
        RECT 7.805 -0.080 8.220 0.080 ;
        RECT 8.060 -0.080 8.220 0.080 ;
        RECT 8.060 -0.080 8.475 0.080 ;
        RECT 8.315 -0.080 8.475 0.080 ;
        RECT 8.315 -0.080 8.730 0.080 ;
        RECT 8.570 -0.080 8.730 0.080 ;
        RECT 8.570 -0.080 8.985 0.080 ;
        RECT 8.825 -0.080 8.985 0.080 ;
        RECT 8.825 -0.080 9.240 0.080 ;
        RECT 9.080 -0.080 9.240 0.080 ;
        RECT 9.080 -0.080 9.495 0.080 ;
        RECT 9.335 -0.080 9.495 0.080 ;
        RECT 9.335 -0.080 9.750 0.080 ;
        RECT 9.590 -0.080 9.750 0.080 ;
        RECT 9.590 -0.080 9.750 0.500 ;
        RECT 9.590 0.340 9.750 0.500 ;
        RECT 9.590 0.340 9.750 0.920 ;
        RECT 9.590 0.760 9.750 0.920 ;
        RECT 9.590 0.760 9.750 1.340 ;
        RECT 9.590 1.180 9.750 1.340 ;
        RECT 9.590 1.180 9.750 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 1.080 0.950 1.340 ;
      RECT 0.790 1.180 0.950 1.340 ;
      RECT 0.790 1.180 1.205 1.340 ;
      RECT 1.045 1.180 1.205 1.340 ;
      RECT 1.045 1.180 1.360 1.340 ;
      RECT 1.200 1.180 1.360 1.340 ;
      RECT 1.200 1.180 1.360 1.760 ;
      RECT 1.200 1.600 1.360 1.760 ;
      RECT 1.200 1.600 1.515 1.760 ;
      RECT 1.305 2.440 1.565 2.600 ;
      RECT 1.355 1.600 1.515 1.760 ;
      RECT 1.355 1.600 1.515 2.180 ;
      RECT 1.355 2.020 1.515 2.180 ;
      RECT 1.355 2.020 1.515 2.600 ;
      RECT 1.355 2.440 1.515 2.600 ;
      RECT 2.640 2.810 2.800 3.070 ;
      RECT 2.640 2.860 2.800 3.020 ;
      RECT 2.640 2.860 2.955 3.020 ;
      RECT 2.795 2.860 2.955 3.020 ;
      RECT 2.795 2.860 3.210 3.020 ;
      RECT 3.050 2.860 3.210 3.020 ;
      RECT 3.050 2.860 3.465 3.020 ;
      RECT 3.305 2.860 3.465 3.020 ;
      RECT 3.305 2.860 3.720 3.020 ;
      RECT 3.560 2.860 3.720 3.020 ;
      RECT 3.560 2.860 3.720 3.440 ;
      RECT 3.560 3.280 3.720 3.440 ;
      RECT 3.560 3.280 3.975 3.440 ;
      RECT 3.815 3.280 3.975 3.440 ;
      RECT 3.815 3.280 4.230 3.440 ;
      RECT 4.070 3.280 4.230 3.440 ;
      RECT 4.070 3.280 4.230 3.860 ;
      RECT 4.070 3.620 4.230 4.560 ;
      RECT 4.070 3.700 4.230 3.860 ;
      RECT 4.070 3.700 4.485 3.860 ;
      RECT 4.325 3.700 4.485 3.860 ;
      RECT 4.325 3.700 4.640 3.860 ;
      RECT 4.480 3.700 4.640 3.860 ;
      RECT 4.480 3.700 4.795 3.860 ;
      RECT 4.635 3.700 4.795 3.860 ;
      RECT 4.635 3.700 5.050 3.860 ;
      RECT 4.890 3.700 5.050 3.860 ;
      RECT 4.890 3.700 5.305 3.860 ;
      RECT 5.145 3.700 5.305 3.860 ;
      RECT 5.145 3.700 5.560 3.860 ;
      RECT 5.400 3.700 5.560 3.860 ;
      RECT 5.400 3.700 5.815 3.860 ;
      RECT 5.655 3.700 5.815 3.860 ;
      RECT 5.655 3.700 6.070 3.860 ;
      RECT 5.910 3.700 6.070 3.860 ;
      RECT 5.910 3.700 6.325 3.860 ;
      RECT 6.165 3.700 6.325 3.860 ;
      RECT 6.165 3.700 6.480 3.860 ;
      RECT 6.320 3.700 6.480 3.860 ;
      RECT 6.320 3.700 6.635 3.860 ;
      RECT 6.475 3.700 6.635 3.860 ;
      RECT 6.475 3.700 6.790 3.860 ;
      RECT 6.630 3.700 6.790 3.860 ;
      RECT 6.630 3.700 6.945 3.860 ;
      RECT 6.785 3.280 6.945 3.440 ;
      RECT 6.785 3.280 6.945 3.860 ;
      RECT 6.785 3.280 7.200 3.440 ;
      RECT 6.785 3.700 6.945 3.860 ;
      RECT 6.785 3.700 7.200 3.860 ;
      RECT 7.040 3.280 7.200 3.440 ;
      RECT 7.040 3.280 7.455 3.440 ;
      RECT 7.040 3.700 7.200 3.860 ;
      RECT 7.040 3.700 7.200 3.960 ;
      RECT 7.295 3.280 7.455 3.440 ;
      RECT 7.295 3.280 7.710 3.440 ;
      RECT 7.550 3.280 7.710 3.440 ;
      RECT 7.550 3.280 7.965 3.440 ;
      RECT 7.805 3.280 7.965 3.440 ;
      RECT 7.805 3.280 8.220 3.440 ;
      RECT 8.060 0.760 8.220 0.920 ;
      RECT 8.060 0.760 8.220 1.340 ;
      RECT 8.060 0.760 8.475 0.920 ;
      RECT 8.060 1.080 8.220 1.340 ;
      RECT 8.060 1.180 8.220 1.340 ;
      RECT 8.060 3.280 8.220 3.440 ;
      RECT 8.060 3.280 8.220 3.860 ;
      RECT 8.060 3.700 8.220 3.860 ;
      RECT 8.060 3.700 8.475 3.860 ;
      RECT 8.315 0.760 8.475 0.920 ;
      RECT 8.315 0.760 8.730 0.920 ;
      RECT 8.315 3.700 8.475 3.860 ;
      RECT 8.315 3.700 8.730 3.860 ;
      RECT 8.570 0.760 8.730 0.920 ;
      RECT 8.570 0.760 8.985 0.920 ;
      RECT 8.570 3.280 8.730 3.440 ;
      RECT 8.570 3.280 8.730 3.860 ;
      RECT 8.570 3.280 8.985 3.440 ;
      RECT 8.570 3.700 8.730 3.860 ;
      RECT 8.570 3.700 8.730 3.960 ;
      RECT 8.825 0.760 8.985 0.920 ;
      RECT 8.825 0.760 9.240 0.920 ;
      RECT 8.825 3.280 8.985 3.440 ;
      RECT 8.825 3.280 9.240 3.440 ;
      RECT 9.080 0.760 9.240 0.920 ;
      RECT 9.080 0.760 9.240 1.340 ;
      RECT 9.080 1.180 9.240 1.340 ;
      RECT 9.080 1.180 9.240 1.760 ;
      RECT 9.080 1.600 9.240 1.760 ;
      RECT 9.080 1.600 9.240 2.180 ;
      RECT 9.080 2.020 9.240 2.180 ;
      RECT 9.080 2.020 9.495 2.180 ;
      RECT 9.080 3.280 9.240 3.440 ;
      RECT 9.080 3.280 9.495 3.440 ;
      RECT 9.335 2.020 9.495 2.180 ;
      RECT 9.335 2.020 9.750 2.180 ;
      RECT 9.335 3.280 9.495 3.440 ;
      RECT 9.335 3.280 9.750 3.440 ;
      RECT 9.590 2.020 9.750 2.180 ;
      RECT 9.590 2.020 10.005 2.180 ;
      RECT 9.590 3.280 9.750 3.440 ;
      RECT 9.590 3.280 10.005 3.440 ;
      RECT 9.845 2.020 10.005 2.180 ;
      RECT 9.845 2.020 10.160 2.180 ;
      RECT 9.845 3.280 10.005 3.440 ;
      RECT 9.845 3.280 10.160 3.440 ;
      RECT 10.000 2.020 10.160 2.180 ;
      RECT 10.000 2.020 10.160 2.600 ;
      RECT 10.000 2.440 10.160 2.600 ;
      RECT 10.000 2.440 10.160 3.020 ;
      RECT 10.000 2.860 10.160 3.020 ;
      RECT 10.000 2.860 10.160 3.440 ;
      RECT 10.000 3.280 10.160 3.440 ;
  END
END drape_lpal_and2_vpcb

END LIBRARY
