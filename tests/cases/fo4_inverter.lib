/* Hand-made tables for the fanout-of-four arithmetic of bit-loom compare */
library (hand) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (hand_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.12");
    index_2 ("0.004, 0.012");
  }
  cell (hand_inv) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hand_2x2) {
          index_1 ("0.04, 0.12");
          index_2 ("0.004, 0.012");
          values ("0.10, 0.20", "0.14, 0.30");
        }
        rise_transition (hand_2x2) {
          index_1 ("0.04, 0.12");
          index_2 ("0.004, 0.012");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (hand_2x2) {
          index_1 ("0.04, 0.12");
          index_2 ("0.004, 0.012");
          values ("0.08, 0.16", "0.12, 0.26");
        }
        fall_transition (hand_2x2) {
          index_1 ("0.04, 0.12");
          index_2 ("0.004, 0.012");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hand_2x2) {
          index_1 ("0.04, 0.12");
          index_2 ("0.004, 0.012");
          values ("0.002, 0.003", "0.004, 0.005");
        }
        fall_power (hand_2x2) {
          index_1 ("0.04, 0.12");
          index_2 ("0.004, 0.012");
          values ("0.001, 0.001", "0.002, 0.002");
        }
      }
    }
  }
}
