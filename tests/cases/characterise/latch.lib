/* Hand-written case of the Liberty reader: one latch on 2 x 2 grids. */
library (lutra_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("5, 10");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 10");
    index_2 ("5, 10");
  }

  cell (lutra_latch_ecl) {
    area : 600.0;
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (VB) { direction : input; }
    pin (CLK) { direction : input; clock : true; capacitance : 13.0; }
    pin (CLK_N) { direction : input; capacitance : 13.5; }
    pin (D) {
      direction : input;
      capacitance : 6.0;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("1.5, 2.5", "0.5, 1.5");
        }
        fall_constraint (constraint_2x2) {
          values ("1.6, 2.6", "0.6, 1.6");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("1.1, 1.0", "2.1, 2.0");
        }
        fall_constraint (constraint_2x2) {
          values ("1.2, 1.1", "2.2, 2.1");
        }
      }
    }
    pin (D_N) { direction : input; capacitance : 6.1; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("4.1, 4.6", "4.4, 4.9"); }
        rise_transition (delay_2x2) { values ("9.1, 9.6", "9.4, 9.9"); }
        cell_fall (delay_2x2) { values ("6.1, 6.6", "6.4, 6.9"); }
        fall_transition (delay_2x2) { values ("3.1, 3.6", "3.4, 3.9"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("5.1, 5.6", "5.4, 5.9"); }
        rise_transition (delay_2x2) { values ("8.1, 8.6", "8.4, 8.9"); }
        cell_fall (delay_2x2) { values ("4.2, 4.7", "4.5, 5.0"); }
        fall_transition (delay_2x2) { values ("5.1, 5.6", "5.4, 5.9"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("4.2, 4.7", "4.5, 5.0"); }
        rise_transition (delay_2x2) { values ("9.2, 9.7", "9.5, 10.0"); }
        cell_fall (delay_2x2) { values ("6.2, 6.7", "6.5, 7.0"); }
        fall_transition (delay_2x2) { values ("3.2, 3.7", "3.5, 4.0"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("4.6, 5.1", "4.9, 5.4"); }
        rise_transition (delay_2x2) { values ("8.2, 8.7", "8.5, 9.0"); }
        cell_fall (delay_2x2) { values ("4.8, 5.3", "5.1, 5.6"); }
        fall_transition (delay_2x2) { values ("5.2, 5.7", "5.5, 6.0"); }
      }
    }
  }
}
