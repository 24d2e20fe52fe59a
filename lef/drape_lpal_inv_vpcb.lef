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
        RECT 6.095 3.675 6.865 3.885 ;
        RECT 6.220 3.650 6.380 3.910 ;
        RECT 6.220 3.700 6.380 3.860 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 3.675 5.905 3.885 ;
        RECT 5.345 3.650 5.505 3.910 ;
        RECT 5.345 3.700 5.505 3.860 ;
    END
  END A_N
  PIN MODE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.735 2.065 0.945 ;
        RECT 1.505 0.760 1.765 0.920 ;
        RECT 1.555 0.760 1.715 0.920 ;
    END
  END MODE
  PIN MODE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 2.415 7.345 2.625 ;
        RECT 6.730 1.970 6.890 2.230 ;
        RECT 6.730 2.020 6.890 2.180 ;
        RECT 6.730 2.020 6.890 2.600 ;
        RECT 6.730 2.440 6.890 2.600 ;
    END
  END MODE_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 2.020 1.255 2.180 ;
        RECT 1.045 2.020 1.205 2.180 ;
        RECT 1.045 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.460 2.180 ;
        RECT 1.300 2.020 1.715 2.180 ;
        RECT 1.555 1.600 1.715 1.760 ;
        RECT 1.555 1.600 1.715 2.180 ;
        RECT 1.555 1.600 1.970 1.760 ;
        RECT 1.555 2.020 1.715 2.180 ;
        RECT 1.775 1.155 2.545 1.365 ;
        RECT 1.810 1.180 1.970 1.340 ;
        RECT 1.810 1.180 1.970 1.760 ;
        RECT 1.810 1.180 2.225 1.340 ;
        RECT 1.810 1.600 1.970 1.760 ;
        RECT 1.810 3.700 1.970 3.860 ;
        RECT 1.810 3.700 1.970 4.280 ;
        RECT 1.810 3.700 2.225 3.860 ;
        RECT 1.810 4.100 1.970 4.360 ;
        RECT 1.810 4.120 1.970 4.280 ;
        RECT 2.065 1.180 2.225 1.340 ;
        RECT 2.065 1.180 2.480 1.340 ;
        RECT 2.065 3.700 2.225 3.860 ;
        RECT 2.065 3.700 2.480 3.860 ;
        RECT 2.320 1.180 2.480 1.340 ;
        RECT 2.320 1.180 2.480 1.440 ;
        RECT 2.320 1.180 2.480 1.760 ;
        RECT 2.320 1.600 2.480 1.760 ;
        RECT 2.320 1.600 2.735 1.760 ;
        RECT 2.320 3.700 2.480 3.860 ;
        RECT 2.320 3.700 2.735 3.860 ;
        RECT 2.575 1.600 2.735 1.760 ;
        RECT 2.575 1.600 2.735 2.180 ;
        RECT 2.575 2.020 2.735 2.180 ;
        RECT 2.575 2.020 2.735 2.600 ;
        RECT 2.575 2.390 2.735 2.650 ;
        RECT 2.575 2.440 2.735 2.600 ;
        RECT 2.575 3.700 2.735 3.860 ;
        RECT 2.575 3.700 2.990 3.860 ;
        RECT 2.830 3.650 2.990 3.910 ;
        RECT 2.830 3.700 2.990 3.860 ;
        RECT 3.595 2.810 3.755 3.070 ;
        RECT 3.595 2.860 3.755 3.020 ;
        RECT 3.595 2.860 3.910 3.020 ;
        RECT 3.750 2.860 3.910 3.020 ;
        RECT 3.750 2.860 4.065 3.020 ;
        RECT 3.905 2.860 4.065 3.020 ;
        RECT 3.905 2.860 4.220 3.020 ;
        RECT 4.060 2.860 4.220 3.020 ;
        RECT 4.060 2.860 4.375 3.020 ;
        RECT 4.215 2.860 4.375 3.020 ;
        RECT 4.215 2.860 4.530 3.020 ;
        RECT 4.370 2.860 4.530 3.020 ;
        RECT 4.370 2.860 4.685 3.020 ;
        RECT 4.525 2.860 4.685 3.020 ;
        RECT 4.525 2.860 4.940 3.020 ;
        RECT 4.780 2.860 4.940 3.020 ;
        RECT 4.780 2.860 5.195 3.020 ;
        RECT 5.035 2.860 5.195 3.020 ;
        RECT 5.035 2.860 5.350 3.020 ;
        RECT 5.190 2.860 5.350 3.020 ;
        RECT 5.190 2.860 5.505 3.020 ;
        RECT 5.345 2.860 5.505 3.020 ;
        RECT 5.345 2.860 5.660 3.020 ;
        RECT 5.500 2.860 5.660 3.020 ;
        RECT 5.500 2.860 5.815 3.020 ;
        RECT 5.655 2.440 5.815 2.600 ;
        RECT 5.655 2.440 5.815 3.020 ;
        RECT 5.655 2.440 5.970 2.600 ;
        RECT 5.655 2.860 5.815 3.020 ;
        RECT 5.810 2.440 5.970 2.600 ;
        RECT 5.810 2.440 6.125 2.600 ;
        RECT 5.965 2.020 6.125 2.180 ;
        RECT 5.965 2.020 6.125 2.600 ;
        RECT 5.965 2.020 6.380 2.180 ;
        RECT 5.965 2.440 6.125 2.600 ;
        RECT 6.220 1.180 6.380 1.340 ;
        RECT 6.220 1.180 6.380 1.440 ;
        RECT 6.220 1.180 6.380 1.760 ;
        RECT 6.220 1.600 6.380 1.760 ;
        RECT 6.220 1.600 6.380 2.180 ;
        RECT 6.220 2.020 6.380 2.180 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.180 0.440 1.340 ;
        RECT 0.280 1.180 0.440 1.440 ;
        RECT 0.280 1.180 0.440 1.760 ;
        RECT 0.280 1.600 0.440 1.760 ;
        RECT 0.280 1.600 0.440 2.180 ;
        RECT 0.280 2.020 0.440 2.180 ;
        RECT 0.280 2.020 0.695 2.180 ;
        RECT 0.280 2.440 0.440 2.600 ;
        RECT 0.280 2.440 0.440 3.020 ;
        RECT 0.280 2.440 0.695 2.600 ;
        RECT 0.280 2.860 0.440 3.020 ;
        RECT 0.280 2.860 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.440 ;
        RECT 0.280 3.280 0.440 3.860 ;
        RECT 0.280 3.700 0.440 3.860 ;
        RECT 0.280 3.700 0.440 4.280 ;
        RECT 0.280 4.100 0.440 4.360 ;
        RECT 0.280 4.120 0.440 4.280 ;
        RECT 0.535 2.020 0.695 2.180 ;
        RECT 0.535 2.020 0.695 2.600 ;
        RECT 0.535 2.440 0.695 2.600 ;
        RECT 0.535 2.440 0.950 2.600 ;
        RECT 0.790 2.440 0.950 2.600 ;
        RECT 0.790 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.205 2.600 ;
        RECT 1.045 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.460 2.600 ;
        RECT 1.300 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.715 2.600 ;
        RECT 1.555 2.440 1.970 2.600 ;
        RECT 1.810 2.440 1.970 2.600 ;
        RECT 1.810 2.440 2.225 2.600 ;
        RECT 2.015 2.440 2.275 2.600 ;
        RECT 2.065 2.440 2.225 2.600 ;
        RECT 2.065 2.440 2.225 3.020 ;
        RECT 2.065 2.860 2.225 3.020 ;
        RECT 2.065 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.480 3.020 ;
        RECT 2.320 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.735 3.020 ;
        RECT 2.575 2.860 2.990 3.020 ;
        RECT 2.830 2.860 2.990 3.020 ;
        RECT 2.830 2.860 3.245 3.020 ;
        RECT 3.085 2.440 3.245 2.600 ;
        RECT 3.085 2.440 3.245 3.020 ;
        RECT 3.085 2.440 3.500 2.600 ;
        RECT 3.085 2.860 3.245 3.020 ;
        RECT 3.340 1.180 3.500 1.340 ;
        RECT 3.340 1.180 3.500 1.440 ;
        RECT 3.340 1.180 3.500 1.760 ;
        RECT 3.340 1.600 3.500 1.760 ;
        RECT 3.340 1.600 3.755 1.760 ;
        RECT 3.340 2.440 3.500 2.600 ;
        RECT 3.340 2.440 3.755 2.600 ;
        RECT 3.595 1.600 3.755 1.760 ;
        RECT 3.595 1.600 3.755 2.180 ;
        RECT 3.595 2.020 3.755 2.180 ;
        RECT 3.595 2.020 3.755 2.600 ;
        RECT 3.595 2.440 3.755 2.600 ;
        RECT 3.595 2.440 3.910 2.600 ;
        RECT 3.695 2.415 4.465 2.625 ;
        RECT 3.750 2.440 3.910 2.600 ;
        RECT 3.750 2.440 4.065 2.600 ;
        RECT 3.905 2.440 4.065 2.600 ;
        RECT 3.905 2.440 4.220 2.600 ;
        RECT 4.060 2.390 4.220 2.650 ;
        RECT 4.060 2.440 4.220 2.600 ;
    END
  END Y_N
  PIN VPCB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 3.280 1.460 3.440 ;
        RECT 1.300 3.280 1.460 3.860 ;
        RECT 1.300 3.280 1.715 3.440 ;
        RECT 1.300 3.620 1.460 4.560 ;
        RECT 1.300 3.700 1.460 3.860 ;
        RECT 1.555 3.280 1.715 3.440 ;
        RECT 1.555 3.280 1.970 3.440 ;
        RECT 1.810 3.280 1.970 3.440 ;
        RECT 1.810 3.280 2.225 3.440 ;
        RECT 2.065 3.280 2.225 3.440 ;
        RECT 2.065 3.280 2.480 3.440 ;
        RECT 2.320 3.280 2.480 3.440 ;
        RECT 2.320 3.280 2.735 3.440 ;
        RECT 2.575 3.280 2.735 3.440 ;
        RECT 2.575 3.280 2.990 3.440 ;
        RECT 2.830 3.280 2.990 3.440 ;
        RECT 2.830 3.280 3.245 3.440 ;
        RECT 3.085 3.280 3.245 3.440 ;
        RECT 3.085 3.280 3.500 3.440 ;
        RECT 3.340 3.280 3.500 3.440 ;
        RECT 3.340 3.280 3.755 3.440 ;
        RECT 3.595 3.280 3.755 3.440 ;
        RECT 3.595 3.280 3.910 3.440 ;
        RECT 3.750 3.280 3.910 3.440 ;
        RECT 3.750 3.280 4.065 3.440 ;
        RECT 3.905 3.280 4.065 3.440 ;
        RECT 3.905 3.280 4.220 3.440 ;
        RECT 4.060 3.280 4.220 3.440 ;
        RECT 4.060 3.280 4.375 3.440 ;
        RECT 4.215 3.280 4.375 3.440 ;
        RECT 4.215 3.280 4.530 3.440 ;
        RECT 4.370 3.280 4.530 3.440 ;
        RECT 4.370 3.280 4.685 3.440 ;
        RECT 4.525 3.280 4.685 3.440 ;
        RECT 4.525 3.280 4.940 3.440 ;
        RECT 4.780 3.280 4.940 3.440 ;
        RECT 4.780 3.280 5.195 3.440 ;
        RECT 5.035 3.280 5.195 3.440 ;
        RECT 5.035 3.280 5.350 3.440 ;
        RECT 5.190 3.280 5.350 3.440 ;
        RECT 5.190 3.280 5.505 3.440 ;
        RECT 5.345 3.280 5.505 3.440 ;
        RECT 5.345 3.280 5.660 3.440 ;
        RECT 5.500 3.280 5.660 3.440 ;
        RECT 5.500 3.280 5.815 3.440 ;
        RECT 5.655 3.280 5.815 3.440 ;
        RECT 5.655 3.280 5.970 3.440 ;
        RECT 5.810 3.280 5.970 3.440 ;
        RECT 5.810 3.280 6.125 3.440 ;
        RECT 5.965 3.280 6.125 3.440 ;
        RECT 5.965 3.280 6.380 3.440 ;
        RECT 6.220 2.860 6.380 3.020 ;
        RECT 6.220 2.860 6.380 3.440 ;
        RECT 6.220 2.860 6.635 3.020 ;
        RECT 6.220 3.280 6.380 3.440 ;
        RECT 6.475 2.860 6.635 3.020 ;
        RECT 6.475 2.860 6.890 3.020 ;
        RECT 6.575 2.835 7.345 3.045 ;
        RECT 6.730 2.860 6.890 3.020 ;
        RECT 6.730 2.860 7.145 3.020 ;
        RECT 6.985 2.860 7.145 3.020 ;
        RECT 6.985 2.860 7.400 3.020 ;
        RECT 7.240 0.480 7.400 1.420 ;
        RECT 7.240 1.180 7.400 1.340 ;
        RECT 7.240 1.180 7.400 1.760 ;
        RECT 7.240 1.600 7.400 1.760 ;
        RECT 7.240 1.600 7.400 2.180 ;
        RECT 7.240 1.970 7.400 2.230 ;
        RECT 7.240 2.020 7.400 2.180 ;
        RECT 7.240 2.810 7.400 3.070 ;
        RECT 7.240 2.860 7.400 3.020 ;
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
        RECT 0.790 -0.080 0.950 0.080 ;
        RECT 0.790 -0.080 0.950 0.500 ;
        RECT 0.790 -0.080 1.205 0.080 ;
        RECT 0.790 0.340 0.950 0.500 ;
        RECT 0.790 0.340 0.950 0.920 ;
        RECT 0.790 0.760 0.950 0.920 ;
        RECT 0.790 0.760 0.950 1.340 ;
        RECT 0.790 1.180 0.950 1.340 ;
        RECT 0.790 1.180 1.205 1.340 ;
        RECT 1.045 -0.080 1.205 0.080 ;
        RECT 1.045 -0.080 1.460 0.080 ;
        RECT 1.045 1.180 1.205 1.340 ;
        RECT 1.045 1.180 1.460 1.340 ;
        RECT 1.300 -0.080 1.460 0.080 ;
        RECT 1.300 -0.080 1.715 0.080 ;
        RECT 1.300 1.180 1.460 1.340 ;
        RECT 1.300 1.180 1.460 1.440 ;
        RECT 1.555 -0.080 1.715 0.080 ;
        RECT 1.555 -0.080 1.970 0.080 ;
        RECT 1.810 -0.080 1.970 0.080 ;
        RECT 1.810 -0.080 2.225 0.080 ;
        RECT 2.065 -0.080 2.225 0.080 ;
        RECT 2.065 -0.080 2.480 0.080 ;
        RECT 2.320 -0.080 2.480 0.080 ;
        RECT 2.320 -0.080 2.735 0.080 ;
        RECT 2.575 -0.080 2.735 0.080 ;
        RECT 2.575 -0.080 2.990 0.080 ;
        RECT 2.830 -0.080 2.990 0.080 ;
        RECT 2.830 -0.080 3.245 0.080 ;
        RECT 3.085 -0.080 3.245 0.080 ;
        RECT 3.085 -0.080 3.500 0.080 ;
        RECT 3.340 -0.080 3.500 0.080 ;
        RECT 3.340 -0.080 3.755 0.080 ;
        RECT 3.595 -0.080 3.755 0.080 ;
        RECT 3.595 -0.080 3.910 0.080 ;
        RECT 3.750 -0.080 3.910 0.080 ;
        RECT 3.750 -0.080 4.065 0.080 ;
        RECT 3.905 -0.080 4.065 0.080 ;
        RECT 3.905 -0.080 4.220 0.080 ;
        RECT 4.060 -0.080 4.220 0.080 ;
        RECT 4.060 -0.080 4.375 0.080 ;
        RECT 4.215 -0.080 4.375 0.080 ;
        RECT 4.215 -0.080 4.530 0.080 ;
        RECT 4.370 -0.080 4.530 0.080 ;
        RECT 4.370 -0.080 4.685 0.080 ;
        RECT 4.525 -0.080 4.685 0.080 ;
        RECT 4.525 -0.080 4.685 0.500 ;
        RECT 4.525 0.340 4.685 0.500 ;
        RECT 4.525 0.340 4.685 0.920 ;
        RECT 4.525 0.760 4.685 0.920 ;
        RECT 4.525 0.760 4.685 1.340 ;
        RECT 4.525 1.180 4.685 1.340 ;
        RECT 4.525 1.180 4.940 1.340 ;
        RECT 4.780 1.180 4.940 1.340 ;
        RECT 4.780 1.180 4.940 1.440 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.790 2.860 0.950 3.020 ;
      RECT 0.790 2.860 0.950 3.440 ;
      RECT 0.790 2.860 1.205 3.020 ;
      RECT 0.790 3.280 0.950 3.440 ;
      RECT 0.790 3.280 0.950 3.860 ;
      RECT 0.790 3.700 0.950 3.860 ;
      RECT 0.790 3.700 0.950 4.280 ;
      RECT 0.790 4.100 0.950 4.360 ;
      RECT 0.790 4.120 0.950 4.280 ;
      RECT 1.045 2.860 1.205 3.020 ;
      RECT 1.045 2.860 1.460 3.020 ;
      RECT 1.300 2.860 1.460 3.020 ;
      RECT 1.300 2.860 1.715 3.020 ;
      RECT 1.555 2.810 1.715 3.070 ;
      RECT 1.555 2.860 1.715 3.020 ;
      RECT 2.320 4.100 2.480 4.360 ;
      RECT 2.320 4.120 2.480 4.280 ;
      RECT 2.320 4.120 2.735 4.280 ;
      RECT 2.575 4.120 2.735 4.280 ;
      RECT 2.575 4.120 2.990 4.280 ;
      RECT 2.830 0.680 2.990 0.940 ;
      RECT 2.830 0.760 2.990 0.920 ;
      RECT 2.830 0.760 3.245 0.920 ;
      RECT 2.830 4.120 2.990 4.280 ;
      RECT 2.830 4.120 3.245 4.280 ;
      RECT 3.085 0.760 3.245 0.920 ;
      RECT 3.085 0.760 3.500 0.920 ;
      RECT 3.085 4.120 3.245 4.280 ;
      RECT 3.085 4.120 3.500 4.280 ;
      RECT 3.290 3.700 3.550 3.860 ;
      RECT 3.340 0.760 3.500 0.920 ;
      RECT 3.340 0.760 3.755 0.920 ;
      RECT 3.340 3.700 3.500 3.860 ;
      RECT 3.340 3.700 3.500 4.280 ;
      RECT 3.340 4.120 3.500 4.280 ;
      RECT 3.340 4.120 3.755 4.280 ;
      RECT 3.595 0.760 3.755 0.920 ;
      RECT 3.595 0.760 3.910 0.920 ;
      RECT 3.595 4.120 3.755 4.280 ;
      RECT 3.595 4.120 3.910 4.280 ;
      RECT 3.750 0.760 3.910 0.920 ;
      RECT 3.750 0.760 3.910 1.340 ;
      RECT 3.750 1.180 3.910 1.340 ;
      RECT 3.750 1.180 4.065 1.340 ;
      RECT 3.750 4.120 3.910 4.280 ;
      RECT 3.750 4.120 4.065 4.280 ;
      RECT 3.905 1.180 4.065 1.340 ;
      RECT 3.905 1.180 4.220 1.340 ;
      RECT 3.905 4.120 4.065 4.280 ;
      RECT 3.905 4.120 4.220 4.280 ;
      RECT 4.060 1.180 4.220 1.340 ;
      RECT 4.060 1.180 4.220 1.760 ;
      RECT 4.060 1.600 4.220 1.760 ;
      RECT 4.060 1.600 4.375 1.760 ;
      RECT 4.060 4.120 4.220 4.280 ;
      RECT 4.060 4.120 4.375 4.280 ;
      RECT 4.215 1.600 4.375 1.760 ;
      RECT 4.215 1.600 4.530 1.760 ;
      RECT 4.215 4.120 4.375 4.280 ;
      RECT 4.215 4.120 4.530 4.280 ;
      RECT 4.370 1.600 4.530 1.760 ;
      RECT 4.370 1.600 4.685 1.760 ;
      RECT 4.370 4.120 4.530 4.280 ;
      RECT 4.370 4.120 4.685 4.280 ;
      RECT 4.525 1.600 4.685 1.760 ;
      RECT 4.525 1.600 4.685 2.180 ;
      RECT 4.525 2.020 4.685 2.180 ;
      RECT 4.525 2.020 4.940 2.180 ;
      RECT 4.525 4.120 4.685 4.280 ;
      RECT 4.525 4.120 4.940 4.280 ;
      RECT 4.730 2.440 4.990 2.600 ;
      RECT 4.780 2.020 4.940 2.180 ;
      RECT 4.780 2.020 4.940 2.600 ;
      RECT 4.780 2.020 5.195 2.180 ;
      RECT 4.780 2.440 4.940 2.600 ;
      RECT 4.780 3.650 4.940 3.910 ;
      RECT 4.780 3.700 4.940 3.860 ;
      RECT 4.780 3.700 4.940 4.280 ;
      RECT 4.780 4.120 4.940 4.280 ;
      RECT 5.035 2.020 5.195 2.180 ;
      RECT 5.035 2.020 5.350 2.180 ;
      RECT 5.190 2.020 5.350 2.180 ;
      RECT 5.190 2.020 5.505 2.180 ;
      RECT 5.345 1.180 5.505 1.340 ;
      RECT 5.345 1.180 5.505 1.760 ;
      RECT 5.345 1.180 5.660 1.340 ;
      RECT 5.345 1.600 5.505 1.760 ;
      RECT 5.345 1.600 5.505 2.180 ;
      RECT 5.345 2.020 5.505 2.180 ;
      RECT 5.500 1.180 5.660 1.340 ;
      RECT 5.500 1.180 5.815 1.340 ;
      RECT 5.655 1.180 5.815 1.340 ;
      RECT 5.655 1.180 5.970 1.340 ;
      RECT 5.810 0.760 5.970 0.920 ;
      RECT 5.810 0.760 5.970 1.340 ;
      RECT 5.810 0.760 6.125 0.920 ;
      RECT 5.810 1.180 5.970 1.340 ;
      RECT 5.965 0.760 6.125 0.920 ;
      RECT 5.965 0.760 6.380 0.920 ;
      RECT 6.220 0.760 6.380 0.920 ;
      RECT 6.220 0.760 6.635 0.920 ;
      RECT 6.475 0.760 6.635 0.920 ;
      RECT 6.475 0.760 6.890 0.920 ;
      RECT 6.730 0.480 6.890 1.420 ;
      RECT 6.730 0.760 6.890 0.920 ;
  END
END drape_lpal_inv_vpcb

END LIBRARY
