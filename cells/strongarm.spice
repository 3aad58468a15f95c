* ---------------------------------------------------------------
* strongarm.spice  clocked comparator with SR output latch
* ---------------------------------------------------------------

.subckt strongarm clk inp inn out vdd vss

* ---------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------
* Narrow tail, because its off-state leakage dominates at fast_hot
XMtail tail clk  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
* SR latch
* ---------------------------------------------------------------
* ia rises when inp is above inn, which sets out. Minimum nmos because
* two of them leak in parallel on the low side, long pmos for the
* series pull-up.
XMsa_p1 sa   ib   vdd  vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsa_p2 out  outb sa   vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsa_n1 out  ib   vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsa_n2 out  outb vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsb_p1 sb   ia   vdd  vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsb_p2 outb out  sb   vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsb_n1 outb ia   vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsb_n2 outb out  vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends strongarm
