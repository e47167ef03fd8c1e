/* Made-up numbers, for tests only: bl_tcnt_1 in the form of the characteriser's Liberty. Each table is
   a + b x + c y + d x y of its indices, with the coefficients in tests/test_verilog.py. */
library (bitloom_typ_1p20V_25C) {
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
  cell (bl_tcnt_1) {
    area : 277.2;
    cell_leakage_power : 400;
    leakage_power () {
      value : 300;
      when : "!T&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 500;
      when : "T&RESET_B&Q&!Q_N";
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
            "0.21004, 0.2868, 1.014", \
            "0.2342, 0.314, 1.07", \
            "0.355, 0.45, 1.35" \
          );
        }
        rise_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.04002, 0.1924, 1.636", \
            "0.0481, 0.202, 1.66", \
            "0.0885, 0.25, 1.78" \
          );
        }
        cell_fall (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.22803, 0.2856, 0.831", \
            "0.24815, 0.308, 0.875", \
            "0.34875, 0.42, 1.095" \
          );
        }
        fall_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.03262, 0.147, 1.2306", \
            "0.0391, 0.155, 1.253", \
            "0.0715, 0.195, 1.365" \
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
            "0.15752, 0.2244, 0.858", \
            "0.1736, 0.242, 0.89", \
            "0.254, 0.33, 1.05" \
          );
        }
        fall_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.02601, 0.1212, 1.023", \
            "0.03005, 0.126, 1.035", \
            "0.05025, 0.15, 1.095" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.00405, 0.00424, 0.00604", \
            "0.00421, 0.0044, 0.0062", \
            "0.00501, 0.0052, 0.007" \
          );
        }
        fall_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.003028, 0.00318, 0.00462", \
            "0.003108, 0.00326, 0.0047", \
            "0.003508, 0.00366, 0.0051" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.001022, 0.00106, 0.00142", \
            "0.001102, 0.00114, 0.0015", \
            "0.001502, 0.00154, 0.0019" \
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
            "0.25015, 0.3366, 1.1556", \
            "0.27275, 0.363, 1.218", \
            "0.38575, 0.495, 1.53" \
          );
        }
        rise_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.045924, 0.20788, 1.7422", \
            "0.05562, 0.2194, 1.771", \
            "0.1041, 0.277, 1.915" \
          );
        }
        cell_fall (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.268636, 0.33012, 0.9126", \
            "0.29038, 0.3546, 0.963", \
            "0.3991, 0.477, 1.215" \
          );
        }
        fall_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.036322, 0.16024, 1.3342", \
            "0.04361, 0.1692, 1.359", \
            "0.08005, 0.214, 1.483" \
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
            "0.178224, 0.25088, 0.9392", \
            "0.19592, 0.2704, 0.976", \
            "0.2844, 0.368, 1.16" \
          );
        }
        rise_transition (bitloom_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.028712, 0.13344, 1.1256", \
            "0.03356, 0.1392, 1.14", \
            "0.0578, 0.168, 1.212" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.005052, 0.00528, 0.00744", \
            "0.005212, 0.00544, 0.0076", \
            "0.006012, 0.00624, 0.0084" \
          );
        }
        fall_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.003529, 0.0037, 0.00532", \
            "0.003609, 0.00378, 0.0054", \
            "0.004009, 0.00418, 0.0058" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (bitloom_3x3_power) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.2");
          values ( \
            "0.001223, 0.00128, 0.00182", \
            "0.001303, 0.00136, 0.0019", \
            "0.001703, 0.00176, 0.0023" \
          );
        }
      }
    }
    pin (T) {
      direction : input;
      capacitance : 0.0021;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.0564, 0.066, 0.114", \
            "0.074, 0.09, 0.17", \
            "0.162, 0.21, 0.45" \
          );
        }
        fall_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.0662, 0.071, 0.095", \
            "0.087, 0.095, 0.135", \
            "0.191, 0.215, 0.335" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "-0.01484, -0.0022, 0.061", \
            "-0.0062, 0.009, 0.085", \
            "0.037, 0.065, 0.205" \
          );
        }
        fall_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "-0.02348, -0.007, 0.0754", \
            "-0.0134, 0.005, 0.097", \
            "0.037, 0.065, 0.205" \
          );
        }
      }
      internal_power () {
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00052, 0.00055, 0.0006, 0.0007, 0.0008, 0.001, 0.0013, 0.0015");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00042, 0.00045, 0.0005, 0.0006, 0.0007, 0.0009, 0.0012, 0.0014");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0032;
      max_transition : 0.5;
      min_period : 0.55;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (bitloom_width_3) {
          index_1 ("0.02, 0.1, 0.5");
          values ("0.11, 0.15, 0.35");
        }
        fall_constraint (bitloom_width_3) {
          index_1 ("0.02, 0.1, 0.5");
          values ("0.128, 0.16, 0.32");
        }
      }
      internal_power () {
        when : "!RESET_B|(RESET_B&!T)";
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00304, 0.0031, 0.0032, 0.0034, 0.0036, 0.004, 0.0046, 0.005");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00202, 0.00205, 0.0021, 0.0022, 0.0023, 0.0025, 0.0028, 0.003");
        }
      }
      internal_power () {
        when : "RESET_B&T";
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0, 0, 0, 0, 0, 0, 0, 0");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00202, 0.00205, 0.0021, 0.0022, 0.0023, 0.0025, 0.0028, 0.003");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0045;
      max_transition : 0.5;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (bitloom_constraint_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ( \
            "0.09024, 0.1072, 0.192", \
            "0.1152, 0.136, 0.24", \
            "0.24, 0.28, 0.48" \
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
            "-0.0438, -0.027, 0.057", \
            "-0.035, -0.015, 0.085", \
            "0.009, 0.045, 0.225" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (bitloom_width_3) {
          index_1 ("0.02, 0.1, 0.5");
          values ("0.162, 0.21, 0.45");
        }
      }
      internal_power () {
        rise_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00101, 0.001025, 0.00105, 0.0011, 0.00115, 0.00125, 0.0014, 0.0015");
        }
        fall_power (bitloom_passive_8) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1");
          values ("0.00081, 0.000825, 0.00085, 0.0009, 0.00095, 0.00105, 0.0012, 0.0013");
        }
      }
    }
    pin (VDD) {
      direction : inout;
    }
    pin (VSS) {
      direction : inout;
    }
    pin (VDDA) {
      direction : inout;
    }
    pin (VBIAS) {
      direction : inout;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(T^IQ)";
      clear : "!RESET_B";
    }
  }
}
