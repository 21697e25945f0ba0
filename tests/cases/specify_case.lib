/* Hand-written case for the Verilog specify writer: one arc whose tables have known centres. */
library (specify_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5, 1.5, 5");
    index_2 ("0.001, 0.005, 0.01, 0.025, 0.05");
  }
  cell (case_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise ("delay_template") {
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.2, 0.21, 0.22, 0.23, 0.24", \
            "0.3, 0.31, 0.333, 0.35, 0.36", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54");
        }
        cell_fall ("delay_template") {
          values ( \
            "0.1, 0.11, 0.12, 0.13, 0.14", \
            "0.2, 0.21, 0.2, 0.23, 0.24", \
            "0.3, 0.31, 0.222, 0.35, 0.36", \
            "0.4, 0.41, 0.42, 0.43, 0.44", \
            "0.5, 0.51, 0.52, 0.53, 0.54");
        }
      }
    }
  }
}
