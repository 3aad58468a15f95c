ccii_char: terminal parameters of the four conveyors as loaded in the filter
* ---------------------------------------------------------------
* ccii_char.sp  conveyor alpha, beta, x impedance, z conductance
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------
* one bias generator for each conveyor, so no signal couples through
* the shared bias lines
Vdd vdd 0 {vdd}
Ven en  0 {vdd}
Venb enb 0 0
Xbias_s en enb vbn_s vbp_s vcn_s vcp_s vdd 0 bias_gen
Xbias_b en enb vbn_b vbp_b vcn_b vcp_b vdd 0 bias_gen
Xbias_l en enb vbn_l vbp_l vcn_l vcp_l vdd 0 bias_gen
Xbias_h en enb vbn_h vbp_h vcn_h vcp_h vdd 0 bias_gen

* ---------------------------------------------------------------
* Drives and held terminals
* ---------------------------------------------------------------
* y and the capacitor nodes sit at vref. Outputs into the next
* stage's mirror sit at its diode level, 0.55 V. Each source's ac
* level is switched on for one run at a time.
.param vref_level = {vdd*7/15}
Vy     yac   0 {vref_level} ac 0
Vdrive drive 0 {vref_level} ac 0
Vnode  node  0 {vref_level} ac 0
Vmir   mir   0 0.55         ac 0

* ---------------------------------------------------------------
* Summer: x at the summing node, R1 and R2 in parallel and 11 pF
* ---------------------------------------------------------------
* Four rppd units of the filter's 310.5 um (6 in parallel with 12).
XRs    drive rs_1 0 rppd w=10u l=1242u
Vx_s   rs_1  x_s  0
Csum   x_s   0    11p
Vzp_s  node  zp_s  0
Vz7_s  node  z7_s  0
Vz1_s  node  z1_s  0
Xs     yac x_s x_s zp_s z7_s z1_s en enb vbn_s vbp_s vcn_s vcp_s vdd 0 do_ccii_s

* ---------------------------------------------------------------
* Band-pass: R2 of 12 units on x
* ---------------------------------------------------------------
XRb    drive rb_1 0 rppd w=10u l=3726u
Vx_b   rb_1  x_b  0
Vzp_b  node  zp_b  0
Vz7_b  mir   z7_b  0
Vz1_b  mir   z1_b  0
Xb     yac x_b x_b zp_b z7_b z1_b en enb vbn_b vbp_b vcn_b vcp_b vdd 0 do_ccii_b

* ---------------------------------------------------------------
* Low-pass: R1 of 6 units on x
* ---------------------------------------------------------------
XRl    drive rl_1 0 rppd w=10u l=1863u
Vx_l   rl_1  x_l  0
Vzp_l  mir   zp_l  0
Vz7_l  mir   z7_l  0
Vz1_l  mir   z1_l  0
Xl     yac x_l x_l zp_l z7_l z1_l en enb vbn_l vbp_l vcn_l vcp_l vdd 0 do_ccii_lh

* ---------------------------------------------------------------
* High-pass: x fed from the summer's z- outputs
* ---------------------------------------------------------------
* A current drive, taken here as R2's 12 units from drive so that
* the x impedance is judged against a high source impedance.
XRh    drive rh_1 0 rppd w=10u l=3726u
Vx_h   rh_1  x_h  0
Vzp_h  mir   zp_h  0
Vz7_h  mir   z7_h  0
Vz1_h  mir   z1_h  0
Xh     yac x_h x_h zp_h z7_h z1_h en enb vbn_h vbp_h vcn_h vcp_h vdd 0 do_ccii_lh

.control
let f_zero = 50e3

* ---------------------------------------------------------------
* Current into x: alpha of each output and x impedance
* ---------------------------------------------------------------
* Currents are taken into each terminal, so an ideal z+ carries the x
* current in the same sense and alpha_zp is i(zp)/i(x). The z- figure
* is the sum of its 7/8 and 1/8 pins, with its sign turned.
alter @vdrive[acmag] = 1
ac lin 1 500k 500k
foreach conveyor s b l h
  let value = abs(v(x_{$conveyor})/i(vx_{$conveyor}))
  echo "zx_500k_ohm_{$conveyor} = $&value"
end

ac lin 1 50k 50k
foreach conveyor s b l h
  let ix = i(vx_{$conveyor})
  let a_zp = i(vzp_{$conveyor})/ix
  let a_zm = -(i(vz7_{$conveyor}) + i(vz1_{$conveyor}))/ix
  let value = abs(a_zp)
  echo "alpha_zp_{$conveyor} = $&value"
  let value = 1e3*cph(a_zp)
  echo "alpha_zp_mrad_{$conveyor} = $&value"
  let value = abs(a_zm)
  echo "alpha_zm_{$conveyor} = $&value"
  let value = 1e3*cph(a_zm)
  echo "alpha_zm_mrad_{$conveyor} = $&value"
  let value = abs(v(x_{$conveyor})/ix)
  echo "zx_f0_ohm_{$conveyor} = $&value"
end
alter @vdrive[acmag] = 0

* ---------------------------------------------------------------
* Voltage on y: beta
* ---------------------------------------------------------------
alter @vy[acmag] = 1
ac lin 1 50k 50k
foreach conveyor s b l h
  let value = abs(v(x_{$conveyor}))
  echo "beta_{$conveyor} = $&value"
end
alter @vy[acmag] = 0

* ---------------------------------------------------------------
* Voltage on the outputs: z conductance
* ---------------------------------------------------------------
* The real part of the admittance at f0, in nS. The z- figure is the
* two pins together.
alter @vnode[acmag] = 1
alter @vmir[acmag] = 1
ac lin 1 50k 50k
foreach conveyor s b l h
  let value = 1e9*real(i(vzp_{$conveyor}))
  echo "gzp_ns_{$conveyor} = $&value"
  let value = 1e9*real(i(vz7_{$conveyor}) + i(vz1_{$conveyor}))
  echo "gzm_ns_{$conveyor} = $&value"
end
.endc
.end
