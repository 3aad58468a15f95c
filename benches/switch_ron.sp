test_switch on-resistance of the closed 7/8 leg into sum
* ---------------------------------------------------------------
* switch_ron.sp  test_switch b7 to sum, loop closed
* ---------------------------------------------------------------
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, control pins and switch
* ---------------------------------------------------------------
Vdd    vdd  0 {vdd}
Ven    ens  0 {vdd}
Ren    ens  en 200
Cen    en   0  1p
Vloop  loops 0 {vdd}
Rloop  loops loop 200
Cloop  loop 0  1p
Xsw    b7 bp sum nodeb vref loop close en vbn vdd 0 test_switch

* vref and the loop nodes at the divider's 7/15 of the supply
Vref   vref  0 {vdd*7/15}
Vsum   sum   0 {vdd*7/15}
Vnodeb nodeb 0 {vdd*7/15}
Vbp    bp    0 {vdd*7/15}

* leg tail bias from a 1 uA diode, as on the macro's vbn line
Ibias  vdd vbn 1u
XMB    vbn vbn 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* z- leg current into b7, up to the 1.75 uA peak either way
Ileg   0 b7 0

* ---------------------------------------------------------------
* Run and measure
* ---------------------------------------------------------------
* The slope between the two peak currents cancels any offset of the
* leg's own operating point.
.control
save v(b7) v(sum)
dc Ileg -1.75u 1.75u 3.5u
let drop = v(b7) - v(sum)
let ron_kohm = (drop[1] - drop[0])/3.5u/1e3
let drop_low_mv  = drop[0]*1e3
let drop_high_mv = drop[1]*1e3
let drop_peak_mv = vecmax(abs(drop))*1e3
print ron_kohm drop_low_mv drop_high_mv drop_peak_mv
.endc

.end
