VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_pal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_pal_inv_vpc 0 0 ;
  SIZE 5.280 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.195 4.070 3.355 4.330 ;
        RECT 3.195 4.120 3.355 4.280 ;
        RECT 3.195 4.120 3.510 4.280 ;
        RECT 3.350 4.120 3.510 4.280 ;
        RECT 3.350 4.120 3.665 4.280 ;
        RECT 3.505 4.120 3.665 4.280 ;
        RECT 3.505 4.120 3.820 4.280 ;
        RECT 3.660 4.120 3.820 4.280 ;
        RECT 3.660 4.120 3.975 4.280 ;
        RECT 3.815 4.120 3.975 4.280 ;
        RECT 3.815 4.120 4.130 4.280 ;
        RECT 3.970 4.120 4.130 4.280 ;
        RECT 3.970 4.120 4.285 4.280 ;
        RECT 4.125 4.120 4.285 4.280 ;
        RECT 4.125 4.120 4.540 4.280 ;
        RECT 4.175 3.255 4.945 3.465 ;
        RECT 4.380 3.280 4.540 3.440 ;
        RECT 4.380 3.280 4.540 3.860 ;
        RECT 4.380 3.280 4.795 3.440 ;
        RECT 4.380 3.700 4.540 3.860 ;
        RECT 4.380 3.700 4.540 4.280 ;
        RECT 4.380 4.120 4.540 4.280 ;
        RECT 4.635 2.390 4.795 2.650 ;
        RECT 4.635 2.440 4.795 2.600 ;
        RECT 4.635 2.440 4.795 3.020 ;
        RECT 4.635 2.860 4.795 3.020 ;
        RECT 4.635 2.860 4.795 3.440 ;
        RECT 4.635 3.280 4.795 3.440 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 2.415 3.505 2.625 ;
        RECT 3.195 2.390 3.355 2.650 ;
        RECT 3.195 2.440 3.355 2.600 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.000 4.070 1.160 4.330 ;
        RECT 1.000 4.120 1.160 4.280 ;
        RECT 1.000 4.120 1.315 4.280 ;
        RECT 1.155 1.600 1.315 1.760 ;
        RECT 1.155 1.600 1.315 2.180 ;
        RECT 1.155 1.600 1.570 1.760 ;
        RECT 1.155 2.020 1.315 2.180 ;
        RECT 1.155 2.020 1.315 2.600 ;
        RECT 1.155 2.390 1.315 2.650 ;
        RECT 1.155 2.440 1.315 2.600 ;
        RECT 1.155 4.120 1.315 4.280 ;
        RECT 1.155 4.120 1.570 4.280 ;
        RECT 1.410 1.600 1.570 1.760 ;
        RECT 1.410 1.600 1.825 1.760 ;
        RECT 1.410 3.680 1.570 4.280 ;
        RECT 1.410 4.120 1.570 4.280 ;
        RECT 1.665 1.600 1.825 1.760 ;
        RECT 1.665 1.600 2.080 1.760 ;
        RECT 1.920 1.180 2.080 1.340 ;
        RECT 1.920 1.180 2.080 1.440 ;
        RECT 1.920 1.180 2.080 1.760 ;
        RECT 1.920 1.600 2.080 1.760 ;
        RECT 2.685 3.230 2.845 3.490 ;
        RECT 2.685 3.280 2.845 3.440 ;
        RECT 2.735 3.255 3.505 3.465 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 3.675 1.105 3.885 ;
        RECT 0.535 3.650 0.695 3.910 ;
        RECT 0.535 3.700 0.695 3.860 ;
        RECT 0.535 3.700 0.850 3.860 ;
        RECT 0.690 3.700 0.850 3.860 ;
        RECT 0.690 3.700 1.005 3.860 ;
        RECT 0.845 3.700 1.005 3.860 ;
        RECT 0.845 3.700 1.160 3.860 ;
        RECT 1.000 3.280 1.160 3.440 ;
        RECT 1.000 3.280 1.160 3.860 ;
        RECT 1.000 3.280 1.315 3.440 ;
        RECT 1.000 3.700 1.160 3.860 ;
        RECT 1.155 2.860 1.315 3.020 ;
        RECT 1.155 2.860 1.315 3.440 ;
        RECT 1.155 2.860 1.570 3.020 ;
        RECT 1.155 3.280 1.315 3.440 ;
        RECT 1.410 2.860 1.570 3.020 ;
        RECT 1.410 2.860 1.825 3.020 ;
        RECT 1.665 2.020 1.825 2.180 ;
        RECT 1.665 2.020 1.825 2.600 ;
        RECT 1.665 2.020 2.080 2.180 ;
        RECT 1.665 2.440 1.825 2.600 ;
        RECT 1.665 2.440 1.825 3.020 ;
        RECT 1.665 2.860 1.825 3.020 ;
        RECT 1.920 2.020 2.080 2.180 ;
        RECT 1.920 2.020 2.335 2.180 ;
        RECT 2.175 2.020 2.335 2.180 ;
        RECT 2.175 2.020 2.590 2.180 ;
        RECT 2.430 2.020 2.590 2.180 ;
        RECT 2.430 2.020 2.845 2.180 ;
        RECT 2.430 3.680 2.590 4.280 ;
        RECT 2.430 3.700 2.590 3.860 ;
        RECT 2.430 3.700 2.845 3.860 ;
        RECT 2.685 2.020 2.845 2.180 ;
        RECT 2.685 2.020 3.100 2.180 ;
        RECT 2.685 3.700 2.845 3.860 ;
        RECT 2.685 3.700 3.100 3.860 ;
        RECT 2.940 1.180 3.100 1.340 ;
        RECT 2.940 1.180 3.100 1.440 ;
        RECT 2.940 1.180 3.100 1.760 ;
        RECT 2.940 1.600 3.100 1.760 ;
        RECT 2.940 1.600 3.100 2.180 ;
        RECT 2.940 2.020 3.100 2.180 ;
        RECT 2.940 2.020 3.355 2.180 ;
        RECT 2.940 3.700 3.100 3.860 ;
        RECT 2.940 3.700 3.355 3.860 ;
        RECT 3.195 2.020 3.355 2.180 ;
        RECT 3.195 2.020 3.510 2.180 ;
        RECT 3.195 3.700 3.355 3.860 ;
        RECT 3.195 3.700 3.510 3.860 ;
        RECT 3.350 2.020 3.510 2.180 ;
        RECT 3.350 2.020 3.665 2.180 ;
        RECT 3.350 3.700 3.510 3.860 ;
        RECT 3.350 3.700 3.665 3.860 ;
        RECT 3.505 2.020 3.665 2.180 ;
        RECT 3.505 2.020 3.820 2.180 ;
        RECT 3.505 3.700 3.665 3.860 ;
        RECT 3.505 3.700 3.820 3.860 ;
        RECT 3.660 1.970 3.820 2.230 ;
        RECT 3.660 2.020 3.820 2.180 ;
        RECT 3.660 3.650 3.820 3.910 ;
        RECT 3.660 3.700 3.820 3.860 ;
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.920 3.280 2.080 3.440 ;
        RECT 1.920 3.280 2.080 3.860 ;
        RECT 1.920 3.280 2.335 3.440 ;
        RECT 1.920 3.680 2.080 4.280 ;
        RECT 1.920 3.700 2.080 3.860 ;
        RECT 2.175 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.335 3.440 ;
        RECT 2.175 2.860 2.590 3.020 ;
        RECT 2.175 3.280 2.335 3.440 ;
        RECT 2.430 0.760 2.590 0.920 ;
        RECT 2.430 0.760 2.590 1.360 ;
        RECT 2.430 0.760 2.845 0.920 ;
        RECT 2.430 2.860 2.590 3.020 ;
        RECT 2.430 2.860 2.845 3.020 ;
        RECT 2.685 0.760 2.845 0.920 ;
        RECT 2.685 0.760 3.100 0.920 ;
        RECT 2.685 2.860 2.845 3.020 ;
        RECT 2.685 2.860 3.100 3.020 ;
        RECT 2.940 0.760 3.100 0.920 ;
        RECT 2.940 0.760 3.355 0.920 ;
        RECT 2.940 2.860 3.100 3.020 ;
        RECT 2.940 2.860 3.355 3.020 ;
        RECT 3.195 0.760 3.355 0.920 ;
        RECT 3.195 0.760 3.510 0.920 ;
        RECT 3.195 2.860 3.355 3.020 ;
        RECT 3.195 2.860 3.510 3.020 ;
        RECT 3.350 0.760 3.510 0.920 ;
        RECT 3.350 0.760 3.510 1.340 ;
        RECT 3.350 1.180 3.510 1.340 ;
        RECT 3.350 1.180 3.510 1.760 ;
        RECT 3.350 1.600 3.510 1.760 ;
        RECT 3.350 1.600 3.665 1.760 ;
        RECT 3.350 2.860 3.510 3.020 ;
        RECT 3.350 2.860 3.665 3.020 ;
        RECT 3.505 1.600 3.665 1.760 ;
        RECT 3.505 1.600 3.820 1.760 ;
        RECT 3.505 2.860 3.665 3.020 ;
        RECT 3.505 2.860 3.820 3.020 ;
        RECT 3.660 1.600 3.820 1.760 ;
        RECT 3.660 1.600 3.975 1.760 ;
        RECT 3.660 2.860 3.820 3.020 ;
        RECT 3.660 2.860 3.975 3.020 ;
        RECT 3.815 1.600 3.975 1.760 ;
        RECT 3.815 1.600 4.130 1.760 ;
        RECT 3.815 2.860 3.975 3.020 ;
        RECT 3.815 2.860 4.130 3.020 ;
        RECT 3.970 1.600 4.130 1.760 ;
        RECT 3.970 1.600 4.285 1.760 ;
        RECT 3.970 2.860 4.130 3.020 ;
        RECT 3.970 2.860 4.285 3.020 ;
        RECT 4.125 1.600 4.285 1.760 ;
        RECT 4.125 1.600 4.285 2.180 ;
        RECT 4.125 2.020 4.285 2.180 ;
        RECT 4.125 2.020 4.285 2.600 ;
        RECT 4.125 2.440 4.285 2.600 ;
        RECT 4.125 2.440 4.285 3.020 ;
        RECT 4.125 2.860 4.285 3.020 ;
        RECT 4.175 1.995 4.945 2.205 ;
    END
  END VPC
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
        RECT 3.195 -0.080 3.510 0.080 ;
        RECT 3.350 -0.080 3.510 0.080 ;
        RECT 3.350 -0.080 3.665 0.080 ;
        RECT 3.505 -0.080 3.665 0.080 ;
        RECT 3.505 -0.080 3.820 0.080 ;
        RECT 3.660 -0.080 3.820 0.080 ;
        RECT 3.660 -0.080 3.975 0.080 ;
        RECT 3.815 -0.080 3.975 0.080 ;
        RECT 3.815 -0.080 4.130 0.080 ;
        RECT 3.970 -0.080 4.130 0.080 ;
        RECT 3.970 -0.080 4.285 0.080 ;
        RECT 4.125 -0.080 4.285 0.080 ;
        RECT 4.125 -0.080 4.540 0.080 ;
        RECT 4.380 -0.080 4.540 0.080 ;
        RECT 4.380 -0.080 4.540 0.500 ;
        RECT 4.380 0.340 4.540 0.500 ;
        RECT 4.380 0.340 4.540 0.920 ;
        RECT 4.380 0.760 4.540 0.920 ;
        RECT 4.380 0.760 4.540 1.340 ;
        RECT 4.380 1.180 4.540 1.340 ;
        RECT 4.380 1.180 4.540 1.440 ;
    END
  END VSS
END drape_pal_inv_vpc

END LIBRARY
