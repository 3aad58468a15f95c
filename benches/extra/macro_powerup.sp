macro_powerup: whole macro from an all-zero supply ramp, en tied and late
* ---------------------------------------------------------------
* macro_powerup.sp  whole macro after a 10 us supply ramp from 0 V
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
* The control block sets both ramps and the en edge of each case.
Vdd   vdd    0 pwl(0 0 10u {vdd} 1 {vdd})
Ven   en_s   0 pwl(0 0 10u {vdd} 1 {vdd})
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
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
.csparam supply_value = {vdd}

.control
save i(vdd) i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
save v(xdut.vbn) v(xdut.vref) v(iin) v(norton) v(xdut.xkeeper.busy)
let level = supply_value

* ---------------------------------------------------------------
* Final values from an en-high operating point
* ---------------------------------------------------------------
alter @vdd[pwl] = [ 0 $&level 1 $&level ]
alter @ven[pwl] = [ 0 $&level 1 $&level ]
op
foreach pin bp lp hp br
  let value = i(v.xload_{$pin}.vsense)
  set final_{$pin} = "$&value"
end
let value = v(xdut.vbn)
set final_vbn = "$&value"
let value = v(xdut.vref)
set final_vref = "$&value"

* supply current once settled, averaged as the supply bench does
tran 20n 20u 0 100n
meas tran supply_avg avg i(vdd) from=10u to=20u
let value = -supply_avg
set steady_idd = "$&value"

* ---------------------------------------------------------------
* Case tied: en follows the supply ramp
* ---------------------------------------------------------------
* Every node, the input coupling capacitor included, starts at 0 V.
alter @vdd[pwl] = [ 0 0 10u $&level 1 $&level ]
alter @ven[pwl] = [ 0 0 10u $&level 1 $&level ]
tran 20n 160u 0 100n uic
wrdata powerup_tied.dat i(vdd) i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense) v(xdut.vbn) v(xdut.vref) v(norton)
meas tran busy_peak max v(xdut.xkeeper.busy)
set busy_tied = "$&busy_peak"

* ---------------------------------------------------------------
* Case late: en rises 20 us after the ramp
* ---------------------------------------------------------------
alter @ven[pwl] = [ 0 0 30u 0 30.005u $&level 1 $&level ]
tran 20n 180u 0 100n uic
wrdata powerup_late.dat i(vdd) i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense) v(xdut.vbn) v(xdut.vref) v(norton)
meas tran busy_peak max v(xdut.xkeeper.busy) from=0 to=30u
set busy_late = "$&busy_peak"
meas tran sum_at_en find v(iin) at=30u
set sum_late = "$&sum_at_en"

* ---------------------------------------------------------------
* Event times and final values for the post script
* ---------------------------------------------------------------
let supply = supply_value
let t_ramp = 10u
let t_en_tied = 0
let t_en_late = 30u
let final_bp = $final_bp
let final_lp = $final_lp
let final_hp = $final_hp
let final_br = $final_br
let final_vbn = $final_vbn
let final_vref = $final_vref
let steady_idd = $steady_idd
let busy_peak_tied = $busy_tied
let busy_peak_late = $busy_late
let sum_at_en_late = $sum_late
print supply t_ramp t_en_tied t_en_late final_bp final_lp final_hp final_br final_vbn final_vref steady_idd busy_peak_tied busy_peak_late sum_at_en_late > powerup_final.txt
.endc
.end
