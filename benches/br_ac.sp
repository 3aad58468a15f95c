br_ac: band-reject notch depth
* ---------------------------------------------------------------
* br_ac.sp  band-reject notch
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
save i(v.xload_br.vsense)
ac dec 1000 1k 1meg

* ---------------------------------------------------------------
* Notch
* ---------------------------------------------------------------
let br_db = db(i(v.xload_br.vsense))
meas ac br_5k_db find br_db at=5k
meas ac br_min_db min br_db from=20k to=120k
meas ac f_notch min_at br_db from=20k to=120k
let notch_db = br_5k_db - br_min_db
let f_notch_khz = f_notch/1e3
echo "notch_db = $&notch_db"
echo "f_notch_khz = $&f_notch_khz"

.endc
.end
