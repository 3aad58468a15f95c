bp_ac: band-pass centre frequency and quality factor
* ---------------------------------------------------------------
* bp_ac.sp  band-pass f0 and Q from the whole macro
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
Ven   en_s   0 {vdd}
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 0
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

* Every node of the macro starts at its operating point at tt, taken as
* a fraction of vdd (benches/common/start_en_high.spice, written by
* scripts/start_values.py). From zero each operating point took 2000 to
* 12000 Newton iterations, and at slow_cold often ngspice's transient
* search; from these values it takes some tens. The values only start
* the search, which then iterates the real circuit to its tolerances.
.include benches/common/start_en_high.spice

.control
save i(v.xload_bp.vsense) i(v.xload_lp.vsense)
ac dec 1000 1k 1meg

* Isig is 1 A ac into the source network, so the pin current is the gain
let gain_db = db(i(v.xload_bp.vsense))
meas ac peak_db max gain_db
let edge_db = peak_db - 3.0103
meas ac f_low  when gain_db=$&edge_db rise=1
meas ac f_high when gain_db=$&edge_db fall=1

* band edges of a second-order band-pass lie geometrically about f0
let f0 = sqrt(f_low*f_high)
let q = f0/(f_high - f_low)
meas ac gain_f0_db find gain_db at=$&f0
let f0_khz = f0/1e3
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "bp_gain_f0_db = $&gain_f0_db"

* ---------------------------------------------------------------
* Rejection at 500 kHz
* ---------------------------------------------------------------
* An ideal second-order section gives 40 dB at ten times f0 for the
* low-pass (against its level at 1 kHz) and 25.9 dB for the band-pass
* at Q = 2 (against its peak). The summer's bandwidth limits both.
let lp_db = db(i(v.xload_lp.vsense))
meas ac lp_1k_db find lp_db at=1k
meas ac lp_500k_db find lp_db at=500k
meas ac bp_500k_db find gain_db at=500k
let lp_reject_500k_db = lp_1k_db - lp_500k_db
let bp_reject_500k_db = peak_db - bp_500k_db
echo "lp_reject_500k_db = $&lp_reject_500k_db"
echo "bp_reject_500k_db = $&bp_reject_500k_db"
.endc
.end
