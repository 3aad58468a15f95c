enable: output quiescent currents settling from enable
* ---------------------------------------------------------------
* enable.sp  settling of the four outputs after en rises
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
* en rises at 10 us
Ven   en_s   0 pwl(0 0 10u 0 10.005u {vdd} 1 {vdd})
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 0
Xclk  clk_s  clk digital_pin

Isig norton 0 dc 0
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
save i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense) v(iin)
let supply = @vdd[dc]

* ---------------------------------------------------------------
* Final values from an en-high operating point
* ---------------------------------------------------------------
alter @ven[pwl] = [ 0 $&supply 10u $&supply 10.005u $&supply 1 $&supply ]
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
alter @ven[pwl] = [ 0 0 10u 0 10.005u $&supply 1 $&supply ]
tran 20n 310u 0 100n
* The transient starts from the en-low operating point, so its first
* point gives the sum node with en low without an operating point of
* its own.
let value = v(iin)[0]
echo "sum_en_low_v = $&value"

* ---------------------------------------------------------------
* Currents and final values for the settling script
* ---------------------------------------------------------------
let t_en = 10u
let final_bp = $final_bp
let final_lp = $final_lp
let final_hp = $final_hp
let final_br = $final_br
print t_en final_bp final_lp final_hp final_br > enable_final.txt
wrdata enable_currents.dat i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
wrdata enable_sum.dat v(iin)
.endc
.end
