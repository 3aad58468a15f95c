ccii_tracking: y-to-x tracking of the band-pass and low-pass conveyors over vref +-0.15 V
* ---------------------------------------------------------------
* ccii_tracking.sp  conveyor y-to-x dc tracking with R on x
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
* Conveyors with their filter resistors on x
* ---------------------------------------------------------------
* y is swept about vref and each x resistor returns to vref, so the x
* stage carries the full signal current of a 0.15 V swing. z+ and the
* capacitor-node outputs sit at vref, outputs into a next-stage mirror
* at its diode. The summer is left out because its y stays at vref
* in the filter, and its x current is the input and feedback sum,
* which filter_tran and ccii_char judge.
.param vref_level = {vdd*7/15}
Vy   y    0 {vref_level}
Vret ret  0 {vref_level}

* band-pass: R2, twelve units
XRb  x_b ret 0 rppd w=10u l=3726u
Xb   y x_b x_b ret b7 bp en enb vbn vbp vcn vcp vdd 0 do_ccii_b
Xl7  b7 mirror_load
Xlbp bp mirror_load

* low-pass: R1, six units
XRl  x_l ret 0 rppd w=10u l=1863u
Xl   y x_l x_l zl lp lp en enb vbn vbp vcn vcp vdd 0 do_ccii_lh
Xllp lp mirror_load
Xlzl zl mirror_load

.control
save v(y) v(x_b) v(x_l) v(xb.tail) v(xl.tail)
let supply = @vdd[dc]
let centre = supply*7/15
let low = centre - 0.15
let high = centre + 0.15
dc vy $&low $&high 0.01

* deviation from unity slope about vref, as a fraction of the 0.15 V span
let mid = 15
let worst = 0
foreach conveyor b l
  let deviation = abs((v(x_{$conveyor}) - v(x_{$conveyor})[mid]) - (v(y) - v(y)[mid]))/0.15*100
  let track = vecmax(deviation)
  let offset = (v(x_{$conveyor})[mid] - v(y)[mid])*1e3
  echo "track_{$conveyor}_pct = $&track"
  echo "offset_{$conveyor}_mv = $&offset"
  if track > worst
    let worst = track
  end
end

* the tail must stay clear of its sink's saturation at the low end
let tail_min_v = min(vecmin(v(xb.tail)), vecmin(v(xl.tail)))
echo "tail_min_v = $&tail_min_v"
echo "track_err_pct = $&worst"
.endc
.end
