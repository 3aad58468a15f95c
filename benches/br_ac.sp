br_ac: band-reject notch depth and node conductances
* ---------------------------------------------------------------
* br_ac.sp  band-reject notch and the loss at nodes A and B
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

* With en high the hold buffer is off and its output line is held only
* by leakage, so an operating point may not converge without a start for
* it (one slow_cold mismatch sample did not).
.nodeset v(xdut.xkeeper.hold)={7*vdd/15}

* ---------------------------------------------------------------
* Node conductance fixture
* ---------------------------------------------------------------
* Copies of the conveyors that drive nodes A (band-pass) and
* B (summer), and of the keeper, each biased as in the macro.
* Their z+ and keeper outputs are held at vref by a 0 V source, whose
* ac current gives the conductance that each adds to its node.
Xfbias vdd 0 fvbn fvbp fvcn fvcp vdd 0 bias_gen
* the fixture's reference is a stiff source at vref's 7/15 of vdd, so
* the test sources below return their current through it
Vfref fvref 0 {vdd*7/15}
Xfkeep vdd 0 fkref fsum fka fkb vdd 0 vref_keeper
Vfka fka fvref dc 0 ac 1
Vfkb fkb fvref dc 0 ac 1
Vfsum fsum fvref 0

XfconvB fvref fxb fxb fzb fzb7 fzb1 vdd 0 fvbn fvbp fvcn fvcp vdd 0 do_ccii_b
XfrB fxb fxrb 0 rppd w=10u l=3726u
Vfxb fxrb fvref 0
Vfzb fzb fvref dc 0 ac 1
Xfzb7 fzb7 mirror_load
Xfzb1 fzb1 mirror_load

XfconvS fvref fxs fxs fzs fzs7 fzs1 vdd 0 fvbn fvbp fvcn fvcp vdd 0 do_ccii_s
XfrS fxs fxrs 0 rppd w=10u l=1863u
Vfxs fxrs fvref 0
Vfzs fzs fvref dc 0 ac 1
Xfzs7 fzs7 mirror_load
Xfzs1 fzs1 mirror_load

.control
save i(v.xload_br.vsense) i(vfka) i(vfkb) i(vfzb) i(vfzs)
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

* ---------------------------------------------------------------
* Conductance at nodes A and B at 50 kHz
* ---------------------------------------------------------------
* The 1 V ac sources push current out of their + node into the cell,
* so the real part of -i is the conductance seen by the node.
let ga_s = real(-i(vfzb)) + real(-i(vfka))
let gb_s = real(-i(vfzs)) + real(-i(vfkb))
let ga_ns_all = ga_s*1e9
let gb_ns_all = gb_s*1e9
meas ac ga_ns find ga_ns_all at=50k
meas ac gb_ns find gb_ns_all at=50k
echo "ga_ns = $&ga_ns"
echo "gb_ns = $&gb_ns"
.endc
.end
