strongarm_decision: StrongARM decisions in the macro at set node A offsets
* ---------------------------------------------------------------
* strongarm_decision.sp  comparator decisions and kickback on node A
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-13

* ---------------------------------------------------------------
* Sequencer pins in the count state
* ---------------------------------------------------------------
* The sequencer's pins as it leaves them while it counts: loop open
* here, so that the filter holds node A, the comparator clock enabled
* and the count word low. The input loads are those of its cell netlist.
.subckt test_sequencer clk rst_n test cmp loop_close cmp_clk_en
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ done vddl vss
XCclk   clk   vss cparasitic c=100f
XCrst_n rst_n vss cparasitic c=60f
XCtest  test  vss cparasitic c=10f
XCcmp   cmp   vss cparasitic c=10f
Rloop_close loop_close vss  2k
Rcmp_clk_en cmp_clk_en vddl 2k
Rcount0     count0     vss  2k
Rcount1     count1     vss  2k
Rcount2     count2     vss  2k
Rcount3     count3     vss  2k
Rcount4     count4     vss  2k
Rcount5     count5     vss  2k
Rcount6     count6     vss  2k
Rcount7     count7     vss  2k
Rcount8     count8     vss  2k
Rcount9     count9     vss  2k
Rdone       done       vss  2k
.ends test_sequencer

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
Ven   en_s   0 {vdd}
Xen   en_s   en digital_pin
Vtest test_s 0 {vdd}
Xtest test_s test digital_pin
* first decision at 1 us, reset at 1.5 us, second decision at 2 us
Vclk  clk_s  0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
Xclk  clk_s  clk digital_pin

* A dc current into the summing node sets node A off vref by the
* current times R1, since the low-pass gain is one at dc.
Iset  0 iin dc 0

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

.nodeset v(xdut.xkeeper.busy)=0

* Filter nodes start at vref. Without it three of the six operating
* points at slow_cold fell to ngspice's transient search and landed with
* node A 400 mV to 470 mV below vref.
.param vref_start = {7*vdd/15}
.nodeset v(iin)={vref_start} v(xdut.nodea)={vref_start} v(xdut.nodeb)={vref_start}
.nodeset v(xdut.xb)={vref_start} v(xdut.xl)={vref_start} v(xdut.hx)={vref_start}
.nodeset v(xdut.xs_s)={vref_start} v(xdut.xs_b)={vref_start}
.nodeset v(xdut.xs_l)={vref_start} v(xdut.xs_h)={vref_start}

.control
save v(xdut.nodea) v(xdut.vref) v(xdut.cmp_clk) v(xdut.cmp)
+ v(xdut.xcomparator.ia) v(xdut.xcomparator.ib)
let supply = @vdd[dc]
set half_value = "$&supply"

* Node A moves by -46.5 kOhm times the current at tt (R1 and the sign
* of the low-pass copy). An operating point taken only to find that
* ratio fell to ngspice's transient fallback at slow_cold and landed in
* a false state, so the ratio is fixed and the offset reached is
* printed for each run.
set ohms_value = -46.5e3

* ---------------------------------------------------------------
* Two decisions and a reset at each offset
* ---------------------------------------------------------------
* p and m stand for node A above and below vref.
set names = ( p2 m2 p10 m10 p40 m40 )
set round = 0
foreach offset 2e-3 -2e-3 10e-3 -10e-3 40e-3 -40e-3
  let number = $round + 1
  set round = "$&number"
  set name = $names[$&number]
  let current = $offset/$ohms_value
  alter @iset[dc] = current
  tran 1n 2.2u 0 5n

  let half = $half_value/2
  let input_mv = (v(xdut.nodea)[0] - v(xdut.vref)[0])*1e3
  echo "offset_mv_$name = $&input_mv"

  * decision: ia rises when node A is above vref, ib when below
  let latch = v(xdut.xcomparator.ia) + v(xdut.xcomparator.ib)
  meas tran t_clock when v(xdut.cmp_clk)=$&half rise=1
  meas tran t_latch when latch=$&half rise=1
  let decision_ns = (t_latch - t_clock)*1e9
  echo "decision_ns_$name = $&decision_ns"
  meas tran side find v(xdut.xcomparator.ia) at=1.4u
  meas tran level find v(xdut.cmp) at=1.4u
  let above = (side gt half)*2 - 1
  let out = (level gt half)*2 - 1
  echo "decision_$name = $&above"
  echo "cmp_$name = $&out"

  * step on node A across the first decision and across the reset
  meas tran a_before find v(xdut.nodea) at=0.99u
  meas tran a_decided find v(xdut.nodea) at=1.2u
  meas tran a_reset find v(xdut.nodea) at=1.7u
  let kick_decide = abs(a_decided - a_before)*1e3
  let kick_reset = abs(a_reset - a_decided)*1e3
  let kickback_mv = kick_decide
  if kick_reset gt kick_decide
    let kickback_mv = kick_reset
  end
  echo "kickback_mv_$name = $&kickback_mv"
end
.endc
.end
