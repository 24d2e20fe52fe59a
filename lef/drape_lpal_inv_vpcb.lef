VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_inv_vpcb
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_inv_vpcb 0 0 ;
  SIZE 7.680 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 3.255 2.545 3.465 ;
        RECT 2.175 3.230 2.335 3.490 ;
        RECT 2.175 3.280 2.335 3.440 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.415 1.585 2.625 ;
        RECT 1.045 1.970 1.205 2.230 ;
        RECT 1.045 2.020 1.205 2.180 ;
        RECT 1.045 2.020 1.205 2.600 ;
        RECT 1.045 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.870 2.600 ;
        RECT 1.710 2.440 1.870 2.600 ;
        RECT 1.710 2.440 2.025 2.600 ;
        RECT 1.865 2.440 2.025 2.600 ;
        RECT 1.865 2.440 2.180 2.600 ;
        RECT 2.020 2.440 2.180 2.600 ;
        RECT 2.020 2.440 2.335 2.600 ;
        RECT 2.175 2.440 2.335 2.600 ;
        RECT 2.175 2.440 2.490 2.600 ;
        RECT 2.330 2.440 2.490 2.600 ;
        RECT 2.330 2.440 2.645 2.600 ;
        RECT 2.485 2.440 2.645 2.600 ;
        RECT 2.485 2.440 2.900 2.600 ;
        RECT 2.740 2.440 2.900 2.600 ;
        RECT 2.740 2.440 3.155 2.600 ;
        RECT 2.995 2.390 3.155 2.650 ;
        RECT 2.995 2.440 3.155 2.600 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 0.735 6.385 0.945 ;
        RECT 5.965 0.710 6.125 0.970 ;
        RECT 5.965 0.760 6.125 0.920 ;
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
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.440 ;
        RECT 1.300 1.180 1.460 1.760 ;
        RECT 1.300 1.600 1.460 1.760 ;
        RECT 1.300 1.600 1.715 1.760 ;
        RECT 1.555 1.600 1.715 1.760 ;
        RECT 1.555 1.600 1.715 2.180 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.870 2.180 ;
        RECT 1.710 1.970 1.870 2.230 ;
        RECT 1.710 2.020 1.870 2.180 ;
        RECT 1.710 3.650 1.870 3.910 ;
        RECT 1.710 3.700 1.870 3.860 ;
        RECT 1.710 3.700 1.870 4.280 ;
        RECT 1.710 4.120 1.870 4.280 ;
        RECT 1.710 4.120 2.025 4.280 ;
        RECT 1.865 4.120 2.025 4.280 ;
        RECT 1.865 4.120 2.180 4.280 ;
        RECT 2.020 4.120 2.180 4.280 ;
        RECT 2.020 4.120 2.335 4.280 ;
        RECT 2.175 4.120 2.335 4.280 ;
        RECT 2.175 4.120 2.490 4.280 ;
        RECT 2.330 4.120 2.490 4.280 ;
        RECT 2.330 4.120 2.645 4.280 ;
        RECT 2.485 4.120 2.645 4.280 ;
        RECT 2.485 4.120 2.900 4.280 ;
        RECT 2.740 4.120 2.900 4.280 ;
        RECT 2.740 4.120 3.155 4.280 ;
        RECT 2.995 4.120 3.155 4.280 ;
        RECT 2.995 4.120 3.310 4.280 ;
        RECT 3.150 4.120 3.310 4.280 ;
        RECT 3.150 4.120 3.465 4.280 ;
        RECT 3.305 4.120 3.465 4.280 ;
        RECT 3.305 4.120 3.620 4.280 ;
        RECT 3.460 4.120 3.620 4.280 ;
        RECT 3.460 4.120 3.775 4.280 ;
        RECT 3.615 4.120 3.775 4.280 ;
        RECT 3.615 4.120 3.930 4.280 ;
        RECT 3.695 4.095 4.465 4.305 ;
        RECT 3.770 4.120 3.930 4.280 ;
        RECT 3.770 4.120 4.085 4.280 ;
        RECT 3.925 4.120 4.085 4.280 ;
        RECT 3.925 4.120 4.340 4.280 ;
        RECT 4.180 4.070 4.340 4.330 ;
        RECT 4.180 4.120 4.340 4.280 ;
        RECT 5.660 2.020 5.920 2.180 ;
        RECT 5.710 2.020 5.870 2.180 ;
        RECT 5.710 2.020 6.125 2.180 ;
        RECT 5.965 2.020 6.125 2.180 ;
        RECT 5.965 2.020 6.380 2.180 ;
        RECT 6.220 2.020 6.380 2.180 ;
        RECT 6.220 2.020 6.635 2.180 ;
        RECT 6.475 2.020 6.635 2.180 ;
        RECT 6.475 2.020 6.890 2.180 ;
        RECT 6.730 2.020 6.890 2.180 ;
        RECT 6.730 2.020 7.145 2.180 ;
        RECT 6.985 2.020 7.145 2.180 ;
        RECT 6.985 2.020 7.400 2.180 ;
        RECT 7.240 1.180 7.400 1.340 ;
        RECT 7.240 1.180 7.400 1.440 ;
        RECT 7.240 1.180 7.400 1.760 ;
        RECT 7.240 1.600 7.400 1.760 ;
        RECT 7.240 1.600 7.400 2.180 ;
        RECT 7.240 2.020 7.400 2.180 ;
        RECT 7.240 2.020 7.400 2.600 ;
        RECT 7.240 2.440 7.400 2.600 ;
        RECT 7.240 2.440 7.400 3.020 ;
        RECT 7.240 2.860 7.400 3.020 ;
        RECT 7.240 2.860 7.400 3.440 ;
        RECT 7.240 3.280 7.400 3.440 ;
        RECT 7.240 3.280 7.400 3.860 ;
        RECT 7.240 3.700 7.400 3.860 ;
        RECT 7.240 3.700 7.400 4.280 ;
        RECT 7.240 4.100 7.400 4.360 ;
        RECT 7.240 4.120 7.400 4.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.180 1.180 4.340 1.340 ;
        RECT 4.180 1.180 4.340 1.440 ;
        RECT 4.180 1.180 4.340 1.760 ;
        RECT 4.180 1.600 4.340 1.760 ;
        RECT 4.180 1.600 4.595 1.760 ;
        RECT 4.435 1.600 4.595 1.760 ;
        RECT 4.435 1.600 4.850 1.760 ;
        RECT 4.690 1.600 4.850 1.760 ;
        RECT 4.690 1.600 5.105 1.760 ;
        RECT 4.690 4.070 4.850 4.330 ;
        RECT 4.690 4.120 4.850 4.280 ;
        RECT 4.690 4.120 5.105 4.280 ;
        RECT 4.945 1.600 5.105 1.760 ;
        RECT 4.945 1.600 5.360 1.760 ;
        RECT 4.945 4.120 5.105 4.280 ;
        RECT 4.945 4.120 5.360 4.280 ;
        RECT 5.150 2.440 5.410 2.600 ;
        RECT 5.200 1.180 5.360 1.340 ;
        RECT 5.200 1.180 5.360 1.440 ;
        RECT 5.200 1.180 5.360 1.760 ;
        RECT 5.200 1.600 5.360 1.760 ;
        RECT 5.200 1.600 5.360 2.180 ;
        RECT 5.200 2.020 5.360 2.180 ;
        RECT 5.200 2.020 5.360 2.600 ;
        RECT 5.200 2.440 5.360 2.600 ;
        RECT 5.200 2.440 5.615 2.600 ;
        RECT 5.200 4.100 5.360 4.360 ;
        RECT 5.200 4.120 5.360 4.280 ;
        RECT 5.455 2.440 5.615 2.600 ;
        RECT 5.455 2.440 5.870 2.600 ;
        RECT 5.710 2.440 5.870 2.600 ;
        RECT 5.710 2.440 6.125 2.600 ;
        RECT 5.965 2.440 6.125 2.600 ;
        RECT 5.965 2.440 6.380 2.600 ;
        RECT 6.095 2.415 6.865 2.625 ;
        RECT 6.220 2.440 6.380 2.600 ;
        RECT 6.220 2.440 6.635 2.600 ;
        RECT 6.475 2.440 6.635 2.600 ;
        RECT 6.475 2.440 6.890 2.600 ;
        RECT 6.680 2.440 6.940 2.600 ;
        RECT 6.730 2.440 6.890 2.600 ;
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
        RECT 1.300 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.715 3.020 ;
        RECT 1.555 2.860 1.870 3.020 ;
        RECT 1.710 2.860 1.870 3.020 ;
        RECT 1.710 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.025 3.020 ;
        RECT 1.865 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.180 3.020 ;
        RECT 2.020 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.335 3.020 ;
        RECT 2.175 2.860 2.490 3.020 ;
        RECT 2.330 2.860 2.490 3.020 ;
        RECT 2.330 2.860 2.645 3.020 ;
        RECT 2.485 2.860 2.645 3.020 ;
        RECT 2.485 2.860 2.900 3.020 ;
        RECT 2.740 2.860 2.900 3.020 ;
        RECT 2.740 2.860 3.155 3.020 ;
        RECT 2.995 2.860 3.155 3.020 ;
        RECT 2.995 2.860 3.310 3.020 ;
        RECT 3.150 2.860 3.310 3.020 ;
        RECT 3.150 2.860 3.465 3.020 ;
        RECT 3.305 2.860 3.465 3.020 ;
        RECT 3.305 2.860 3.620 3.020 ;
        RECT 3.460 2.860 3.620 3.020 ;
        RECT 3.460 2.860 3.775 3.020 ;
        RECT 3.615 2.860 3.775 3.020 ;
        RECT 3.615 2.860 3.930 3.020 ;
        RECT 3.770 2.860 3.930 3.020 ;
        RECT 3.770 2.860 4.085 3.020 ;
        RECT 3.925 2.860 4.085 3.020 ;
        RECT 3.925 2.860 4.340 3.020 ;
        RECT 4.180 2.860 4.340 3.020 ;
        RECT 4.180 2.860 4.340 3.440 ;
        RECT 4.180 3.280 4.340 3.440 ;
        RECT 4.180 3.280 4.595 3.440 ;
        RECT 4.435 3.280 4.595 3.440 ;
        RECT 4.435 3.280 4.850 3.440 ;
        RECT 4.690 3.280 4.850 3.440 ;
        RECT 4.690 3.280 5.105 3.440 ;
        RECT 4.945 3.280 5.105 3.440 ;
        RECT 4.945 3.280 5.360 3.440 ;
        RECT 5.200 3.280 5.360 3.440 ;
        RECT 5.200 3.280 5.615 3.440 ;
        RECT 5.455 3.280 5.615 3.440 ;
        RECT 5.455 3.280 5.870 3.440 ;
        RECT 5.710 3.280 5.870 3.440 ;
        RECT 5.710 3.280 6.125 3.440 ;
        RECT 5.965 3.280 6.125 3.440 ;
        RECT 5.965 3.280 6.380 3.440 ;
        RECT 6.220 3.280 6.380 3.440 ;
        RECT 6.220 3.280 6.380 3.860 ;
        RECT 6.220 3.620 6.380 4.560 ;
        RECT 6.220 3.700 6.380 3.860 ;
    END
  END VPCB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 7.680 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 2.485 -0.080 2.645 0.080 ;
        RECT 2.485 -0.080 2.645 0.500 ;
        RECT 2.485 -0.080 2.900 0.080 ;
        RECT 2.485 0.340 2.645 0.500 ;
        RECT 2.485 0.340 2.645 0.920 ;
        RECT 2.485 0.760 2.645 0.920 ;
        RECT 2.485 0.760 2.645 1.340 ;
        RECT 2.485 1.180 2.645 1.340 ;
        RECT 2.485 1.180 2.900 1.340 ;
        RECT 2.740 -0.080 2.900 0.080 ;
        RECT 2.740 -0.080 3.155 0.080 ;
        RECT 2.740 1.180 2.900 1.340 ;
        RECT 2.740 1.180 2.900 1.440 ;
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
        RECT 4.180 -0.080 4.595 0.080 ;
        RECT 4.435 -0.080 4.595 0.080 ;
        RECT 4.435 -0.080 4.850 0.080 ;
        RECT 4.690 -0.080 4.850 0.080 ;
        RECT 4.690 -0.080 5.105 0.080 ;
        RECT 4.945 -0.080 5.105 0.080 ;
        RECT 4.945 -0.080 5.360 0.080 ;
        RECT 5.200 -0.080 5.360 0.080 ;
        RECT 5.200 -0.080 5.615 0.080 ;
        RECT 5.455 -0.080 5.615 0.080 ;
        RECT 5.455 -0.080 5.870 0.080 ;
        RECT 5.710 -0.080 5.870 0.080 ;
        RECT 5.710 -0.080 6.125 0.080 ;
        RECT 5.965 -0.080 6.125 0.080 ;
        RECT 5.965 -0.080 6.380 0.080 ;
        RECT 6.220 -0.080 6.380 0.080 ;
        RECT 6.220 -0.080 6.635 0.080 ;
        RECT 6.220 1.180 6.380 1.340 ;
        RECT 6.220 1.180 6.380 1.440 ;
        RECT 6.220 1.180 6.635 1.340 ;
        RECT 6.475 -0.080 6.635 0.080 ;
        RECT 6.475 -0.080 6.890 0.080 ;
        RECT 6.475 1.180 6.635 1.340 ;
        RECT 6.475 1.180 6.890 1.340 ;
        RECT 6.730 -0.080 6.890 0.080 ;
        RECT 6.730 -0.080 6.890 0.500 ;
        RECT 6.730 0.340 6.890 0.500 ;
        RECT 6.730 0.340 6.890 0.920 ;
        RECT 6.730 0.760 6.890 0.920 ;
        RECT 6.730 0.760 6.890 1.340 ;
        RECT 6.730 1.180 6.890 1.340 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.680 0.950 0.940 ;
      RECT 0.790 0.760 0.950 0.920 ;
      RECT 0.790 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.715 0.920 ;
      RECT 1.555 0.760 1.715 0.920 ;
      RECT 1.555 0.760 1.870 0.920 ;
      RECT 1.710 0.760 1.870 0.920 ;
      RECT 1.710 0.760 2.025 0.920 ;
      RECT 1.865 0.760 2.025 0.920 ;
      RECT 1.865 0.760 2.025 1.340 ;
      RECT 1.865 1.180 2.025 1.340 ;
      RECT 1.865 1.180 2.180 1.340 ;
      RECT 2.020 1.180 2.180 1.340 ;
      RECT 2.020 1.180 2.180 1.760 ;
      RECT 2.020 1.600 2.180 1.760 ;
      RECT 2.020 1.600 2.335 1.760 ;
      RECT 2.175 1.600 2.335 1.760 ;
      RECT 2.175 1.600 2.490 1.760 ;
      RECT 2.330 1.600 2.490 1.760 ;
      RECT 2.330 1.600 2.645 1.760 ;
      RECT 2.485 1.600 2.645 1.760 ;
      RECT 2.485 1.600 2.645 2.180 ;
      RECT 2.485 2.020 2.645 2.180 ;
      RECT 2.485 2.020 2.900 2.180 ;
      RECT 2.740 2.020 2.900 2.180 ;
      RECT 2.740 2.020 3.155 2.180 ;
      RECT 2.995 2.020 3.155 2.180 ;
      RECT 2.995 2.020 3.310 2.180 ;
      RECT 3.150 2.020 3.310 2.180 ;
      RECT 3.150 2.020 3.465 2.180 ;
      RECT 3.305 2.020 3.465 2.180 ;
      RECT 3.305 2.020 3.620 2.180 ;
      RECT 3.460 2.020 3.620 2.180 ;
      RECT 3.460 2.020 3.775 2.180 ;
      RECT 3.615 2.020 3.775 2.180 ;
      RECT 3.615 2.020 3.930 2.180 ;
      RECT 3.770 0.760 3.930 0.920 ;
      RECT 3.770 0.760 3.930 1.340 ;
      RECT 3.770 0.760 4.085 0.920 ;
      RECT 3.770 1.180 3.930 1.340 ;
      RECT 3.770 1.180 3.930 1.760 ;
      RECT 3.770 1.600 3.930 1.760 ;
      RECT 3.770 1.600 3.930 2.180 ;
      RECT 3.770 2.020 3.930 2.180 ;
      RECT 3.770 2.020 3.930 2.600 ;
      RECT 3.770 2.020 4.085 2.180 ;
      RECT 3.770 2.390 3.930 2.650 ;
      RECT 3.770 2.440 3.930 2.600 ;
      RECT 3.770 3.230 3.930 3.490 ;
      RECT 3.770 3.280 3.930 3.440 ;
      RECT 3.770 3.280 3.930 3.860 ;
      RECT 3.770 3.700 3.930 3.860 ;
      RECT 3.770 3.700 4.085 3.860 ;
      RECT 3.925 0.760 4.085 0.920 ;
      RECT 3.925 0.760 4.340 0.920 ;
      RECT 3.925 2.020 4.085 2.180 ;
      RECT 3.925 2.020 4.340 2.180 ;
      RECT 3.925 3.700 4.085 3.860 ;
      RECT 3.925 3.700 4.340 3.860 ;
      RECT 4.180 0.760 4.340 0.920 ;
      RECT 4.180 0.760 4.595 0.920 ;
      RECT 4.180 2.020 4.340 2.180 ;
      RECT 4.180 2.020 4.340 2.600 ;
      RECT 4.180 2.440 4.340 2.600 ;
      RECT 4.180 2.440 4.595 2.600 ;
      RECT 4.180 3.700 4.340 3.860 ;
      RECT 4.180 3.700 4.595 3.860 ;
      RECT 4.435 0.760 4.595 0.920 ;
      RECT 4.435 0.760 4.850 0.920 ;
      RECT 4.435 2.440 4.595 2.600 ;
      RECT 4.435 2.440 4.850 2.600 ;
      RECT 4.435 3.700 4.595 3.860 ;
      RECT 4.435 3.700 4.850 3.860 ;
      RECT 4.690 0.680 4.850 0.940 ;
      RECT 4.690 0.760 4.850 0.920 ;
      RECT 4.690 2.440 4.850 2.600 ;
      RECT 4.690 2.440 4.850 3.020 ;
      RECT 4.690 2.860 4.850 3.020 ;
      RECT 4.690 2.860 5.105 3.020 ;
      RECT 4.690 3.700 4.850 3.860 ;
      RECT 4.690 3.700 5.105 3.860 ;
      RECT 4.945 2.860 5.105 3.020 ;
      RECT 4.945 2.860 5.360 3.020 ;
      RECT 4.945 3.700 5.105 3.860 ;
      RECT 4.945 3.700 5.360 3.860 ;
      RECT 5.200 2.860 5.360 3.020 ;
      RECT 5.200 2.860 5.615 3.020 ;
      RECT 5.200 3.700 5.360 3.860 ;
      RECT 5.200 3.700 5.615 3.860 ;
      RECT 5.455 2.860 5.615 3.020 ;
      RECT 5.455 2.860 5.870 3.020 ;
      RECT 5.455 3.700 5.615 3.860 ;
      RECT 5.455 3.700 5.870 3.860 ;
      RECT 5.710 2.860 5.870 3.020 ;
      RECT 5.710 2.860 6.125 3.020 ;
      RECT 5.710 3.700 5.870 3.860 ;
      RECT 5.710 3.700 5.870 4.280 ;
      RECT 5.710 4.100 5.870 4.360 ;
      RECT 5.710 4.120 5.870 4.280 ;
      RECT 5.965 2.860 6.125 3.020 ;
      RECT 5.965 2.860 6.380 3.020 ;
      RECT 6.220 2.860 6.380 3.020 ;
      RECT 6.220 2.860 6.635 3.020 ;
      RECT 6.475 2.860 6.635 3.020 ;
      RECT 6.475 2.860 6.890 3.020 ;
      RECT 6.730 2.860 6.890 3.020 ;
      RECT 6.730 2.860 6.890 3.440 ;
      RECT 6.730 3.280 6.890 3.440 ;
      RECT 6.730 3.280 6.890 3.860 ;
      RECT 6.730 3.700 6.890 3.860 ;
      RECT 6.730 3.700 6.890 4.280 ;
      RECT 6.730 4.100 6.890 4.360 ;
      RECT 6.730 4.120 6.890 4.280 ;
  END
END drape_lpal_inv_vpcb

END LIBRARY
