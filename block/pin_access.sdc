# 400 MHz, as in the chain experiment

# The clock is virtual. Every lipipe stage takes its own clock net, which the flow must not
# turn into a buffered tree, and a clock on the CLK port made CTS try to buffer the DOE
# gate's CLK pin on a net that is kept as drawn.
create_clock -name clk -period 2.5
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
