library (rasinel_fast_1p32V_m40C) {
  comment : "made by rasinel char char/rasinel.char --starts lib (corner fast_1p32V_m40C)";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (rasinel_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : rasinel_fast_1p32V_m40C;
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
    cell_leakage_power : 776.162;
    leakage_power () {
      value : 986.389;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1008.46;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 745.554;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 747.79;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 769.864;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 739.843;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 792.832;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 814.906;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 672.368;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 674.509;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 696.583;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 664.848;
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
      capacitance : 0.00532289;
      rise_capacitance : 0.00527738;
      fall_capacitance : 0.00536841;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.117, 0.585333, 2.502" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.0353333, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00821691, 0.00843261, 0.0089937, 0.0105168, 0.0134785" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0171763, 0.016702, 0.0174371, 0.0195976, 0.0230036" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00341919;
      rise_capacitance : 0.00334578;
      fall_capacitance : 0.00349261;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.03, -0.109, -0.283", \
            "0.226, 0.105, -0.047", \
            "1.457, 1.181, 1.01" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.002, -0.09, -0.28", \
            "0.102, 0.007, -0.201", \
            "0.316, 0.178, -0.03" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.109, 0.21, 0.494", \
            "0.15, 0.208, 0.486", \
            "0.553, 0.361, 0.629" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.13, 0.218, 0.425", \
            "0.385, 0.426, 0.612", \
            "1.674, 1.514, 1.677" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00386023");
        }
        fall_power (scalar) {
          values ("0.00504305");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00246726;
      rise_capacitance : 0.00246874;
      fall_capacitance : 0.00246579;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.048, -0.141, -0.343", \
            "0.058, -0.036, -0.238", \
            "0.289, 0.185, -0.024" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.1, 0.23, 0.488", \
            "-0.003, 0.127, 0.385", \
            "-0.199, -0.072, 0.182" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.0564167, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00257044");
        }
        fall_power (scalar) {
          values ("0.00538848");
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
            "0.204659, 0.223068, 0.258896, 0.381923, 0.731788", \
            "0.22438, 0.242913, 0.278814, 0.401975, 0.75168", \
            "0.280029, 0.298576, 0.334476, 0.457645, 0.807379", \
            "0.363893, 0.382398, 0.418176, 0.541229, 0.891025", \
            "0.479794, 0.49827, 0.534002, 0.656864, 1.00678" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.015179, 0.034701, 0.084482, 0.263082, 0.778036", \
            "0.014765, 0.034553, 0.084388, 0.263025, 0.778483", \
            "0.014894, 0.03461, 0.084282, 0.263311, 0.778452", \
            "0.015404, 0.034804, 0.084238, 0.262892, 0.77836", \
            "0.016254, 0.035171, 0.084333, 0.263043, 0.776755" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.17585, 0.19761, 0.23196, 0.33603, 0.62859", \
            "0.19765, 0.2185, 0.25229, 0.35625, 0.64884", \
            "0.2759, 0.29597, 0.3293, 0.4331, 0.72592", \
            "0.3998, 0.41927, 0.45248, 0.55618, 0.84907", \
            "0.57188, 0.59107, 0.62444, 0.72804, 1.02045" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.01991, 0.037, 0.07306, 0.21128, 0.61954", \
            "0.01843, 0.03546, 0.07196, 0.21087, 0.61967", \
            "0.01833, 0.03499, 0.07148, 0.21102, 0.61946", \
            "0.01906, 0.0357, 0.07201, 0.21053, 0.61875", \
            "0.02132, 0.03792, 0.07343, 0.21127, 0.61765" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.140083, 0.160863, 0.194373, 0.298173, 0.591123", \
            "0.164967, 0.185737, 0.219257, 0.323037, 0.615987", \
            "0.197983, 0.218753, 0.252293, 0.356113, 0.649043", \
            "0.227637, 0.248307, 0.281827, 0.385657, 0.678687", \
            "0.230517, 0.250967, 0.284437, 0.388187, 0.681047" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01715, 0.03411, 0.07105, 0.21087, 0.61816", \
            "0.01716, 0.03411, 0.07107, 0.21085, 0.61819", \
            "0.0172, 0.03414, 0.0711, 0.21081, 0.61935", \
            "0.01732, 0.03425, 0.07117, 0.21094, 0.61854", \
            "0.01782, 0.03454, 0.07127, 0.21086, 0.61928" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.020828, 0.0209839, 0.0211298, 0.021139, 0.0210636", \
            "0.0213722, 0.0215387, 0.0216719, 0.0216777, 0.0216207", \
            "0.0228684, 0.0230007, 0.0231238, 0.0231362, 0.0230807", \
            "0.0256607, 0.025737, 0.0258433, 0.0258633, 0.025819", \
            "0.0301975, 0.0301929, 0.0302988, 0.0303014, 0.0301393" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0159257, 0.0160304, 0.0161697, 0.0165801, 0.0163939", \
            "0.0162811, 0.0163618, 0.0165152, 0.0166447, 0.0167727", \
            "0.019156, 0.0190836, 0.0191658, 0.0192841, 0.0194221", \
            "0.0246097, 0.0243227, 0.0242804, 0.0243092, 0.0244661", \
            "0.0324477, 0.0319168, 0.0317238, 0.0316375, 0.031707" \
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
            "0.0131501, 0.0133466, 0.0135051, 0.0135982, 0.0136887", \
            "0.0129362, 0.0131736, 0.0133317, 0.0134257, 0.0135219", \
            "0.0135113, 0.0136745, 0.0138442, 0.0139444, 0.0140643", \
            "0.0155935, 0.0157111, 0.0158627, 0.0159728, 0.0160831", \
            "0.0211514, 0.0211627, 0.0212716, 0.0213877, 0.0214873" \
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
            "0.10553, 0.14593, 0.20885, 0.37718, 0.84095", \
            "0.12873, 0.16885, 0.22574, 0.3925, 0.85648", \
            "0.20213, 0.24547, 0.30024, 0.46528, 0.92919", \
            "0.31714, 0.36606, 0.42348, 0.58933, 1.05277", \
            "0.47892, 0.53307, 0.59791, 0.76561, 1.22877" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.03062, 0.06438, 0.13015, 0.35112, 1.02591", \
            "0.0309, 0.06092, 0.12278, 0.35017, 1.02604", \
            "0.03718, 0.06443, 0.11993, 0.34923, 1.02592", \
            "0.0471, 0.07288, 0.12479, 0.34987, 1.02589", \
            "0.05821, 0.08422, 0.13615, 0.35185, 1.02577" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.171414, 0.209727, 0.268004, 0.450298, 0.976982", \
            "0.192709, 0.22949, 0.286354, 0.467641, 0.994446", \
            "0.248632, 0.285759, 0.342375, 0.523477, 1.05029", \
            "0.331543, 0.370239, 0.427856, 0.609848, 1.13667", \
            "0.445971, 0.487328, 0.546646, 0.729726, 1.25609" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.025328, 0.060324, 0.124218, 0.376815, 1.11788", \
            "0.024737, 0.058007, 0.122006, 0.375857, 1.11698", \
            "0.025725, 0.058208, 0.121744, 0.375803, 1.11717", \
            "0.028039, 0.060508, 0.12345, 0.376789, 1.11736", \
            "0.031132, 0.064454, 0.126391, 0.377651, 1.11707" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.0798633, 0.112813, 0.163753, 0.326743, 0.790263", \
            "0.104797, 0.137737, 0.188707, 0.351707, 0.815207", \
            "0.137693, 0.170923, 0.221913, 0.384923, 0.848423", \
            "0.165787, 0.200677, 0.251987, 0.414997, 0.878197", \
            "0.162607, 0.202447, 0.255027, 0.418117, 0.881687" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02061, 0.05161, 0.11361, 0.34675, 1.02462", \
            "0.02069, 0.05165, 0.11361, 0.34676, 1.02461", \
            "0.02144, 0.05197, 0.11363, 0.34667, 1.02459", \
            "0.02427, 0.05365, 0.11399, 0.34668, 1.02441", \
            "0.03076, 0.05897, 0.11562, 0.34677, 1.02443" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0159257, 0.0160304, 0.0161697, 0.0165801, 0.0163939", \
            "0.0162811, 0.0163618, 0.0165152, 0.0166447, 0.0167727", \
            "0.019156, 0.0190836, 0.0191658, 0.0192841, 0.0194221", \
            "0.0246097, 0.0243227, 0.0242804, 0.0243092, 0.0244661", \
            "0.0324477, 0.0319168, 0.0317238, 0.0316375, 0.031707" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.020828, 0.0209839, 0.0211298, 0.021139, 0.0210636", \
            "0.0213722, 0.0215387, 0.0216719, 0.0216777, 0.0216207", \
            "0.0228684, 0.0230007, 0.0231238, 0.0231362, 0.0230807", \
            "0.0256607, 0.025737, 0.0258433, 0.0258633, 0.025819", \
            "0.0301975, 0.0301929, 0.0302988, 0.0303014, 0.0301393" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.0131501, 0.0133466, 0.0135051, 0.0135982, 0.0136887", \
            "0.0129362, 0.0131736, 0.0133317, 0.0134257, 0.0135219", \
            "0.0135113, 0.0136745, 0.0138442, 0.0139444, 0.0140643", \
            "0.0155935, 0.0157111, 0.0158627, 0.0159728, 0.0160831", \
            "0.0211514, 0.0211627, 0.0212716, 0.0213877, 0.0214873" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
