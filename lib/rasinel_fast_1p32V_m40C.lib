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
    area : 48.9888;
    cell_leakage_power : 751.106;
    leakage_power () {
      value : 988.408;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 1010.48;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 747.573;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 749.809;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 771.883;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 741.862;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 740.696;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 762.775;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 620.238;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 622.374;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 644.452;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 612.718;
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
      capacitance : 0.00459465;
      rise_capacitance : 0.00473356;
      fall_capacitance : 0.00445574;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template) {
          values ( \
            "0.115, 0.585333, 2.502" \
          );
        }
        fall_constraint (pulse_template) {
          values ( \
            "0.0371667, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00838564, 0.00856568, 0.0089376, 0.0102748, 0.0132476" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0162407, 0.0157519, 0.0165108, 0.0187203, 0.0221464" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00361071;
      rise_capacitance : 0.00349028;
      fall_capacitance : 0.00373113;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, -0.112, -0.294", \
            "0.283, 0.109, -0.053", \
            "1.735, 1.222, 1.015" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.013, -0.075, -0.223", \
            "0.123, 0.026, -0.146", \
            "0.564, 0.207, 0.036" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.115, 0.216, 0.502", \
            "0.225, 0.21, 0.51", \
            "1.001, 0.39, 0.795" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.132, 0.218, 0.43", \
            "0.427, 0.433, 0.614", \
            "1.953, 1.554, 1.68" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00432746");
        }
        fall_power (scalar) {
          values ("0.0059114");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00249728;
      rise_capacitance : 0.00246951;
      fall_capacitance : 0.00252506;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.018, -0.141, -0.347", \
            "0.088, -0.036, -0.243", \
            "0.355, 0.187, -0.028" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.07, 0.21, 0.469", \
            "-0.035, 0.106, 0.365", \
            "-0.241, -0.095, 0.161" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.0583333, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00248959");
        }
        fall_power (scalar) {
          values ("0.00552245");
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
            "0.23182, 0.250814, 0.286454, 0.408747, 0.758367", \
            "0.236271, 0.254707, 0.290518, 0.41324, 0.762706", \
            "0.286388, 0.305088, 0.340956, 0.463964, 0.813639", \
            "0.37074, 0.389381, 0.425167, 0.548102, 0.897875", \
            "0.487333, 0.506008, 0.541686, 0.664471, 1.01412" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.022177, 0.039304, 0.085569, 0.263058, 0.778475", \
            "0.016813, 0.035721, 0.084692, 0.262867, 0.777867", \
            "0.015314, 0.034875, 0.084275, 0.263168, 0.778408", \
            "0.015892, 0.035081, 0.084478, 0.262802, 0.776573", \
            "0.016859, 0.035596, 0.084319, 0.262946, 0.777224" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.20587, 0.23081, 0.26759, 0.37197, 0.66435", \
            "0.20908, 0.23279, 0.26845, 0.3728, 0.66546", \
            "0.28183, 0.30333, 0.33778, 0.44195, 0.73477", \
            "0.40787, 0.42913, 0.46373, 0.56774, 0.86045", \
            "0.5952, 0.61523, 0.65004, 0.75347, 1.04558" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.03296, 0.04843, 0.07942, 0.21231, 0.61859", \
            "0.02358, 0.0408, 0.07544, 0.21164, 0.61911", \
            "0.02001, 0.03742, 0.0735, 0.21119, 0.61895", \
            "0.02222, 0.03934, 0.07455, 0.21103, 0.61935", \
            "0.03212, 0.047, 0.07858, 0.21206, 0.61726" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.144543, 0.165623, 0.199403, 0.303243, 0.596243", \
            "0.169317, 0.190387, 0.224157, 0.328017, 0.620997", \
            "0.202223, 0.223293, 0.257103, 0.361023, 0.653773", \
            "0.231997, 0.252987, 0.286757, 0.390647, 0.683617", \
            "0.235637, 0.256397, 0.290117, 0.393927, 0.686907" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01749, 0.03458, 0.07145, 0.21076, 0.61866", \
            "0.01744, 0.0346, 0.07144, 0.21082, 0.61827", \
            "0.01754, 0.03463, 0.0714, 0.21054, 0.61958", \
            "0.01765, 0.03472, 0.07153, 0.2109, 0.61841", \
            "0.01806, 0.03502, 0.07168, 0.21091, 0.6181" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0205111, 0.0204109, 0.0205135, 0.0205497, 0.0204796", \
            "0.0209307, 0.0210584, 0.0212071, 0.0212125, 0.0211702", \
            "0.0232133, 0.0233377, 0.023461, 0.0234772, 0.023418", \
            "0.0261274, 0.0261819, 0.0262906, 0.0263276, 0.0262019", \
            "0.0306331, 0.030625, 0.0306946, 0.0306963, 0.0304985" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0167432, 0.016439, 0.0164964, 0.0165796, 0.0167081", \
            "0.0165093, 0.0165001, 0.016656, 0.016769, 0.0168927", \
            "0.0193227, 0.0192216, 0.0193107, 0.0194216, 0.0195582", \
            "0.0248943, 0.0245504, 0.0245098, 0.0245268, 0.0246879", \
            "0.0332213, 0.0323463, 0.0320774, 0.0319501, 0.0320139" \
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
            "0.0132237, 0.0134455, 0.0136001, 0.0136918, 0.0137836", \
            "0.0130647, 0.0132597, 0.0134198, 0.0135161, 0.0136082", \
            "0.0135909, 0.0137581, 0.0139189, 0.0140213, 0.0141422", \
            "0.0156571, 0.0157666, 0.015915, 0.0160294, 0.0161396", \
            "0.0211947, 0.0211959, 0.021305, 0.0214262, 0.0215189" \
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
            "0.10682, 0.15684, 0.25399, 0.42569, 0.88905", \
            "0.13003, 0.17214, 0.24698, 0.41778, 0.88155", \
            "0.20353, 0.24754, 0.31002, 0.47924, 0.94293", \
            "0.31885, 0.36858, 0.43734, 0.60732, 1.07092", \
            "0.48107, 0.53818, 0.63004, 0.80091, 1.2635" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.03109, 0.09908, 0.16839, 0.35367, 1.02565", \
            "0.03132, 0.07321, 0.1443, 0.35279, 1.02591", \
            "0.03771, 0.06794, 0.13101, 0.35186, 1.02594", \
            "0.0478, 0.07888, 0.13978, 0.35267, 1.02596", \
            "0.05881, 0.10609, 0.16796, 0.35453, 1.02577" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.182215, 0.242712, 0.314536, 0.501101, 1.0274", \
            "0.197326, 0.240997, 0.304775, 0.489319, 1.01579", \
            "0.252522, 0.290566, 0.348556, 0.530316, 1.05708", \
            "0.335825, 0.375859, 0.434985, 0.617507, 1.14399", \
            "0.450647, 0.493725, 0.555226, 0.738986, 1.26523" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.036258, 0.091372, 0.143416, 0.381322, 1.11808", \
            "0.027805, 0.069011, 0.13201, 0.37914, 1.11789", \
            "0.026279, 0.059908, 0.123634, 0.376353, 1.11709", \
            "0.028691, 0.062695, 0.125583, 0.376903, 1.11767", \
            "0.032027, 0.067483, 0.129381, 0.378159, 1.11799" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.0808133, 0.114053, 0.165343, 0.328483, 0.791943", \
            "0.105637, 0.138877, 0.190177, 0.353317, 0.816867", \
            "0.138483, 0.172013, 0.223333, 0.386513, 0.850183", \
            "0.166777, 0.201977, 0.253647, 0.416787, 0.880007", \
            "0.164267, 0.204507, 0.257497, 0.420737, 0.884267" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02099, 0.05197, 0.11411, 0.34683, 1.02461", \
            "0.02106, 0.05201, 0.1141, 0.34683, 1.02459", \
            "0.02181, 0.05235, 0.11408, 0.34669, 1.02474", \
            "0.02465, 0.05407, 0.11448, 0.34675, 1.02441", \
            "0.03131, 0.05951, 0.11619, 0.34689, 1.02451" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0167432, 0.016439, 0.0164964, 0.0165796, 0.0167081", \
            "0.0165093, 0.0165001, 0.016656, 0.016769, 0.0168927", \
            "0.0193227, 0.0192216, 0.0193107, 0.0194216, 0.0195582", \
            "0.0248943, 0.0245504, 0.0245098, 0.0245268, 0.0246879", \
            "0.0332213, 0.0323463, 0.0320774, 0.0319501, 0.0320139" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0205111, 0.0204109, 0.0205135, 0.0205497, 0.0204796", \
            "0.0209307, 0.0210584, 0.0212071, 0.0212125, 0.0211702", \
            "0.0232133, 0.0233377, 0.023461, 0.0234772, 0.023418", \
            "0.0261274, 0.0261819, 0.0262906, 0.0263276, 0.0262019", \
            "0.0306331, 0.030625, 0.0306946, 0.0306963, 0.0304985" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.0132237, 0.0134455, 0.0136001, 0.0136918, 0.0137836", \
            "0.0130647, 0.0132597, 0.0134198, 0.0135161, 0.0136082", \
            "0.0135909, 0.0137581, 0.0139189, 0.0140213, 0.0141422", \
            "0.0156571, 0.0157666, 0.015915, 0.0160294, 0.0161396", \
            "0.0211947, 0.0211959, 0.021305, 0.0214262, 0.0215189" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
