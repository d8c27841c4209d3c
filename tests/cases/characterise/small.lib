/* Hand-written case of the Liberty reader: one buffer on a 3 x 2 grid. */
library (lutra_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("10, 20");
  }

  cell (lutra_buf_x1) {
    area : 504.0;
    pin (VB) { direction : input; }
    pin (A) { direction : input; capacitance : 10.4; }
    pin (A_N) { direction : input; capacitance : 10.7; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x2) {
          values ( \
            "3.1, 4.1", \
            "3.2, 4.2", \
            "3.3, 4.3" \
          );
        }
        rise_transition (delay_3x2) {
          values ("11.1, 12.1", "11.2, 12.2", "11.3, 12.3");
        }
        cell_fall (delay_3x2) {
          values ("5.1, 6.1", "5.2, 6.2", "5.3, 6.3");
        }
        fall_transition (delay_3x2) {
          values ("4.1, 4.6", "4.2, 4.7", "4.3, 4.8");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ("3.5, 4.5", "3.6, 4.6", "3.7, 4.7");
        }
        rise_transition (delay_3x2) {
          values ("11.5, 12.5", "11.6, 12.6", "11.7, 12.7");
        }
        cell_fall (delay_3x2) {
          values ("5.5, 6.5", "5.6, 6.6", "5.7, 6.7");
        }
        fall_transition (delay_3x2) {
          values ("4.5, 5.0", "4.6, 5.1", "4.7, 5.2");
        }
      }
    }
  }
}
