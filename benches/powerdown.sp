powerdown: power-down current at fast_hot, clock and tone present
* ---------------------------------------------------------------
* powerdown.sp  supply current and outputs with en low
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include build/logic/test_sequencer.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
Ven   en_s   0 0
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Xclk  clk_s  clk digital_pin

* 1 uA electrode tone at 50 kHz while the macro is off
Isig norton 0 dc 0 sin(0 1u 50k)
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

* With en low the vref line and its keepers run on picoamperes at
* slow_cold, which the default gmin of 1 pS per junction would swamp.
* It also let no en-low operating point converge there.
.option gmin=1e-14

.control
save i(vdd) i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
tran 10n 50u 0 50n

* two tone periods, 20 clock periods
meas tran supply_avg avg i(vdd) from=10u to=50u
let ipd_na = -supply_avg*1e9
echo "ipd_na = $&ipd_na"

* largest output current of the four pins
let worst = 0
foreach pin bp lp hp br
  let current = abs(i(v.xload_{$pin}.vsense))
  meas tran peak max current from=10u to=50u
  if peak > worst
    let worst = peak
  end
end
let iout_max_na = worst*1e9
echo "iout_max_na = $&iout_max_na"
.endc
.end
