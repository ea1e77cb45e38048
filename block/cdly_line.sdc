# 400 MHz, as in the chain experiment

create_clock -name clk -period 2.5 [get_ports CLK]
set_input_transition 0.05 [get_ports CLK]
