/* Written by char/characterise.py from ngspice runs on the extracted cells; do not edit */
library (drape_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (drape_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : drape_fast_1p32V_m40C;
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
    cell_leakage_power : 180.585;
    leakage_power () {
      value : 196.66;
      when : "!A";
    }
    leakage_power () {
      value : 164.51;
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
            "0.0345306, 0.0435587, 0.0736904, 0.152015, 0.327708", \
            "0.0603563, 0.0697807, 0.100028, 0.178453, 0.354239", \
            "0.0931001, 0.104725, 0.135562, 0.213936, 0.389647", \
            "0.138028, 0.153619, 0.189165, 0.267767, 0.44339", \
            "0.201332, 0.221593, 0.268949, 0.353427, 0.533029" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0111429, 0.021926, 0.0643262, 0.178633, 0.435984", \
            "0.0140286, 0.0235731, 0.0646681, 0.178634, 0.435984", \
            "0.0212184, 0.0295177, 0.066668, 0.179472, 0.436232", \
            "0.033142, 0.0427292, 0.0745827, 0.182095, 0.437572", \
            "0.0533767, 0.0652273, 0.0975916, 0.195341, 0.446362" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0350593, 0.0427293, 0.0659097, 0.124698, 0.25633", \
            "0.0593806, 0.0677799, 0.0916598, 0.150491, 0.282144", \
            "0.0872155, 0.0977385, 0.12326, 0.182437, 0.314218", \
            "0.119996, 0.133914, 0.164808, 0.225435, 0.357205", \
            "0.154616, 0.172808, 0.214381, 0.283223, 0.419759" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00999609, 0.0177076, 0.0472801, 0.128291, 0.311304", \
            "0.0131159, 0.0200115, 0.0481331, 0.12833, 0.311304", \
            "0.0202117, 0.0265678, 0.0515831, 0.130006, 0.311974", \
            "0.0321469, 0.0393872, 0.0615521, 0.134075, 0.31398", \
            "0.0527207, 0.0615072, 0.0853312, 0.15055, 0.325341" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00462824, 0.00472789, 0.0049233, 0.00490862, 0.00472135", \
            "0.0045767, 0.0047029, 0.00494089, 0.00512385, 0.005205", \
            "0.00600762, 0.00597815, 0.00609871, 0.006287, 0.00641637", \
            "0.0106096, 0.0103266, 0.0102216, 0.0103096, 0.0104378", \
            "0.022742, 0.0219466, 0.0213772, 0.021201, 0.0212236" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00929452, 0.00961741, 0.00991788, 0.0100471, 0.0101668", \
            "0.00954716, 0.00968059, 0.00993671, 0.0100959, 0.0101564", \
            "0.0110793, 0.0110504, 0.0112048, 0.0113871, 0.011489", \
            "0.0158193, 0.0154673, 0.0153886, 0.0155065, 0.0156249", \
            "0.0280741, 0.0271853, 0.0265438, 0.026425, 0.0264753" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0028959;
      rise_capacitance : 0.0028957;
      fall_capacitance : 0.00289609;
    }
  }
  cell (drape_domino_buf) {
    area : 14.5152;
    cell_leakage_power : 195.46;
    leakage_power () {
      value : 116.608;
      when : "!A&!CLK";
    }
    leakage_power () {
      value : 218.194;
      when : "!A&CLK";
    }
    leakage_power () {
      value : 119.133;
      when : "A&!CLK";
    }
    leakage_power () {
      value : 327.903;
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
            "0.0506575, 0.0627985, 0.100519, 0.19718, 0.413799", \
            "0.0808599, 0.0936393, 0.132186, 0.229186, 0.445863", \
            "0.144969, 0.16055, 0.203382, 0.303616, 0.521771", \
            "0.280609, 0.301148, 0.352928, 0.463365, 0.691949", \
            "0.572781, 0.600586, 0.668173, 0.798479, 1.05056" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0155218, 0.0272805, 0.0726857, 0.196455, 0.475813", \
            "0.0167309, 0.0279617, 0.0727482, 0.196456, 0.475813", \
            "0.0204587, 0.0314971, 0.0748589, 0.197044, 0.475813", \
            "0.0251763, 0.0366401, 0.0788012, 0.200382, 0.478106", \
            "0.0301711, 0.0425144, 0.0844172, 0.204908, 0.484256" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0573509, 0.0704401, 0.11154, 0.217104, 0.453903", \
            "0.088956, 0.102046, 0.143331, 0.249109, 0.485962", \
            "0.139939, 0.154811, 0.197124, 0.303195, 0.54002", \
            "0.217699, 0.235879, 0.281159, 0.387303, 0.624386", \
            "0.347515, 0.370551, 0.424059, 0.533879, 0.77273" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.017781, 0.0313342, 0.0847877, 0.231466, 0.56267", \
            "0.0188582, 0.0319013, 0.0848837, 0.231475, 0.562672", \
            "0.0251067, 0.0368913, 0.0869047, 0.232141, 0.562762", \
            "0.0348381, 0.0465324, 0.092044, 0.233859, 0.563974", \
            "0.0491073, 0.0627906, 0.105779, 0.241412, 0.568113" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00720618, 0.00838867, 0.0113903, 0.0186762, 0.0349407", \
            "0.0090477, 0.0102684, 0.0135698, 0.0210379, 0.0373957", \
            "0.0146544, 0.016139, 0.0200011, 0.0281044, 0.0448298", \
            "0.0275824, 0.0294843, 0.034267, 0.0436031, 0.061737", \
            "0.055872, 0.0584264, 0.0647456, 0.0762489, 0.0970167" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0115619, 0.0117125, 0.0118509, 0.0118824, 0.0119269", \
            "0.0114535, 0.0115671, 0.011754, 0.0118437, 0.0118628", \
            "0.0125296, 0.0125311, 0.0126569, 0.012803, 0.0128707", \
            "0.0159907, 0.0158512, 0.0158362, 0.0159531, 0.0160589", \
            "0.0249924, 0.0246441, 0.0243689, 0.0243487, 0.0244319" \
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
            "0.0481239, 0.0604226, 0.0985545, 0.195473, 0.412177", \
            "0.086187, 0.0988034, 0.137452, 0.234731, 0.451589", \
            "0.165362, 0.18143, 0.224849, 0.325383, 0.543721", \
            "0.332382, 0.354626, 0.409358, 0.522516, 0.752326", \
            "0.695082, 0.726081, 0.800745, 0.940062, 1.19948" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0155287, 0.027268, 0.0726799, 0.196456, 0.475813", \
            "0.0166393, 0.0277737, 0.0727262, 0.196456, 0.475813", \
            "0.0209762, 0.0315516, 0.074695, 0.196802, 0.475813", \
            "0.0259874, 0.036934, 0.0782156, 0.199728, 0.477392", \
            "0.0307873, 0.0426606, 0.0835351, 0.203233, 0.482514" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00861375, 0.00985939, 0.0130544, 0.0204833, 0.0368284", \
            "0.011537, 0.012757, 0.0161146, 0.0237164, 0.0401669", \
            "0.0186144, 0.0201594, 0.0241103, 0.0323144, 0.0491301", \
            "0.0341685, 0.0362614, 0.0414031, 0.0510884, 0.0694435", \
            "0.0680182, 0.070951, 0.0781066, 0.0906729, 0.112353" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00164218;
      rise_capacitance : 0.00195536;
      fall_capacitance : 0.001329;
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00303911;
      rise_capacitance : 0.00306915;
      fall_capacitance : 0.00300907;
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
    cell_leakage_power : 102.449;
    leakage_power () {
      value : 56.3754;
      when : "!A";
    }
    leakage_power () {
      value : 148.523;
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
            "0.016541, 0.0250197, 0.0559966, 0.137495, 0.320386", \
            "0.0313648, 0.0495227, 0.0883993, 0.16992, 0.352924", \
            "0.0473019, 0.0778765, 0.147531, 0.252124, 0.434884", \
            "0.0667473, 0.11385, 0.224724, 0.401268, 0.640438", \
            "0.0889315, 0.158176, 0.324662, 0.598683, 0.989055" \
          );
        }
        rise_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0103462, 0.020641, 0.0651974, 0.184206, 0.45199", \
            "0.0260404, 0.0384077, 0.0714814, 0.184205, 0.45199", \
            "0.0492505, 0.0710257, 0.11901, 0.206422, 0.452171", \
            "0.0913729, 0.125944, 0.205015, 0.326558, 0.520382", \
            "0.173758, 0.225192, 0.347046, 0.541702, 0.810251" \
          );
        }
        cell_fall (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0146432, 0.0211361, 0.043376, 0.101968, 0.233548", \
            "0.0287657, 0.0444797, 0.077252, 0.136278, 0.267907", \
            "0.0438008, 0.0715118, 0.132122, 0.220532, 0.354201", \
            "0.0607837, 0.105006, 0.205484, 0.358676, 0.561016", \
            "0.0769157, 0.143251, 0.299164, 0.545993, 0.884282" \
          );
        }
        fall_transition (delay_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0080748, 0.0145166, 0.0446217, 0.125976, 0.309037", \
            "0.0225422, 0.0318114, 0.0535102, 0.126104, 0.309037", \
            "0.0458553, 0.063035, 0.099101, 0.156429, 0.312364", \
            "0.0890378, 0.118535, 0.180721, 0.271865, 0.399827", \
            "0.173684, 0.220356, 0.323253, 0.474577, 0.675781" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00485828, 0.00501045, 0.00526685, 0.00537401, 0.00540713", \
            "0.00521217, 0.00508422, 0.00503038, 0.00514259, 0.00524645", \
            "0.00717249, 0.00668768, 0.00599588, 0.00553632, 0.00537992", \
            "0.0127375, 0.0117618, 0.00996854, 0.0081777, 0.00687595", \
            "0.0267667, 0.0252141, 0.021804, 0.0175552, 0.0135672" \
          );
        }
        fall_power (energy_cmos) {
          index_1 ("0.02, 0.1, 0.3, 0.8, 2");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.000997009, -0.000757255, -0.000536804, -0.000434647, -0.000381351", \
            "-0.000466547, -0.000563602, -0.000513066, -0.00038404, -0.000311426", \
            "0.00141076, 0.000881564, 0.000223177, -0.000120253, -0.000224118", \
            "0.00691801, 0.00581197, 0.00383346, 0.00209781, 0.000999781", \
            "0.0209097, 0.0191531, 0.015273, 0.0106129, 0.00673067" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00328745;
      rise_capacitance : 0.00328723;
      fall_capacitance : 0.00328766;
    }
  }
  cell (drape_pal_inv_vpc) {
    area : 24.1920;
    cell_leakage_power : 214.899;
    leakage_power () {
      value : 244.012;
      when : "!A&A_N&!VPC";
    }
    leakage_power () {
      value : 185.737;
      when : "!A&A_N&VPC";
    }
    leakage_power () {
      value : 244.012;
      when : "A&!A_N&!VPC";
    }
    leakage_power () {
      value : 185.835;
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
            "0.0146889, 0.0304879, 0.0892758, 0.242969, 0.576288" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2442, 10.2492, 10.2679, 10.3189, 10.4421" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0146684, 0.0305489, 0.0905782, 0.254076, 0.628057" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2358, 10.2309, 10.2128, 10.1655, 10.0635" \
          );
        }
      }
      internal_power () {
        related_pin : "VPC";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00347966, 0.00348915, 0.00359319, 0.00437565, 0.00880673" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00345995, -0.00345065, -0.00334715, -0.00256636, 0.00187252" \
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
            "0.242187, 0.292922, 0.69351", \
            "1.2831, 1.38721, 1.77824", \
            "5.59268, 5.88439, 6.96539" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.246724, 0.276896, 0.738367", \
            "1.16312, 1.18231, 1.33026", \
            "5.02472, 5.17596, 5.44107" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.014175, 0.024618, 0.127764", \
            "0.0367318, 0.0489841, 0.149023", \
            "0.123428, 0.141694, 0.264332" \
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
            "0.0159625, 0.031755, 0.0905196, 0.244159, 0.577385" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2446, 10.2496, 10.2683, 10.3193, 10.4425" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0159491, 0.0318361, 0.0918906, 0.255447, 0.629458" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2354, 10.2306, 10.2124, 10.1651, 10.0632" \
          );
        }
      }
      internal_power () {
        related_pin : "VPC";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00338386, 0.00339386, 0.00350008, 0.00428862, 0.00873243" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00336331, -0.00335353, -0.0032479, -0.0024609, 0.00199129" \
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
            "0.243498, 0.293508, 0.687278", \
            "1.2817, 1.38433, 1.77196", \
            "5.59039, 5.87646, 6.9533" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.243433, 0.271733, 0.729577", \
            "1.15602, 1.1737, 1.32104", \
            "5.01477, 5.15941, 5.42214" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.014004, 0.0243492, 0.127234", \
            "0.0365639, 0.0487352, 0.148558", \
            "0.123237, 0.141328, 0.26371" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00310685;
      rise_capacitance : 0.00320724;
      fall_capacitance : 0.00300646;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00331537;
      rise_capacitance : 0.00341458;
      fall_capacitance : 0.00321615;
    }
    pin (VPC) {
      direction : "input";
      capacitance : 0.00677962;
      rise_capacitance : 0.0067798;
      fall_capacitance : 0.00677945;
      clock : true;
    }
  }
  cell (drape_pal_inv_vpcb) {
    area : 24.1920;
    cell_leakage_power : 214.921;
    leakage_power () {
      value : 244.012;
      when : "!A&A_N&!VPCB";
    }
    leakage_power () {
      value : 185.815;
      when : "!A&A_N&VPCB";
    }
    leakage_power () {
      value : 244.012;
      when : "A&!A_N&!VPCB";
    }
    leakage_power () {
      value : 185.845;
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
            "0.015054, 0.0308501, 0.089628, 0.243298, 0.576576" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2443, 10.2493, 10.268, 10.319, 10.4422" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.015037, 0.0309204, 0.0909603, 0.254484, 0.628486" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2357, 10.2308, 10.2127, 10.1654, 10.0634" \
          );
        }
      }
      internal_power () {
        related_pin : "VPCB";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00361422, 0.00362391, 0.00372857, 0.00451248, 0.00894726" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00359412, -0.0035846, -0.00348049, -0.0026982, 0.00174476" \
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
            "0.243824, 0.29336, 0.692121", \
            "1.28435, 1.38751, 1.77701", \
            "5.594, 5.88375, 6.96285" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.24468, 0.274685, 0.735572", \
            "1.15902, 1.17827, 1.32699", \
            "5.01879, 5.16819, 5.43456" \
          );
        }
      }
      internal_power () {
        related_pin : "A_N";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0145683, 0.0249981, 0.128128", \
            "0.0371174, 0.0493368, 0.149354", \
            "0.123802, 0.141996, 0.264574" \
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
            "0.0155609, 0.0313543, 0.0901224, 0.243769, 0.577008" \
          );
        }
        rise_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2445, 10.2494, 10.2681, 10.3191, 10.4424" \
          );
        }
        cell_fall (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.0155471, 0.0314332, 0.0914838, 0.255032, 0.629049" \
          );
        }
        fall_transition (delay_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "10.2355, 10.2307, 10.2126, 10.1652, 10.0633" \
          );
        }
      }
      internal_power () {
        related_pin : "VPCB";
        rise_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "0.00328204, 0.00329182, 0.00339732, 0.00418404, 0.00862365" \
          );
        }
        fall_power (energy_clock) {
          index_1 ("10.24");
          index_2 ("0.001, 0.005, 0.02, 0.06, 0.15");
          values ( \
            "-0.00326178, -0.00325225, -0.00314734, -0.00236216, 0.00208585" \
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
            "0.242092, 0.29299, 0.689043", \
            "1.27996, 1.38454, 1.7742", \
            "5.58335, 5.87378, 6.95685" \
          );
        }
        rise_transition (delay_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.244775, 0.273429, 0.732033", \
            "1.15686, 1.17614, 1.3241", \
            "5.00979, 5.16011, 5.42814" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_data) {
          index_1 ("0.3, 2, 10.24");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0135615, 0.0239147, 0.126853", \
            "0.0360806, 0.0483097, 0.148189", \
            "0.122521, 0.14082, 0.263412" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00349657;
      rise_capacitance : 0.00359651;
      fall_capacitance : 0.00339664;
    }
    pin (A_N) {
      direction : "input";
      capacitance : 0.00338298;
      rise_capacitance : 0.0034817;
      fall_capacitance : 0.00328427;
    }
    pin (VPCB) {
      direction : "input";
      capacitance : 0.00692358;
      rise_capacitance : 0.00692379;
      fall_capacitance : 0.00692338;
      clock : true;
    }
  }
  cell (drape_tap) {
    area : 4.8384;
    cell_leakage_power : 0;
  }
  cell (drape_tiehi) {
    area : 7.2576;
    cell_leakage_power : 94.6368;
    leakage_power () {
      value : 94.6368;
    }
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (drape_tielo) {
    area : 7.2576;
    cell_leakage_power : 138.077;
    leakage_power () {
      value : 138.077;
    }
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
