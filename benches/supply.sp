supply: supply current at typical with the clock running
* ---------------------------------------------------------------
* supply.sp  average supply current, logic as cell transistors
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include build/logic/test_sequencer.spice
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

.control
save i(vdd)
tran 10n 15u 0 50n

* 5 clock periods after the reset delay has run out (6.6 us at most)
meas tran supply_avg avg i(vdd) from=10u to=15u
let idd_ua = -supply_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
