* ---------------------------------------------------------------
* cmp_clock_gate.spice  comparator clock gate, static
* ---------------------------------------------------------------

.subckt cmp_clock_gate clk enable gclk vdd vss

* ---------------------------------------------------------------
* Enable inverter
* ---------------------------------------------------------------
XEi_p enableb enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XEi_n enableb enable vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Clock pass gate and hold-down
* ---------------------------------------------------------------
* A transmission gate with a hold-down nmos, not a NAND, because a
* series stack leaves its inner node undriven while both inputs are
* low. Here gated is driven by the pass gate or by the hold-down in
* either state of enable. The enable changes only while clk is low.
XTg_n clk   enable  gated vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XTg_p clk   enableb gated vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XHd_n gated enableb vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Output buffer
* ---------------------------------------------------------------
* two inverters restore the edge after the pass gate; the second
* drives the comparator's tail and four reset gates, about 4 fF
XB1_p gatedb gated  vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XB1_n gatedb gated  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2_p gclk   gatedb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XB2_n gclk   gatedb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends cmp_clock_gate
