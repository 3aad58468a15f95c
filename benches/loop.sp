loop: phase margin of the y-to-x followers in the filter
* ---------------------------------------------------------------
* loop.sp  follower phase margin, four conveyors in place
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Filter network
* ---------------------------------------------------------------
* The four xs pins are brought out, so that each copy can open one
* follower and close the other three outside.
.subckt loop_network sum xb xl hx xss xsb xsl xsh vref
+ en enb vbn vbp vcn vcp vdd vss
.param runit_l=312.3u cunit=46.19u

*              y     x    xs   zp    zm7   zm1
Xsummer        vref  sum  xss  nodeb hx    hx
+ en enb vbn vbp vcn vcp vdd vss do_ccii_s
Xbandpass      nodeb xb   xsb  nodea bp    bp
+ en enb vbn vbp vcn vcp vdd vss do_ccii_b
Xlowpass       nodea xl   xsl  br    lp    lp
+ en enb vbn vbp vcn vcp vdd vss do_ccii_lh
Xhighpass      vref  hx   xsh  br    hp    hp
+ en enb vbn vbp vcn vcp vdd vss do_ccii_lh

* R1 and R2 as unit strings
XR1_1  xl    r1_1  vss rppd w=10u l=runit_l
XR1_2  r1_1  r1_2  vss rppd w=10u l=runit_l
XR1_3  r1_2  r1_3  vss rppd w=10u l=runit_l
XR1_4  r1_3  r1_4  vss rppd w=10u l=runit_l
XR1_5  r1_4  r1_5  vss rppd w=10u l=runit_l
XR1_6  r1_5  sum   vss rppd w=10u l=runit_l
XR2_1  xb    r2_1  vss rppd w=10u l=runit_l
XR2_2  r2_1  r2_2  vss rppd w=10u l=runit_l
XR2_3  r2_2  r2_3  vss rppd w=10u l=runit_l
XR2_4  r2_3  r2_4  vss rppd w=10u l=runit_l
XR2_5  r2_4  r2_5  vss rppd w=10u l=runit_l
XR2_6  r2_5  r2_6  vss rppd w=10u l=runit_l
XR2_7  r2_6  r2_7  vss rppd w=10u l=runit_l
XR2_8  r2_7  r2_8  vss rppd w=10u l=runit_l
XR2_9  r2_8  r2_9  vss rppd w=10u l=runit_l
XR2_10 r2_9  r2_10 vss rppd w=10u l=runit_l
XR2_11 r2_10 r2_11 vss rppd w=10u l=runit_l
XR2_12 r2_11 sum   vss rppd w=10u l=runit_l

* C1 = 32 pF and C2 = 64 pF from 3.2 pF MIM units
XC1_1  nodea vss cap_cmim w=cunit l=cunit
XC1_2  nodea vss cap_cmim w=cunit l=cunit
XC1_3  nodea vss cap_cmim w=cunit l=cunit
XC1_4  nodea vss cap_cmim w=cunit l=cunit
XC1_5  nodea vss cap_cmim w=cunit l=cunit
XC1_6  nodea vss cap_cmim w=cunit l=cunit
XC1_7  nodea vss cap_cmim w=cunit l=cunit
XC1_8  nodea vss cap_cmim w=cunit l=cunit
XC1_9  nodea vss cap_cmim w=cunit l=cunit
XC1_10 nodea vss cap_cmim w=cunit l=cunit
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

* electrode source, idle
Isig    norton vss 0
Xsource norton sum source_network

* output pins, quiescent source and next-stage mirror
Xiq_bp bp en enb vbp vcp vdd vss iq_source iq=2.5
Xiq_lp lp en enb vbp vcp vdd vss iq_source iq=4.5
Xiq_hp hp en enb vbp vcp vdd vss iq_source iq=4.5
Xiq_br br en enb vbp vcp vdd vss iq_source iq=4
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load

* estimated wire loads, as in biquad_core
XCw_sum   sum   vss cparasitic c=120f
XCw_nodea nodea vss cparasitic c=80f
XCw_nodeb nodeb vss cparasitic c=80f
XCw_xl    xl    vss cparasitic c=40f
XCw_xb    xb    vss cparasitic c=40f
XCw_hx    hx    vss cparasitic c=30f
XCw_bp    bp    vss cparasitic c=60f
XCw_lp    lp    vss cparasitic c=60f
XCw_hp    hp    vss cparasitic c=60f
XCw_br    br    vss cparasitic c=60f
.ends loop_network

* ---------------------------------------------------------------
* Supply, bias and vref
* ---------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0
Xbias en enb vbn vbp vcn vcp vdd 0 bias_gen

* stiff divider, 0.55 V at 1.2 V
XRv1 vdd  vref 0 rppd w=1u l=250u
XRv2 vref 0    0 rppd w=1u l=208u
XCv  vref 0    cap_cmim w=40u l=40u

* ---------------------------------------------------------------
* Four copies, one follower opened in each
* ---------------------------------------------------------------
* The opened xs takes its dc from x through 1 GH and the test signal
* through 1 F.
Xnet_s sum_s xb_s xl_s hx_s xo_s xb_s xl_s hx_s vref
+ en enb vbn vbp vcn vcp vdd 0 loop_network
Lo_s sum_s xo_s 1g
Co_s xo_s  ac_s 1
Va_s ac_s  0    dc 0 ac 1

Xnet_b sum_b xb_b xl_b hx_b sum_b xo_b xl_b hx_b vref
+ en enb vbn vbp vcn vcp vdd 0 loop_network
Lo_b xb_b xo_b 1g
Co_b xo_b ac_b 1
Va_b ac_b 0    dc 0 ac 1

Xnet_l sum_l xb_l xl_l hx_l sum_l xb_l xo_l hx_l vref
+ en enb vbn vbp vcn vcp vdd 0 loop_network
Lo_l xl_l xo_l 1g
Co_l xo_l ac_l 1
Va_l ac_l 0    dc 0 ac 1

Xnet_h sum_h xb_h xl_h hx_h sum_h xb_h xl_h xo_h vref
+ en enb vbn vbp vcn vcp vdd 0 loop_network
Lo_h hx_h xo_h 1g
Co_h xo_h ac_h 1
Va_h ac_h 0    dc 0 ac 1

* The opened copies leave the operating-point search more than one
* answer, and with the 6 um z- mirror units gmin stepping failed at tt.
* Every copy's filter nodes start at vref, which follows the supply.
.param vref_start = {vdd*208/458}
.nodeset v(sum_s)={vref_start} v(xo_s)={vref_start} v(xb_s)={vref_start} v(xl_s)={vref_start} v(hx_s)={vref_start}
.nodeset v(sum_b)={vref_start} v(xo_b)={vref_start} v(xb_b)={vref_start} v(xl_b)={vref_start} v(hx_b)={vref_start}
.nodeset v(sum_l)={vref_start} v(xo_l)={vref_start} v(xb_l)={vref_start} v(xl_l)={vref_start} v(hx_l)={vref_start}
.nodeset v(sum_h)={vref_start} v(xo_h)={vref_start} v(xb_h)={vref_start} v(xl_h)={vref_start} v(hx_h)={vref_start}

.control
save v(sum_s) v(xo_s) v(xb_b) v(xo_b) v(xl_l) v(xo_l) v(hx_h) v(xo_h)
ac dec 40 10 1g

* return ratios
let t_s = -v(sum_s)/v(xo_s)
let t_b = -v(xb_b)/v(xo_b)
let t_l = -v(xl_l)/v(xo_l)
let t_h = -v(hx_h)/v(xo_h)

* real and imaginary parts for the post script
wrdata loop_return.dat real(t_s) imag(t_s) real(t_b) imag(t_b)
+ real(t_l) imag(t_l) real(t_h) imag(t_h)
.endc
.end
