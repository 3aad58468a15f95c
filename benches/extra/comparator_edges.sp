comparator_edges: StrongARM and its clock path against a sine on node A
* ---------------------------------------------------------------
* comparator_edges.sp  clock path and comparator without the filter
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.option num_threads=1 method=gear reltol=1e-3 abstol=1e-13

* ---------------------------------------------------------------
* Supply and pins
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
Ven   en_s   0 pwl(0 0 1u 0 1.005u {vdd})
Xen   en_s   en digital_pin
Vtest test_s 0 {vdd}
Xtest test_s test digital_pin
* The pulse clock of the benches, which stops the run with "timestep too
* small" at every corner. test_mode's clock and 20 ns step run it to done.
Vclk  clk_s  0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk  clk_s  clk digital_pin

* ---------------------------------------------------------------
* Node A and vref
* ---------------------------------------------------------------
* Node A is the 32 pF of C1 fed by a current, so a decision's charge
* stays on it as a step. Here the sine comes in through 3.2 pF, which
* gives 80 mV about vref, and 10 MOhm sets the level.
Vref  vref   0 {7*vdd/15}
Vsine sine   0 sin(0 0.88 48.6k)
Ca    sine   nodea 3.2p
Ra    nodea  vref  10meg
XCa   nodea  0 cap_cmim w=146u l=146u

* ---------------------------------------------------------------
* Logic supply, sequencer, clock gate and comparator
* ---------------------------------------------------------------
Xsupply en clk en_a enb_a clkg vddl rst_n
+ count_in0 count_in1 count_in2 count_in3 count_in4 count_in5 count_in6 count_in7 count_in8 count_in9 done_in
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done
+ vdd 0 logic_supply
Xsequencer clkg rst_n test cmp loop_close cmp_clk_en
+ count_in0 count_in1 count_in2 count_in3 count_in4 count_in5 count_in6 count_in7 count_in8 count_in9 done_in
+ vddl 0 test_sequencer
Xcmpgate clkg cmp_clk_en cmp_clk vddl 0 cmp_clock_gate
Xcomparator cmp_clk cmp_clk_en nodea vref cmp vddl 0 strongarm
Xcount count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done count_loads

.control
save v(clkg) v(cmp_clk) v(cmp) v(nodea) v(done)
set xtrtol=1
let done_high = 0.9*@vdd[dc]
stop when v(done) > $&done_high
tran 20n 400u 0 100n
wrdata edges_wave.dat v(cmp_clk) v(cmp) v(nodea) v(done) v(clkg)
let last = length(v(done)) - 1
let done_level = v(done)[last]
let t_end_us = time[last]*1e6
echo "done_level = $&done_level"
echo "t_end_us = $&t_end_us"
.endc
.end
