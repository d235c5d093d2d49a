current_design shira_align

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# The conversion clock rises with p1. The comparators decide after p1e falls (23.5 ns), and 26 ns is
# the budget for the decision and its pins. dhi and dlo hold until the next p1e fall, so they never
# change less than 23.5 ns after an edge.
set_input_delay -clock clk -max 26.0 [get_ports {dhi dlo}]
set_input_delay -clock clk -min 23.5 [get_ports {dhi dlo}]

# BACK-END WORD AND RESET
# a fifth of the period both ways, until the back-end's own timing is set
set_input_delay -clock clk -max 10.0 [get_ports {word[*] rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {word[*] rst_n}]

# OUTPUTS
set_output_delay -clock clk -max 10.0 [get_ports {out[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {out[*] valid}]
