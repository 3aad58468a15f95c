* ---------------------------------------------------------------
* filter.sp  band-pass and band-reject response and band-pass noise
* ---------------------------------------------------------------
* run.py places this after the netlist, the fixture, the test
* sequencer and cells/biquad_core.spice.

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
Vbp_sense bp bp_load 0
Xload_bp bp_load mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* .noise takes a node voltage, so the band-pass pin current is turned
* into one volt per ampere by a noiseless CCVS.
Hbp_out bp_out 0 Vbp_sense 1

* Every node of the macro starts at its operating point at tt, taken as
* a fraction of vdd (benches/common/start_en_high.spice, written by
* scripts/start_values.py). From zero each operating point took 2000 to
* 12000 Newton iterations, and at slow_cold often ngspice's transient
* search; from these values it takes some tens. The values only start
* the search, which then iterates the real circuit to its tolerances.
.include benches/common/start_en_high.spice
.nodeset v(iin)={7*vdd/15}

.control
ac dec 1000 1k 1meg

* ---------------------------------------------------------------
* Band-pass f0, Q and gain
* ---------------------------------------------------------------
* Isig is 1 A ac, so the pin current is the gain.
let gain_db = db(v(bp_out))
meas ac peak_db max gain_db
let edge_db = peak_db - 3.0103
meas ac f_low  when gain_db=$&edge_db rise=1
meas ac f_high when gain_db=$&edge_db fall=1
let f0 = sqrt(f_low*f_high)
let q = f0/(f_high - f_low)
meas ac gain_f0_db find gain_db at=$&f0
let value = f0/1e3
echo "filter_f0_khz = $&value"
echo "filter_q = $&q"
echo "filter_bp_gain_db = $&gain_f0_db"

* ---------------------------------------------------------------
* Notch
* ---------------------------------------------------------------
let br_db = db(i(v.xload_br.vsense))
meas ac br_5k_db find br_db at=5k
meas ac br_min_db min br_db from=20k to=120k
let value = br_5k_db - br_min_db
echo "filter_notch_db = $&value"

* ---------------------------------------------------------------
* Band-pass output noise
* ---------------------------------------------------------------
* One decade either side of the measured f0, where the band-pass
* response stays within 26 dB of its peak, so both skirts count. The
* white noise of the output stages beyond that band is limited by the
* next stage, which this bench does not model.
let f_start = f0/10
let f_stop = f0*10
echo "noise_f_start_hz = $&f_start"
echo "noise_f_stop_hz = $&f_stop"

* the -3 dB band kept as variables, since the noise plots hold no vectors of the .ac
set band_low = "$&f_low"
set band_high = "$&f_high"
noise v(bp_out) isig dec 100 $&f_start $&f_stop
let value = onoise_total
echo "noise_total_a = $&value"

* The spectrum is in the plot before the integrated one.
setplot previous
wrdata bp_noise.dat onoise_spectrum
let value = vecmin(onoise_spectrum)
echo "noise_density_min = $&value"

* the same over the -3 dB band alone, for comparison
noise v(bp_out) isig dec 1000 $band_low $band_high
let value = onoise_total
echo "noise_passband_a = $&value"
.endc
