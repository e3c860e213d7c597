library (rasinel_typ_1p20V_25C) {
  comment : "made by rasinel char char/rasinel.char (corner typ_1p20V_25C)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_leakage_power_density : 0;
  default_max_transition : 2.5;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (rasinel_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : rasinel_typ_1p20V_25C;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.35, 1, 2.5");
    index_2 ("0.001, 0.01, 0.03, 0.1, 0.3");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.35, 1, 2.5");
    index_2 ("0.001, 0.01, 0.03, 0.1, 0.3");
  }
  lu_table_template (clock_delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.35, 0.8, 1.5");
    index_2 ("0.001, 0.01, 0.03, 0.1, 0.3");
  }
  power_lut_template (clock_energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.35, 0.8, 1.5");
    index_2 ("0.001, 0.01, 0.03, 0.1, 0.3");
  }
  power_lut_template (clock_input_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.35, 0.8, 1.5");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 2.5");
    index_2 ("0.02, 0.35, 1.5");
  }
  lu_table_template (pulse_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.35, 1.5");
  }
  cell (rasinel_sccerrb_1) {
    area : 48.9888;
    cell_leakage_power : 411.749;
    leakage_power () {
      value : 366.765;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 452.856;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 366.041;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 346.826;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 432.918;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 365.356;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 398.05;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 484.144;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 421.4;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 401.944;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 488.037;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 416.652;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 1.5;
      capacitance : 0.00451197;
      rise_capacitance : 0.00450811;
      fall_capacitance : 0.00451584;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.165, 0.585333, 2.502" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.0509167, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00703464, 0.00706519, 0.00694669, 0.00717515, 0.00782065" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0132365, 0.012704, 0.0126822, 0.0131498, 0.014151" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00358396;
      rise_capacitance : 0.00352204;
      fall_capacitance : 0.00364587;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.04, -0.153, -0.402", \
            "0.205, 0.048, -0.19", \
            "1.616, 1.205, 0.887" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.014, -0.101, -0.306", \
            "0.155, 0.041, -0.198", \
            "0.41, 0.266, 0.036" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.16, 0.279, 0.626", \
            "0.192, 0.248, 0.592", \
            "0.752, 0.411, 0.715" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.19, 0.298, 0.574", \
            "0.442, 0.499, 0.745", \
            "1.89, 1.657, 1.794" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00327187");
        }
        fall_power (scalar) {
          values ("0.00484518");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00238693;
      rise_capacitance : 0.00239054;
      fall_capacitance : 0.00238331;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.07, -0.201, -0.484", \
            "0.066, -0.066, -0.349", \
            "0.366, 0.213, -0.086" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.131, 0.29, 0.605", \
            "-0.012, 0.151, 0.465", \
            "-0.265, -0.107, 0.204" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.0866667, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00211765");
        }
        fall_power (scalar) {
          values ("0.00432113");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (clock_delay_template) {
          values ( \
            "0.326924, 0.354524, 0.410196, 0.603316, 1.15458", \
            "0.344267, 0.372025, 0.427809, 0.621162, 1.17203", \
            "0.40704, 0.435275, 0.491441, 0.68514, 1.23626", \
            "0.519394, 0.547515, 0.603645, 0.797344, 1.34853", \
            "0.676022, 0.704025, 0.759987, 0.953636, 1.50483" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.027345, 0.055488, 0.131888, 0.410875, 1.21381", \
            "0.024948, 0.054196, 0.131708, 0.410589, 1.21274", \
            "0.022536, 0.053331, 0.130981, 0.410606, 1.21367", \
            "0.02283, 0.053322, 0.131009, 0.410597, 1.2138", \
            "0.023578, 0.053595, 0.131487, 0.410589, 1.21392" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.27872, 0.31682, 0.37073, 0.52687, 0.96508", \
            "0.29641, 0.33269, 0.38568, 0.54183, 0.98027", \
            "0.3775, 0.41028, 0.46164, 0.61766, 1.05645", \
            "0.52996, 0.56243, 0.61379, 0.76967, 1.20827", \
            "0.75551, 0.79118, 0.84435, 1.00015, 1.43806" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.03868, 0.06299, 0.11187, 0.30918, 0.90302", \
            "0.03393, 0.05887, 0.10974, 0.30894, 0.90357", \
            "0.02842, 0.05366, 0.1067, 0.30836, 0.90329", \
            "0.02958, 0.05464, 0.10711, 0.30809, 0.90358", \
            "0.04029, 0.06392, 0.11237, 0.30924, 0.90236" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.220593, 0.252363, 0.302983, 0.458683, 0.897223", \
            "0.252557, 0.284327, 0.334947, 0.490637, 0.929197", \
            "0.309143, 0.340913, 0.391503, 0.547153, 0.985803", \
            "0.373997, 0.405737, 0.456367, 0.612197, 1.05096", \
            "0.428487, 0.460067, 0.510657, 0.666427, 1.10541" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.02631, 0.05111, 0.10471, 0.30779, 0.90353", \
            "0.02632, 0.05111, 0.10472, 0.30764, 0.90356", \
            "0.02627, 0.0511, 0.10478, 0.30768, 0.90335", \
            "0.02643, 0.05121, 0.10482, 0.30791, 0.90352", \
            "0.02672, 0.0514, 0.10492, 0.30781, 0.90248" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0165831, 0.0167509, 0.0169018, 0.0169433, 0.0164551", \
            "0.0168743, 0.0170584, 0.0171956, 0.0172022, 0.0167765", \
            "0.0180885, 0.01828, 0.0184003, 0.0184218, 0.0180647", \
            "0.0194826, 0.0196435, 0.0197606, 0.0197746, 0.0195441", \
            "0.0215959, 0.0217268, 0.0218396, 0.0219055, 0.0217266" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0125967, 0.0127431, 0.0129121, 0.0132478, 0.00973564", \
            "0.0126717, 0.0128593, 0.0130275, 0.0131559, 0.0100592", \
            "0.0138269, 0.0139885, 0.0141417, 0.0142752, 0.0116878", \
            "0.0164229, 0.0164933, 0.0166074, 0.0167304, 0.0147337", \
            "0.0204107, 0.0203412, 0.0204021, 0.0204757, 0.019215" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (energy_template) {
          values ( \
            "0.0107667, 0.0109753, 0.0111117, 0.0112007, 0.00834788", \
            "0.0105521, 0.0107689, 0.0109037, 0.0109931, 0.00823375", \
            "0.0105822, 0.0107868, 0.0109251, 0.0110149, 0.00873879", \
            "0.0110526, 0.0112354, 0.0113756, 0.0114564, 0.0102977", \
            "0.0125838, 0.0127248, 0.0128572, 0.0129465, 0.012922" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (clock_delay_template) {
          values ( \
            "0.15322, 0.21731, 0.34028, 0.60656, 1.33732", \
            "0.18024, 0.24087, 0.35011, 0.6155, 1.34642", \
            "0.26707, 0.32768, 0.41733, 0.68048, 1.41165", \
            "0.40877, 0.47702, 0.57016, 0.83376, 1.56492", \
            "0.60886, 0.68716, 0.81216, 1.07839, 1.8091" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.04384, 0.11733, 0.2292, 0.5487, 1.6015", \
            "0.04409, 0.10391, 0.21437, 0.54808, 1.60152", \
            "0.04823, 0.09222, 0.19239, 0.5466, 1.6014", \
            "0.05963, 0.10167, 0.19715, 0.54701, 1.60147", \
            "0.07258, 0.13295, 0.23408, 0.54913, 1.60139" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.261418, 0.335847, 0.436427, 0.716333, 1.51437", \
            "0.284588, 0.350743, 0.445646, 0.723721, 1.52191", \
            "0.354919, 0.412527, 0.499923, 0.773973, 1.57228", \
            "0.466936, 0.525875, 0.613286, 0.887434, 1.68574", \
            "0.621973, 0.683378, 0.772404, 1.04777, 1.84592" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.04577, 0.113981, 0.201463, 0.561936, 1.65448", \
            "0.041622, 0.101959, 0.193446, 0.560499, 1.65455", \
            "0.037788, 0.089014, 0.182215, 0.555384, 1.65396", \
            "0.04013, 0.09024, 0.182261, 0.555584, 1.65394", \
            "0.043332, 0.093652, 0.185231, 0.556335, 1.65377" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.122403, 0.172333, 0.251353, 0.508253, 1.23918", \
            "0.154417, 0.204347, 0.283377, 0.540327, 1.27123", \
            "0.210883, 0.261053, 0.340113, 0.597103, 1.32787", \
            "0.275127, 0.326637, 0.405867, 0.662767, 1.39377", \
            "0.324317, 0.380927, 0.461097, 0.718027, 1.44888" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03164, 0.07833, 0.17629, 0.54129, 1.59973", \
            "0.03164, 0.07835, 0.17629, 0.54138, 1.59972", \
            "0.03226, 0.07856, 0.17636, 0.54135, 1.59971", \
            "0.03473, 0.07982, 0.1765, 0.54111, 1.5996", \
            "0.0419, 0.08451, 0.17758, 0.54129, 1.59947" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0125967, 0.0127431, 0.0129121, 0.0132478, 0.00973564", \
            "0.0126717, 0.0128593, 0.0130275, 0.0131559, 0.0100592", \
            "0.0138269, 0.0139885, 0.0141417, 0.0142752, 0.0116878", \
            "0.0164229, 0.0164933, 0.0166074, 0.0167304, 0.0147337", \
            "0.0204107, 0.0203412, 0.0204021, 0.0204757, 0.019215" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0165831, 0.0167509, 0.0169018, 0.0169433, 0.0164551", \
            "0.0168743, 0.0170584, 0.0171956, 0.0172022, 0.0167765", \
            "0.0180885, 0.01828, 0.0184003, 0.0184218, 0.0180647", \
            "0.0194826, 0.0196435, 0.0197606, 0.0197746, 0.0195441", \
            "0.0215959, 0.0217268, 0.0218396, 0.0219055, 0.0217266" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.0107667, 0.0109753, 0.0111117, 0.0112007, 0.00834788", \
            "0.0105521, 0.0107689, 0.0109037, 0.0109931, 0.00823375", \
            "0.0105822, 0.0107868, 0.0109251, 0.0110149, 0.00873879", \
            "0.0110526, 0.0112354, 0.0113756, 0.0114564, 0.0102977", \
            "0.0125838, 0.0127248, 0.0128572, 0.0129465, 0.012922" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
