/* Written by char/characterise.py from ngspice runs on the extracted cells; do not edit */
library (drape_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (drape_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : drape_slow_1p08V_125C;
  lu_table_template (delay_cmos) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (energy_cmos) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.3, 0.8, 2");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  lu_table_template (delay_clock) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.24");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  power_lut_template (energy_clock) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10.24");
    index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
  }
  lu_table_template (delay_data) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 2, 10.24");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (energy_data) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 2, 10.24");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (drape_buf_1) {
    area : 9.6768;
    cell_leakage_power : 500.61;
    leakage_power () {
      value : 513.368;
      when : "!A";
    }
    leakage_power () {
      value : 487.851;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0753817, 0.0971819, 0.171057, 0.364047, 0.797469", \
            "0.1115, 0.13295, 0.206993, 0.400374, 0.833952", \
            "0.182067, 0.204782, 0.278845, 0.472131, 0.905846", \
            "0.283851, 0.312948, 0.38859, 0.581506, 1.01467", \
            "0.421688, 0.463483, 0.551724, 0.743382, 1.17578" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0266115, 0.0529589, 0.15564, 0.431293, 1.05174", \
            "0.026847, 0.0530516, 0.155642, 0.431293, 1.05174", \
            "0.0348915, 0.0573787, 0.15653, 0.431295, 1.05174", \
            "0.0556821, 0.0738676, 0.162054, 0.433487, 1.05228", \
            "0.0908528, 0.111205, 0.182508, 0.439203, 1.05572" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0774558, 0.0960505, 0.153428, 0.300595, 0.630566", \
            "0.112553, 0.131044, 0.188711, 0.336084, 0.666127", \
            "0.179277, 0.19988, 0.259096, 0.406365, 0.73638", \
            "0.268286, 0.294982, 0.358431, 0.506285, 0.836226", \
            "0.374566, 0.412123, 0.489751, 0.639288, 0.968321" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.024296, 0.0429727, 0.114969, 0.311331, 0.754331", \
            "0.0246075, 0.0431582, 0.114987, 0.311331, 0.754331", \
            "0.0333477, 0.049459, 0.11728, 0.311453, 0.754331", \
            "0.0538958, 0.0677386, 0.126663, 0.315854, 0.755905", \
            "0.0887937, 0.104289, 0.152841, 0.32505, 0.760997" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00325086, 0.00342508, 0.00355002, 0.00355613, 0.00352038", \
            "0.00303705, 0.00316142, 0.00332485, 0.00340783, 0.00344207", \
            "0.00299909, 0.00308274, 0.00323667, 0.0033562, 0.0034121", \
            "0.00340222, 0.0034344, 0.0035436, 0.00367081, 0.00375714", \
            "0.0047784, 0.00472732, 0.00476045, 0.00485882, 0.00495498" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00634855, 0.00651015, 0.00661034, 0.00664171, 0.0066742", \
            "0.00607848, 0.00621872, 0.00636305, 0.00641153, 0.0064152", \
            "0.00606026, 0.00615639, 0.00631723, 0.00641881, 0.00645916", \
            "0.0064525, 0.00648443, 0.00660759, 0.00673216, 0.00680031", \
            "0.00781061, 0.00773868, 0.00777447, 0.00788056, 0.00796689" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00271299;
      rise_capacitance : 0.00271284;
      fall_capacitance : 0.00271314;
    }
  }
  cell (drape_domino_buf) {
    area : 14.5152;
    cell_leakage_power : 470.821;
    leakage_power () {
      value : 440.865;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 537.998;
      when : "!A&CLK";
    }
    leakage_power () {
      value : 523.527;
      when : "A&!CLK";
    }
    leakage_power () {
      value : 380.895;
      when : "A&CLK";
    }
    pin (Y) {
      direction : "output";
      function : "(CLK&A)";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.115256, 0.142261, 0.229704, 0.458901, 0.974089", \
            "0.149596, 0.176969, 0.265356, 0.494666, 1.00977", \
            "0.240509, 0.269591, 0.359739, 0.589866, 1.10511", \
            "0.439532, 0.475301, 0.574574, 0.811478, 1.33004", \
            "0.858151, 0.906216, 1.0254, 1.28374, 1.82391" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0350063, 0.0627089, 0.17109, 0.465639, 1.1298", \
            "0.0350803, 0.0627523, 0.17109, 0.465639, 1.1298", \
            "0.0377174, 0.0641383, 0.171187, 0.465639, 1.1298", \
            "0.0456499, 0.0710756, 0.174996, 0.466531, 1.1298", \
            "0.0559025, 0.0810825, 0.181889, 0.472652, 1.13342" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.13489, 0.167542, 0.272136, 0.542952, 1.15076", \
            "0.16997, 0.202435, 0.307313, 0.578271, 1.18604", \
            "0.258477, 0.291177, 0.396451, 0.66798, 1.27593", \
            "0.409161, 0.446519, 0.554113, 0.82598, 1.43385", \
            "0.629399, 0.677103, 0.792448, 1.06422, 1.6724" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0434885, 0.0776118, 0.211521, 0.576544, 1.39963", \
            "0.0435541, 0.0776796, 0.211521, 0.576544, 1.39963", \
            "0.0463959, 0.0791021, 0.211734, 0.576572, 1.39964", \
            "0.0631362, 0.0918073, 0.21671, 0.578009, 1.39986", \
            "0.0934178, 0.11996, 0.230669, 0.583105, 1.40299" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00486491, 0.00544533, 0.00690423, 0.0106843, 0.0192136", \
            "0.00495636, 0.00556358, 0.00713349, 0.0109439, 0.0194951", \
            "0.0063014, 0.00699904, 0.0087512, 0.0126662, 0.0212347", \
            "0.00998983, 0.0108714, 0.0129766, 0.0172669, 0.0260656", \
            "0.017945, 0.0191432, 0.0218761, 0.0268958, 0.0364899" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00763708, 0.00775609, 0.00782489, 0.00783274, 0.00785596", \
            "0.00744692, 0.00754768, 0.00764114, 0.00765478, 0.00765652", \
            "0.00735851, 0.00743548, 0.00756018, 0.00763124, 0.00765424", \
            "0.00757775, 0.00761707, 0.00772791, 0.00784046, 0.00789973", \
            "0.00849824, 0.00848608, 0.00854855, 0.00866543, 0.00876063" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.108109, 0.135642, 0.224116, 0.453787, 0.968823", \
            "0.145531, 0.173101, 0.262274, 0.492281, 1.00747", \
            "0.249565, 0.278577, 0.368978, 0.599706, 1.11529", \
            "0.471264, 0.508506, 0.609555, 0.847385, 1.36642", \
            "0.934019, 0.986856, 1.11375, 1.37856, 1.92163" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0350003, 0.0626863, 0.171082, 0.465638, 1.1298", \
            "0.0350848, 0.062745, 0.171084, 0.465639, 1.1298", \
            "0.0376982, 0.0639153, 0.17116, 0.465639, 1.1298", \
            "0.0466124, 0.07099, 0.174719, 0.46622, 1.1298", \
            "0.0577408, 0.0814767, 0.180711, 0.471734, 1.13244" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00566907, 0.00630753, 0.00789799, 0.0117529, 0.0202868", \
            "0.00603103, 0.00665959, 0.00832524, 0.0122273, 0.0207934", \
            "0.00802211, 0.00872735, 0.010512, 0.0145045, 0.0231216", \
            "0.0125814, 0.0135277, 0.0157235, 0.0200878, 0.0289448", \
            "0.0222027, 0.0235512, 0.026566, 0.0318416, 0.0415922" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00152196;
      rise_capacitance : 0.00183389;
      fall_capacitance : 0.00121003;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0028516;
      rise_capacitance : 0.00288701;
      fall_capacitance : 0.00281619;
      clock : true;
    }
  }
  cell (drape_fill_1) {
    area : 2.4192;
    cell_leakage_power : 0;
  }
  cell (drape_fill_2) {
    area : 4.8384;
    cell_leakage_power : 0;
  }
  cell (drape_inv_1) {
    area : 7.2576;
    cell_leakage_power : 269.791;
    leakage_power () {
      value : 131.086;
      when : "!A";
    }
    leakage_power () {
      value : 408.497;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0305303, 0.0516275, 0.127598, 0.328313, 0.779372", \
            "0.0615977, 0.0871962, 0.163426, 0.364657, 0.815979", \
            "0.101953, 0.153091, 0.254944, 0.456113, 0.907662", \
            "0.152321, 0.242151, 0.429041, 0.68652, 1.13774", \
            "0.213245, 0.355239, 0.671252, 1.12451, 1.69206" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0215657, 0.0502481, 0.157841, 0.444778, 1.09038", \
            "0.0367522, 0.0560986, 0.15784, 0.444779, 1.09038", \
            "0.075702, 0.104197, 0.17793, 0.444779, 1.09038", \
            "0.141291, 0.195367, 0.300051, 0.496685, 1.09039", \
            "0.254345, 0.346607, 0.53585, 0.789012, 1.22778" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0256885, 0.0410491, 0.0964729, 0.243197, 0.573041", \
            "0.055075, 0.0773214, 0.133537, 0.280539, 0.610509", \
            "0.0926498, 0.137435, 0.225706, 0.374373, 0.704338", \
            "0.140001, 0.220431, 0.384394, 0.607078, 0.939894", \
            "0.195167, 0.326109, 0.609037, 1.00594, 1.49694" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0148306, 0.0345141, 0.108352, 0.305273, 0.748347", \
            "0.0306749, 0.0430763, 0.108353, 0.305273, 0.748347", \
            "0.0669969, 0.0892796, 0.137253, 0.306259, 0.748347", \
            "0.131515, 0.175391, 0.256886, 0.381146, 0.754786", \
            "0.245517, 0.325116, 0.477847, 0.673532, 0.94674" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0032136, 0.00335779, 0.00344598, 0.00346891, 0.00347575", \
            "0.00306077, 0.00312804, 0.00327749, 0.00338442, 0.00343131", \
            "0.00318869, 0.00316076, 0.00319322, 0.0032979, 0.00338103", \
            "0.00376846, 0.00358884, 0.00338891, 0.00331616, 0.00334644", \
            "0.00550815, 0.00505264, 0.00439832, 0.00388078, 0.00359202" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.000305184, -0.000176385, -9.34964e-05, -6.00625e-05, -4.79702e-05", \
            "-0.000403902, -0.000305267, -0.000159137, -8.0597e-05, -5.00322e-05", \
            "-0.000279802, -0.000302406, -0.000248458, -0.000148221, -8.64035e-05", \
            "0.000333105, 0.000150486, -5.19126e-05, -0.000114417, -9.25907e-05", \
            "0.00213376, 0.00170054, 0.00102699, 0.000486841, 0.000192835" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00306115;
      rise_capacitance : 0.00306098;
      fall_capacitance : 0.00306132;
    }
  }
  cell (drape_pal_inv_vpc) {
    area : 24.1920;
    cell_leakage_power : 430.793;
    leakage_power () {
      value : 352.128;
      when : "!A&A_N&!VPC";
    }
    leakage_power () {
      value : 508.672;
      when : "!A&A_N&VPC";
    }
    leakage_power () {
      value : 352.128;
      when : "A&!A_N&!VPC";
    }
    leakage_power () {
      value : 510.243;
      when : "A&!A_N&VPC";
    }
    pin (Y) {
      direction : "output";
      function : "(VPC&A_N)";
      timing () {
        related_pin : "VPC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0752691, 0.15611, 0.440382, 1.0924, 2.1923" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2511, 10.2638, 10.3127, 10.4591, 10.9424" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0759099, 0.160036, 0.464686, 1.14893, 2.22389" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2292, 10.2171, 10.1726, 10.0606, 9.86225" \
          );
        }
      }
      internal_power () {
        related_pin : "VPC";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00222003, 0.00224243, 0.00247242, 0.00415949, 0.0130887" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00219228, -0.00217032, -0.00194331, -0.000272678, 0.00858589" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.375106, 0.510349, 1.53254", \
            "1.5354, 1.6724, 2.52878", \
            "6.25461, 6.68869, 8.10984" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.38791, 0.501855, 1.75522", \
            "1.28032, 1.26858, 1.9596", \
            "5.43674, 5.37676, 5.38569" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00728948, 0.0142029, 0.0815426", \
            "0.0119829, 0.0189663, 0.083814", \
            "0.0294535, 0.0386412, 0.107719" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "(VPC&A)";
      timing () {
        related_pin : "VPC";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0818188, 0.162416, 0.445934, 1.0966, 2.19488" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2521, 10.2649, 10.3138, 10.4605, 10.9442" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0827407, 0.166867, 0.471057, 1.15391, 2.22727" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2282, 10.2161, 10.1716, 10.0598, 9.86177" \
          );
        }
      }
      internal_power () {
        related_pin : "VPC";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0021567, 0.00218037, 0.00241514, 0.0041142, 0.0130654" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.0021268, -0.0021036, -0.00187179, -0.000188604, 0.0086946" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.377685, 0.503321, 1.51051", \
            "1.53049, 1.66476, 2.50633", \
            "6.24117, 6.66903, 8.08259" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.37778, 0.486905, 1.73108", \
            "1.26622, 1.25273, 1.93479", \
            "5.40318, 5.34095, 5.35491" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00713474, 0.0139864, 0.0811583", \
            "0.0118782, 0.0188158, 0.0834496", \
            "0.0293311, 0.0384491, 0.107398" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00289735;
      rise_capacitance : 0.0029965;
      fall_capacitance : 0.0027982;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00309852;
      rise_capacitance : 0.00319954;
      fall_capacitance : 0.00299751;
    }
    pin (VPC) {
      direction : "input";
      capacitance : 0.00682941;
      rise_capacitance : 0.00683008;
      fall_capacitance : 0.00682874;
      clock : true;
    }
  }
  cell (drape_pal_inv_vpcb) {
    area : 24.1920;
    cell_leakage_power : 431.139;
    leakage_power () {
      value : 352.128;
      when : "!A&A_N&!VPCB";
    }
    leakage_power () {
      value : 509.9;
      when : "!A&A_N&VPCB";
    }
    leakage_power () {
      value : 352.128;
      when : "A&!A_N&!VPCB";
    }
    leakage_power () {
      value : 510.399;
      when : "A&!A_N&VPCB";
    }
    pin (Y) {
      direction : "output";
      function : "(VPCB&A_N)";
      timing () {
        related_pin : "VPCB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0771308, 0.157877, 0.441864, 1.09343, 2.19286" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2514, 10.2641, 10.313, 10.4595, 10.9428" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.077889, 0.162029, 0.466553, 1.15037, 2.22486" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2289, 10.2168, 10.1723, 10.0604, 9.86213" \
          );
        }
      }
      internal_power () {
        related_pin : "VPCB";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00231027, 0.00233307, 0.00256442, 0.00425459, 0.0131895" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00228194, -0.00225957, -0.00203116, -0.000357079, 0.00850869" \
          );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.374458, 0.50841, 1.52756", \
            "1.53671, 1.67184, 2.52359", \
            "6.25723, 6.686, 8.10404" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.382385, 0.495935, 1.74776", \
            "1.27006, 1.26054, 1.95132", \
            "5.41235, 5.357, 5.37422" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00754317, 0.0144589, 0.0817943", \
            "0.012236, 0.0192102, 0.084046", \
            "0.0297104, 0.0388567, 0.107919" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : "output";
      function : "(VPCB&A)";
      timing () {
        related_pin : "VPCB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0797344, 0.16038, 0.444057, 1.09506, 2.19384" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2518, 10.2645, 10.3135, 10.46, 10.9435" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0806118, 0.164754, 0.469097, 1.15236, 2.22622" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2285, 10.2164, 10.1719, 10.06, 9.86194" \
          );
        }
      }
      internal_power () {
        related_pin : "VPCB";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00208824, 0.00211148, 0.0023447, 0.00403987, 0.0129833" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00205913, -0.00203638, -0.00180609, -0.00012674, 0.00874874" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.375257, 0.504829, 1.51704", \
            "1.53074, 1.66743, 2.51296", \
            "6.23419, 6.67183, 8.09223" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.38132, 0.491176, 1.73785", \
            "1.27069, 1.2585, 1.94175", \
            "5.40143, 5.34782, 5.36573" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00683922, 0.0136902, 0.0809179", \
            "0.011571, 0.0185258, 0.0831989", \
            "0.0289491, 0.0381465, 0.107165" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0032837;
      rise_capacitance : 0.0033834;
      fall_capacitance : 0.003184;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00316744;
      rise_capacitance : 0.0032684;
      fall_capacitance : 0.00306648;
    }
    pin (VPCB) {
      direction : "input";
      capacitance : 0.00697337;
      rise_capacitance : 0.00697405;
      fall_capacitance : 0.00697269;
      clock : true;
    }
  }
  cell (drape_tap) {
    area : 4.8384;
    cell_leakage_power : 0;
  }
  cell (drape_tiehi) {
    area : 7.2576;
    cell_leakage_power : 5.65057;
    leakage_power () {
      value : 5.65057;
    }
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (drape_tielo) {
    area : 7.2576;
    cell_leakage_power : 5.65453;
    leakage_power () {
      value : 5.65453;
    }
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
