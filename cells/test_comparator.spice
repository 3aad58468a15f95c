* ---------------------------------------------------------------
* test_comparator.spice  continuous-time comparator of the test count
* ---------------------------------------------------------------
* out is high while inp is above inn. The test oscillation crosses vref
* twice in 20 us, so a two-stage amplifier decides each crossing within
* tens of ns, and the sequencer samples out through its own two-flop
* synchroniser. Nothing in it is clocked: no kickback reaches node A,
* and no high-gain latch is driven from a clock edge (design notes 7.16).
* Chatter near a crossing is rejected by the sequencer, which counts a
* rise only after five low cycles.

.subckt test_comparator enable inp inn out vbn vdd vss

* ---------------------------------------------------------------
* Enable
* ---------------------------------------------------------------
* enable comes from the sequencer on the same switched supply; with it
* low every node below is held by an on device, and the stage draws
* nothing but leakage.
XEi_p enb   enable vdd vdd sg13_lv_pmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XEi_n enb   enable vss vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* First stage
* ---------------------------------------------------------------
* 0.23 uA tail: the vbn mirror of the negative-damping leg, which holds
* its pair on at vref = 0.50 V at slow_cold
XMts  tsrc  vbn    vss  vss sg13_lv_nmos w=0.92u l=2u   as=0.31p  ad=0.31p  ps=2.52u pd=2.52u
XMtw  tail  enable tsrc vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* tail pulled to the supply while disabled, which turns the pair off
XMtu  tail  enable vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 8 um by 1 um: weak inversion keeps Vgs, and so the tail's headroom at
* slow_cold, small; sigma of the offset about 1.5 mV against a node A
* swing of tens of mV
XMip  d1    inp    tail vss sg13_lv_nmos w=8u    l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMin  d2    inn    tail vss sg13_lv_nmos w=8u    l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* long pmos mirror: gain and matching
XMld  d1    d1     vdd  vdd sg13_lv_pmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMlm  d2    d1     vdd  vdd sg13_lv_pmos w=2u    l=2u    as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* both mirror nodes pulled up while disabled
XMu1  d1    enable vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMu2  d2    enable vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------
* twice the mirror pmos against a 0.23 uA load: at balance the stage
* sits mid-way, so the amplifier has no systematic offset
XMcs  o2    d2     vdd  vdd sg13_lv_pmos w=4u    l=2u    as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XMcl  o2    vbn    s2   vss sg13_lv_nmos w=0.92u l=2u    as=0.31p  ad=0.31p  ps=2.52u pd=2.52u
XMcw  s2    enable vss  vss sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* o2 held low while disabled
XMcd  o2    enb    vss  vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Output inverter
* ---------------------------------------------------------------
* o2 falls when inp rises above inn; one inverter restores the sense
* and drives the sequencer's input, about 10 fF, in under 1 ns
XOi_p out   o2     vdd  vdd sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XOi_n out   o2     vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends test_comparator
