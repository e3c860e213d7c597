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
      capacitance : 0.00438138;
      rise_capacitance : 0.00433833;
      fall_capacitance : 0.00442442;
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
            "0.00574887, 0.00585008, 0.0057392, 0.00567297, 0.00583505" \
          );
        }
        fall_power (clock_input_energy_template) {
          values ( \
            "0.0105406, 0.0101682, 0.010007, 0.0100751, 0.0103478" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00350677;
      rise_capacitance : 0.0034237;
      fall_capacitance : 0.00358983;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.065, -0.197, -0.531", \
            "0.146, 0.006, -0.329", \
            "1.616, 1.291, 0.819" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.025, -0.107, -0.437", \
            "0.21, 0.08, -0.27", \
            "0.575, 0.424, 0.067" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.275, 0.403, 0.825", \
            "0.25, 0.345, 0.753", \
            "0.872, 0.596, 0.797" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.31, 0.431, 0.79", \
            "0.531, 0.623, 0.945", \
            "1.975, 1.906, 2.036" \
          );
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.00266667");
        }
        fall_power (scalar) {
          values ("0.00389842");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      max_transition : 2.5;
      capacitance : 0.00231712;
      rise_capacitance : 0.00232263;
      fall_capacitance : 0.00231162;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template) {
          values ( \
            "-0.085, -0.251, -0.638", \
            "0.102, -0.062, -0.455", \
            "0.514, 0.335, -0.065" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.22, 0.396, 0.827", \
            "0.036, 0.211, 0.645", \
            "-0.334, -0.162, 0.274" \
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
          values ("0.00174551");
        }
        fall_power (scalar) {
          values ("0.00345285");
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
            "0.528868, 0.572353, 0.659521, 0.962139, 1.82559", \
            "0.553575, 0.597078, 0.684287, 0.987044, 1.85073", \
            "0.617677, 0.661645, 0.749392, 1.0528, 1.91677", \
            "0.75601, 0.800125, 0.888134, 1.19171, 2.05562", \
            "0.955754, 0.999684, 1.08754, 1.3911, 2.25451" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.042906, 0.086182, 0.204619, 0.635651, 1.87227", \
            "0.041266, 0.085366, 0.204237, 0.635662, 1.87306", \
            "0.036161, 0.083309, 0.203357, 0.635211, 1.87573", \
            "0.035296, 0.082768, 0.203525, 0.635163, 1.87612", \
            "0.03599, 0.083043, 0.203261, 0.634718, 1.87539" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.45991, 0.52209, 0.60948, 0.86888, 1.60195", \
            "0.48376, 0.54462, 0.63146, 0.89094, 1.6242", \
            "0.55808, 0.6133, 0.69787, 0.95755, 1.6912", \
            "0.73529, 0.78795, 0.87149, 1.13103, 1.86492", \
            "0.99963, 1.05402, 1.13838, 1.39781, 2.13157" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.06369, 0.10238, 0.18265, 0.51149, 1.49764", \
            "0.06031, 0.09949, 0.18123, 0.51098, 1.49636", \
            "0.04909, 0.08977, 0.17622, 0.51065, 1.49672", \
            "0.0463, 0.08694, 0.17447, 0.51022, 1.49748", \
            "0.05084, 0.09108, 0.17683, 0.51036, 1.49711" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template) {
          values ( \
            "0.356123, 0.406903, 0.489403, 0.748853, 1.48274", \
            "0.391937, 0.442707, 0.525217, 0.784607, 1.51843", \
            "0.473953, 0.524703, 0.607203, 0.866643, 1.6003", \
            "0.583357, 0.634117, 0.716727, 0.976167, 1.71006", \
            "0.697927, 0.748597, 0.831167, 1.09071, 1.82431" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.04251, 0.08268, 0.17149, 0.50965, 1.49694", \
            "0.04254, 0.0826, 0.17149, 0.50997, 1.49754", \
            "0.04253, 0.08263, 0.17147, 0.50999, 1.49722", \
            "0.04266, 0.08276, 0.17177, 0.51005, 1.49765", \
            "0.04295, 0.0829, 0.17179, 0.51012, 1.49608" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0134674, 0.0136075, 0.0137176, 0.0136014, 0.00403628", \
            "0.013522, 0.0136737, 0.0137766, 0.013665, 0.00440691", \
            "0.0140975, 0.0142625, 0.0143479, 0.0142875, 0.00610068", \
            "0.0150297, 0.0151834, 0.015272, 0.0152543, 0.00858917", \
            "0.0161105, 0.0162478, 0.0163443, 0.0163459, 0.011709" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0102583, 0.0105897, 0.0105636, 0.00985865, -0.0234582", \
            "0.0102657, 0.0104671, 0.010569, 0.00995908, -0.0225688", \
            "0.0106559, 0.0108276, 0.0109626, 0.0106012, -0.0192364", \
            "0.0119752, 0.0121145, 0.0122344, 0.0120974, -0.0149702", \
            "0.014075, 0.0141649, 0.0142646, 0.0143004, -0.00877621" \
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
            "0.00864067, 0.00881432, 0.00892203, 0.00840444, -0.0200051", \
            "0.00848047, 0.00865868, 0.00876515, 0.00840404, -0.0198653", \
            "0.00842499, 0.00859911, 0.0087081, 0.00847023, -0.0181774", \
            "0.0085263, 0.00868813, 0.008799, 0.00881737, -0.0114465", \
            "0.00900527, 0.00914865, 0.00925928, 0.00936156, 0.000854393" \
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
            "0.25417, 0.3569, 0.55458, 0.97205, 2.1149", \
            "0.28493, 0.38498, 0.57337, 0.99034, 2.1331", \
            "0.37889, 0.47335, 0.62622, 1.04025, 2.18368", \
            "0.55232, 0.65229, 0.79415, 1.20631, 2.34983", \
            "0.79874, 0.90968, 1.06683, 1.4815, 2.62474" \
          );
        }
        rise_transition (clock_delay_template) {
          values ( \
            "0.07197, 0.1876, 0.3632, 0.84955, 2.47528", \
            "0.07222, 0.17807, 0.35311, 0.84909, 2.47502", \
            "0.07309, 0.14926, 0.31366, 0.84696, 2.47527", \
            "0.08432, 0.14865, 0.30101, 0.84577, 2.47488", \
            "0.1008, 0.16685, 0.32, 0.84748, 2.47525" \
          );
        }
        cell_fall (clock_delay_template) {
          values ( \
            "0.425785, 0.54607, 0.709457, 1.18094, 2.53147", \
            "0.454197, 0.568961, 0.729162, 1.19972, 2.55033", \
            "0.531655, 0.628749, 0.776504, 1.24221, 2.59301", \
            "0.673606, 0.767713, 0.911948, 1.37545, 2.72653", \
            "0.871912, 0.968674, 1.11411, 1.57855, 2.92991" \
          );
        }
        fall_transition (clock_delay_template) {
          values ( \
            "0.074356, 0.18396, 0.330268, 0.942933, 2.77756", \
            "0.071571, 0.176315, 0.325609, 0.941781, 2.77791", \
            "0.062038, 0.150797, 0.307658, 0.936447, 2.7766", \
            "0.06255, 0.145589, 0.301948, 0.933434, 2.77706", \
            "0.065955, 0.148871, 0.303951, 0.935172, 2.77811" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template) {
          values ( \
            "0.196673, 0.276373, 0.400783, 0.802693, 1.94451", \
            "0.232447, 0.312187, 0.436617, 0.838477, 1.97999", \
            "0.314413, 0.394303, 0.518823, 0.920753, 2.06342", \
            "0.423527, 0.504437, 0.629017, 1.03083, 2.17335", \
            "0.534467, 0.619727, 0.744947, 1.14689, 2.28922" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.05139, 0.12384, 0.27426, 0.837, 2.47201", \
            "0.0514, 0.12386, 0.27427, 0.83693, 2.47184", \
            "0.05175, 0.12411, 0.27429, 0.83699, 2.47219", \
            "0.05373, 0.12512, 0.2741, 0.8368, 2.4719", \
            "0.06054, 0.12893, 0.27485, 0.83677, 2.47158" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (clock_energy_template) {
          values ( \
            "0.0102583, 0.0105897, 0.0105636, 0.00985865, -0.0234582", \
            "0.0102657, 0.0104671, 0.010569, 0.00995908, -0.0225688", \
            "0.0106559, 0.0108276, 0.0109626, 0.0106012, -0.0192364", \
            "0.0119752, 0.0121145, 0.0122344, 0.0120974, -0.0149702", \
            "0.014075, 0.0141649, 0.0142646, 0.0143004, -0.00877621" \
          );
        }
        fall_power (clock_energy_template) {
          values ( \
            "0.0134674, 0.0136075, 0.0137176, 0.0136014, 0.00403628", \
            "0.013522, 0.0136737, 0.0137766, 0.013665, 0.00440691", \
            "0.0140975, 0.0142625, 0.0143479, 0.0142875, 0.00610068", \
            "0.0150297, 0.0151834, 0.015272, 0.0152543, 0.00858917", \
            "0.0161105, 0.0162478, 0.0163443, 0.0163459, 0.011709" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_template) {
          values ( \
            "0.00864067, 0.00881432, 0.00892203, 0.00840444, -0.0200051", \
            "0.00848047, 0.00865868, 0.00876515, 0.00840404, -0.0198653", \
            "0.00842499, 0.00859911, 0.0087081, 0.00847023, -0.0181774", \
            "0.0085263, 0.00868813, 0.008799, 0.00881737, -0.0114465", \
            "0.00900527, 0.00914865, 0.00925928, 0.00936156, 0.000854393" \
          );
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
  }
}
