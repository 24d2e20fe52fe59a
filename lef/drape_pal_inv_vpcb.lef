VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpcb 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.465 2.810 1.625 3.070 ;
        RECT 1.465 2.860 1.625 3.020 ;
        RECT 1.465 2.860 1.880 3.020 ;
        RECT 1.720 2.860 1.880 3.020 ;
        RECT 1.720 2.860 2.135 3.020 ;
        RECT 1.775 2.415 2.545 2.625 ;
        RECT 1.975 2.860 2.135 3.020 ;
        RECT 1.975 2.860 2.390 3.020 ;
        RECT 2.230 2.440 2.390 2.600 ;
        RECT 2.230 2.440 2.390 3.020 ;
        RECT 2.230 2.440 2.645 2.600 ;
        RECT 2.230 2.860 2.390 3.020 ;
        RECT 2.485 1.970 2.645 2.230 ;
        RECT 2.485 2.020 2.645 2.180 ;
        RECT 2.485 2.020 2.645 2.600 ;
        RECT 2.485 2.440 2.645 2.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 3.675 4.465 3.885 ;
        RECT 3.925 1.970 4.085 2.230 ;
        RECT 3.925 2.020 4.085 2.180 ;
        RECT 3.925 2.020 4.085 2.600 ;
        RECT 3.925 2.440 4.085 2.600 ;
        RECT 3.925 2.440 4.085 3.020 ;
        RECT 3.925 2.860 4.085 3.020 ;
        RECT 3.925 2.860 4.085 3.440 ;
        RECT 3.925 3.280 4.085 3.440 ;
        RECT 3.925 3.280 4.085 3.860 ;
        RECT 3.925 3.700 4.085 3.860 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 3.230 1.005 3.490 ;
        RECT 0.845 3.280 1.005 3.440 ;
        RECT 0.845 3.280 1.160 3.440 ;
        RECT 1.000 2.390 1.160 2.650 ;
        RECT 1.000 2.440 1.160 2.600 ;
        RECT 1.000 2.440 1.315 2.600 ;
        RECT 1.000 3.280 1.160 3.440 ;
        RECT 1.000 3.280 1.315 3.440 ;
        RECT 1.155 2.020 1.315 2.180 ;
        RECT 1.155 2.020 1.315 2.600 ;
        RECT 1.155 2.440 1.315 2.600 ;
        RECT 1.155 2.440 1.470 2.600 ;
        RECT 1.155 3.280 1.315 3.440 ;
        RECT 1.155 3.280 1.470 3.440 ;
        RECT 1.310 2.020 1.470 2.180 ;
        RECT 1.310 2.020 1.470 2.600 ;
        RECT 1.310 2.020 1.625 2.180 ;
        RECT 1.310 2.440 1.470 2.600 ;
        RECT 1.310 3.280 1.470 3.440 ;
        RECT 1.310 3.280 1.625 3.440 ;
        RECT 1.465 2.020 1.625 2.180 ;
        RECT 1.465 2.020 1.880 2.180 ;
        RECT 1.465 3.280 1.625 3.440 ;
        RECT 1.465 3.280 1.880 3.440 ;
        RECT 1.720 1.180 1.880 1.340 ;
        RECT 1.720 1.180 1.880 1.440 ;
        RECT 1.720 1.180 1.880 1.760 ;
        RECT 1.720 1.600 1.880 1.760 ;
        RECT 1.720 1.600 1.880 2.180 ;
        RECT 1.720 2.020 1.880 2.180 ;
        RECT 1.720 3.280 1.880 3.440 ;
        RECT 1.720 3.280 1.880 3.860 ;
        RECT 1.720 3.280 2.135 3.440 ;
        RECT 1.720 3.700 1.880 3.860 ;
        RECT 1.720 3.700 1.880 4.280 ;
        RECT 1.720 4.100 1.880 4.360 ;
        RECT 1.720 4.120 1.880 4.280 ;
        RECT 1.775 3.255 2.545 3.465 ;
        RECT 1.975 3.280 2.135 3.440 ;
        RECT 1.975 3.280 2.390 3.440 ;
        RECT 2.230 3.280 2.390 3.440 ;
        RECT 2.230 3.280 2.645 3.440 ;
        RECT 2.485 3.230 2.645 3.490 ;
        RECT 2.485 3.280 2.645 3.440 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.675 1.105 3.885 ;
        RECT 1.000 3.700 1.160 3.860 ;
        RECT 1.000 3.700 1.315 3.860 ;
        RECT 1.155 3.700 1.315 3.860 ;
        RECT 1.155 3.700 1.470 3.860 ;
        RECT 1.310 3.650 1.470 3.910 ;
        RECT 1.310 3.700 1.470 3.860 ;
        RECT 2.740 1.180 2.900 1.340 ;
        RECT 2.740 1.180 2.900 1.440 ;
        RECT 2.740 1.180 2.900 1.760 ;
        RECT 2.740 1.600 2.900 1.760 ;
        RECT 2.740 1.600 3.155 1.760 ;
        RECT 2.740 4.100 2.900 4.360 ;
        RECT 2.740 4.120 2.900 4.280 ;
        RECT 2.740 4.120 3.155 4.280 ;
        RECT 2.945 2.860 3.205 3.020 ;
        RECT 2.995 1.600 3.155 1.760 ;
        RECT 2.995 1.600 3.155 2.180 ;
        RECT 2.995 2.020 3.155 2.180 ;
        RECT 2.995 2.020 3.155 2.600 ;
        RECT 2.995 2.440 3.155 2.600 ;
        RECT 2.995 2.440 3.155 3.020 ;
        RECT 2.995 2.860 3.155 3.020 ;
        RECT 2.995 4.120 3.155 4.280 ;
        RECT 2.995 4.120 3.310 4.280 ;
        RECT 3.150 4.070 3.310 4.330 ;
        RECT 3.150 4.120 3.310 4.280 ;
    END
  END Y_N
  PIN VPCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.835 1.105 3.045 ;
        RECT 0.535 1.600 0.695 1.760 ;
        RECT 0.535 1.600 0.695 2.180 ;
        RECT 0.535 1.600 0.850 1.760 ;
        RECT 0.535 2.020 0.695 2.180 ;
        RECT 0.535 2.020 0.695 2.600 ;
        RECT 0.535 2.440 0.695 2.600 ;
        RECT 0.535 2.440 0.695 3.020 ;
        RECT 0.535 2.860 0.695 3.020 ;
        RECT 0.690 0.760 0.850 0.920 ;
        RECT 0.690 0.760 0.850 1.340 ;
        RECT 0.690 0.760 1.005 0.920 ;
        RECT 0.690 1.180 0.850 1.340 ;
        RECT 0.690 1.180 0.850 1.760 ;
        RECT 0.690 1.600 0.850 1.760 ;
        RECT 0.845 0.760 1.005 0.920 ;
        RECT 0.845 0.760 1.160 0.920 ;
        RECT 1.000 0.760 1.160 0.920 ;
        RECT 1.000 0.760 1.315 0.920 ;
        RECT 1.155 0.760 1.315 0.920 ;
        RECT 1.155 0.760 1.470 0.920 ;
        RECT 1.310 0.760 1.470 0.920 ;
        RECT 1.310 0.760 1.625 0.920 ;
        RECT 1.465 0.760 1.625 0.920 ;
        RECT 1.465 0.760 1.880 0.920 ;
        RECT 1.720 0.760 1.880 0.920 ;
        RECT 1.720 0.760 2.135 0.920 ;
        RECT 1.975 0.760 2.135 0.920 ;
        RECT 1.975 0.760 2.390 0.920 ;
        RECT 2.230 0.680 2.390 0.940 ;
        RECT 2.230 0.760 2.390 0.920 ;
        RECT 2.230 0.760 2.645 0.920 ;
        RECT 2.230 3.700 2.390 3.860 ;
        RECT 2.230 3.700 2.390 4.280 ;
        RECT 2.230 3.700 2.645 3.860 ;
        RECT 2.230 4.100 2.390 4.360 ;
        RECT 2.230 4.120 2.390 4.280 ;
        RECT 2.485 0.760 2.645 0.920 ;
        RECT 2.485 0.760 2.900 0.920 ;
        RECT 2.485 3.700 2.645 3.860 ;
        RECT 2.485 3.700 2.900 3.860 ;
        RECT 2.740 0.760 2.900 0.920 ;
        RECT 2.740 0.760 3.155 0.920 ;
        RECT 2.740 3.700 2.900 3.860 ;
        RECT 2.740 3.700 3.155 3.860 ;
        RECT 2.995 0.760 3.155 0.920 ;
        RECT 2.995 0.760 3.310 0.920 ;
        RECT 2.995 3.280 3.155 3.440 ;
        RECT 2.995 3.280 3.155 3.860 ;
        RECT 2.995 3.280 3.310 3.440 ;
        RECT 2.995 3.700 3.155 3.860 ;
        RECT 3.150 0.760 3.310 0.920 ;
        RECT 3.150 0.760 3.465 0.920 ;
        RECT 3.150 3.280 3.310 3.440 ;
        RECT 3.150 3.280 3.465 3.440 ;
        RECT 3.305 0.760 3.465 0.920 ;
        RECT 3.305 0.760 3.620 0.920 ;
        RECT 3.305 3.280 3.465 3.440 ;
        RECT 3.305 3.280 3.620 3.440 ;
        RECT 3.460 0.760 3.620 0.920 ;
        RECT 3.460 0.760 3.620 1.340 ;
        RECT 3.460 1.180 3.620 1.340 ;
        RECT 3.460 1.180 3.620 1.760 ;
        RECT 3.460 1.600 3.620 1.760 ;
        RECT 3.460 1.600 3.620 2.180 ;
        RECT 3.460 2.020 3.620 2.180 ;
        RECT 3.460 2.020 3.620 2.600 ;
        RECT 3.460 2.440 3.620 2.600 ;
        RECT 3.460 2.440 3.620 3.020 ;
        RECT 3.460 2.860 3.620 3.020 ;
        RECT 3.460 2.860 3.620 3.440 ;
        RECT 3.460 3.280 3.620 3.440 ;
    END
  END VPCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 4.800 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.280 -0.080 0.440 0.080 ;
        RECT 0.280 -0.080 0.440 0.500 ;
        RECT 0.280 -0.080 0.695 0.080 ;
        RECT 0.280 0.340 0.440 0.500 ;
        RECT 0.280 0.340 0.440 0.920 ;
        RECT 0.280 0.760 0.440 0.920 ;
        RECT 0.280 0.760 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.440 ;
        RECT 0.535 -0.080 0.695 0.080 ;
        RECT 0.535 -0.080 0.850 0.080 ;
        RECT 0.690 -0.080 0.850 0.080 ;
        RECT 0.690 -0.080 1.005 0.080 ;
        RECT 0.845 -0.080 1.005 0.080 ;
        RECT 0.845 -0.080 1.160 0.080 ;
        RECT 1.000 -0.080 1.160 0.080 ;
        RECT 1.000 -0.080 1.315 0.080 ;
        RECT 1.155 -0.080 1.315 0.080 ;
        RECT 1.155 -0.080 1.470 0.080 ;
        RECT 1.310 -0.080 1.470 0.080 ;
        RECT 1.310 -0.080 1.625 0.080 ;
        RECT 1.465 -0.080 1.625 0.080 ;
        RECT 1.465 -0.080 1.880 0.080 ;
        RECT 1.720 -0.080 1.880 0.080 ;
        RECT 1.720 -0.080 2.135 0.080 ;
        RECT 1.975 -0.080 2.135 0.080 ;
        RECT 1.975 -0.080 2.390 0.080 ;
        RECT 2.230 -0.080 2.390 0.080 ;
        RECT 2.230 -0.080 2.645 0.080 ;
        RECT 2.485 -0.080 2.645 0.080 ;
        RECT 2.485 -0.080 2.900 0.080 ;
        RECT 2.740 -0.080 2.900 0.080 ;
        RECT 2.740 -0.080 3.155 0.080 ;
        RECT 2.995 -0.080 3.155 0.080 ;
        RECT 2.995 -0.080 3.310 0.080 ;
        RECT 3.150 -0.080 3.310 0.080 ;
        RECT 3.150 -0.080 3.465 0.080 ;
        RECT 3.305 -0.080 3.465 0.080 ;
        RECT 3.305 -0.080 3.620 0.080 ;
        RECT 3.460 -0.080 3.620 0.080 ;
        RECT 3.460 -0.080 3.775 0.080 ;
        RECT 3.615 -0.080 3.775 0.080 ;
        RECT 3.615 -0.080 3.930 0.080 ;
        RECT 3.770 -0.080 3.930 0.080 ;
        RECT 3.770 -0.080 4.085 0.080 ;
        RECT 3.925 -0.080 4.085 0.080 ;
        RECT 3.925 -0.080 4.340 0.080 ;
        RECT 4.180 -0.080 4.340 0.080 ;
        RECT 4.180 -0.080 4.340 0.500 ;
        RECT 4.180 0.340 4.340 0.500 ;
        RECT 4.180 0.340 4.340 0.920 ;
        RECT 4.180 0.760 4.340 0.920 ;
        RECT 4.180 0.760 4.340 1.340 ;
        RECT 4.180 1.180 4.340 1.340 ;
        RECT 4.180 1.180 4.340 1.440 ;
    END
  END VSS
END drape_pal_inv_vpcb

END LIBRARY
