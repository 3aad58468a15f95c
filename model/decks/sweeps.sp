* ---------------------------------------------------------------
* sweeps.sp  dc transfer of each conveyor along its filter swing
* ---------------------------------------------------------------
* thd.py places this after decks/conveyors.sp.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---------------------------------------------------------------
* Sweeps
* ---------------------------------------------------------------
* Each sweep is centred on zero, so its middle row is the quiescent
* point. Currents are taken into each terminal. z- is the sum of its
* 7/8 and 1/8 pins, and at an output pin it is minus what the next
* stage's mirror takes, quiescent current included.
dc idrive_s -10u 10u 20n
let ix = i(vx_s)
let vx = v(x_s)
let vy = v(ref)
let izp = i(vzp_s)
let izm = i(vz7_s) + i(vz1_s)
wrdata sweep_s.dat ix vx vy izp izm

dc idrive_h -10u 10u 20n
let ix = i(vx_h)
let vx = v(x_h)
let vy = v(ref)
let izp = i(vzp_h)
let izm = -i(v.xload_hp.vsense)
wrdata sweep_h.dat ix vx vy izp izm

dc vsweep_b -0.45 0.45 1m
let ix = i(vx_b)
let vx = v(x_b)
let vy = v(y_b)
let izp = i(vzp_b)
let izm = -i(v.xload_bp.vsense)
wrdata sweep_b.dat ix vx vy izp izm

dc vsweep_l -0.45 0.45 1m
let ix = i(vx_l)
let vx = v(x_l)
let vy = v(y_l)
let izp = i(vzp_l)
let izm = -i(v.xload_lp.vsense)
wrdata sweep_l.dat ix vx vy izp izm
.endc
