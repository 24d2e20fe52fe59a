VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpcb 0 0 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 1.180 0.850 1.340 ;
        RECT 0.690 1.180 0.850 1.760 ;
        RECT 0.690 1.550 0.850 1.810 ;
        RECT 0.690 1.600 0.850 1.760 ;
        RECT 0.815 1.155 1.585 1.365 ;
        RECT 1.665 1.970 1.825 2.230 ;
        RECT 1.665 2.020 1.825 2.180 ;
        RECT 1.665 2.020 2.080 2.180 ;
        RECT 1.920 2.020 2.080 2.180 ;
        RECT 1.920 2.020 2.335 2.180 ;
        RECT 2.175 2.020 2.335 2.180 ;
        RECT 2.175 2.020 2.590 2.180 ;
        RECT 2.430 2.020 2.590 2.180 ;
        RECT 2.430 2.020 2.845 2.180 ;
        RECT 2.685 1.970 2.845 2.230 ;
        RECT 2.685 2.020 2.845 2.180 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.415 2.545 2.625 ;
        RECT 2.175 2.390 2.335 2.650 ;
        RECT 2.175 2.440 2.335 2.600 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
        RECT 1.155 1.600 1.315 1.760 ;
        RECT 1.155 1.600 1.315 2.180 ;
        RECT 1.155 1.600 1.570 1.760 ;
        RECT 1.155 2.020 1.315 2.180 ;
        RECT 1.155 2.020 1.315 2.600 ;
        RECT 1.155 2.440 1.315 2.600 ;
        RECT 1.155 2.440 1.570 2.600 ;
        RECT 1.410 1.600 1.570 1.760 ;
        RECT 1.410 1.600 1.825 1.760 ;
        RECT 1.410 2.440 1.570 2.600 ;
        RECT 1.410 2.440 1.570 3.020 ;
        RECT 1.410 2.810 1.570 3.070 ;
        RECT 1.410 2.860 1.570 3.020 ;
        RECT 1.410 3.650 1.570 3.910 ;
        RECT 1.410 3.700 1.570 3.860 ;
        RECT 1.410 3.700 1.825 3.860 ;
        RECT 1.665 1.600 1.825 1.760 ;
        RECT 1.665 1.600 2.080 1.760 ;
        RECT 1.665 3.700 1.825 3.860 ;
        RECT 1.665 3.700 2.080 3.860 ;
        RECT 1.920 1.180 2.080 1.340 ;
        RECT 1.920 1.180 2.080 1.440 ;
        RECT 1.920 1.180 2.080 1.760 ;
        RECT 1.920 1.600 2.080 1.760 ;
        RECT 1.920 3.680 2.080 4.280 ;
        RECT 1.920 3.700 2.080 3.860 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 4.095 1.105 4.305 ;
        RECT 0.845 4.070 1.005 4.330 ;
        RECT 0.845 4.120 1.005 4.280 ;
        RECT 0.845 4.120 1.160 4.280 ;
        RECT 1.000 3.280 1.160 3.440 ;
        RECT 1.000 3.280 1.160 3.860 ;
        RECT 1.000 3.280 1.315 3.440 ;
        RECT 1.000 3.700 1.160 3.860 ;
        RECT 1.000 3.700 1.160 4.280 ;
        RECT 1.000 4.120 1.160 4.280 ;
        RECT 1.155 3.280 1.315 3.440 ;
        RECT 1.155 3.280 1.570 3.440 ;
        RECT 1.410 3.280 1.570 3.440 ;
        RECT 1.410 3.280 1.825 3.440 ;
        RECT 1.665 3.280 1.825 3.440 ;
        RECT 1.665 3.280 2.080 3.440 ;
        RECT 1.920 2.860 2.080 3.020 ;
        RECT 1.920 2.860 2.080 3.440 ;
        RECT 1.920 2.860 2.335 3.020 ;
        RECT 1.920 3.280 2.080 3.440 ;
        RECT 2.175 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.590 3.020 ;
        RECT 2.430 2.860 2.590 3.020 ;
        RECT 2.430 2.860 2.845 3.020 ;
        RECT 2.685 2.860 2.845 3.020 ;
        RECT 2.685 2.860 3.100 3.020 ;
        RECT 2.940 1.180 3.100 1.340 ;
        RECT 2.940 1.180 3.100 1.440 ;
        RECT 2.940 1.180 3.100 1.760 ;
        RECT 2.940 1.600 3.100 1.760 ;
        RECT 2.940 1.600 3.355 1.760 ;
        RECT 2.940 2.860 3.100 3.020 ;
        RECT 2.940 2.860 3.355 3.020 ;
        RECT 2.940 3.680 3.100 4.280 ;
        RECT 2.940 3.700 3.100 3.860 ;
        RECT 2.940 3.700 3.355 3.860 ;
        RECT 3.195 1.600 3.355 1.760 ;
        RECT 3.195 1.600 3.355 2.180 ;
        RECT 3.195 2.020 3.355 2.180 ;
        RECT 3.195 2.020 3.355 2.600 ;
        RECT 3.195 2.440 3.355 2.600 ;
        RECT 3.195 2.440 3.355 3.020 ;
        RECT 3.195 2.810 3.355 3.070 ;
        RECT 3.195 2.860 3.355 3.020 ;
        RECT 3.195 3.700 3.355 3.860 ;
        RECT 3.195 3.700 3.610 3.860 ;
        RECT 3.450 3.700 3.610 3.860 ;
        RECT 3.450 3.700 3.865 3.860 ;
        RECT 3.705 3.650 3.865 3.910 ;
        RECT 3.705 3.700 3.865 3.860 ;
    END
  END Y_N
  PIN VPCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.430 0.760 2.590 0.920 ;
        RECT 2.430 0.760 2.590 1.360 ;
        RECT 2.430 0.760 2.845 0.920 ;
        RECT 2.430 3.280 2.590 3.440 ;
        RECT 2.430 3.280 2.590 3.860 ;
        RECT 2.430 3.280 2.845 3.440 ;
        RECT 2.430 3.680 2.590 4.280 ;
        RECT 2.430 3.700 2.590 3.860 ;
        RECT 2.685 0.760 2.845 0.920 ;
        RECT 2.685 0.760 3.100 0.920 ;
        RECT 2.685 3.280 2.845 3.440 ;
        RECT 2.685 3.280 3.100 3.440 ;
        RECT 2.940 0.760 3.100 0.920 ;
        RECT 2.940 0.760 3.355 0.920 ;
        RECT 2.940 3.280 3.100 3.440 ;
        RECT 2.940 3.280 3.355 3.440 ;
        RECT 3.195 0.760 3.355 0.920 ;
        RECT 3.195 0.760 3.610 0.920 ;
        RECT 3.195 3.280 3.355 3.440 ;
        RECT 3.195 3.280 3.610 3.440 ;
        RECT 3.450 0.760 3.610 0.920 ;
        RECT 3.450 0.760 3.865 0.920 ;
        RECT 3.450 3.280 3.610 3.440 ;
        RECT 3.450 3.280 3.865 3.440 ;
        RECT 3.695 2.835 4.465 3.045 ;
        RECT 3.705 0.760 3.865 0.920 ;
        RECT 3.705 0.760 3.865 1.340 ;
        RECT 3.705 1.180 3.865 1.340 ;
        RECT 3.705 1.180 3.865 1.760 ;
        RECT 3.705 1.600 3.865 1.760 ;
        RECT 3.705 1.600 3.865 2.180 ;
        RECT 3.705 2.020 3.865 2.180 ;
        RECT 3.705 2.020 3.865 2.600 ;
        RECT 3.705 2.440 3.865 2.600 ;
        RECT 3.705 2.440 3.865 3.020 ;
        RECT 3.705 2.860 3.865 3.020 ;
        RECT 3.705 2.860 3.865 3.440 ;
        RECT 3.705 3.280 3.865 3.440 ;
    END
  END VPCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 5.280 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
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
        RECT 1.155 -0.080 1.570 0.080 ;
        RECT 1.410 -0.080 1.570 0.080 ;
        RECT 1.410 -0.080 1.825 0.080 ;
        RECT 1.665 -0.080 1.825 0.080 ;
        RECT 1.665 -0.080 2.080 0.080 ;
        RECT 1.920 -0.080 2.080 0.080 ;
        RECT 1.920 -0.080 2.335 0.080 ;
        RECT 2.175 -0.080 2.335 0.080 ;
        RECT 2.175 -0.080 2.590 0.080 ;
        RECT 2.430 -0.080 2.590 0.080 ;
        RECT 2.430 -0.080 2.845 0.080 ;
        RECT 2.685 -0.080 2.845 0.080 ;
        RECT 2.685 -0.080 3.100 0.080 ;
        RECT 2.940 -0.080 3.100 0.080 ;
        RECT 2.940 -0.080 3.355 0.080 ;
        RECT 3.195 -0.080 3.355 0.080 ;
        RECT 3.195 -0.080 3.610 0.080 ;
        RECT 3.450 -0.080 3.610 0.080 ;
        RECT 3.450 -0.080 3.865 0.080 ;
        RECT 3.705 -0.080 3.865 0.080 ;
        RECT 3.705 -0.080 4.020 0.080 ;
        RECT 3.860 -0.080 4.020 0.080 ;
        RECT 3.860 -0.080 4.175 0.080 ;
        RECT 4.015 -0.080 4.175 0.080 ;
        RECT 4.015 -0.080 4.330 0.080 ;
        RECT 4.170 -0.080 4.330 0.080 ;
        RECT 4.170 -0.080 4.485 0.080 ;
        RECT 4.325 -0.080 4.485 0.080 ;
        RECT 4.325 -0.080 4.740 0.080 ;
        RECT 4.580 -0.080 4.740 0.080 ;
        RECT 4.580 -0.080 4.740 0.500 ;
        RECT 4.580 0.340 4.740 0.500 ;
        RECT 4.580 0.340 4.740 0.920 ;
        RECT 4.580 0.760 4.740 0.920 ;
        RECT 4.580 0.760 4.740 1.340 ;
        RECT 4.580 1.180 4.740 1.340 ;
        RECT 4.580 1.180 4.740 1.440 ;
    END
  END VSS
END drape_pal_inv_vpcb

END LIBRARY
