VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO drape_lpal_inv_vpc
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN drape_lpal_inv_vpc 0 0 ;
  SIZE 7.680 BY 5.040 ;
  SYMMETRY X Y ;
  SITE DrapeSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 3.255 5.425 3.465 ;
        RECT 4.835 2.390 4.995 2.650 ;
        RECT 4.835 2.440 4.995 2.600 ;
        RECT 4.835 2.440 4.995 3.020 ;
        RECT 4.835 2.860 4.995 3.020 ;
        RECT 4.835 2.860 4.995 3.440 ;
        RECT 4.835 3.280 4.995 3.440 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.015 2.020 4.175 2.180 ;
        RECT 4.015 2.020 4.175 2.600 ;
        RECT 4.015 2.020 4.330 2.180 ;
        RECT 4.015 2.440 4.175 2.600 ;
        RECT 4.015 2.440 4.175 3.020 ;
        RECT 4.015 2.860 4.175 3.020 ;
        RECT 4.015 2.860 4.175 3.440 ;
        RECT 4.015 3.280 4.175 3.440 ;
        RECT 4.015 3.280 4.175 3.860 ;
        RECT 4.015 3.700 4.175 3.860 ;
        RECT 4.170 1.970 4.330 2.230 ;
        RECT 4.170 2.020 4.330 2.180 ;
        RECT 4.175 3.675 4.945 3.885 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 2.415 6.865 2.625 ;
        RECT 6.165 2.390 6.325 2.650 ;
        RECT 6.165 2.440 6.325 2.600 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2.415 2.065 2.625 ;
        RECT 1.555 1.970 1.715 2.230 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.555 2.020 1.715 2.600 ;
        RECT 1.555 2.440 1.715 2.600 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.440 ;
        RECT 1.300 1.180 1.715 1.340 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.860 ;
        RECT 1.300 3.280 1.715 3.440 ;
        RECT 1.300 3.700 1.460 3.860 ;
        RECT 1.300 3.700 1.460 4.280 ;
        RECT 1.300 4.100 1.460 4.360 ;
        RECT 1.300 4.120 1.460 4.280 ;
        RECT 1.555 1.180 1.715 1.340 ;
        RECT 1.555 1.180 1.970 1.340 ;
        RECT 1.555 3.280 1.715 3.440 ;
        RECT 1.555 3.280 1.970 3.440 ;
        RECT 1.775 3.255 2.545 3.465 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 1.810 1.180 2.225 1.340 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 2.225 3.440 ;
        RECT 2.015 3.280 2.275 3.440 ;
        RECT 2.065 1.180 2.225 1.340 ;
        RECT 2.065 1.180 2.225 1.760 ;
        RECT 2.065 1.600 2.225 1.760 ;
        RECT 2.065 1.600 2.480 1.760 ;
        RECT 2.065 3.280 2.225 3.440 ;
        RECT 2.320 1.600 2.480 1.760 ;
        RECT 2.320 1.600 2.480 2.180 ;
        RECT 2.320 2.020 2.480 2.180 ;
        RECT 2.320 2.020 2.480 2.600 ;
        RECT 2.320 2.440 2.480 2.600 ;
        RECT 2.320 2.440 2.735 2.600 ;
        RECT 2.575 2.440 2.735 2.600 ;
        RECT 2.575 2.440 2.890 2.600 ;
        RECT 2.730 2.440 2.890 2.600 ;
        RECT 2.730 2.440 3.045 2.600 ;
        RECT 2.885 2.440 3.045 2.600 ;
        RECT 2.885 2.440 3.300 2.600 ;
        RECT 3.140 2.440 3.300 2.600 ;
        RECT 3.140 2.440 3.300 3.020 ;
        RECT 3.140 2.860 3.300 3.020 ;
        RECT 3.140 2.860 3.300 3.440 ;
        RECT 3.140 3.230 3.300 3.490 ;
        RECT 3.140 3.280 3.300 3.440 ;
        RECT 5.600 1.180 5.760 1.340 ;
        RECT 5.600 1.180 5.760 1.440 ;
        RECT 5.600 1.180 5.760 1.760 ;
        RECT 5.600 1.600 5.760 1.760 ;
        RECT 5.600 1.600 6.015 1.760 ;
        RECT 5.855 1.600 6.015 1.760 ;
        RECT 5.855 1.600 6.170 1.760 ;
        RECT 6.010 1.600 6.170 1.760 ;
        RECT 6.010 1.600 6.325 1.760 ;
        RECT 6.165 1.600 6.325 1.760 ;
        RECT 6.165 1.600 6.325 2.180 ;
        RECT 6.165 2.020 6.325 2.180 ;
        RECT 6.165 2.020 6.580 2.180 ;
        RECT 6.420 2.020 6.580 2.180 ;
        RECT 6.420 2.020 6.835 2.180 ;
        RECT 6.675 2.020 6.835 2.180 ;
        RECT 6.675 2.020 6.990 2.180 ;
        RECT 6.830 1.970 6.990 2.230 ;
        RECT 6.830 2.020 6.990 2.180 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 4.100 2.480 4.360 ;
        RECT 2.320 4.120 2.480 4.280 ;
        RECT 2.320 4.120 2.735 4.280 ;
        RECT 2.575 4.120 2.735 4.280 ;
        RECT 2.575 4.120 2.890 4.280 ;
        RECT 2.730 4.070 2.890 4.330 ;
        RECT 2.730 4.120 2.890 4.280 ;
        RECT 2.730 4.120 3.045 4.280 ;
        RECT 2.735 4.095 3.505 4.305 ;
        RECT 2.885 4.120 3.045 4.280 ;
        RECT 2.885 4.120 3.300 4.280 ;
        RECT 3.140 4.120 3.300 4.280 ;
        RECT 3.140 4.120 3.555 4.280 ;
        RECT 3.395 4.120 3.555 4.280 ;
        RECT 3.395 4.120 3.710 4.280 ;
        RECT 3.550 4.120 3.710 4.280 ;
        RECT 3.550 4.120 3.865 4.280 ;
        RECT 3.705 4.120 3.865 4.280 ;
        RECT 3.705 4.120 4.020 4.280 ;
        RECT 3.860 4.120 4.020 4.280 ;
        RECT 3.860 4.120 4.175 4.280 ;
        RECT 4.015 4.120 4.175 4.280 ;
        RECT 4.015 4.120 4.330 4.280 ;
        RECT 4.170 4.120 4.330 4.280 ;
        RECT 4.170 4.120 4.485 4.280 ;
        RECT 4.325 4.120 4.485 4.280 ;
        RECT 4.325 4.120 4.740 4.280 ;
        RECT 4.580 1.180 4.740 1.340 ;
        RECT 4.580 1.180 4.740 1.440 ;
        RECT 4.580 1.180 4.740 1.760 ;
        RECT 4.580 1.600 4.740 1.760 ;
        RECT 4.580 1.600 4.740 2.180 ;
        RECT 4.580 2.020 4.740 2.180 ;
        RECT 4.580 2.020 4.995 2.180 ;
        RECT 4.580 4.120 4.740 4.280 ;
        RECT 4.580 4.120 4.995 4.280 ;
        RECT 4.835 2.020 4.995 2.180 ;
        RECT 4.835 2.020 5.250 2.180 ;
        RECT 4.835 4.120 4.995 4.280 ;
        RECT 4.835 4.120 5.250 4.280 ;
        RECT 5.090 2.020 5.250 2.180 ;
        RECT 5.090 2.020 5.505 2.180 ;
        RECT 5.090 4.120 5.250 4.280 ;
        RECT 5.090 4.120 5.505 4.280 ;
        RECT 5.345 2.020 5.505 2.180 ;
        RECT 5.345 2.020 5.760 2.180 ;
        RECT 5.345 4.120 5.505 4.280 ;
        RECT 5.345 4.120 5.760 4.280 ;
        RECT 5.550 2.440 5.810 2.600 ;
        RECT 5.600 2.020 5.760 2.180 ;
        RECT 5.600 2.020 5.760 2.600 ;
        RECT 5.600 2.440 5.760 2.600 ;
        RECT 5.600 2.440 5.760 3.020 ;
        RECT 5.600 2.860 5.760 3.020 ;
        RECT 5.600 2.860 6.015 3.020 ;
        RECT 5.600 4.120 5.760 4.280 ;
        RECT 5.600 4.120 6.015 4.280 ;
        RECT 5.855 2.860 6.015 3.020 ;
        RECT 5.855 2.860 6.015 3.440 ;
        RECT 5.855 2.860 6.170 3.020 ;
        RECT 5.855 3.280 6.015 3.440 ;
        RECT 5.855 3.280 6.015 3.860 ;
        RECT 5.855 3.700 6.015 3.860 ;
        RECT 5.855 3.700 6.015 4.280 ;
        RECT 5.855 4.120 6.015 4.280 ;
        RECT 6.010 2.860 6.170 3.020 ;
        RECT 6.010 2.860 6.325 3.020 ;
        RECT 6.165 2.860 6.325 3.020 ;
        RECT 6.165 2.860 6.580 3.020 ;
        RECT 6.420 2.860 6.580 3.020 ;
        RECT 6.420 2.860 6.835 3.020 ;
        RECT 6.675 2.860 6.835 3.020 ;
        RECT 6.675 2.860 6.990 3.020 ;
        RECT 6.830 2.860 6.990 3.020 ;
        RECT 6.830 2.860 7.145 3.020 ;
        RECT 6.985 2.860 7.145 3.020 ;
        RECT 6.985 2.860 7.400 3.020 ;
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
    END
  END Y_N
  PIN VPC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 0.480 0.440 1.420 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.695 1.340 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.440 0.695 2.600 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.860 ;
        RECT 0.280 3.620 0.440 4.560 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.335 1.995 1.105 2.205 ;
        RECT 0.535 1.180 0.695 1.340 ;
        RECT 0.535 1.180 0.950 1.340 ;
        RECT 0.535 1.600 0.695 1.760 ;
        RECT 0.535 1.600 0.695 2.180 ;
        RECT 0.535 1.600 0.950 1.760 ;
        RECT 0.535 2.020 0.695 2.180 ;
        RECT 0.535 2.020 0.695 2.600 ;
        RECT 0.535 2.440 0.695 2.600 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.760 ;
        RECT 0.790 1.600 0.950 1.760 ;
    END
  END VPC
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
        RECT 3.140 -0.080 3.300 0.080 ;
        RECT 3.140 -0.080 3.300 0.500 ;
        RECT 3.140 -0.080 3.555 0.080 ;
        RECT 3.140 0.340 3.300 0.500 ;
        RECT 3.140 0.340 3.300 0.920 ;
        RECT 3.140 0.760 3.300 0.920 ;
        RECT 3.140 0.760 3.300 1.340 ;
        RECT 3.140 1.180 3.300 1.340 ;
        RECT 3.140 1.180 3.300 1.440 ;
        RECT 3.395 -0.080 3.555 0.080 ;
        RECT 3.395 -0.080 3.710 0.080 ;
        RECT 3.550 -0.080 3.710 0.080 ;
        RECT 3.550 -0.080 3.865 0.080 ;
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
        RECT 4.580 -0.080 4.995 0.080 ;
        RECT 4.835 -0.080 4.995 0.080 ;
        RECT 4.835 -0.080 5.250 0.080 ;
        RECT 5.090 -0.080 5.250 0.080 ;
        RECT 5.090 -0.080 5.505 0.080 ;
        RECT 5.345 -0.080 5.505 0.080 ;
        RECT 5.345 -0.080 5.760 0.080 ;
        RECT 5.600 -0.080 5.760 0.080 ;
        RECT 5.600 -0.080 6.015 0.080 ;
        RECT 5.855 -0.080 6.015 0.080 ;
        RECT 5.855 -0.080 6.170 0.080 ;
        RECT 6.010 -0.080 6.170 0.080 ;
        RECT 6.010 -0.080 6.170 0.500 ;
        RECT 6.010 0.340 6.170 0.500 ;
        RECT 6.010 0.340 6.170 0.920 ;
        RECT 6.010 0.760 6.170 0.920 ;
        RECT 6.010 0.760 6.170 1.340 ;
        RECT 6.010 1.180 6.170 1.340 ;
        RECT 6.010 1.180 6.325 1.340 ;
        RECT 6.165 1.180 6.325 1.340 ;
        RECT 6.165 1.180 6.580 1.340 ;
        RECT 6.420 1.180 6.580 1.340 ;
        RECT 6.420 1.180 6.580 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 0.680 0.950 0.940 ;
      RECT 0.790 0.760 0.950 0.920 ;
      RECT 0.790 0.760 1.205 0.920 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.440 ;
      RECT 0.790 2.860 1.205 3.020 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 0.950 4.280 ;
      RECT 0.790 4.100 0.950 4.360 ;
      RECT 0.790 4.120 0.950 4.280 ;
      RECT 1.045 0.760 1.205 0.920 ;
      RECT 1.045 0.760 1.460 0.920 ;
      RECT 1.045 2.860 1.205 3.020 ;
      RECT 1.045 2.860 1.460 3.020 ;
      RECT 1.300 0.760 1.460 0.920 ;
      RECT 1.300 0.760 1.715 0.920 ;
      RECT 1.300 2.860 1.460 3.020 ;
      RECT 1.300 2.860 1.715 3.020 ;
      RECT 1.555 0.760 1.715 0.920 ;
      RECT 1.555 0.760 1.970 0.920 ;
      RECT 1.555 2.860 1.715 3.020 ;
      RECT 1.555 2.860 1.970 3.020 ;
      RECT 1.810 0.760 1.970 0.920 ;
      RECT 1.810 0.760 2.225 0.920 ;
      RECT 1.810 2.860 1.970 3.020 ;
      RECT 1.810 2.860 2.225 3.020 ;
      RECT 1.810 3.700 1.970 3.860 ;
      RECT 1.810 3.700 1.970 4.280 ;
      RECT 1.810 3.700 2.225 3.860 ;
      RECT 1.810 4.100 1.970 4.360 ;
      RECT 1.810 4.120 1.970 4.280 ;
      RECT 2.065 0.760 2.225 0.920 ;
      RECT 2.065 0.760 2.480 0.920 ;
      RECT 2.065 2.860 2.225 3.020 ;
      RECT 2.065 2.860 2.480 3.020 ;
      RECT 2.065 3.700 2.225 3.860 ;
      RECT 2.065 3.700 2.480 3.860 ;
      RECT 2.320 0.760 2.480 0.920 ;
      RECT 2.320 0.760 2.735 0.920 ;
      RECT 2.320 2.860 2.480 3.020 ;
      RECT 2.320 2.860 2.735 3.020 ;
      RECT 2.320 3.700 2.480 3.860 ;
      RECT 2.320 3.700 2.735 3.860 ;
      RECT 2.575 0.760 2.735 0.920 ;
      RECT 2.575 0.760 2.735 1.340 ;
      RECT 2.575 1.180 2.735 1.340 ;
      RECT 2.575 1.180 2.890 1.340 ;
      RECT 2.575 2.860 2.735 3.020 ;
      RECT 2.575 2.860 2.890 3.020 ;
      RECT 2.575 3.700 2.735 3.860 ;
      RECT 2.575 3.700 2.890 3.860 ;
      RECT 2.730 1.180 2.890 1.340 ;
      RECT 2.730 1.180 2.890 1.760 ;
      RECT 2.730 1.600 2.890 1.760 ;
      RECT 2.730 1.600 3.045 1.760 ;
      RECT 2.730 2.860 2.890 3.020 ;
      RECT 2.730 2.860 2.890 3.440 ;
      RECT 2.730 3.280 2.890 3.440 ;
      RECT 2.730 3.280 2.890 3.860 ;
      RECT 2.730 3.700 2.890 3.860 ;
      RECT 2.730 3.700 3.045 3.860 ;
      RECT 2.885 1.600 3.045 1.760 ;
      RECT 2.885 1.600 3.045 2.180 ;
      RECT 2.885 2.020 3.045 2.180 ;
      RECT 2.885 2.020 3.300 2.180 ;
      RECT 2.885 3.700 3.045 3.860 ;
      RECT 2.885 3.700 3.300 3.860 ;
      RECT 3.140 2.020 3.300 2.180 ;
      RECT 3.140 2.020 3.555 2.180 ;
      RECT 3.140 3.700 3.300 3.860 ;
      RECT 3.140 3.700 3.555 3.860 ;
      RECT 3.395 2.020 3.555 2.180 ;
      RECT 3.395 2.020 3.710 2.180 ;
      RECT 3.395 3.700 3.555 3.860 ;
      RECT 3.395 3.700 3.710 3.860 ;
      RECT 3.550 1.600 3.710 1.760 ;
      RECT 3.550 1.600 3.710 2.180 ;
      RECT 3.550 1.600 3.865 1.760 ;
      RECT 3.550 2.020 3.710 2.180 ;
      RECT 3.550 2.020 3.710 2.600 ;
      RECT 3.550 2.440 3.710 2.600 ;
      RECT 3.550 2.440 3.710 3.020 ;
      RECT 3.550 2.860 3.710 3.020 ;
      RECT 3.550 2.860 3.710 3.440 ;
      RECT 3.550 3.280 3.710 3.440 ;
      RECT 3.550 3.280 3.710 3.860 ;
      RECT 3.550 3.700 3.710 3.860 ;
      RECT 3.705 1.600 3.865 1.760 ;
      RECT 3.705 1.600 4.020 1.760 ;
      RECT 3.860 1.600 4.020 1.760 ;
      RECT 3.860 1.600 4.175 1.760 ;
      RECT 4.015 1.600 4.175 1.760 ;
      RECT 4.015 1.600 4.330 1.760 ;
      RECT 4.170 0.760 4.330 0.920 ;
      RECT 4.170 0.760 4.330 1.340 ;
      RECT 4.170 0.760 4.485 0.920 ;
      RECT 4.170 1.180 4.330 1.340 ;
      RECT 4.170 1.180 4.330 1.760 ;
      RECT 4.170 1.600 4.330 1.760 ;
      RECT 4.325 0.760 4.485 0.920 ;
      RECT 4.325 0.760 4.740 0.920 ;
      RECT 4.580 0.760 4.740 0.920 ;
      RECT 4.580 0.760 4.995 0.920 ;
      RECT 4.835 0.760 4.995 0.920 ;
      RECT 4.835 0.760 5.250 0.920 ;
      RECT 5.090 0.680 5.250 0.940 ;
      RECT 5.090 0.760 5.250 0.920 ;
  END
END drape_lpal_inv_vpc

END LIBRARY
