responses: small-signal responses of the four outputs
* ---------------------------------------------------------------
* responses.sp  four output currents against frequency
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

.control
save i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
ac dec 100 1k 1meg

* Isig is 1 A ac into the source network, so each pin current is a gain
let bp_db = db(i(v.xload_bp.vsense))
let lp_db = db(i(v.xload_lp.vsense))
let hp_db = db(i(v.xload_hp.vsense))
let br_db = db(i(v.xload_br.vsense))
wrdata responses.dat bp_db lp_db hp_db br_db
meas ac bp_peak_db max bp_db
echo "bp_peak_db = $&bp_peak_db"
.endc
.end
