/* Made-up numbers, for tests only: sg13g2_dfrbp_1 in the form of the characteriser's Liberty. Each table is
   a + b x + c y + d x y of its indices, or a + b x along one index, with the coefficients in
   tests/test_compare_register.py. Q's rise_power equals Q_N's fall_power, and Q's fall_power Q_N's rise_power. */
library (kitref_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (bitloom_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.2");
  }
  power_lut_template (bitloom_3x3_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.2");
  }
  lu_table_template (bitloom_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.02, 0.1, 0.5");
  }
  lu_table_template (bitloom_width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
  }
  power_lut_template (bitloom_passive_8) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 560;
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0019;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "-0.00692, 0.0014, 0.043", \
            "-0.0026, 0.007, 0.055", \
            "0.019, 0.035, 0.115" \
          );
        }
        fall_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.00404, 0.0138, 0.0626", \
            "0.0106, 0.021, 0.073", \
            "0.0434, 0.057, 0.125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.0842, 0.077, 0.041", \
            "0.109, 0.105, 0.085", \
            "0.233, 0.245, 0.305" \
          );
        }
        fall_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.07116, 0.0598, 0.003", \
            "0.0878, 0.079, 0.035", \
            "0.171, 0.175, 0.195" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00061, 0.000625, 0.00065, 0.0007, 0.00075, 0.00085, 0.001, 0.0011");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.000508, 0.00052, 0.00054, 0.00058, 0.00062, 0.0007, 0.00082, 0.0009");
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00061, 0.000625, 0.00065, 0.0007, 0.00075, 0.00085, 0.001, 0.0011");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.000508, 0.00052, 0.00054, 0.00058, 0.00062, 0.0007, 0.00082, 0.0009");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (bitloom_width_3) {
          index_1 ("0.02, 0.1, 0.5");
          values ("0.1, 0.14, 0.34");
        }
        fall_constraint (bitloom_width_3) {
          index_1 ("0.02, 0.1, 0.5");
          values ("0.12, 0.15, 0.3");
        }
      }
      internal_power () {
        when : "(!D&!Q)|(D&!Q&!RESET_B)|(D&Q&RESET_B)|(Q&!RESET_B)";
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00202, 0.00205, 0.0021, 0.0022, 0.0023, 0.0025, 0.0028, 0.003");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00154, 0.0016, 0.0017, 0.0019, 0.0021, 0.0025, 0.0031, 0.0035");
        }
      }
      internal_power () {
        when : "(!D&Q&RESET_B)|(D&!Q&RESET_B)";
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0, 0, 0, 0, 0, 0, 0, 0");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00154, 0.0016, 0.0017, 0.0019, 0.0021, 0.0025, 0.0031, 0.0035");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.004;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.06812, 0.0806, 0.143", \
            "0.0886, 0.103, 0.175", \
            "0.191, 0.215, 0.335" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "-0.03472, -0.02, 0.0536", \
            "-0.028, -0.012, 0.068", \
            "0.0056, 0.028, 0.14" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.12802, 0.1854, 0.729", \
            "0.1481, 0.207, 0.765", \
            "0.2485, 0.315, 0.945" \
          );
        }
        rise_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.01801, 0.1512, 1.413", \
            "0.02205, 0.156, 1.425", \
            "0.04225, 0.18, 1.485" \
          );
        }
        cell_fall (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.146524, 0.19448, 0.6488", \
            "0.16262, 0.2124, 0.684", \
            "0.2431, 0.302, 0.86" \
          );
        }
        fall_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.014308, 0.11896, 1.1104", \
            "0.01754, 0.1228, 1.12", \
            "0.0337, 0.142, 1.168" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.136516, 0.19192, 0.7168", \
            "0.15098, 0.2076, 0.744", \
            "0.2233, 0.286, 0.88" \
          );
        }
        fall_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.014308, 0.11896, 1.1104", \
            "0.01754, 0.1228, 1.12", \
            "0.0337, 0.142, 1.168" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.00305202, 0.0032804, 0.005444", \
            "0.0032121, 0.003442, 0.00562", \
            "0.0040125, 0.00425, 0.0065" \
          );
        }
        fall_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.00274104, 0.0029508, 0.004938", \
            "0.0028612, 0.003074, 0.00509", \
            "0.003462, 0.00369, 0.00585" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.157622, 0.21884, 0.7988", \
            "0.17531, 0.2382, 0.834", \
            "0.26375, 0.335, 1.01" \
          );
        }
        rise_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.01801, 0.1512, 1.413", \
            "0.02205, 0.156, 1.425", \
            "0.04225, 0.18, 1.485" \
          );
        }
        cell_fall (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.167018, 0.22056, 0.7278", \
            "0.18389, 0.2388, 0.759", \
            "0.26825, 0.33, 0.915" \
          );
        }
        fall_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.014308, 0.11896, 1.1104", \
            "0.01754, 0.1228, 1.12", \
            "0.0337, 0.142, 1.168" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.146914, 0.20608, 0.7666", \
            "0.16217, 0.2224, 0.793", \
            "0.23845, 0.304, 0.925" \
          );
        }
        rise_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.01801, 0.1512, 1.413", \
            "0.02205, 0.156, 1.425", \
            "0.04225, 0.18, 1.485" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.00274104, 0.0029508, 0.004938", \
            "0.0028612, 0.003074, 0.00509", \
            "0.003462, 0.00369, 0.00585" \
          );
        }
        fall_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.00305202, 0.0032804, 0.005444", \
            "0.0032121, 0.003442, 0.00562", \
            "0.0040125, 0.00425, 0.0065" \
          );
        }
      }
    }
    pin (VDD) {
      direction : inout;
    }
    pin (VSS) {
      direction : inout;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
