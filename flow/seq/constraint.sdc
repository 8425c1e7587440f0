# seq constraints

set period 50.0
if {[info exists ::env(SEQ_PERIOD_NS)]} {
    set period $::env(SEQ_PERIOD_NS)
}

# Sample clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the reset release from the rising clk edge
# rst_n is asserted at any time but released on a rising clk edge, so its
# recovery and removal checks are real and it is timed as a clocked input.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Outputs to clkgen and the pin
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate every cell and net 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
