ccii_alpha: z+ and z- current gain of each conveyor variant at 50 kHz
* ---------------------------------------------------------------
* ccii_alpha.sp  conveyor current gain from x to the z outputs
* ---------------------------------------------------------------
.include cells/bias_gen.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0
Xbias en enb vbn vbp vcn vcp vdd 0 bias_gen

* ---------------------------------------------------------------
* Drive and held outputs
* ---------------------------------------------------------------
* x follows y at vref and takes its signal current through 100 kOhm
* of rppd from drive. z+ is held at vref as on a capacitor node, and
* the z- legs at 0.55 V as on a next-stage mirror input.
Vref   vref  0 {vdd*7/15}
Vdrive drive 0 {vdd*7/15} ac 1
Vzm    zhold 0 0.55

* ---------------------------------------------------------------
* Conveyors
* ---------------------------------------------------------------
XRlh   drive rx_lh 0 rppd w=1u l=385u b=0
Vx_lh  rx_lh x_lh  0
Vzp_lh vref  zp_lh 0
Vz7_lh zhold z7_lh 0
Vz1_lh zhold z1_lh 0
Xlh    vref x_lh x_lh zp_lh z7_lh z1_lh en enb vbn vbp vcn vcp vdd 0 do_ccii_lh

XRb    drive rx_b  0 rppd w=1u l=385u b=0
Vx_b   rx_b  x_b   0
Vzp_b  vref  zp_b  0
Vz7_b  zhold z7_b  0
Vz1_b  zhold z1_b  0
Xb     vref x_b x_b zp_b z7_b z1_b en enb vbn vbp vcn vcp vdd 0 do_ccii_b

XRs    drive rx_s  0 rppd w=1u l=385u b=0
Vx_s   rx_s  x_s   0
Vzp_s  vref  zp_s  0
Vz7_s  zhold z7_s  0
Vz1_s  zhold z1_s  0
Xs     vref x_s x_s zp_s z7_s z1_s en enb vbn vbp vcn vcp vdd 0 do_ccii_s

.control
ac lin 1 50k 50k
wrdata ccii_alpha.dat i(vx_lh) i(vzp_lh) i(vz7_lh) i(vz1_lh) i(vx_b) i(vzp_b) i(vz7_b) i(vz1_b) i(vx_s) i(vzp_s) i(vz7_s) i(vz1_s)
.endc
.end
