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
      value : 365.355;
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
      capacitance : 0.0045715;
      rise_capacitance : 0.00462699;
      fall_capacitance : 0.00451602;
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
            "0.0070064, 0.0070627, 0.00694569, 0.00717283, 0.00781969" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0132277, 0.0127082, 0.0126844, 0.013152, 0.014152" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.0035565;
      rise_capacitance : 0.00346698;
      fall_capacitance : 0.00364602;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.04, -0.154, -0.403", \
            "0.203, 0.048, -0.189", \
            "1.616, 1.207, 0.882" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.017, -0.101, -0.311", \
            "0.163, 0.044, -0.198", \
            "0.434, 0.281, 0.038" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.163, 0.28, 0.625", \
            "0.198, 0.25, 0.593", \
            "0.79, 0.416, 0.719" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.19, 0.298, 0.574", \
            "0.444, 0.498, 0.745", \
            "1.885, 1.658, 1.796" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00333877");
        }
        fall_power (scalar) {
          values ("0.00481459");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00238693;
      rise_capacitance : 0.00239054;
      fall_capacitance : 0.00238332;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.052, -0.191, -0.477", \
            "0.092, -0.049, -0.337", \
            "0.393, 0.233, -0.063" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.128, 0.29, 0.605", \
            "-0.012, 0.151, 0.465", \
            "-0.269, -0.107, 0.203" \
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
          values ("0.00211772");
        }
        fall_power (scalar) {
          values ("0.00432039");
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
            "0.326919, 0.354503, 0.410271, 0.603312, 1.15423", \
            "0.344269, 0.372008, 0.427806, 0.621149, 1.1725", \
            "0.407038, 0.435273, 0.491431, 0.685148, 1.23631", \
            "0.519394, 0.547512, 0.603629, 0.797332, 1.34849", \
            "0.676029, 0.704016, 0.75998, 0.953634, 1.50466" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.027346, 0.055553, 0.132125, 0.410841, 1.21142", \
            "0.024955, 0.054205, 0.131704, 0.410061, 1.21412", \
            "0.022513, 0.053316, 0.131059, 0.410605, 1.21383", \
            "0.022829, 0.053398, 0.131009, 0.410571, 1.21372", \
            "0.023586, 0.053596, 0.131445, 0.410613, 1.21352" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.27867, 0.31681, 0.37073, 0.52692, 0.96518", \
            "0.29644, 0.33269, 0.38567, 0.54181, 0.98034", \
            "0.3775, 0.41027, 0.46163, 0.61765, 1.05646", \
            "0.52996, 0.56243, 0.61379, 0.76973, 1.2082", \
            "0.75551, 0.79121, 0.84432, 1.00018, 1.43817" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.03862, 0.06297, 0.1118, 0.30887, 0.90261", \
            "0.03393, 0.05889, 0.10972, 0.30874, 0.90341", \
            "0.02843, 0.05363, 0.10668, 0.30834, 0.90324", \
            "0.0296, 0.05464, 0.1071, 0.30842, 0.90354", \
            "0.04029, 0.06396, 0.11229, 0.30901, 0.90257" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.220583, 0.252363, 0.302983, 0.458683, 0.897273", \
            "0.252547, 0.284307, 0.334937, 0.490667, 0.929357", \
            "0.309153, 0.340903, 0.391493, 0.547243, 0.985783", \
            "0.373997, 0.405737, 0.456367, 0.612197, 1.05094", \
            "0.428477, 0.460067, 0.510637, 0.666427, 1.10526" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.02628, 0.05112, 0.10469, 0.30768, 0.90358", \
            "0.02631, 0.05111, 0.1048, 0.30764, 0.90359", \
            "0.02628, 0.05111, 0.10475, 0.30789, 0.90339", \
            "0.02642, 0.05122, 0.10483, 0.30792, 0.90373", \
            "0.02677, 0.05141, 0.10487, 0.30797, 0.90319" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0165839, 0.0167512, 0.0169046, 0.0171222, 0.0164536", \
            "0.0168574, 0.0170414, 0.017179, 0.0172355, 0.016769", \
            "0.0180703, 0.018261, 0.018381, 0.0184158, 0.0180489", \
            "0.0194644, 0.0196253, 0.0197418, 0.0197618, 0.019524", \
            "0.0215773, 0.0217073, 0.0218204, 0.0218952, 0.0217024" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0126131, 0.0127877, 0.0129493, 0.013063, 0.00975719", \
            "0.0126911, 0.0128777, 0.0130868, 0.0131674, 0.0100808", \
            "0.013844, 0.0140063, 0.0141585, 0.0142924, 0.0117024", \
            "0.0164404, 0.016511, 0.0166252, 0.016748, 0.0147522", \
            "0.0204276, 0.0203581, 0.0204185, 0.0204911, 0.0192445" \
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
            "0.0107802, 0.0109954, 0.0111277, 0.0112157, 0.00836364", \
            "0.0105694, 0.010786, 0.0109196, 0.0110106, 0.00825256", \
            "0.0106, 0.0108043, 0.0109433, 0.0110317, 0.00876112", \
            "0.0110704, 0.0112545, 0.0113938, 0.0114743, 0.0103126", \
            "0.0126018, 0.012744, 0.0128753, 0.0129659, 0.0129518" \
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
            "0.15322, 0.21731, 0.34028, 0.60658, 1.3373", \
            "0.18024, 0.24087, 0.35011, 0.61556, 1.34655", \
            "0.26707, 0.32768, 0.41733, 0.68051, 1.41164", \
            "0.40875, 0.47702, 0.57016, 0.83382, 1.56483", \
            "0.60886, 0.68718, 0.8121, 1.07845, 1.80902" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.04381, 0.11731, 0.22917, 0.54869, 1.60132", \
            "0.04411, 0.1039, 0.21438, 0.54811, 1.60153", \
            "0.04823, 0.09222, 0.19244, 0.54663, 1.60139", \
            "0.05962, 0.10167, 0.19716, 0.54705, 1.60141", \
            "0.07256, 0.133, 0.23401, 0.54914, 1.60141" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.261416, 0.335821, 0.436432, 0.716337, 1.51422", \
            "0.284591, 0.35073, 0.445639, 0.723689, 1.52176", \
            "0.354919, 0.412528, 0.499909, 0.773979, 1.57224", \
            "0.466931, 0.52588, 0.613272, 0.887432, 1.68575", \
            "0.621976, 0.683373, 0.772393, 1.04777, 1.84608" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.045767, 0.113978, 0.201356, 0.561935, 1.65478", \
            "0.041608, 0.101948, 0.193452, 0.560235, 1.65409", \
            "0.037806, 0.089, 0.182171, 0.555408, 1.6539", \
            "0.04013, 0.090227, 0.182243, 0.555382, 1.65398", \
            "0.043327, 0.093676, 0.185161, 0.556463, 1.6541" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.122403, 0.172333, 0.251353, 0.508293, 1.23922", \
            "0.154407, 0.204327, 0.283377, 0.540297, 1.27134", \
            "0.210893, 0.261053, 0.340113, 0.597013, 1.32789", \
            "0.275127, 0.326637, 0.405867, 0.662767, 1.39367", \
            "0.324317, 0.380937, 0.461077, 0.717967, 1.44872" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.03162, 0.07835, 0.17626, 0.54137, 1.59968", \
            "0.03165, 0.07835, 0.17636, 0.5414, 1.59965", \
            "0.03227, 0.07861, 0.17634, 0.54134, 1.59974", \
            "0.03473, 0.07982, 0.1765, 0.54112, 1.59958", \
            "0.04191, 0.08453, 0.17758, 0.54123, 1.59938" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0126131, 0.0127877, 0.0129493, 0.013063, 0.00975719", \
            "0.0126911, 0.0128777, 0.0130868, 0.0131674, 0.0100808", \
            "0.013844, 0.0140063, 0.0141585, 0.0142924, 0.0117024", \
            "0.0164404, 0.016511, 0.0166252, 0.016748, 0.0147522", \
            "0.0204276, 0.0203581, 0.0204185, 0.0204911, 0.0192445" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0165839, 0.0167512, 0.0169046, 0.0171222, 0.0164536", \
            "0.0168574, 0.0170414, 0.017179, 0.0172355, 0.016769", \
            "0.0180703, 0.018261, 0.018381, 0.0184158, 0.0180489", \
            "0.0194644, 0.0196253, 0.0197418, 0.0197618, 0.019524", \
            "0.0215773, 0.0217073, 0.0218204, 0.0218952, 0.0217024" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.0107802, 0.0109954, 0.0111277, 0.0112157, 0.00836364", \
            "0.0105694, 0.010786, 0.0109196, 0.0110106, 0.00825256", \
            "0.0106, 0.0108043, 0.0109433, 0.0110317, 0.00876112", \
            "0.0110704, 0.0112545, 0.0113938, 0.0114743, 0.0103126", \
            "0.0126018, 0.012744, 0.0128753, 0.0129659, 0.0129518" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
