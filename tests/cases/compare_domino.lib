library (compare_domino) {
  cell (lipipe_domor4_1) {
    area : 21.7728;
    cell_leakage_power : 200;
    leakage_power () { value : 160; when : "!A&!B&!C&!CLK&!D"; }
    leakage_power () { value : 240; when : "!A&!B&!C&CLK&!D"; }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.03");
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.03");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_template) {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.03");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
}
