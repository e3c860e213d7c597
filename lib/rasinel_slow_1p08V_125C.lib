library (rasinel_slow_1p08V_125C) {
  comment : "made by rasinel char char/rasinel.char (corner slow_1p08V_125C)";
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
    area : 48.9888;
    cell_leakage_power : 2145.82;
    leakage_power () {
      value : 1345.86;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1958.72;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1563.48;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 1570.01;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2182.88;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1612.5;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2223.41;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2836.27;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2446.9;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 2451.73;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 3064.61;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 2493.54;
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
      capacitance : 0.00439069;
      rise_capacitance : 0.00433785;
      fall_capacitance : 0.00444353;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.271, 0.585333, 2.502" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.0765833, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00574401, 0.00584939, 0.00574016, 0.00567462, 0.00583626" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0105623, 0.0101674, 0.0100061, 0.0100744, 0.0103472" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00350672;
      rise_capacitance : 0.00342366;
      fall_capacitance : 0.00358978;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.065, -0.196, -0.531", \
            "0.146, 0.006, -0.328", \
            "1.612, 1.296, 0.812" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.023, -0.108, -0.43", \
            "0.2, 0.075, -0.27", \
            "0.577, 0.403, 0.055" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.271, 0.401, 0.821", \
            "0.248, 0.343, 0.75", \
            "0.857, 0.591, 0.796" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.31, 0.431, 0.79", \
            "0.532, 0.623, 0.944", \
            "1.981, 1.906, 2.037" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00264015");
        }
        fall_power (scalar) {
          values ("0.00392423");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00231712;
      rise_capacitance : 0.00232262;
      fall_capacitance : 0.00231161;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.119, -0.27, -0.647", \
            "0.063, -0.088, -0.474", \
            "0.476, 0.305, -0.097" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.22, 0.395, 0.827", \
            "0.035, 0.211, 0.645", \
            "-0.331, -0.162, 0.272" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.139, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00174477");
        }
        fall_power (scalar) {
          values ("0.00345367");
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
            "0.528864, 0.572385, 0.659484, 0.962174, 1.82548", \
            "0.553579, 0.597096, 0.684288, 0.987096, 1.85055", \
            "0.61768, 0.661649, 0.749392, 1.05281, 1.91676", \
            "0.755997, 0.800112, 0.888134, 1.19173, 2.05561", \
            "0.955764, 0.999682, 1.08757, 1.39111, 2.25445" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.042906, 0.086111, 0.204629, 0.635674, 1.87233", \
            "0.041265, 0.085354, 0.204081, 0.635541, 1.87218", \
            "0.03616, 0.083147, 0.203302, 0.635194, 1.87565", \
            "0.035287, 0.082785, 0.203489, 0.634982, 1.87606", \
            "0.035992, 0.08307, 0.203231, 0.634841, 1.87566" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.45995, 0.52212, 0.60949, 0.86898, 1.60208", \
            "0.48376, 0.54462, 0.63146, 0.8909, 1.62367", \
            "0.55807, 0.61331, 0.69788, 0.95757, 1.69119", \
            "0.73529, 0.78795, 0.8715, 1.13105, 1.86496", \
            "0.99964, 1.05405, 1.13837, 1.39784, 2.13158" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.06371, 0.10243, 0.18266, 0.51145, 1.49745", \
            "0.0603, 0.09959, 0.18128, 0.51111, 1.49777", \
            "0.04905, 0.08982, 0.17624, 0.51074, 1.4964", \
            "0.0463, 0.08695, 0.17448, 0.5103, 1.49741", \
            "0.05085, 0.09108, 0.17683, 0.51037, 1.49724" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.356123, 0.406893, 0.489403, 0.748683, 1.48206", \
            "0.391957, 0.442717, 0.525207, 0.784657, 1.51841", \
            "0.473963, 0.524713, 0.607203, 0.866643, 1.60044", \
            "0.583337, 0.634127, 0.716737, 0.976257, 1.70993", \
            "0.697927, 0.748597, 0.831177, 1.09071, 1.8243" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04254, 0.08266, 0.1715, 0.50967, 1.49792", \
            "0.04254, 0.08267, 0.17154, 0.50998, 1.49757", \
            "0.0426, 0.08267, 0.17151, 0.50997, 1.49666", \
            "0.04272, 0.08278, 0.17174, 0.51008, 1.49746", \
            "0.04293, 0.0829, 0.17172, 0.51013, 1.49635" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0134744, 0.0136566, 0.0137288, 0.01361, 0.00403969", \
            "0.013535, 0.0136934, 0.0137911, 0.0136865, 0.00442088", \
            "0.0141119, 0.0142779, 0.0143627, 0.0143023, 0.00611322", \
            "0.0150442, 0.0151981, 0.0152866, 0.0152706, 0.00860204", \
            "0.0161257, 0.0162627, 0.0163597, 0.0163581, 0.0117216" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0102494, 0.0104126, 0.0105416, 0.00984552, -0.023479", \
            "0.0102496, 0.0104235, 0.0105605, 0.00994827, -0.0225848", \
            "0.0106416, 0.0108137, 0.0109488, 0.0105908, -0.0192535", \
            "0.0119613, 0.0121005, 0.0122201, 0.0120842, -0.0149792", \
            "0.0140617, 0.0141513, 0.0142506, 0.0142868, -0.00879288" \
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
            "0.00862896, 0.00880206, 0.00890996, 0.00839736, -0.0200173", \
            "0.00846606, 0.00864456, 0.00875107, 0.00838722, -0.0199057", \
            "0.00841052, 0.00858425, 0.00869364, 0.00846328, -0.0181996", \
            "0.00851148, 0.00867322, 0.00878431, 0.00880534, -0.0114525", \
            "0.00899065, 0.00913481, 0.00924426, 0.0093497, 0.000825136" \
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
            "0.25418, 0.35691, 0.55459, 0.97218, 2.11476", \
            "0.28493, 0.38498, 0.57337, 0.99029, 2.13374", \
            "0.37889, 0.47335, 0.62622, 1.04024, 2.18382", \
            "0.55233, 0.65229, 0.79416, 1.2063, 2.34977", \
            "0.79885, 0.90971, 1.06683, 1.48153, 2.62473" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.07212, 0.18763, 0.36319, 0.84947, 2.47523", \
            "0.07218, 0.17809, 0.35311, 0.84911, 2.47517", \
            "0.07308, 0.14925, 0.31365, 0.84697, 2.47525", \
            "0.08432, 0.14866, 0.301, 0.84578, 2.47481", \
            "0.1009, 0.16686, 0.31997, 0.84748, 2.47514" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.425799, 0.546092, 0.709451, 1.18099, 2.53151", \
            "0.454187, 0.568971, 0.729148, 1.19974, 2.55041", \
            "0.531653, 0.628757, 0.776509, 1.24223, 2.59299", \
            "0.673601, 0.767704, 0.911948, 1.37545, 2.7265", \
            "0.871923, 0.968684, 1.11413, 1.57856, 2.92991" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.074352, 0.183995, 0.33032, 0.942943, 2.77737", \
            "0.071583, 0.176326, 0.325523, 0.941923, 2.7776", \
            "0.062005, 0.150834, 0.307663, 0.936458, 2.77677", \
            "0.062517, 0.145591, 0.302076, 0.933568, 2.77694", \
            "0.065958, 0.148809, 0.303959, 0.935212, 2.77823" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.196673, 0.276363, 0.400783, 0.802513, 1.94463", \
            "0.232447, 0.312187, 0.436617, 0.838527, 1.98005", \
            "0.314413, 0.394303, 0.518823, 0.920763, 2.0634", \
            "0.423527, 0.504447, 0.629027, 1.03084, 2.17417", \
            "0.534467, 0.619727, 0.744957, 1.14689, 2.28934" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.05139, 0.12381, 0.27426, 0.83701, 2.47197", \
            "0.05141, 0.12386, 0.27428, 0.83701, 2.4718", \
            "0.05172, 0.12407, 0.2743, 0.83703, 2.47221", \
            "0.05372, 0.12515, 0.27406, 0.8369, 2.47219", \
            "0.06055, 0.12893, 0.27478, 0.83675, 2.47124" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0102494, 0.0104126, 0.0105416, 0.00984552, -0.023479", \
            "0.0102496, 0.0104235, 0.0105605, 0.00994827, -0.0225848", \
            "0.0106416, 0.0108137, 0.0109488, 0.0105908, -0.0192535", \
            "0.0119613, 0.0121005, 0.0122201, 0.0120842, -0.0149792", \
            "0.0140617, 0.0141513, 0.0142506, 0.0142868, -0.00879288" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0134744, 0.0136566, 0.0137288, 0.01361, 0.00403969", \
            "0.013535, 0.0136934, 0.0137911, 0.0136865, 0.00442088", \
            "0.0141119, 0.0142779, 0.0143627, 0.0143023, 0.00611322", \
            "0.0150442, 0.0151981, 0.0152866, 0.0152706, 0.00860204", \
            "0.0161257, 0.0162627, 0.0163597, 0.0163581, 0.0117216" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.00862896, 0.00880206, 0.00890996, 0.00839736, -0.0200173", \
            "0.00846606, 0.00864456, 0.00875107, 0.00838722, -0.0199057", \
            "0.00841052, 0.00858425, 0.00869364, 0.00846328, -0.0181996", \
            "0.00851148, 0.00867322, 0.00878431, 0.00880534, -0.0114525", \
            "0.00899065, 0.00913481, 0.00924426, 0.0093497, 0.000825136" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
