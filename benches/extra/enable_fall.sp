enable_fall: output currents as en falls
* ---------------------------------------------------------------
* enable_fall.sp  output charge at power-down
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
* en falls at 1 us
Ven   en_s   0 pwl(0 {vdd} 1u {vdd} 1.005u 0 1 0)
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

* the en-low state that follows starts from the en-high one
.nodeset v(xdut.xkeeper.hold)={7*vdd/15}
.option gmin=1e-14

.control
save i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
+ v(xdut.en_a) v(xdut.enb_a) v(xdut.vbp) v(xdut.vcp) v(xdut.vbn) v(xdut.vcn) v(bp) v(lp) v(hp) v(br)

* 0.2 ns steps at most, so that the 10 ns spike is resolved
tran 0.1n 1.3u 0 0.2n

* ---------------------------------------------------------------
* Charge after the fall
* ---------------------------------------------------------------
* excess is the charge above the enabled current, tail all the charge
* that reaches the next stage after en falls
foreach pin bp lp hp br
  meas tran before_{$pin} avg i(v.xload_{$pin}.vsense) from=0.9u to=1u
  let deviation = i(v.xload_{$pin}.vsense) - before_{$pin}
  let excess = deviation * (deviation gt 0)
  meas tran excess_{$pin} integ excess from=1u to=1.3u
  meas tran tail_{$pin} integ i(v.xload_{$pin}.vsense) from=1u to=1.3u
  meas tran peak_{$pin} max i(v.xload_{$pin}.vsense) from=1u to=1.3u
  let value = before_{$pin} * 1e6
  echo "before_{$pin}_ua = $&value"
  let value = peak_{$pin} * 1e6
  echo "peak_{$pin}_ua = $&value"
  let value = excess_{$pin} * 1e15
  echo "excess_{$pin}_fc = $&value"
  let value = tail_{$pin} * 1e15
  echo "tail_{$pin}_fc = $&value"
end
wrdata enable_fall.dat i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense)
+ v(xdut.en_a) v(xdut.enb_a) v(xdut.vbp) v(xdut.vcp) v(xdut.vbn) v(xdut.vcn)
.endc
.end
