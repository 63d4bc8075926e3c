# ---------------------------------------------------------------------------
# constraint.sdc   timing constraints of calctl
# ---------------------------------------------------------------------------

current_design calctl

# clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# The modulator's retiming flip-flop launches bit on the falling clock edge,
# so its delay counts from that edge and leaves half a period for setup.
set_input_delay  -max 20.0                   -clock clk -clock_fall [get_ports bit]
set_input_delay  -min 0.0                    -clock clk -clock_fall [get_ports bit]

set_input_delay  -max [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_input_delay  -min 0.0                    -clock clk [get_ports rst_n]
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0                    -clock clk [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
