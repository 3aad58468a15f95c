* ---------------------------------------------------------------
* biquad_core.spice  four-conveyor current-mode biquad, top level
* ---------------------------------------------------------------
* The conveyor connection follows the transfer functions (3) to (6) of
* "A New Current-mode Multifunction Filter with High Impedance Outputs
* Using Minimum Number of Passive Elements", Section II.

.subckt biquad_core iin bp lp hp br en test clk
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done
+ vdd vss

* ---------------------------------------------------------------
* Supply, enable and logic
* ---------------------------------------------------------------
Xsupply en clk en_a enb_a clkg vddl rst_n
+ count_in0 count_in1 count_in2 count_in3 count_in4 count_in5 count_in6 count_in7 count_in8 count_in9 done_in
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 done
+ vdd vss logic_supply

Xsequencer clkg rst_n test cmp loop_close cmp_clk_en
+ count_in0 count_in1 count_in2 count_in3 count_in4 count_in5 count_in6 count_in7 count_in8 count_in9 done_in
+ vddl vss test_sequencer

* comparator clock gate, open while the sequencer counts (cmp_clk_en)
Xcmpgate clkg cmp_clk_en cmp_clk vddl vss cmp_clock_gate

Xcomparator cmp_clk cmp_clk_en nodea vref cmp vddl vss strongarm

* ---------------------------------------------------------------
* Bias and references
* ---------------------------------------------------------------
Xbias en_a enb_a vbn vbp vcn vcp vdd vss bias_gen
Xkeeper en_a enb_a vref iin nodea nodeb vdd vss vref_keeper

* ---------------------------------------------------------------
* Conveyors
* ---------------------------------------------------------------
* Three fixed-size variants: the summer drives the 11 pF of the input
* source and pad, B runs at the band-pass current, L and H share one.
*                 y     x    xs    zp    zm7   zm1
Xsummer           vref  iin  xs_s  nodeb hx    hx
+ en_a enb_a vbn vbp vcn vcp vdd vss do_ccii_s
Xbandpass         nodeb xb   xs_b  nodea b7    bp
+ en_a enb_a vbn vbp vcn vcp vdd vss do_ccii_b
Xlowpass          nodea xl   xs_l  br    lp    lp
+ en_a enb_a vbn vbp vcn vcp vdd vss do_ccii_lh
Xhighpass         vref  hx   xs_h  br    hp    hp
+ en_a enb_a vbn vbp vcn vcp vdd vss do_ccii_lh

* Follower loop probes. Each closes x to xs at 0 V, and the loop bench
* injects at them to open the follower with its loads in place.
Vloop_s xs_s iin 0
Vloop_b xs_b xb  0
Vloop_l xs_l xl  0
Vloop_h xs_h hx  0

* L's z+ copy misses the current into the capacitance on its x, which
* leaves a quadrature residual at br. The same current, taken from node
* A into x of H, reaches br through H's z+ copy with the opposite sign.
* 0.25 pF brings fast_hot over 30 dB; more costs slow_cold over mismatch.
* Alone on hx it took 11 deg of the high-pass follower's margin at
* fast_hot. The 200 kOhm in series hides it above about 3 MHz and turns
* it by only 0.9 deg at f0.
XCn  nodea cn cap_cmim w=12.9u l=12.9u
XRn  cn    hx vss rppd w=1u l=770u

* test loop changeover and negative-damping leg
Xtest b7 bp iin nodeb vref loop_close close en_a vbn vdd vss test_switch

* ---------------------------------------------------------------
* Output quiescent currents
* ---------------------------------------------------------------
* br carries 4 uA so that the step between the hold level and the
* enabled sum, which reaches br through the source's 1 MOhm for the
* 100 ms of the coupling, stays under 1% of it.
Xiq_bp bp en_a enb_a vbp vcp vdd vss iq_source iq=2.5
Xiq_lp lp en_a enb_a vbp vcp vdd vss iq_source iq=4.5
Xiq_hp hp en_a enb_a vbp vcp vdd vss iq_source iq=4.5
Xiq_br br en_a enb_a vbp vcp vdd vss iq_source iq=4

* ---------------------------------------------------------------
* Passives
* ---------------------------------------------------------------
* R1 and R2 are series strings of one 10 um wide rppd unit, so their
* ratio is set by count and the body capacitance is spread along the
* line as on silicon. The unit length centres f0 of the extracted core
* between its extremes, slow transistors with wcs passives at 70 C and
* fast transistors with bcs passives at 0 C, conveyor x resistance
* included. The span between them is wider than 40 to 60 kHz, so both
* lie 0.74% outside.
*
* The units nearest each x terminal lie over an n-well tied to the node
* that the conveyor follows (node A for R1, node B for R2). A body at
* vss would let the poly-to-substrate current of the driven end enter
* the x current, and the copy of B's x current into node A would then
* damp the loop by about 8%. With the first 3 of 6 units of R1 and the
* first 5 of 12 units of R2 over the well, that current nets to zero at
* the copied ends, and what is left lands on the capacitor nodes.
.param runit_l = 310.95u

* R1: 6 units from x of the low-pass conveyor to the summing node
XR1_1 xl   r1_1 nodea rppd w=10u l=runit_l
XR1_2 r1_1 r1_2 nodea rppd w=10u l=runit_l
XR1_3 r1_2 r1_3 nodea rppd w=10u l=runit_l
XR1_4 r1_3 r1_4 vss   rppd w=10u l=runit_l
XR1_5 r1_4 r1_5 vss   rppd w=10u l=runit_l
XR1_6 r1_5 iin  vss   rppd w=10u l=runit_l

* R2: 12 units from x of the band-pass conveyor to the summing node
XR2_1  xb    r2_1  nodeb rppd w=10u l=runit_l
XR2_2  r2_1  r2_2  nodeb rppd w=10u l=runit_l
XR2_3  r2_2  r2_3  nodeb rppd w=10u l=runit_l
XR2_4  r2_3  r2_4  nodeb rppd w=10u l=runit_l
XR2_5  r2_4  r2_5  nodeb rppd w=10u l=runit_l
XR2_6  r2_5  r2_6  vss   rppd w=10u l=runit_l
XR2_7  r2_6  r2_7  vss   rppd w=10u l=runit_l
XR2_8  r2_7  r2_8  vss   rppd w=10u l=runit_l
XR2_9  r2_8  r2_9  vss   rppd w=10u l=runit_l
XR2_10 r2_9  r2_10 vss   rppd w=10u l=runit_l
XR2_11 r2_10 r2_11 vss   rppd w=10u l=runit_l
XR2_12 r2_11 iin   vss   rppd w=10u l=runit_l

* C1 = 32 pF at node A and C2 = 64 pF at node B, from one 3.2 pF MIM unit
.param cunit = 46.19u
XC1_1  nodea vss cap_cmim w=cunit l=cunit
XC1_2  nodea vss cap_cmim w=cunit l=cunit
XC1_3  nodea vss cap_cmim w=cunit l=cunit
XC1_4  nodea vss cap_cmim w=cunit l=cunit
XC1_5  nodea vss cap_cmim w=cunit l=cunit
XC1_6  nodea vss cap_cmim w=cunit l=cunit
XC1_7  nodea vss cap_cmim w=cunit l=cunit
XC1_8  nodea vss cap_cmim w=cunit l=cunit
XC1_9  nodea vss cap_cmim w=cunit l=cunit
* The tenth unit is split. Its 1.2 pF part sits on the loop-close line,
* which is held at vss outside test mode, so that closing the loop steps
* node A by about 40 mV and the oscillation starts from there.
XC1_10 nodea vss   cap_cmim w=36.50u l=36.50u
XC1_k  nodea close cap_cmim w=28.28u l=28.28u

XC2_1  nodeb vss cap_cmim w=cunit l=cunit
XC2_2  nodeb vss cap_cmim w=cunit l=cunit
XC2_3  nodeb vss cap_cmim w=cunit l=cunit
XC2_4  nodeb vss cap_cmim w=cunit l=cunit
XC2_5  nodeb vss cap_cmim w=cunit l=cunit
XC2_6  nodeb vss cap_cmim w=cunit l=cunit
XC2_7  nodeb vss cap_cmim w=cunit l=cunit
XC2_8  nodeb vss cap_cmim w=cunit l=cunit
XC2_9  nodeb vss cap_cmim w=cunit l=cunit
XC2_10 nodeb vss cap_cmim w=cunit l=cunit
XC2_11 nodeb vss cap_cmim w=cunit l=cunit
XC2_12 nodeb vss cap_cmim w=cunit l=cunit
XC2_13 nodeb vss cap_cmim w=cunit l=cunit
XC2_14 nodeb vss cap_cmim w=cunit l=cunit
XC2_15 nodeb vss cap_cmim w=cunit l=cunit
XC2_16 nodeb vss cap_cmim w=cunit l=cunit
XC2_17 nodeb vss cap_cmim w=cunit l=cunit
XC2_18 nodeb vss cap_cmim w=cunit l=cunit
XC2_19 nodeb vss cap_cmim w=cunit l=cunit
XC2_20 nodeb vss cap_cmim w=cunit l=cunit

* ---------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------
* The summing node is the iin pin itself.
* Routes across the passive array: about 0.1 fF/um of Metal2 over
* substrate, lengths from a 600 um by 400 um floorplan.
XCw_sum   iin   vss cparasitic c=120f
XCw_nodea nodea vss cparasitic c=80f
XCw_nodeb nodeb vss cparasitic c=80f
* n-well under the bootstrapped resistor units, about 0.08 fF/um2 of
* well to substrate over 9,800 um2 (R1) and 16,400 um2 (R2)
XCw_wella nodea vss cparasitic c=0.8p
XCw_wellb nodeb vss cparasitic c=1.3p
XCw_xl    xl    vss cparasitic c=40f
XCw_xb    xb    vss cparasitic c=40f
XCw_hx    hx    vss cparasitic c=30f
XCw_vref  vref  vss cparasitic c=100f
XCw_vbn   vbn   vss cparasitic c=100f
XCw_vbp   vbp   vss cparasitic c=100f
XCw_vcn   vcn   vss cparasitic c=100f
XCw_vcp   vcp   vss cparasitic c=100f
XCw_bp    bp    vss cparasitic c=60f
XCw_lp    lp    vss cparasitic c=60f
XCw_hp    hp    vss cparasitic c=60f
XCw_br    br    vss cparasitic c=60f
XCw_b7    b7    vss cparasitic c=30f
.ends biquad_core
