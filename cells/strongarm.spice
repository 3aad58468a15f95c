* ---------------------------------------------------------------
* strongarm.spice  clocked comparator with output latch
* ---------------------------------------------------------------

.subckt strongarm clk enable inp inn out vdd vss

* ---------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------
* Narrow tail, because its off-state leakage dominates at fast_hot
XMtail tail clk  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Tail precharged to vdd in reset, which cuts the pair off. Left alone,
* tail is held only by the pair in weak inversion until the next edge.
XMtp   tail clk  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1 um input devices keep the gate charge on node A and vref to a few fF
XMin_p dia  inp  tail vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin_n dib  inn  tail vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Regenerative latch
* ---------------------------------------------------------------
XMln_a oa   ob   dia  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMln_b ob   oa   dib  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp_a oa   ob   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlp_b ob   oa   vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------
* Reset
* ---------------------------------------------------------------
* The inner nodes are precharged as well, so no decision is left on
* them for the next one. Minimum devices keep the charge step that
* reaches the inputs through the pair small.
XMrs_a oa   clk  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMrs_b ob   clk  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMri_a dia  clk  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMri_b dib  clk  vdd  vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------
* The buffers give oa and ob the same load whatever the latch holds,
* which removes a state-dependent offset of a few mV. Long pmos keep
* the leakage down while both inputs sit high.
XMba_p ia   oa   vdd  vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMba_n ia   oa   vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbb_p ib   ob   vdd  vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbb_n ib   ob   vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------
* ia rises when inp is above inn, which sets out. Cross-coupled
* inverters with an nmos pull-down on each side, not a NOR latch,
* because a series pmos stack leaves its inner node undriven while
* both its inputs are high. Each pull-down is about 20 times the pmos
* it overrides.
XMla_p out  outb vdd  vdd sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMla_n out  outb vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMlb_p outb out  vdd  vdd sg13_lv_pmos w=0.3u  l=0.5u  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlb_n outb out  vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMset  outb ia   vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XMrst  out  ib   vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ---------------------------------------------------------------
* Idle state
* ---------------------------------------------------------------
* out is held high while the clock is gated off, so the sequencer's
* five-cycle low filter sees the first rise only at a real crossing.
* Left alone, the latch keeps whatever it held before, and a first
* decision of high was counted at once as a rise. enable changes only
* while clk is low, when ia and ib are both low.
* minimum inverter, it drives one gate and switches once a test
XIi_p  idle enable vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIi_n  idle enable vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the size of XMset, which it parallels, to override the latch pmos
XMidle outb idle vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends strongarm
