enable_tone: settling from enable after a tone during power-down
* ---------------------------------------------------------------
* enable_tone.sp  enable settling after an electrode tone
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
* en rises at 500 us, where sum is furthest from vref
Ven   en_s   0 pwl(0 0 500u 0 500.005u {vdd} 1 {vdd})
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 0
Xclk  clk_s  clk digital_pin

* A 1 uA electrode tone at 5 kHz while en is low. It stops at its
* zero crossing as en rises, so the outputs settle to quiescent values.
Bsig norton 0 i = 1u*sin(2*3.141592653589793*5k*time)*(time < 500u)
Xsource norton iin source_network

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* Every node of the macro starts at its operating point at tt with en
* high, taken as a fraction of vdd (benches/common/start_en_high.spice,
* written by scripts/start_values.py); the start values below, written
* after it, replace it at their nodes.
.include benches/common/start_en_high.spice

* The precharge flag is a latch that an operating point may find set.
* Long after supply-up it is clear, so the en-low state starts there.
.nodeset v(xdut.xkeeper.busy)=0

* The hold buffer's two gain stages run on picoamperes with en low, and
* in some mismatch samples no en-low operating point converged without
* a start for hold at the vref ratio.
.nodeset v(xdut.xkeeper.hold)={7*vdd/15}

* With en low the vref line and its keepers run on picoamperes at
* slow_cold, which the default gmin of 1 pS per junction would swamp.
* It also let no en-low operating point converge there.
.option gmin=1e-14

* Without a start at vref for the filter nodes, one operating point at
* slow_cold fell back on the transient search, about 1.5 CPU minutes.
.param vref_start = {7*vdd/15}
.nodeset v(iin)={vref_start} v(xdut.nodea)={vref_start} v(xdut.nodeb)={vref_start}
.nodeset v(xdut.xb)={vref_start} v(xdut.xl)={vref_start} v(xdut.hx)={vref_start}
.nodeset v(xdut.xs_s)={vref_start} v(xdut.xs_b)={vref_start}
.nodeset v(xdut.xs_l)={vref_start} v(xdut.xs_h)={vref_start}

.control
save i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense) v(iin) v(xdut.vref)
let supply = @vdd[dc]

* ---------------------------------------------------------------
* Final values from an en-high operating point
* ---------------------------------------------------------------
alter @ven[pwl] = [ 0 $&supply 500u $&supply 500.005u $&supply 1 $&supply ]
op
let value = i(v.xload_bp.vsense)
set final_bp = "$&value"
let value = i(v.xload_lp.vsense)
set final_lp = "$&value"
let value = i(v.xload_hp.vsense)
set final_hp = "$&value"
let value = i(v.xload_br.vsense)
set final_br = "$&value"
let value = v(iin)
echo "sum_en_high_v = $&value"

* ---------------------------------------------------------------
* En-low operating point and the enable transient
* ---------------------------------------------------------------
alter @ven[pwl] = [ 0 0 500u 0 500.005u $&supply 1 $&supply ]
tran 20n 800u 0 100n
* The transient starts from the en-low operating point, so its first
* point gives the sum node with en low without an operating point of
* its own.
let value = v(iin)[0]
echo "sum_en_low_v = $&value"
* sum's excursion from vref under the tone, and vref's own
let sum_offset = abs(v(iin) - v(xdut.vref))
meas tran sum_peak max sum_offset from=100u to=500u
let sum_peak_mv = sum_peak*1e3
echo "sum_peak_mv = $&sum_peak_mv"
meas tran vref_min min v(xdut.vref) from=100u to=500u
meas tran vref_max max v(xdut.vref) from=100u to=500u
let vref_move_mv = (vref_max - vref_min)*1e3
echo "vref_move_mv = $&vref_move_mv"

* ---------------------------------------------------------------
* Currents and final values for the settling script
* ---------------------------------------------------------------
let t_en = 500u
let final_bp = $final_bp
let final_lp = $final_lp
let final_hp = $final_hp
let final_br = $final_br
print t_en final_bp final_lp final_hp final_br > enable_final.txt
wrdata enable_currents.dat i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
.endc
.end
