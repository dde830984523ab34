current_design central

# clk runs the two-phase pipeline and, through the clock gate, the counter;
# load opens the four held latches
create_clock -name clk -period 5.0 [get_ports clk]
create_clock -name load -period 5.0 [get_ports load]
set_clock_groups -asynchronous -group {clk} -group {load}

set_input_delay 1.0 -clock clk [get_ports {a[*] b[*] en rst_n}]
set_output_delay 1.0 -clock clk [get_ports {y[*] q[*]}]
set_input_delay 1.0 -clock load [get_ports {d[*]}]
set_output_delay 1.0 -clock load [get_ports {ql[*]}]
