test_mode: f0 read from the test count against the small-signal f0
* ---------------------------------------------------------------
* test_mode.sp  test oscillation counted by the sequencer
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-3 abstol=1e-13

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
* test is set before en rises at 1 us
Ven   en_s   0 pwl(0 0 1u 0 1.005u {vdd} 1 {vdd})
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
* The clock is two sources in series. Until the comparator's clock
* can start (the sequencer enables it 60 clk cycles after en, and it
* first rises at 65.5 us), only the logic's input sees clk, and a pulse
* source serves: 62 pulses, the last of which falls at 62 us. From
* there a repeated PWL takes over, with a vertex every 0.5 ns through
* each 5 ns edge. Each vertex is a breakpoint, so the steps across the
* clock edges stay short and the rest of the period is not held to
* them. With the pulse source throughout, the run stopped with
* "timestep too small" on a clock edge once the comparator had decided.
Vclka clk_s  clk_m pulse(0 {vdd} 500n 5n 5n 495n 1u 62)
Vclkb clk_m  0 pwl(0n 0 500n 0 500.5n {0.1*vdd} 501n {0.2*vdd} 501.5n {0.3*vdd} 502n {0.4*vdd}
+ 502.5n {0.5*vdd} 503n {0.6*vdd} 503.5n {0.7*vdd} 504n {0.8*vdd} 504.5n {0.9*vdd} 505n {vdd}
+ 1000n {vdd} 1000.5n {0.9*vdd}
+ 1001n {0.8*vdd} 1001.5n {0.7*vdd} 1002n {0.6*vdd} 1002.5n {0.5*vdd} 1003n {0.4*vdd} 1003.5n {0.3*vdd}
+ 1004n {0.2*vdd} 1004.5n {0.1*vdd} 1005n 0 1500n 0) r=500n td=62u
Xclk  clk_s  clk digital_pin

Isig norton 0 dc 0 ac 1
Xsource norton iin source_network

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* The precharge flag is a latch that an operating point may find set.
* Long after supply-up it is clear, so the en-low state starts there.
.nodeset v(xdut.xkeeper.busy)=0

* The hold buffer's two gain stages run on picoamperes with en low, and
* in some mismatch samples no en-low operating point converged without
* a start for hold at the vref ratio.
.nodeset v(xdut.xkeeper.hold)={7*vdd/15}

.control
save i(v.xload_bp.vsense) v(xdut.nodea) v(xdut.vref) v(done) v(xdut.cmp_clk)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
let supply = @vdd[dc]

* ---------------------------------------------------------------
* Normal-mode f0, test low and en high
* ---------------------------------------------------------------
alter @ven[pwl] = [ 0 $&supply 1u $&supply 1.005u $&supply 1 $&supply ]
ac dec 1000 10k 200k
let gain_db = db(i(v.xload_bp.vsense))
meas ac peak_db max gain_db
let edge_db = peak_db - 3.0103
meas ac f_low  when gain_db=$&edge_db rise=1
meas ac f_high when gain_db=$&edge_db fall=1
let f0 = sqrt(f_low*f_high)
set f0_value = "$&f0"
let f0_khz = f0/1e3
echo "ac_f0_khz = $&f0_khz"

* ---------------------------------------------------------------
* Test sequence from the en-low operating point
* ---------------------------------------------------------------
alter @ven[pwl] = [ 0 0 1u 0 1.005u $&supply 1 $&supply ]
alter @vtest[dc] = $&supply
* The count needs only a few parts in 1e4 of the period, and every
* clock edge costs steps, so reltol is 1e-3. abstol is below the
* picoamperes of the vref divider. ngspice lowers trtol to 1 for a
* circuit with XSPICE devices. With the clock's own breakpoints trtol
* goes back to 7, which saves a quarter of the time points, and the
* step is held to 20 ns, without which the runs stopped at a breakpoint
* of the clock. The run stops once done is fully up.
set xtrtol=7
let done_high = 0.9*supply
stop when v(done) > $&done_high
tran 20n 500u 0 20n
wrdata test_wave.dat v(xdut.nodea) v(xdut.vref) v(done) v(xdut.cmp_clk)

* ---------------------------------------------------------------
* Count word for the post script
* ---------------------------------------------------------------
* done rises one clock after the word, so the last point holds a
* settled word.
let f0 = $f0_value
let clock_period = 1u
let last = length(v(done)) - 1
let done_level = v(done)[last]
let level0 = v(c0)[last]
let level1 = v(c1)[last]
let level2 = v(c2)[last]
let level3 = v(c3)[last]
let level4 = v(c4)[last]
let level5 = v(c5)[last]
let level6 = v(c6)[last]
let level7 = v(c7)[last]
let level8 = v(c8)[last]
let level9 = v(c9)[last]
print f0 supply clock_period done_level level0 level1 level2 level3 level4
+ level5 level6 level7 level8 level9 > test_count.txt

* ---------------------------------------------------------------
* Node A swing over the counted periods
* ---------------------------------------------------------------
let half_supply = supply/2
meas tran t_done when v(done)=$&half_supply rise=1
let t_end = t_done - clock_period
let t_start = t_end - 8/f0
let swing_a = abs(v(xdut.nodea) - v(xdut.vref))
meas tran peak_a max swing_a from=$&t_start to=$&t_end
let peak_a_count_mv = peak_a*1e3
echo "peak_a_count_mv = $&peak_a_count_mv"
.endc
.end
