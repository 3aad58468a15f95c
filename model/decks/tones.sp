* ---------------------------------------------------------------
* tones.sp  each conveyor driven at the filter's tone
* ---------------------------------------------------------------
* thd.py places this after decks/conveyors.sp. Each drive carries
* the swing of its conveyor in the filter at the specification's
* input level. 12 periods settle the compensation and the last 6 are
* analysed.
.csparam tone_step = {1/(800*tone_f)}
.csparam tone_stop = {12/tone_f}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---------------------------------------------------------------
* Tones
* ---------------------------------------------------------------
set step = "$&tone_step"
set stop = "$&tone_stop"
tran $step $stop 0 $step
linearize

let ix = i(vx_s)
let vx = v(x_s)
let vy = v(ref)
let izp = i(vzp_s)
let izm = i(vz7_s) + i(vz1_s)
wrdata tone_s.dat ix vx vy izp izm

let ix = i(vx_h)
let vx = v(x_h)
let vy = v(ref)
let izp = i(vzp_h)
let izm = -i(v.xload_hp.vsense)
wrdata tone_h.dat ix vx vy izp izm

let ix = i(vx_b)
let vx = v(x_b)
let vy = v(y_b)
let izp = i(vzp_b)
let izm = -i(v.xload_bp.vsense)
wrdata tone_b.dat ix vx vy izp izm

let ix = i(vx_l)
let vx = v(x_l)
let vy = v(y_l)
let izp = i(vzp_l)
let izm = -i(v.xload_lp.vsense)
wrdata tone_l.dat ix vx vy izp izm
.endc
