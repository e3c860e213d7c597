library (rasinel_slow_1p08V_125C) {
  comment : "made by rasinel char char/rasinel.char --starts lib (corner slow_1p08V_125C)";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (rasinel_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : rasinel_slow_1p08V_125C;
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
    area : 50.8032;
    cell_leakage_power : 2125.44;
    leakage_power () {
      value : 1303.26;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1916.12;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1520.87;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1527.4;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2140.27;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1569.89;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2225.24;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2838.1;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2448.73;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2453.57;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3066.44;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2495.37;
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
      capacitance : 0.00486615;
      rise_capacitance : 0.00488274;
      fall_capacitance : 0.00484956;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.277, 0.585333, 2.502" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.072, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00561495, 0.00575014, 0.00565704, 0.00574556, 0.00599095" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0111071, 0.0106825, 0.0105626, 0.010612, 0.0108697" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00326781;
      rise_capacitance : 0.00319102;
      fall_capacitance : 0.00334461;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.074, -0.204, -0.519", \
            "0.133, -0.001, -0.316", \
            "1.426, 1.168, 0.792" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.003, -0.135, -0.496", \
            "0.177, 0.044, -0.33", \
            "0.509, 0.367, -0.012" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.265, 0.39, 0.808", \
            "0.238, 0.346, 0.749", \
            "0.64, 0.553, 0.782" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.306, 0.432, 0.785", \
            "0.507, 0.61, 0.937", \
            "1.811, 1.8, 2.015" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00236026");
        }
        fall_power (scalar) {
          values ("0.00326383");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00231664;
      rise_capacitance : 0.00232174;
      fall_capacitance : 0.00231154;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.123, -0.265, -0.631", \
            "0.061, -0.079, -0.448", \
            "0.457, 0.314, -0.063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.28, 0.446, 0.877", \
            "0.095, 0.259, 0.689", \
            "-0.265, -0.104, 0.323" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.135, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00180272");
        }
        fall_power (scalar) {
          values ("0.00341092");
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
            "0.485467, 0.529129, 0.617226, 0.921153, 1.78522", \
            "0.51566, 0.559402, 0.647522, 0.951446, 1.81557", \
            "0.598308, 0.642106, 0.73035, 1.03439, 1.89843", \
            "0.739969, 0.783724, 0.871867, 1.17587, 2.03994", \
            "0.938714, 0.982337, 1.07028, 1.37419, 2.23748" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.034346, 0.082417, 0.203201, 0.635375, 1.87558", \
            "0.034208, 0.08227, 0.20346, 0.635359, 1.87636", \
            "0.033868, 0.082159, 0.203625, 0.635713, 1.87586", \
            "0.034189, 0.082153, 0.203647, 0.635732, 1.87669", \
            "0.034845, 0.082495, 0.203348, 0.635644, 1.87594" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.41652, 0.46872, 0.55161, 0.8109, 1.54483", \
            "0.44687, 0.49868, 0.58141, 0.84075, 1.57446", \
            "0.5405, 0.59092, 0.67296, 0.93232, 1.66565", \
            "0.72114, 0.77096, 0.85267, 1.1118, 1.84552", \
            "0.98094, 1.03062, 1.11243, 1.37161, 2.10543" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.04512, 0.08535, 0.17327, 0.51012, 1.4966", \
            "0.04463, 0.0848, 0.17291, 0.51023, 1.49761", \
            "0.04325, 0.08297, 0.1715, 0.50974, 1.49805", \
            "0.04342, 0.0827, 0.17114, 0.50978, 1.49756", \
            "0.04477, 0.08398, 0.17194, 0.51006, 1.49668" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.344793, 0.394773, 0.476753, 0.735903, 1.46992", \
            "0.380647, 0.430627, 0.512597, 0.771807, 1.50578", \
            "0.463043, 0.512953, 0.594923, 0.854233, 1.58814", \
            "0.572687, 0.622657, 0.704697, 0.964107, 1.69756", \
            "0.686967, 0.736877, 0.818857, 1.07828, 1.81201" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0417, 0.08146, 0.17078, 0.50971, 1.49669", \
            "0.04171, 0.08153, 0.17082, 0.50984, 1.49652", \
            "0.04174, 0.08149, 0.17081, 0.50966, 1.49711", \
            "0.04185, 0.08164, 0.17101, 0.50947, 1.49802", \
            "0.04211, 0.08171, 0.17099, 0.50994, 1.4963" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0137573, 0.0139238, 0.0142051, 0.0139072, 0.00482586", \
            "0.0137935, 0.0139608, 0.0140884, 0.0139459, 0.00514418", \
            "0.0141515, 0.0143177, 0.0144167, 0.014349, 0.00635694", \
            "0.0147369, 0.0148955, 0.0149868, 0.0149661, 0.00842548", \
            "0.0157754, 0.0159195, 0.0160166, 0.0160192, 0.0114915" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0103163, 0.0103225, 0.0104611, 0.00993184, -0.0210727", \
            "0.0101435, 0.0103392, 0.0104682, 0.00999991, -0.0205201", \
            "0.0105729, 0.0107664, 0.0108827, 0.0105755, -0.0182819", \
            "0.0118447, 0.0119893, 0.0121039, 0.0119883, -0.0144143", \
            "0.0139116, 0.0140146, 0.0141077, 0.0141519, -0.0081017" \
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
            "0.00854345, 0.00872018, 0.0088248, 0.00844871, -0.019967", \
            "0.00838712, 0.00856636, 0.00867053, 0.00832334, -0.0198374", \
            "0.00833656, 0.00851174, 0.00861797, 0.0083843, -0.0181525", \
            "0.00844626, 0.00860918, 0.0087176, 0.0087463, -0.0114407", \
            "0.00893924, 0.00908343, 0.00919188, 0.00929192, 0.000813665" \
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
            "0.25069, 0.34287, 0.48285, 0.89225, 2.03551", \
            "0.28149, 0.37363, 0.51149, 0.92026, 2.06392", \
            "0.37557, 0.46798, 0.59829, 1.004, 2.14814", \
            "0.54884, 0.647, 0.77622, 1.17978, 2.32449", \
            "0.79468, 0.90333, 1.03773, 1.44363, 2.5881" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.07087, 0.14118, 0.29653, 0.84409, 2.47529", \
            "0.07106, 0.14006, 0.29384, 0.84374, 2.47525", \
            "0.07193, 0.13761, 0.28344, 0.84178, 2.4753", \
            "0.08325, 0.14311, 0.281, 0.8403, 2.47544", \
            "0.09929, 0.15508, 0.28923, 0.84205, 2.47533" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.40759, 0.499752, 0.642159, 1.10533, 2.45633", \
            "0.438243, 0.529988, 0.672068, 1.13494, 2.48613", \
            "0.522471, 0.612961, 0.75384, 1.21565, 2.56675", \
            "0.663786, 0.75511, 0.896321, 1.35854, 2.70987", \
            "0.861252, 0.954725, 1.09705, 1.56042, 2.91161" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.059856, 0.142661, 0.299919, 0.934138, 2.77666", \
            "0.05967, 0.142069, 0.299412, 0.933509, 2.7776", \
            "0.059503, 0.140039, 0.297656, 0.932093, 2.77664", \
            "0.060962, 0.141016, 0.298242, 0.932629, 2.77838", \
            "0.064142, 0.143867, 0.299727, 0.933749, 2.77788" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.194153, 0.273163, 0.396753, 0.798123, 1.94022", \
            "0.229987, 0.309037, 0.432647, 0.834077, 1.97633", \
            "0.312253, 0.391453, 0.515153, 0.916773, 2.05899", \
            "0.421527, 0.501727, 0.625497, 1.02694, 2.17017", \
            "0.532057, 0.616497, 0.740877, 1.1425, 2.28493" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.05049, 0.12299, 0.27316, 0.83681, 2.47221", \
            "0.0505, 0.12307, 0.27311, 0.83684, 2.47221", \
            "0.05084, 0.1233, 0.27319, 0.83687, 2.47222", \
            "0.05277, 0.12425, 0.2731, 0.83665, 2.47239", \
            "0.05945, 0.12798, 0.27377, 0.8366, 2.47139" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0103163, 0.0103225, 0.0104611, 0.00993184, -0.0210727", \
            "0.0101435, 0.0103392, 0.0104682, 0.00999991, -0.0205201", \
            "0.0105729, 0.0107664, 0.0108827, 0.0105755, -0.0182819", \
            "0.0118447, 0.0119893, 0.0121039, 0.0119883, -0.0144143", \
            "0.0139116, 0.0140146, 0.0141077, 0.0141519, -0.0081017" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0137573, 0.0139238, 0.0142051, 0.0139072, 0.00482586", \
            "0.0137935, 0.0139608, 0.0140884, 0.0139459, 0.00514418", \
            "0.0141515, 0.0143177, 0.0144167, 0.014349, 0.00635694", \
            "0.0147369, 0.0148955, 0.0149868, 0.0149661, 0.00842548", \
            "0.0157754, 0.0159195, 0.0160166, 0.0160192, 0.0114915" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.00854345, 0.00872018, 0.0088248, 0.00844871, -0.019967", \
            "0.00838712, 0.00856636, 0.00867053, 0.00832334, -0.0198374", \
            "0.00833656, 0.00851174, 0.00861797, 0.0083843, -0.0181525", \
            "0.00844626, 0.00860918, 0.0087176, 0.0087463, -0.0114407", \
            "0.00893924, 0.00908343, 0.00919188, 0.00929192, 0.000813665" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
