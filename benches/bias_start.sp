bias_start: bias_gen start-up in the macro, enable step and slow ramp
* ---------------------------------------------------------------
* bias_start.sp  bias_gen start-up inside the macro
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Event times
* ---------------------------------------------------------------
.param t_en          = 20u
.param t_enable_late = 200u
.param t_enable_stop = 220u
.param t_ramp_end    = 1.01m
.param t_ramp_late   = 1.06m
.param t_ramp_stop   = 1.1m
.csparam enable_late = {t_enable_late}
.csparam enable_stop = {t_enable_stop}
.csparam ramp_end    = {t_ramp_end}
.csparam ramp_late   = {t_ramp_late}
.csparam ramp_stop   = {t_ramp_stop}
.csparam supply      = {vdd}

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
* The control block sets the supply and en of each case.
Vdd   vdd    0 pwl(0 {vdd} 1 {vdd})
Ven   en_s   0 pwl(0 0 {t_en} 0 {t_en + 5n} {vdd} 1 {vdd})
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 0
Xclk  clk_s  clk digital_pin

Isig norton 0 0
Xsource norton iin source_network

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* reference copy on the macro's vbn line
XMref nref xdut.vbn 0   0   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vmon  nmon nref     0
XMmon nmon nmon     vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Operating point with en low
* ---------------------------------------------------------------
* As in the enable bench: the precharge flag clear, the hold line at
* vref, and a gmin below the picoampere currents of the en-low state.
.nodeset v(xdut.xkeeper.busy)=0
.nodeset v(xdut.xkeeper.hold)={7*vdd/15}
.option gmin=1e-14

.control
save i(vmon) v(en) v(vdd)
let level = supply

* ---------------------------------------------------------------
* Case A: enable step, supply already up
* ---------------------------------------------------------------
tran 20n $&enable_stop 0 100n
wrdata bias_enable.dat i(vmon) v(en) v(vdd)

* ---------------------------------------------------------------
* Case B: 1 ms supply ramp, en tied to the supply
* ---------------------------------------------------------------
* Every node starts at 0 V.
alter @vdd[pwl] = [ 0 0 10u 0 $&ramp_end $&level 1 $&level ]
alter @ven[pwl] = [ 0 0 10u 0 $&ramp_end $&level 1 $&level ]
tran 20n $&ramp_stop 0 1u uic
wrdata bias_ramp.dat i(vmon) v(vdd)

* event times for the post script
print enable_late enable_stop ramp_end ramp_late ramp_stop > bias_times.txt
.endc

.end
