* ---------------------------------------------------------------
* logic_supply.spice  switched logic supply, enables, reset, clamps
* ---------------------------------------------------------------

.subckt logic_supply en clk en_a enb_a clkg vddl rst_n
+ count_in0 count_in1 count_in2 count_in3 count_in4
+ count_in5 count_in6 count_in7 count_in8 count_in9 done_in
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done
+ vdd vss

* ---------------------------------------------------------------
* Enable buffers
* ---------------------------------------------------------------
* When en falls, en_a falls one stage before enb_a rises. The conveyors'
* sinks and the clamps on their pMOS copies' gates then act while the
* copies' series switches still tie them to vdd. With enb_a first, the
* sink clamps acted early and the rising gates lifted the opened switch
* nodes above vdd, and br carried 10.4 fC of extra charge at fast_hot.
* The devices that drive this edge are wide. With en low the off nmos of
* the first stage and the off pmos of the second carry the full supply,
* so they are kept narrow or long.
XEi_p enbi  en    vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XEi_n enbi  en    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEa_p en_a  enbi  vdd vdd sg13_lv_pmos w=1u   l=0.3u  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XEa_n en_a  enbi  vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XEb_p enb_a en_a  vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
* enb_a falls through this device into every conveyor's enb gate when
* en rises. At 0.3 um that edge was slow, test_mode at tt stopped
* 1.3 us after en rose, and the operating points of supply and
* strongarm_decision fell to false states. Its leakage with en low
* costs about 1 nA at fast_hot.
XEb_n enb_a en_a  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* private enable for the reset delay, which it also supplies
XEl_p enl   enb_a vdd vdd sg13_lv_pmos w=0.5u l=0.3u  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XEl_n enl   enb_a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------
* Logic supply header
* ---------------------------------------------------------------
* A thick-oxide header leaks only tens of pA at fast_hot. The width is
* set by the drop at slow_cold, and the decap takes the clock edges.
XHdr  vddl  enb_a vdd vdd sg13_hv_pmos w=20u l=0.45u ng=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 3 pF decap holds the clock-edge charge of the logic
XCdl  vddl  vss cap_cmim w=45u l=45u

* ---------------------------------------------------------------
* Clock gate
* ---------------------------------------------------------------
* clkg = clk and en, from a transmission gate with a hold-down nmos and
* an inverter. A NAND is not used, because its stack node is held only
* by off devices while clk is low. Here every node is driven in either
* state of en.
XCg_n  clkp  en_a  clk   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCg_p  clkp  enb_a clk   vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCg_h  clkp  enb_a vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCi_p  clkgb clkp  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XCi_n  clkgb clkp  vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2 um series pmos give about 1 ns edges into the 20 flop clock pins
XCd_p1 cgy   enb_a vdd   vdd sg13_lv_pmos w=2u   l=0.2u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCd_p2 clkg  clkgb cgy   vdd sg13_lv_pmos w=2u   l=0.2u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCd_n1 clkg  clkgb vss   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCd_n2 clkg  enb_a vss   vss sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------
* Reset delay
* ---------------------------------------------------------------
* A 32 um pmos charges 1.35 pF from enl, and rst_n is released as dly
* crosses the first inverter's threshold, 3.2 us to 6.6 us after en
* over the corners. The whole chain runs from enl, so with en low every
* node in it sits at 0 V and carries no leakage.
XRc_p dly   vss   enl   enl sg13_lv_pmos w=0.15u l=32u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XRc_n dly   enb_a vss   vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRc_c dly   vss cap_cmim w=30u l=30u
XRi_p dlyb  dly   enl   enl sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRi_n dlyb  dly   vss   vss sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* rst_n = not dlyb and en, pulled low at once by enb_a
XRn_p1 rsy  enb_a enl   enl sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XRn_p2 rst_n dlyb rsy   enl sg13_lv_pmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XRn_n1 rst_n dlyb vss   vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XRn_n2 rst_n enb_a vss  vss sg13_lv_nmos w=0.5u  l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ---------------------------------------------------------------
* Output clamps
* ---------------------------------------------------------------
* Each pin is count_in and en. While en is low count_in floats down with
* vddl, so both stacks are off and the pin is held low by enb_a.
* The output pmos are long to cut their stacked leakage. They still
* give edges of some tens of ns into a 2 pF tester pin.
XOcount0_p1 count0_nb count_in0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount0_p2 count0_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount0_n1 count0_nb en_a count0_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount0_n2 count0_nx count_in0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount0_p3 count0_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount0_p4 count0 count0_nb count0_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount0_n3 count0 count0_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount0_n4 count0 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount1_p1 count1_nb count_in1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount1_p2 count1_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount1_n1 count1_nb en_a count1_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount1_n2 count1_nx count_in1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount1_p3 count1_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount1_p4 count1 count1_nb count1_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount1_n3 count1 count1_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount1_n4 count1 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount2_p1 count2_nb count_in2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount2_p2 count2_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount2_n1 count2_nb en_a count2_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount2_n2 count2_nx count_in2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount2_p3 count2_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount2_p4 count2 count2_nb count2_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount2_n3 count2 count2_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount2_n4 count2 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount3_p1 count3_nb count_in3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount3_p2 count3_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount3_n1 count3_nb en_a count3_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount3_n2 count3_nx count_in3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount3_p3 count3_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount3_p4 count3 count3_nb count3_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount3_n3 count3 count3_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount3_n4 count3 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount4_p1 count4_nb count_in4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount4_p2 count4_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount4_n1 count4_nb en_a count4_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount4_n2 count4_nx count_in4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount4_p3 count4_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount4_p4 count4 count4_nb count4_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount4_n3 count4 count4_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount4_n4 count4 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount5_p1 count5_nb count_in5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount5_p2 count5_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount5_n1 count5_nb en_a count5_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount5_n2 count5_nx count_in5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount5_p3 count5_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount5_p4 count5 count5_nb count5_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount5_n3 count5 count5_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount5_n4 count5 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount6_p1 count6_nb count_in6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount6_p2 count6_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount6_n1 count6_nb en_a count6_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount6_n2 count6_nx count_in6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount6_p3 count6_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount6_p4 count6 count6_nb count6_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount6_n3 count6 count6_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount6_n4 count6 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount7_p1 count7_nb count_in7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount7_p2 count7_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount7_n1 count7_nb en_a count7_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount7_n2 count7_nx count_in7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount7_p3 count7_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount7_p4 count7 count7_nb count7_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount7_n3 count7 count7_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount7_n4 count7 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount8_p1 count8_nb count_in8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount8_p2 count8_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount8_n1 count8_nb en_a count8_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount8_n2 count8_nx count_in8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount8_p3 count8_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount8_p4 count8 count8_nb count8_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount8_n3 count8 count8_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount8_n4 count8 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount9_p1 count9_nb count_in9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount9_p2 count9_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount9_n1 count9_nb en_a count9_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount9_n2 count9_nx count_in9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOcount9_p3 count9_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount9_p4 count9 count9_nb count9_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOcount9_n3 count9 count9_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOcount9_n4 count9 enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOdone_p1 done_nb done_in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOdone_p2 done_nb en_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOdone_n1 done_nb en_a done_nx vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOdone_n2 done_nx done_in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XOdone_p3 done_py enb_a vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOdone_p4 done done_nb done_py vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOdone_n3 done done_nb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOdone_n4 done enb_a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends logic_supply
