# Timing constraints of idcap

# Clock the capture register at 50 MHz
create_clock -name clk -period 20 [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# Budget a fifth of the period outside the block on each side
set_input_delay 4 -clock clk [get_ports RST]
set_output_delay 4 -clock clk [get_ports {Q[*]}]
set_input_transition 0.5 [get_ports {CLK RST}]
set_load 0.005 [get_ports {Q[*]}]
