/* A DOE NOR2 at ff with a fixed step between table entries, for the Verilog writer's tests */
library (verilog_doenor2_ff) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (lipipe_doenor2_1) {
    area : 30.8448;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.021, -0.02, -0.019", \
            "-0.011, -0.01, -0.009", \
            "-0.001, 0, 0.001" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.035, 0.036, 0.037", \
            "0.045, 0.046, 0.047", \
            "0.055, 0.056, 0.057" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.015, -0.014, -0.013", \
            "-0.005, -0.004, -0.003", \
            "0.005, 0.006, 0.007" \
          );
        }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.01, 0.011, 0.012", \
            "0.02, 0.021, 0.022", \
            "0.03, 0.031, 0.032" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.019, -0.018, -0.017", \
            "-0.009, -0.008, -0.007", \
            "0.001, 0.002, 0.003" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.037, 0.038, 0.039", \
            "0.047, 0.048, 0.049", \
            "0.057, 0.058, 0.059" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "-0.013, -0.012, -0.011", \
            "-0.003, -0.002, -0.001", \
            "0.007, 0.008, 0.009" \
          );
        }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.01, 0.08, 0.5");
          index_2 ("0.01, 0.08, 0.5");
          values ( \
            "0.012, 0.013, 0.014", \
            "0.022, 0.023, 0.024", \
            "0.032, 0.033, 0.034" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (CLKD) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      state_function : "CLKD & NOD";
      timing () {
        related_pin : "CLKD";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.012");
          values ( \
            "0.03, 0.031, 0.032", \
            "0.04, 0.041, 0.042", \
            "0.05, 0.051, 0.052" \
          );
        }
      }
      timing () {
        related_pin : "CLKD";
        timing_type : falling_edge;
        cell_fall (delay_template) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.012");
          values ( \
            "0.02, 0.021, 0.022", \
            "0.03, 0.031, 0.032", \
            "0.04, 0.041, 0.042" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "CLK&CLKD&!B";
        cell_fall (delay_template) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.012");
          values ( \
            "0.04, 0.041, 0.042", \
            "0.05, 0.051, 0.052", \
            "0.06, 0.061, 0.062" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "CLK&CLKD&!A";
        cell_fall (delay_template) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.012");
          values ( \
            "0.042, 0.043, 0.044", \
            "0.052, 0.053, 0.054", \
            "0.062, 0.063, 0.064" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "CLKD&(A|B)";
        cell_fall (delay_template) {
          index_1 ("0.03, 0.08, 0.2");
          index_2 ("0.002, 0.005, 0.012");
          values ( \
            "0.01, 0.011, 0.012", \
            "0.02, 0.021, 0.022", \
            "0.03, 0.031, 0.032" \
          );
        }
      }
    }
  }
}
