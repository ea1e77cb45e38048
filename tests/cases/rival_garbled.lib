/* rival_stage.lib cut off inside a table. */
library (rival_stage) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  wire_load ("1k") {
    capacitance : 0.0002;
    fanout_length (1, 10);
    fanout_length (5, 50);
    slope : 10;
  }
  default_wire_load : "1k";
  lu_table_template (check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.3294");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.3294");
    index_2 ("0.003, 0.005");
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.1, 0.11", \
            "0.2,
