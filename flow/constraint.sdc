# ---------------------------------------------------------------
# constraint.sdc  test sequencer at the 1 MHz bench clock
# ---------------------------------------------------------------
current_design test_sequencer

# ---------------------------------------------------------------
# Clock
# ---------------------------------------------------------------
set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------
# Ports
# ---------------------------------------------------------------
# cmp comes from a continuous-time comparator and is synchronised inside
# the block, so its input delay only places it in the timing report.
# test and rst_n come from the tester and the delayed reset. The outputs
# drive the test switches, the comparator's enable and the tester. Every
# port is given a fifth of the period outside the block, far more than
# the switches need. Minimum delays of zero check hold against a change
# right at the edge.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
