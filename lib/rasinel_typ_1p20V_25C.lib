library (rasinel_typ_1p20V_25C) {
  comment : "made by rasinel char char/rasinel.char --starts lib (corner typ_1p20V_25C)";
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
    area : 50.8032;
    cell_leakage_power : 413.692;
    leakage_power () {
      value : 359.92;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 446.012;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 359.196;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 339.982;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 426.074;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 358.511;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 408.779;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 494.873;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 432.13;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 412.673;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 498.767;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 427.382;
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
      capacitance : 0.00509938;
      rise_capacitance : 0.00514524;
      fall_capacitance : 0.00505353;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.169, 0.585333, 2.502" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.0481667, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00680362, 0.00694523, 0.00692183, 0.00736595, 0.00804693" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0139442, 0.0134145, 0.0134141, 0.0138284, 0.0148301" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00331696;
      rise_capacitance : 0.00322867;
      fall_capacitance : 0.00340524;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.045, -0.152, -0.393", \
            "0.175, 0.047, -0.179", \
            "1.421, 1.138, 0.866" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.003, -0.115, -0.365", \
            "0.139, 0.023, -0.25", \
            "0.383, 0.249, -0.031" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.157, 0.272, 0.617", \
            "0.171, 0.252, 0.584", \
            "0.555, 0.409, 0.661" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.188, 0.299, 0.571", \
            "0.417, 0.49, 0.741", \
            "1.69, 1.6, 1.777" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00299471");
        }
        fall_power (scalar) {
          values ("0.00403418");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00238667;
      rise_capacitance : 0.0023902;
      fall_capacitance : 0.00238313;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.074, -0.193, -0.472", \
            "0.07, -0.051, -0.331", \
            "0.353, 0.229, -0.059" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.167, 0.321, 0.633", \
            "0.026, 0.178, 0.493", \
            "-0.222, -0.073, 0.235" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.0848333, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00217386");
        }
        fall_power (scalar) {
          values ("0.00426604");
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
            "0.299975, 0.327865, 0.384063, 0.577945, 1.12938", \
            "0.325682, 0.353657, 0.409923, 0.603866, 1.15522", \
            "0.397355, 0.425336, 0.481658, 0.67565, 1.22702", \
            "0.509402, 0.537333, 0.593494, 0.787447, 1.3385", \
            "0.665065, 0.692882, 0.748904, 0.942731, 1.49388" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.022009, 0.052973, 0.131409, 0.410803, 1.21408", \
            "0.021815, 0.052893, 0.131207, 0.410831, 1.21413", \
            "0.021742, 0.052861, 0.131281, 0.410763, 1.21419", \
            "0.022177, 0.052998, 0.13104, 0.410592, 1.21088", \
            "0.022799, 0.053269, 0.131106, 0.41059, 1.21391" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.25381, 0.2862, 0.33707, 0.49283, 0.93168", \
            "0.2804, 0.3122, 0.36275, 0.51848, 0.95715", \
            "0.36941, 0.40048, 0.45054, 0.60613, 1.04499", \
            "0.521, 0.5516, 0.60154, 0.75703, 1.19596", \
            "0.73219, 0.76326, 0.81374, 0.9693, 1.4076" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.02792, 0.05277, 0.10585, 0.30789, 0.9033", \
            "0.02721, 0.0519, 0.10531, 0.30804, 0.90357", \
            "0.02685, 0.05109, 0.10445, 0.30779, 0.90339", \
            "0.02762, 0.05167, 0.1048, 0.30772, 0.90327", \
            "0.02988, 0.05416, 0.10653, 0.30823, 0.90219" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.213663, 0.244943, 0.295153, 0.450753, 0.889493", \
            "0.245707, 0.276987, 0.327187, 0.482737, 0.921637", \
            "0.302523, 0.333753, 0.383983, 0.539543, 0.978143", \
            "0.367427, 0.398667, 0.448927, 0.604587, 1.0436", \
            "0.421307, 0.452407, 0.502597, 0.658097, 1.09724" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.02576, 0.05033, 0.10421, 0.3077, 0.90355", \
            "0.02578, 0.05032, 0.1042, 0.30752, 0.90341", \
            "0.0258, 0.05035, 0.10409, 0.30763, 0.90335", \
            "0.02592, 0.05045, 0.10419, 0.30772, 0.9028", \
            "0.02627, 0.05065, 0.1043, 0.3075, 0.90257" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0170227, 0.017225, 0.0173409, 0.0173627, 0.0169363", \
            "0.0171957, 0.0173972, 0.0175125, 0.0175362, 0.0171281", \
            "0.0179026, 0.0180951, 0.0182116, 0.0182391, 0.0178986", \
            "0.0190491, 0.0192194, 0.0193393, 0.0193649, 0.0191106", \
            "0.0211866, 0.0213315, 0.021438, 0.0215124, 0.0213353" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0124734, 0.0126873, 0.0128475, 0.0129679, 0.00989315", \
            "0.0125723, 0.0127937, 0.0129482, 0.0131216, 0.0101365", \
            "0.013741, 0.0139103, 0.0140567, 0.0141902, 0.0116649", \
            "0.0162598, 0.0163414, 0.0164566, 0.0165737, 0.0146308", \
            "0.0201568, 0.0201459, 0.0202066, 0.0202891, 0.0191533" \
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
            "0.0106703, 0.0108747, 0.0110157, 0.0110982, 0.00826298", \
            "0.0104623, 0.0106494, 0.0108124, 0.0108995, 0.00815521", \
            "0.0105013, 0.0107088, 0.0108428, 0.0109302, 0.0086642", \
            "0.0109858, 0.0111718, 0.0113096, 0.0113889, 0.0102478", \
            "0.0125342, 0.0126807, 0.0128065, 0.0128973, 0.0128604" \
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
            "0.15126, 0.20926, 0.29811, 0.55969, 1.29079", \
            "0.1783, 0.23632, 0.32186, 0.5825, 1.31375", \
            "0.26519, 0.32484, 0.40674, 0.66504, 1.39642", \
            "0.40655, 0.4737, 0.55782, 0.8165, 1.54788", \
            "0.60612, 0.68082, 0.77436, 1.03628, 1.76735" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.04323, 0.08976, 0.19035, 0.54565, 1.60146", \
            "0.04345, 0.08815, 0.18611, 0.54509, 1.60145", \
            "0.04756, 0.08889, 0.18061, 0.54366, 1.60137", \
            "0.05878, 0.09756, 0.18399, 0.54395, 1.60133", \
            "0.07137, 0.1097, 0.19761, 0.54622, 1.60131" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.250602, 0.307358, 0.393406, 0.667146, 1.46507", \
            "0.277119, 0.333175, 0.418583, 0.691731, 1.4899", \
            "0.349519, 0.405306, 0.490134, 0.762733, 1.56079", \
            "0.46075, 0.517843, 0.603391, 0.876819, 1.67529", \
            "0.615139, 0.67433, 0.761027, 1.03552, 1.83348" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.036912, 0.087376, 0.180614, 0.555365, 1.65336", \
            "0.036689, 0.08631, 0.179522, 0.554917, 1.65357", \
            "0.037083, 0.085641, 0.178691, 0.554347, 1.65314", \
            "0.03906, 0.087356, 0.179708, 0.55548, 1.65456", \
            "0.042003, 0.090191, 0.181923, 0.555913, 1.65322" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.120923, 0.170443, 0.248983, 0.505633, 1.23677", \
            "0.153017, 0.202547, 0.281097, 0.537847, 1.26873", \
            "0.209663, 0.259393, 0.338003, 0.594693, 1.3255", \
            "0.273847, 0.324927, 0.403687, 0.660347, 1.39137", \
            "0.322437, 0.378517, 0.458147, 0.714967, 1.44579" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03107, 0.07785, 0.17573, 0.54119, 1.59957", \
            "0.0311, 0.07787, 0.17576, 0.54122, 1.5995", \
            "0.03173, 0.07812, 0.17576, 0.54121, 1.59963", \
            "0.03414, 0.07932, 0.17587, 0.54107, 1.59964", \
            "0.04119, 0.08384, 0.17689, 0.54112, 1.5994" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0124734, 0.0126873, 0.0128475, 0.0129679, 0.00989315", \
            "0.0125723, 0.0127937, 0.0129482, 0.0131216, 0.0101365", \
            "0.013741, 0.0139103, 0.0140567, 0.0141902, 0.0116649", \
            "0.0162598, 0.0163414, 0.0164566, 0.0165737, 0.0146308", \
            "0.0201568, 0.0201459, 0.0202066, 0.0202891, 0.0191533" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0170227, 0.017225, 0.0173409, 0.0173627, 0.0169363", \
            "0.0171957, 0.0173972, 0.0175125, 0.0175362, 0.0171281", \
            "0.0179026, 0.0180951, 0.0182116, 0.0182391, 0.0178986", \
            "0.0190491, 0.0192194, 0.0193393, 0.0193649, 0.0191106", \
            "0.0211866, 0.0213315, 0.021438, 0.0215124, 0.0213353" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.0106703, 0.0108747, 0.0110157, 0.0110982, 0.00826298", \
            "0.0104623, 0.0106494, 0.0108124, 0.0108995, 0.00815521", \
            "0.0105013, 0.0107088, 0.0108428, 0.0109302, 0.0086642", \
            "0.0109858, 0.0111718, 0.0113096, 0.0113889, 0.0102478", \
            "0.0125342, 0.0126807, 0.0128065, 0.0128973, 0.0128604" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
