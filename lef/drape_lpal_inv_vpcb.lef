VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_inv_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_inv_vpcb 0 0 ;
  SIZE 5.760 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 4.095 1.105 4.305 ;
        RECT 0.535 4.070 0.695 4.330 ;
        RECT 0.535 4.120 0.695 4.280 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 0.735 2.545 0.945 ;
        RECT 1.865 0.710 2.025 0.970 ;
        RECT 1.865 0.760 2.025 0.920 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 4.095 4.465 4.305 ;
        RECT 4.270 4.070 4.430 4.330 ;
        RECT 4.270 4.120 4.430 4.280 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 2.415 4.465 2.625 ;
        RECT 4.270 1.970 4.430 2.230 ;
        RECT 4.270 2.020 4.430 2.180 ;
        RECT 4.270 2.020 4.430 2.600 ;
        RECT 4.270 2.440 4.430 2.600 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 2.810 1.515 3.070 ;
        RECT 1.355 2.860 1.515 3.020 ;
        RECT 1.355 2.860 1.515 3.440 ;
        RECT 1.355 3.280 1.515 3.440 ;
        RECT 1.355 3.280 1.770 3.440 ;
        RECT 1.610 3.280 1.770 3.440 ;
        RECT 1.610 3.280 2.025 3.440 ;
        RECT 1.865 3.280 2.025 3.440 ;
        RECT 1.865 3.280 2.280 3.440 ;
        RECT 2.120 3.280 2.280 3.440 ;
        RECT 2.120 3.280 2.280 3.860 ;
        RECT 2.120 3.680 2.280 4.280 ;
        RECT 2.120 3.700 2.280 3.860 ;
        RECT 2.735 2.415 3.505 2.625 ;
        RECT 2.885 2.390 3.045 2.650 ;
        RECT 2.885 2.440 3.045 2.600 ;
        RECT 3.395 1.970 3.555 2.230 ;
        RECT 3.395 2.020 3.555 2.180 ;
        RECT 3.395 2.020 3.710 2.180 ;
        RECT 3.550 2.020 3.710 2.180 ;
        RECT 3.550 2.020 3.865 2.180 ;
        RECT 3.705 2.020 3.865 2.180 ;
        RECT 3.705 2.020 4.020 2.180 ;
        RECT 3.860 1.600 4.020 1.760 ;
        RECT 3.860 1.600 4.020 2.180 ;
        RECT 3.860 1.600 4.175 1.760 ;
        RECT 3.860 2.020 4.020 2.180 ;
        RECT 4.015 1.600 4.175 1.760 ;
        RECT 4.015 1.600 4.430 1.760 ;
        RECT 4.270 1.180 4.430 1.340 ;
        RECT 4.270 1.180 4.430 1.440 ;
        RECT 4.270 1.180 4.430 1.760 ;
        RECT 4.270 1.600 4.430 1.760 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.440 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
        RECT 0.790 1.600 0.950 2.180 ;
        RECT 0.790 2.020 0.950 2.180 ;
        RECT 0.790 2.020 0.950 2.600 ;
        RECT 0.790 2.440 0.950 2.600 ;
        RECT 0.790 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.360 2.600 ;
        RECT 1.200 2.440 1.360 2.600 ;
        RECT 1.200 2.440 1.515 2.600 ;
        RECT 1.355 2.440 1.515 2.600 ;
        RECT 1.355 2.440 1.770 2.600 ;
        RECT 1.610 2.440 1.770 2.600 ;
        RECT 1.610 2.440 2.025 2.600 ;
        RECT 1.775 2.415 2.545 2.625 ;
        RECT 1.865 2.440 2.025 2.600 ;
        RECT 1.865 2.440 2.025 3.020 ;
        RECT 1.865 2.810 2.025 3.070 ;
        RECT 1.865 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.280 3.020 ;
        RECT 2.120 2.860 2.280 3.020 ;
        RECT 2.120 2.860 2.535 3.020 ;
        RECT 2.375 2.860 2.535 3.020 ;
        RECT 2.375 2.860 2.790 3.020 ;
        RECT 2.630 2.860 2.790 3.020 ;
        RECT 2.630 2.860 2.790 3.440 ;
        RECT 2.630 3.280 2.790 3.440 ;
        RECT 2.630 3.280 2.790 3.860 ;
        RECT 2.630 3.680 2.790 4.280 ;
        RECT 2.630 3.700 2.790 3.860 ;
    END
  END Y_N
  PIN VPCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 2.835 4.465 3.045 ;
        RECT 4.015 2.810 4.175 3.070 ;
        RECT 4.015 2.860 4.175 3.020 ;
        RECT 5.290 0.490 5.450 1.430 ;
        RECT 5.290 1.180 5.450 1.340 ;
        RECT 5.290 1.180 5.450 1.760 ;
        RECT 5.290 1.600 5.450 1.760 ;
        RECT 5.290 1.600 5.450 2.180 ;
        RECT 5.290 2.020 5.450 2.180 ;
        RECT 5.290 2.020 5.450 2.600 ;
        RECT 5.290 2.440 5.450 2.600 ;
        RECT 5.290 2.440 5.450 3.020 ;
        RECT 5.290 2.810 5.450 3.070 ;
        RECT 5.290 2.860 5.450 3.020 ;
        RECT 5.290 2.860 5.450 3.440 ;
        RECT 5.290 3.280 5.450 3.440 ;
        RECT 5.290 3.280 5.450 3.860 ;
        RECT 5.290 3.610 5.450 4.550 ;
        RECT 5.290 3.700 5.450 3.860 ;
    END
  END VPCB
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
      RECT 0.280 0.760 0.440 1.340 ;
      RECT 0.280 0.760 0.440 1.360 ;
      RECT 0.280 0.760 0.695 0.920 ;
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
      RECT 0.535 0.760 0.695 0.920 ;
      RECT 0.535 0.760 0.950 0.920 ;
      RECT 0.535 3.700 0.695 3.860 ;
      RECT 0.535 3.700 0.950 3.860 ;
      RECT 0.790 0.760 0.950 0.920 ;
      RECT 0.790 0.760 1.205 0.920 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 1.205 3.860 ;
      RECT 1.045 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.360 0.920 ;
      RECT 1.045 3.700 1.205 3.860 ;
      RECT 1.045 3.700 1.360 3.860 ;
      RECT 1.200 0.760 1.360 0.920 ;
      RECT 1.200 0.760 1.360 1.340 ;
      RECT 1.200 1.180 1.360 1.340 ;
      RECT 1.200 1.180 1.515 1.340 ;
      RECT 1.200 3.700 1.360 3.860 ;
      RECT 1.200 3.700 1.515 3.860 ;
      RECT 1.355 1.180 1.515 1.340 ;
      RECT 1.355 1.180 1.770 1.340 ;
      RECT 1.355 3.700 1.515 3.860 ;
      RECT 1.355 3.700 1.770 3.860 ;
      RECT 1.610 1.180 1.770 1.340 ;
      RECT 1.610 1.180 2.025 1.340 ;
      RECT 1.610 3.680 1.770 4.280 ;
      RECT 1.610 3.700 1.770 3.860 ;
      RECT 1.865 1.180 2.025 1.340 ;
      RECT 1.865 1.180 2.280 1.340 ;
      RECT 2.120 1.180 2.280 1.340 ;
      RECT 2.120 1.180 2.280 1.760 ;
      RECT 2.120 1.600 2.280 1.760 ;
      RECT 2.120 1.600 2.280 2.180 ;
      RECT 2.120 2.020 2.280 2.180 ;
      RECT 2.120 2.020 2.535 2.180 ;
      RECT 2.375 2.020 2.535 2.180 ;
      RECT 2.375 2.020 2.790 2.180 ;
      RECT 2.630 2.020 2.790 2.180 ;
      RECT 2.630 2.020 3.045 2.180 ;
      RECT 2.885 1.600 3.045 1.760 ;
      RECT 2.885 1.600 3.045 2.180 ;
      RECT 2.885 1.600 3.300 1.760 ;
      RECT 2.885 2.020 3.045 2.180 ;
      RECT 3.140 1.600 3.300 1.760 ;
      RECT 3.140 1.600 3.555 1.760 ;
      RECT 3.140 3.680 3.300 4.280 ;
      RECT 3.140 3.700 3.300 3.860 ;
      RECT 3.140 3.700 3.555 3.860 ;
      RECT 3.395 1.180 3.555 1.340 ;
      RECT 3.395 1.180 3.555 1.760 ;
      RECT 3.395 1.180 3.710 1.340 ;
      RECT 3.395 1.600 3.555 1.760 ;
      RECT 3.395 3.700 3.555 3.860 ;
      RECT 3.395 3.700 3.710 3.860 ;
      RECT 3.550 1.180 3.710 1.340 ;
      RECT 3.550 1.180 3.865 1.340 ;
      RECT 3.550 3.700 3.710 3.860 ;
      RECT 3.550 3.700 3.865 3.860 ;
      RECT 3.705 1.180 3.865 1.340 ;
      RECT 3.705 1.180 4.020 1.340 ;
      RECT 3.705 3.700 3.865 3.860 ;
      RECT 3.705 3.700 4.020 3.860 ;
      RECT 3.860 0.760 4.020 0.920 ;
      RECT 3.860 0.760 4.020 1.340 ;
      RECT 3.860 0.760 4.175 0.920 ;
      RECT 3.860 1.180 4.020 1.340 ;
      RECT 3.860 3.700 4.020 3.860 ;
      RECT 3.860 3.700 4.175 3.860 ;
      RECT 4.015 0.760 4.175 0.920 ;
      RECT 4.015 0.760 4.430 0.920 ;
      RECT 4.015 3.700 4.175 3.860 ;
      RECT 4.015 3.700 4.430 3.860 ;
      RECT 4.270 0.760 4.430 0.920 ;
      RECT 4.270 0.760 4.685 0.920 ;
      RECT 4.270 3.700 4.430 3.860 ;
      RECT 4.270 3.700 4.685 3.860 ;
      RECT 4.525 0.760 4.685 0.920 ;
      RECT 4.525 0.760 4.940 0.920 ;
      RECT 4.525 3.700 4.685 3.860 ;
      RECT 4.525 3.700 4.940 3.860 ;
      RECT 4.780 0.760 4.940 0.920 ;
      RECT 4.780 0.760 4.940 1.340 ;
      RECT 4.780 0.760 4.940 1.360 ;
      RECT 4.780 1.180 4.940 1.340 ;
      RECT 4.780 1.180 4.940 1.760 ;
      RECT 4.780 1.600 4.940 1.760 ;
      RECT 4.780 1.600 4.940 2.180 ;
      RECT 4.780 2.020 4.940 2.180 ;
      RECT 4.780 2.020 4.940 2.600 ;
      RECT 4.780 2.440 4.940 2.600 ;
      RECT 4.780 2.440 4.940 3.020 ;
      RECT 4.780 2.860 4.940 3.020 ;
      RECT 4.780 2.860 4.940 3.440 ;
      RECT 4.780 3.280 4.940 3.440 ;
      RECT 4.780 3.280 4.940 3.860 ;
      RECT 4.780 3.610 4.940 4.550 ;
      RECT 4.780 3.700 4.940 3.860 ;
  END
END drape_lpal_inv_vpcb

END LIBRARY
