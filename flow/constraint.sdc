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
# cmp comes from the comparator's output latch, which decides after the
# rising edge, and is synchronised inside the block. test and rst_n come
# from the tester and the delayed reset. The outputs drive the test
# switches, the comparator clock gate and the tester. Every port is
# given a fifth of the period outside the block, far more than the
# comparator and the switches need. cmp_clk_en is launched on the
# falling edge and must reach the clock gate before the next rising
# one, which the same budget covers. Minimum delays of zero check hold
# against a change right at the edge.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs
