/* rival_stage.lib with rise and fall swapped, so the Q-fall path is the slower. */
library (rival_stage_fall) {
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
            "0.2, 0.25" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.1, 0.11", \
            "0.2, 0.3" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (check_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.3294");
          values ( \
            "0.5, 0.5", \
            "0.5, 0.5" \
          );
        }
        fall_constraint (check_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.3294");
          values ( \
            "0.5, 0.5", \
            "0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (check_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.3294");
          values ( \
            "0.08, 0.06", \
            "0.2, 0.15" \
          );
        }
        fall_constraint (check_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.3294");
          values ( \
            "0.09, 0.07", \
            "0.2, 0.15" \
          );
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    pin (Y) {
      direction : output;
      function : "!(A+B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.03, 0.05", \
            "0.5, 0.6" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.04, 0.06", \
            "0.5, 0.6" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.9, 0.9", \
            "0.9, 0.9" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.9, 0.9", \
            "0.9, 0.9" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.3294");
          index_2 ("0.003, 0.005");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
  }
}
