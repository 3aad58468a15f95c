toy_loop: two-stage loop for the double-injection signs
* ---------------------------------------------------------------
* toy_loop.sp  two-stage loop with both sides of the break loaded
* ---------------------------------------------------------------
* Return ratio 1 mS / ((1 + s 10 ns) (20 uS + s 3 pF)), with the
* crossover near 27 MHz and about 33 deg of margin. The xs side draws a
* third to a half of the loop current, which a voltage ratio misreads.
G0 m  0 xs 0 1m
Rm m  0 1k
Cm m  0 10p
G1 x  0 0  m 1m
Rr x  0 100k
Cr x  0 2p
Rf xs 0 100k
Cf xs 0 1p

* probe as in biquad_core, injection as in the loop bench
Vloop_s xs x 0
Iinj_s  0 xs dc 0 ac 0

.control
alter @vloop_s[acmag] = 1
ac dec 20 10 1g
wrdata loop_s_v.dat real(v(xs)) imag(v(xs)) real(i(vloop_s)) imag(i(vloop_s))
alter @vloop_s[acmag] = 0
alter @iinj_s[acmag] = 1
ac dec 20 10 1g
wrdata loop_s_i.dat real(v(xs)) imag(v(xs)) real(i(vloop_s)) imag(i(vloop_s))
.endc
.end
