library (rasinel_fast_1p32V_m40C) {
  comment : "made by rasinel char char/rasinel.char (corner fast_1p32V_m40C)";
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
      capacitance : 0.00472641;
      rise_capacitance : 0.004752;
      fall_capacitance : 0.00470082;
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
            "0.03625, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (clock_input_energy_template) {
          values ( \
            "0.00837936, 0.00856952, 0.00893554, 0.0102752, 0.0132505" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0162512, 0.0157534, 0.0165101, 0.018721, 0.0221444" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00366042;
      rise_capacitance : 0.00358976;
      fall_capacitance : 0.00373109;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.025, -0.112, -0.294", \
            "0.283, 0.109, -0.053", \
            "1.74, 1.223, 1.01" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.013, -0.075, -0.22", \
            "0.112, 0.023, -0.147", \
            "0.567, 0.197, 0.036" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.112, 0.214, 0.501", \
            "0.21, 0.208, 0.501", \
            "0.932, 0.386, 0.786" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.132, 0.218, 0.43", \
            "0.427, 0.432, 0.614", \
            "1.955, 1.551, 1.679" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00422202");
        }
        fall_power (scalar) {
          values ("0.0059491");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00249567;
      rise_capacitance : 0.00246951;
      fall_capacitance : 0.00252183;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.04, -0.147, -0.353", \
            "0.069, -0.047, -0.252", \
            "0.335, 0.173, -0.045" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.071, 0.21, 0.47", \
            "-0.034, 0.106, 0.365", \
            "-0.24, -0.095, 0.161" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template) {
          values ( \
            "0.05825, 0.585333, 2.502" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00249039");
        }
        fall_power (scalar) {
          values ("0.00553739");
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
            "0.231815, 0.25082, 0.286467, 0.408767, 0.7581", \
            "0.236276, 0.254705, 0.290523, 0.413249, 0.76283", \
            "0.286388, 0.305087, 0.340953, 0.46396, 0.813622", \
            "0.370742, 0.389383, 0.425163, 0.548103, 0.897796", \
            "0.487325, 0.506011, 0.541671, 0.664466, 1.01424" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.022178, 0.039305, 0.085652, 0.263132, 0.778169", \
            "0.016817, 0.035722, 0.084598, 0.263042, 0.778444", \
            "0.015306, 0.03487, 0.084275, 0.263166, 0.778395", \
            "0.015889, 0.035081, 0.084394, 0.262774, 0.776494", \
            "0.016859, 0.035619, 0.08432, 0.26298, 0.775568" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.20587, 0.23081, 0.2676, 0.37194, 0.66438", \
            "0.20908, 0.23279, 0.26845, 0.3728, 0.66551", \
            "0.28184, 0.30332, 0.33779, 0.44195, 0.73477", \
            "0.40787, 0.42913, 0.46372, 0.56771, 0.86023", \
            "0.59522, 0.61521, 0.64998, 0.75346, 1.04564" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.03298, 0.04843, 0.07942, 0.21208, 0.61921", \
            "0.02357, 0.04079, 0.0754, 0.21163, 0.61921", \
            "0.02002, 0.03742, 0.07351, 0.21139, 0.61875", \
            "0.02221, 0.03935, 0.07459, 0.21096, 0.61951", \
            "0.03213, 0.047, 0.07854, 0.21218, 0.61787" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.144543, 0.165623, 0.199403, 0.303253, 0.596233", \
            "0.169307, 0.190387, 0.224167, 0.328007, 0.620917", \
            "0.202223, 0.223303, 0.257103, 0.361053, 0.653803", \
            "0.231997, 0.252987, 0.286747, 0.390617, 0.683737", \
            "0.235627, 0.256407, 0.290107, 0.393997, 0.686907" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.01743, 0.03461, 0.07145, 0.2108, 0.618", \
            "0.01744, 0.03459, 0.07142, 0.21077, 0.61945", \
            "0.01753, 0.03464, 0.07139, 0.21077, 0.61911", \
            "0.01765, 0.0347, 0.07156, 0.21099, 0.61857", \
            "0.01811, 0.03506, 0.07169, 0.21058, 0.61813" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0205316, 0.0204307, 0.0205309, 0.0205694, 0.0207696", \
            "0.0209512, 0.0210782, 0.0212267, 0.0212331, 0.0212254", \
            "0.0232368, 0.0233615, 0.0234853, 0.0234884, 0.0234485", \
            "0.0261507, 0.0262056, 0.0263125, 0.0263515, 0.0262558", \
            "0.0306548, 0.030649, 0.0307148, 0.0307175, 0.0305369" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0167239, 0.0164126, 0.0164728, 0.0165542, 0.0167242", \
            "0.0164854, 0.0165297, 0.0166293, 0.0167463, 0.0169156", \
            "0.019304, 0.019218, 0.0192917, 0.0194058, 0.0195402", \
            "0.0248739, 0.0245297, 0.0244962, 0.0245081, 0.0246709", \
            "0.033201, 0.032328, 0.0320539, 0.031925, 0.0320091" \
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
            "0.0132242, 0.0134159, 0.0135753, 0.0136691, 0.0137622", \
            "0.0130364, 0.013233, 0.0133917, 0.0134878, 0.0135853", \
            "0.0135619, 0.0137297, 0.0138908, 0.0139918, 0.0141382", \
            "0.0156292, 0.0157385, 0.015888, 0.0160022, 0.0161311", \
            "0.021168, 0.0211714, 0.0212751, 0.0213958, 0.0214915" \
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
            "0.10683, 0.15684, 0.254, 0.42568, 0.8891", \
            "0.13003, 0.17214, 0.24701, 0.41779, 0.8815", \
            "0.20352, 0.24754, 0.31003, 0.47922, 0.94289", \
            "0.31887, 0.36858, 0.43733, 0.60732, 1.07095", \
            "0.48107, 0.53817, 0.62997, 0.8009, 1.26352" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.03106, 0.09909, 0.16838, 0.3537, 1.02576", \
            "0.03134, 0.07321, 0.14429, 0.35279, 1.02592", \
            "0.0377, 0.06794, 0.13101, 0.35189, 1.02594", \
            "0.04779, 0.07889, 0.13976, 0.35267, 1.02602", \
            "0.05881, 0.10609, 0.16791, 0.35452, 1.02587" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.182217, 0.242718, 0.314546, 0.501145, 1.02724", \
            "0.197334, 0.240996, 0.304778, 0.489317, 1.01593", \
            "0.252515, 0.290565, 0.348553, 0.530316, 1.05708", \
            "0.335826, 0.375856, 0.434983, 0.617499, 1.14393", \
            "0.450643, 0.493723, 0.555212, 0.738986, 1.26523" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.036276, 0.091376, 0.143373, 0.381503, 1.11792", \
            "0.027806, 0.06901, 0.131981, 0.379171, 1.11783", \
            "0.02627, 0.059889, 0.12363, 0.376506, 1.11725", \
            "0.028752, 0.0627, 0.12552, 0.376996, 1.11775", \
            "0.031971, 0.067478, 0.129377, 0.378199, 1.11722" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.0808133, 0.114053, 0.165343, 0.328473, 0.792073", \
            "0.105627, 0.138877, 0.190177, 0.353337, 0.816877", \
            "0.138483, 0.172013, 0.223333, 0.386513, 0.850183", \
            "0.166777, 0.201977, 0.253647, 0.416817, 0.879987", \
            "0.164267, 0.204517, 0.257497, 0.420767, 0.884277" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02099, 0.05195, 0.11411, 0.34683, 1.02457", \
            "0.02106, 0.05201, 0.1141, 0.34683, 1.02456", \
            "0.02181, 0.05235, 0.11408, 0.34671, 1.02468", \
            "0.02465, 0.05407, 0.11452, 0.34678, 1.02418", \
            "0.03129, 0.0595, 0.11618, 0.34681, 1.0245" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0167239, 0.0164126, 0.0164728, 0.0165542, 0.0167242", \
            "0.0164854, 0.0165297, 0.0166293, 0.0167463, 0.0169156", \
            "0.019304, 0.019218, 0.0192917, 0.0194058, 0.0195402", \
            "0.0248739, 0.0245297, 0.0244962, 0.0245081, 0.0246709", \
            "0.033201, 0.032328, 0.0320539, 0.031925, 0.0320091" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0205316, 0.0204307, 0.0205309, 0.0205694, 0.0207696", \
            "0.0209512, 0.0210782, 0.0212267, 0.0212331, 0.0212254", \
            "0.0232368, 0.0233615, 0.0234853, 0.0234884, 0.0234485", \
            "0.0261507, 0.0262056, 0.0263125, 0.0263515, 0.0262558", \
            "0.0306548, 0.030649, 0.0307148, 0.0307175, 0.0305369" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.0132242, 0.0134159, 0.0135753, 0.0136691, 0.0137622", \
            "0.0130364, 0.013233, 0.0133917, 0.0134878, 0.0135853", \
            "0.0135619, 0.0137297, 0.0138908, 0.0139918, 0.0141382", \
            "0.0156292, 0.0157385, 0.015888, 0.0160022, 0.0161311", \
            "0.021168, 0.0211714, 0.0212751, 0.0213958, 0.0214915" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
