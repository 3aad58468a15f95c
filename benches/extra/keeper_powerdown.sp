keeper_powerdown: vref_keeper supply current with en low, alone and in the macro
* ---------------------------------------------------------------
* keeper_powerdown.sp  vref_keeper current with en low
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include build/logic/test_sequencer.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Keeper alone on its own supply
* ---------------------------------------------------------------
* en and enb come from their own sources, so that Vkeep carries the
* cell's current alone. The held nodes see the input network and the
* filter capacitors.
Vkeep  vddk  0 {vdd}
Venk   enk_s 0 0
Xenk   enk_s enk digital_pin
Venbk  enbk_s 0 {vdd}
Xenbk  enbk_s enbk digital_pin
Isigk  nortonk 0 dc 0
Xsourcek nortonk sumk source_network
XCAk   nodeak 0 cap_cmim w=146u l=146u
XCBk   nodebk 0 cap_cmim w=292u l=292u
XCWk   vrefk  0 cparasitic c=100f
Xkeep  enk enbk vrefk sumk nodeak nodebk vddk 0 vref_keeper

* ---------------------------------------------------------------
* Whole macro with en low
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
Ven   en_s   0 0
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

* Both precharge flags clear, as long after supply-up. The picoampere
* currents of the en-low state at slow_cold need a gmin under 1 pS.
.nodeset v(xkeep.busy)=0 v(xdut.xkeeper.busy)=0
.option gmin=1e-14

.control
op

* ---------------------------------------------------------------
* Keeper alone
* ---------------------------------------------------------------
* The divider is read at its top diode, the hold buffer at its four
* pMOS from vdd (tail reference, load pair and driver).
let keeper_ipd_na = -i(vkeep)*1e9
let divider_na = abs(@n.xkeep.xmr15.nsg13_lv_pmos[ids])*1e9
let follower_na = (abs(@n.xkeep.xmb1.nsg13_lv_pmos[ids]) + abs(@n.xkeep.xmh3.nsg13_lv_pmos[ids]) + abs(@n.xkeep.xmh4.nsg13_lv_pmos[ids]) + abs(@n.xkeep.xmho.nsg13_lv_pmos[ids]))*1e9
let other_na = keeper_ipd_na - divider_na - follower_na
let vref_offset_mv = (v(vrefk) - 7/15*v(vddk))*1e3
let hold_offset_mv = (v(xkeep.hold) - v(vrefk))*1e3
let busy_v = v(xkeep.busy)
echo "keeper_ipd_na = $&keeper_ipd_na"
echo "divider_na = $&divider_na"
echo "follower_na = $&follower_na"
echo "other_na = $&other_na"
echo "vref_offset_mv = $&vref_offset_mv"
echo "hold_offset_mv = $&hold_offset_mv"
echo "busy_v = $&busy_v"

* ---------------------------------------------------------------
* Same devices in the macro
* ---------------------------------------------------------------
let macro_ipd_na = -i(vdd)*1e9
let macro_divider_na = abs(@n.xdut.xkeeper.xmr15.nsg13_lv_pmos[ids])*1e9
let macro_follower_na = (abs(@n.xdut.xkeeper.xmb1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xkeeper.xmh3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xkeeper.xmh4.nsg13_lv_pmos[ids]) + abs(@n.xdut.xkeeper.xmho.nsg13_lv_pmos[ids]))*1e9
let macro_hold_offset_mv = (v(xdut.xkeeper.hold) - v(xdut.vref))*1e3
let macro_sum_offset_mv = (v(iin) - v(xdut.vref))*1e3
let macro_busy_v = v(xdut.xkeeper.busy)
echo "macro_ipd_na = $&macro_ipd_na"
echo "macro_divider_na = $&macro_divider_na"
echo "macro_follower_na = $&macro_follower_na"
echo "macro_hold_offset_mv = $&macro_hold_offset_mv"
echo "macro_sum_offset_mv = $&macro_sum_offset_mv"
echo "macro_busy_v = $&macro_busy_v"
.endc
.end
