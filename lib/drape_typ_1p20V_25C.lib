/* Written by char/characterise.py from ngspice runs on the extracted cells; do not edit */
library (drape_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (drape_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : drape_typ_1p20V_25C;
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
    cell_leakage_power : 97.4548;
    leakage_power () {
      value : 100.108;
      when : "!A";
    }
    leakage_power () {
      value : 94.8013;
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
            "0.0489757, 0.0629188, 0.110196, 0.23354, 0.51044", \
            "0.0818812, 0.0957225, 0.14299, 0.266646, 0.543709", \
            "0.13114, 0.146986, 0.194448, 0.318021, 0.594994", \
            "0.19809, 0.219565, 0.269924, 0.392686, 0.6696", \
            "0.288879, 0.318715, 0.382175, 0.506276, 0.782771" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0167864, 0.0338367, 0.100297, 0.278735, 0.680367", \
            "0.0183992, 0.034419, 0.100312, 0.278735, 0.680367", \
            "0.0268804, 0.0399936, 0.102015, 0.279191, 0.680367", \
            "0.04281, 0.0551986, 0.107762, 0.281086, 0.681459", \
            "0.0682471, 0.0840473, 0.129125, 0.28829, 0.684811" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0511632, 0.0626633, 0.0973356, 0.185417, 0.382711", \
            "0.0829019, 0.0946733, 0.129607, 0.217853, 0.415215", \
            "0.127978, 0.142239, 0.179098, 0.267913, 0.464952", \
            "0.183531, 0.202782, 0.24481, 0.333631, 0.530952", \
            "0.247605, 0.274062, 0.329273, 0.423538, 0.621171" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0150583, 0.0263403, 0.069542, 0.187775, 0.454836", \
            "0.0168823, 0.0273376, 0.0696851, 0.187777, 0.454836", \
            "0.0256468, 0.0347646, 0.0734717, 0.189062, 0.454888", \
            "0.041391, 0.0505241, 0.0830374, 0.192555, 0.457411", \
            "0.0669257, 0.0785377, 0.108691, 0.205108, 0.462672" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00384382, 0.00405937, 0.00422846, 0.00422697, 0.00413521", \
            "0.00365038, 0.00376764, 0.00397609, 0.00410763, 0.00415693", \
            "0.00387921, 0.00394688, 0.004118, 0.0042859, 0.00438038", \
            "0.00515193, 0.0051241, 0.00520472, 0.0053522, 0.00547468", \
            "0.00888594, 0.00866734, 0.0085951, 0.00866649, 0.00877826" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00782174, 0.00802644, 0.00817288, 0.00823037, 0.00829111", \
            "0.00751492, 0.00769222, 0.00790985, 0.00800792, 0.00803898", \
            "0.00783301, 0.00791388, 0.00810435, 0.00825269, 0.00832012", \
            "0.00914917, 0.00911012, 0.0092142, 0.00936698, 0.00946668", \
            "0.0129561, 0.012681, 0.0126082, 0.0127024, 0.0128096" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00280175;
      rise_capacitance : 0.00280158;
      fall_capacitance : 0.00280192;
    }
  }
  cell (drape_domino_buf) {
    area : 14.5152;
    cell_leakage_power : 95.7005;
    leakage_power () {
      value : 74.2795;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 105.551;
      when : "!A&CLK";
    }
    leakage_power () {
      value : 86.7334;
      when : "A&!CLK";
    }
    leakage_power () {
      value : 116.238;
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
            "0.0720323, 0.089533, 0.145774, 0.292392, 0.621856", \
            "0.105297, 0.123083, 0.180111, 0.326967, 0.656416", \
            "0.182721, 0.203133, 0.263246, 0.411636, 0.741648", \
            "0.346296, 0.372578, 0.441487, 0.599, 0.935701", \
            "0.694019, 0.729886, 0.816264, 0.99326, 1.35284" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0222827, 0.0403129, 0.110696, 0.301834, 0.732781", \
            "0.0225584, 0.0404356, 0.110704, 0.301834, 0.732781", \
            "0.0266852, 0.0435023, 0.111781, 0.301844, 0.732781", \
            "0.0330663, 0.0495023, 0.115675, 0.304587, 0.733218", \
            "0.0399832, 0.0572773, 0.121491, 0.30937, 0.739586" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0865354, 0.106399, 0.168656, 0.328713, 0.687761", \
            "0.120809, 0.140502, 0.202987, 0.363246, 0.722314", \
            "0.192247, 0.213363, 0.276785, 0.437276, 0.796438", \
            "0.298565, 0.324106, 0.39031, 0.551132, 0.9104", \
            "0.459385, 0.492545, 0.567345, 0.729026, 1.08823" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0267256, 0.0469153, 0.126099, 0.343042, 0.832782", \
            "0.0269124, 0.0470494, 0.126112, 0.343042, 0.832782", \
            "0.03286, 0.0511259, 0.127486, 0.34321, 0.83282", \
            "0.0467921, 0.0631923, 0.133001, 0.345513, 0.83382", \
            "0.0674674, 0.0850476, 0.147044, 0.35029, 0.836653" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00579303, 0.00661038, 0.00864955, 0.0137894, 0.0253666", \
            "0.0063886, 0.00724245, 0.00947345, 0.0147002, 0.0263254", \
            "0.00916572, 0.0101749, 0.0127365, 0.0182427, 0.0299721", \
            "0.0158557, 0.0171526, 0.0202808, 0.0264738, 0.0388339", \
            "0.0302787, 0.0320237, 0.0361349, 0.0435615, 0.0573452" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00944355, 0.00959197, 0.00969045, 0.00970578, 0.00973819", \
            "0.00921007, 0.00932181, 0.00945881, 0.00949796, 0.00949852", \
            "0.00932921, 0.00939554, 0.0095465, 0.0096601, 0.00970162", \
            "0.0102263, 0.0102285, 0.0103287, 0.0104689, 0.0105552", \
            "0.0129318, 0.0128382, 0.0128385, 0.0129497, 0.0130646" \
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
            "0.0675856, 0.0853434, 0.142211, 0.289201, 0.618743", \
            "0.106478, 0.124261, 0.181617, 0.328935, 0.658615", \
            "0.197221, 0.217907, 0.278309, 0.426988, 0.757286", \
            "0.385284, 0.413203, 0.484452, 0.643723, 0.980907", \
            "0.786283, 0.82592, 0.919661, 1.10427, 1.46858" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0222859, 0.0403016, 0.110693, 0.301834, 0.732781", \
            "0.0225218, 0.0404248, 0.110701, 0.301834, 0.732781", \
            "0.0270247, 0.0434678, 0.111615, 0.301837, 0.732781", \
            "0.0340789, 0.0496132, 0.11511, 0.304203, 0.732941", \
            "0.0414261, 0.0575461, 0.120556, 0.308046, 0.738392" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00684542, 0.00771955, 0.0099183, 0.0151668, 0.026791", \
            "0.00803262, 0.00888637, 0.0111965, 0.0165414, 0.0282281", \
            "0.0117638, 0.0128019, 0.015414, 0.020997, 0.0328067", \
            "0.0199103, 0.0213168, 0.0246282, 0.0309741, 0.0434296", \
            "0.0374188, 0.0393861, 0.0439661, 0.0519091, 0.0660635" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00157934;
      rise_capacitance : 0.00189225;
      fall_capacitance : 0.00126643;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00294164;
      rise_capacitance : 0.00297594;
      fall_capacitance : 0.00290735;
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
    cell_leakage_power : 53.3797;
    leakage_power () {
      value : 34.6007;
      when : "!A";
    }
    leakage_power () {
      value : 72.1587;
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
            "0.022015, 0.0355052, 0.0842443, 0.212614, 0.500887", \
            "0.045197, 0.0674546, 0.118507, 0.247182, 0.53569", \
            "0.0708743, 0.112224, 0.199041, 0.334503, 0.623009", \
            "0.102639, 0.169576, 0.319523, 0.538473, 0.842498", \
            "0.140701, 0.241794, 0.477784, 0.844741, 1.32768" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0138474, 0.0322747, 0.101924, 0.287686, 0.705646", \
            "0.0316606, 0.0453495, 0.102947, 0.287686, 0.705646", \
            "0.0615563, 0.0878254, 0.141894, 0.2931, 0.705646", \
            "0.111892, 0.157281, 0.252867, 0.390842, 0.726622", \
            "0.203772, 0.27474, 0.434159, 0.666051, 0.970125" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0187573, 0.0279872, 0.0612249, 0.148984, 0.346187", \
            "0.0402792, 0.0589704, 0.0974441, 0.185353, 0.382649", \
            "0.0645323, 0.100494, 0.173762, 0.276906, 0.474044", \
            "0.0935439, 0.15428, 0.284937, 0.469422, 0.703742", \
            "0.124701, 0.219506, 0.433119, 0.751204, 1.15783" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00943081, 0.0206736, 0.0651911, 0.183907, 0.451033", \
            "0.0260055, 0.035932, 0.0684496, 0.183907, 0.451033", \
            "0.0545222, 0.0742598, 0.113065, 0.197166, 0.451033", \
            "0.104947, 0.141457, 0.21313, 0.310877, 0.495046", \
            "0.198165, 0.259512, 0.386518, 0.558886, 0.774146" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00394843, 0.00412914, 0.00429623, 0.00434941, 0.00436557", \
            "0.00388015, 0.0038956, 0.00402476, 0.00418237, 0.00427", \
            "0.00439225, 0.00423856, 0.00410012, 0.00411703, 0.00420475", \
            "0.00609588, 0.00564897, 0.00501842, 0.00455631, 0.00435385", \
            "0.0107183, 0.0098258, 0.00827208, 0.00678174, 0.00566631" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.000631538, -0.000421705, -0.000275655, -0.000211804, -0.000183396", \
            "-0.000579094, -0.000523987, -0.00034999, -0.000224886, -0.000170571", \
            "-9.39694e-05, -0.000242051, -0.000336803, -0.000287704, -0.000217884", \
            "0.00160349, 0.00113752, 0.000500981, 9.18971e-05, -6.71727e-05", \
            "0.00622928, 0.00531483, 0.00368165, 0.0021713, 0.00113348" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031709;
      rise_capacitance : 0.0031707;
      fall_capacitance : 0.0031711;
    }
  }
  cell (drape_pal_inv_vpc) {
    area : 24.1920;
    cell_leakage_power : 76.9523;
    leakage_power () {
      value : 50.5529;
      when : "!A&A_N&!VPC";
    }
    leakage_power () {
      value : 103.207;
      when : "!A&A_N&VPC";
    }
    leakage_power () {
      value : 50.5529;
      when : "A&!A_N&!VPC";
    }
    leakage_power () {
      value : 103.497;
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
            "0.0337596, 0.0702645, 0.203761, 0.53908, 1.21205" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2473, 10.2557, 10.2877, 10.3768, 10.6158" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0338744, 0.0712163, 0.213226, 0.585465, 1.30843" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2328, 10.2246, 10.1941, 10.1153, 9.94946" \
          );
        }
      }
      internal_power () {
        related_pin : "VPC";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00280362, 0.00281819, 0.00297214, 0.00412488, 0.0105328" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.0027823, -0.00276794, -0.00261506, -0.00146647, 0.00494678" \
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
            "0.291266, 0.369811, 0.956435", \
            "1.39672, 1.51008, 2.00754", \
            "5.89157, 6.22652, 7.41371" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.283132, 0.337012, 1.06294", \
            "1.18613, 1.18003, 1.45476", \
            "5.10775, 5.15295, 5.21146" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00989746, 0.0184317, 0.10201", \
            "0.0206129, 0.0298349, 0.11004", \
            "0.0600656, 0.0728725, 0.164944" \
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
            "0.0367065, 0.0731657, 0.206513, 0.541526, 1.21399" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.248, 10.2564, 10.2884, 10.3775, 10.6168" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0368845, 0.0742633, 0.216351, 0.588459, 1.31088" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2321, 10.2239, 10.1935, 10.1146, 9.94888" \
          );
        }
      }
      internal_power () {
        related_pin : "VPC";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0027248, 0.0027402, 0.00289737, 0.0040588, 0.0104842" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00270207, -0.00268693, -0.00253083, -0.00137331, 0.00505881" \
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
            "0.294486, 0.366715, 0.944701", \
            "1.39244, 1.50399, 1.99529", \
            "5.88346, 6.211, 7.39442" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.277585, 0.328711, 1.04974", \
            "1.17567, 1.16867, 1.44074", \
            "5.08649, 5.12856, 5.18777" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0097384, 0.0181907, 0.101562", \
            "0.0204795, 0.0296477, 0.10962", \
            "0.0599001, 0.0726002, 0.164495" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0029909;
      rise_capacitance : 0.00310074;
      fall_capacitance : 0.00288106;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00319934;
      rise_capacitance : 0.00330826;
      fall_capacitance : 0.00309042;
    }
    pin (VPC) {
      direction : "input";
      capacitance : 0.00678145;
      rise_capacitance : 0.00678194;
      fall_capacitance : 0.00678096;
      clock : true;
    }
  }
  cell (drape_pal_inv_vpcb) {
    area : 24.1920;
    cell_leakage_power : 77.0177;
    leakage_power () {
      value : 50.5529;
      when : "!A&A_N&!VPCB";
    }
    leakage_power () {
      value : 103.438;
      when : "!A&A_N&VPCB";
    }
    leakage_power () {
      value : 50.5529;
      when : "A&!A_N&!VPCB";
    }
    leakage_power () {
      value : 103.527;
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
            "0.0346018, 0.0710883, 0.204524, 0.539722, 1.21251" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2475, 10.2559, 10.2879, 10.377, 10.6161" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0347432, 0.0721009, 0.214148, 0.58636, 1.30916" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2326, 10.2244, 10.1939, 10.1151, 9.94929" \
          );
        }
      }
      internal_power () {
        related_pin : "VPCB";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0029149, 0.00292975, 0.00308461, 0.00423957, 0.0106523" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00289312, -0.00287847, -0.00272466, -0.00157371, 0.00484519" \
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
            "0.291996, 0.36909, 0.953755", \
            "1.39735, 1.50959, 2.00481", \
            "5.89175, 6.2237, 7.40935" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.279752, 0.33357, 1.05883", \
            "1.17895, 1.17428, 1.4499", \
            "5.09381, 5.13943, 5.20266" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.010213, 0.0187439, 0.102316", \
            "0.0209187, 0.0301255, 0.110315", \
            "0.0603576, 0.0731171, 0.165159" \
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
            "0.0357743, 0.0722418, 0.205616, 0.540686, 1.21327" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2478, 10.2562, 10.2882, 10.3773, 10.6164" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0359425, 0.0733156, 0.215396, 0.587559, 1.31015" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2323, 10.2241, 10.1937, 10.1148, 9.94906" \
          );
        }
      }
      internal_power () {
        related_pin : "VPCB";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00264053, 0.00265562, 0.00281175, 0.00397046, 0.01039" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00261828, -0.00260347, -0.00244842, -0.00129358, 0.00513261" \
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
            "0.29226, 0.36744, 0.948118", \
            "1.39227, 1.50563, 1.99919", \
            "5.87362, 6.21083, 7.40064" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.279689, 0.3313, 1.05341", \
            "1.17791, 1.17238, 1.44499", \
            "5.0816, 5.13144, 5.19536" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00937278, 0.0178275, 0.10125", \
            "0.0200907, 0.0292916, 0.10931", \
            "0.0593644, 0.0722034, 0.164227" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00338064;
      rise_capacitance : 0.00349017;
      fall_capacitance : 0.0032711;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00326694;
      rise_capacitance : 0.00337544;
      fall_capacitance : 0.00315844;
    }
    pin (VPCB) {
      direction : "input";
      capacitance : 0.0069254;
      rise_capacitance : 0.0069259;
      fall_capacitance : 0.0069249;
      clock : true;
    }
  }
  cell (drape_tap) {
    area : 4.8384;
    cell_leakage_power : 0;
  }
  cell (drape_tiehi) {
    area : 7.2576;
    cell_leakage_power : 23.9889;
    leakage_power () {
      value : 23.9889;
    }
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (drape_tielo) {
    area : 7.2576;
    cell_leakage_power : 29.3998;
    leakage_power () {
      value : 29.3998;
    }
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
