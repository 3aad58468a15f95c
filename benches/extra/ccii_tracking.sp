ccii_tracking: y-to-x tracking of both conveyor sizes over vref +-0.15 V
* ---------------------------------------------------------------
* ccii_tracking.sp  conveyor y-to-x dc tracking
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0
Xbias en enb vbn vbp vcn vcp vdd 0 bias_gen

* ---------------------------------------------------------------
* Conveyors
* ---------------------------------------------------------------
* z+ sits at the node level and z- drives a next-stage mirror, as in
* the filter; x carries no current
Vy  y   0 0.55
Vzn zn  0 0.55

Xbig   y x36 x36 zn z36 z36 en enb vbn vbp vcn vcp vdd 0 do_ccii ix=3.6 itail=1.5 cc=1
Xload36 z36 mirror_load
Xsmall y x20 x20 zn z20 z20 en enb vbn vbp vcn vcp vdd 0 do_ccii ix=2   itail=1   cc=1
Xload20 z20 mirror_load

.control
save v(y) v(x36) v(x20) v(xbig.tail) v(xsmall.tail)
dc vy 0.4 0.7 0.01

* deviation from unity slope about vref, as a fraction of the 0.15 V span
let mid = 15
let e36 = abs((v(x36) - v(x36)[mid]) - (v(y) - v(y)[mid]))/0.15*100
let e20 = abs((v(x20) - v(x20)[mid]) - (v(y) - v(y)[mid]))/0.15*100
let track36_pct = vecmax(e36)
let track20_pct = vecmax(e20)
let track_err_pct = max(track36_pct, track20_pct)
let offset36_mv = (v(x36)[mid] - v(y)[mid])*1e3
let offset20_mv = (v(x20)[mid] - v(y)[mid])*1e3

* the tail must stay clear of its sink's saturation at the low end
let tail_min_v = min(vecmin(v(xbig.tail)), vecmin(v(xsmall.tail)))

echo "track36_pct = $&track36_pct"
echo "track20_pct = $&track20_pct"
echo "offset36_mv = $&offset36_mv"
echo "offset20_mv = $&offset20_mv"
echo "tail_min_v = $&tail_min_v"
echo "track_err_pct = $&track_err_pct"
.endc
.end
