* ---------------------------------------------------------------
* test_switch.spice  test loop changeover and negative-damping leg
* ---------------------------------------------------------------

.subckt test_switch b7 bp sum nodeb vref loop close en vbn vdd vss

* ---------------------------------------------------------------
* Loop control
* ---------------------------------------------------------------
* The loop request comes from the switched logic supply, so it is
* qualified by en here and floats harmlessly while en is low.
XNd_lp loopb loop vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd_ep loopb en   vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd_ln loopb loop nd1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNd_en nd1   en   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIv_p  close loopb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIv_n  close loopb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------------
* Changeover of the 7/8 leg
* ---------------------------------------------------------------
* 2 um gates keep the drop at the 1.75 uA peak leg current under
* 0.1 V at slow_cold, where 1 um gates dropped 102 mV. The off side
* leaks only picoamperes at vref.
XTbp_n b7 loopb bp  vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTbp_p b7 close bp  vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTsm_n b7 close sum vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTsm_p b7 loopb sum vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------
* Negative-damping leg
* ---------------------------------------------------------------
* A weak-inversion pair senses node B against vref and pulls current
* out of sum. The 0.23 uA tail sets gm to about 0.35/R2 and also the
* saturation current, which holds the oscillation near 0.1 V peak.
XLg_in1 sum   nodeb tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLg_in2 mdiod vref  tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLg_pd  mdiod mdiod vdd  vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLg_pm  sum   mdiod vdd  vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLg_sw  tail  close tsrc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLg_ts  tsrc  vbn   vss  vss sg13_lv_nmos w=0.92u l=2u as=0.31p ad=0.31p ps=2.52u pd=2.52u
* mirror gate held at vdd while the leg is off
XLg_off mdiod close vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends test_switch
