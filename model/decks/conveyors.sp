* ---------------------------------------------------------------
* conveyors.sp  the four conveyors as loaded in the filter
* ---------------------------------------------------------------
* thd.py places this after the corner header, the cells of a model
* run and the fixture, with the tone's frequency and amplitudes as
* parameters. Each drive is a sine for the tones and a dc level for
* the sweeps.
.option reltol=1e-6 vntol=1e-8 abstol=1e-14

* ---------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0
Xbias_s en enb vbn_s vbp_s vcn_s vcp_s vdd 0 bias_gen
Xbias_b en enb vbn_b vbp_b vcn_b vcp_b vdd 0 bias_gen
Xbias_l en enb vbn_l vbp_l vcn_l vcp_l vdd 0 bias_gen
Xbias_h en enb vbn_h vbp_h vcn_h vcp_h vdd 0 bias_gen

* ---------------------------------------------------------------
* Held levels
* ---------------------------------------------------------------
* Capacitor nodes and the far ends of R1 and R2 sit at vref. The
* band-pass, low-pass and high-pass pins carry their quiescent source
* and the next stage's mirror, whose diode voltage follows the pin
* current, as in the filter. The br pin adds two z+ currents, which
* are held at the mirror's diode level one at a time.
.param vref_level = {vdd*7/15}
Vref ref 0 {vref_level}
Vmir mir 0 0.55

* ---------------------------------------------------------------
* Summer: current into x
* ---------------------------------------------------------------
* Four rppd units to vref stand for R1 and R2 in parallel, and 11 pF
* for the input source and pad, as on the filter's summing node.
* Current that x cannot take flows there.
Idrive_s ref in_s dc 0 sin(0 {tone_s} {tone_f})
XRs      in_s ref 0 rppd w=10u l=1242u
Vx_s     in_s x_s 0
Csum     in_s 0   11p
Vzp_s    ref  zp_s 0
Vz7_s    ref  z7_s 0
Vz1_s    ref  z1_s 0
Xs ref x_s x_s zp_s z7_s z1_s en enb vbn_s vbp_s vcn_s vcp_s vdd 0 do_ccii_s

* ---------------------------------------------------------------
* High-pass: current into x
* ---------------------------------------------------------------
* The summer's z- drives this x. R2's twelve units to vref stand for
* its output impedance.
Idrive_h ref in_h dc 0 sin(0 {tone_h} {tone_f})
XRh      in_h ref 0 rppd w=10u l=3726u
Vx_h     in_h x_h 0
Vzp_h    mir  zp_h 0
Xh ref x_h x_h zp_h hp hp en enb vbn_h vbp_h vcn_h vcp_h vdd 0 do_ccii_lh
Xiq_hp   hp en enb vbp_h vcp_h vdd 0 iq_source iq=4.5
Xload_hp hp mirror_load

* ---------------------------------------------------------------
* Band-pass: y swept, R2 on x
* ---------------------------------------------------------------
* y moves about vref with the filter resistor returned to vref, so x
* current and y voltage move together as they do at node B.
Vy_b     y_b_ref 0 {vref_level}
Vsweep_b y_b y_b_ref 0 sin(0 {tone_b} {tone_f})
XRb      rb ref 0 rppd w=10u l=3726u
Vx_b     rb   x_b 0
Vzp_b    ref  zp_b 0
Xb y_b x_b x_b zp_b b7 bp en enb vbn_b vbp_b vcn_b vcp_b vdd 0 do_ccii_b
Xtest    b7 bp ref ref ref 0 en vbn_b vdd 0 test_switch
Xiq_bp   bp en enb vbp_b vcp_b vdd 0 iq_source iq=2.5
Xload_bp bp mirror_load

* ---------------------------------------------------------------
* Low-pass: y swept, R1 on x
* ---------------------------------------------------------------
Vy_l     y_l_ref 0 {vref_level}
Vsweep_l y_l y_l_ref 0 sin(0 {tone_l} {tone_f})
XRl      rl ref 0 rppd w=10u l=1863u
Vx_l     rl   x_l 0
Vzp_l    mir  zp_l 0
Xl y_l x_l x_l zp_l lp lp en enb vbn_l vbp_l vcn_l vcp_l vdd 0 do_ccii_lh
Xiq_lp   lp en enb vbp_l vcp_l vdd 0 iq_source iq=4.5
Xload_lp lp mirror_load
