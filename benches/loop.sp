loop: phase margin of the y-to-x followers in the filter
* ---------------------------------------------------------------
* loop.sp  follower loop gains inside the shipped macro
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
Vdd   vdd    0 {vdd}
Ven   en_s   0 {vdd}
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 0
Xclk  clk_s  clk digital_pin

Isig norton 0 0
Xsource norton iin source_network

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* ---------------------------------------------------------------
* Current injection at the xs side of each loop probe
* ---------------------------------------------------------------
* The voltage injection is the probe source inside the core itself,
* whose ac magnitude the runs below set.
Iinj_s 0 xdut.xs_s dc 0 ac 0
Iinj_b 0 xdut.xs_b dc 0 ac 0
Iinj_l 0 xdut.xs_l dc 0 ac 0
Iinj_h 0 xdut.xs_h dc 0 ac 0

* Every node of the macro starts at its operating point at tt, taken as
* a fraction of vdd (benches/common/start_en_high.spice, written by
* scripts/start_values.py). From zero each operating point took 2000 to
* 12000 Newton iterations, and at slow_cold often ngspice's transient
* search; from these values it takes some tens. The values only start
* the search, which then iterates the real circuit to its tolerances.
.include benches/common/start_en_high.spice
.nodeset v(iin)={7*vdd/15}

* ---------------------------------------------------------------
* Double injection, one loop at a time
* ---------------------------------------------------------------
* For each loop, one run with 1 V in series at the probe and one with
* 1 A into its xs side. The post script combines the xs voltage and the
* probe current of the two runs into the return ratio.
.control
save v(xdut.xs_s) i(v.xdut.vloop_s) v(xdut.xs_b) i(v.xdut.vloop_b)
+ v(xdut.xs_l) i(v.xdut.vloop_l) v(xdut.xs_h) i(v.xdut.vloop_h)

* summer
alter @v.xdut.vloop_s[acmag] = 1
ac dec 40 100 1g
wrdata loop_s_v.dat real(v(xdut.xs_s)) imag(v(xdut.xs_s)) real(i(v.xdut.vloop_s)) imag(i(v.xdut.vloop_s))
alter @v.xdut.vloop_s[acmag] = 0
alter @iinj_s[acmag] = 1
ac dec 40 100 1g
wrdata loop_s_i.dat real(v(xdut.xs_s)) imag(v(xdut.xs_s)) real(i(v.xdut.vloop_s)) imag(i(v.xdut.vloop_s))
alter @iinj_s[acmag] = 0

* band-pass
alter @v.xdut.vloop_b[acmag] = 1
ac dec 40 100 1g
wrdata loop_b_v.dat real(v(xdut.xs_b)) imag(v(xdut.xs_b)) real(i(v.xdut.vloop_b)) imag(i(v.xdut.vloop_b))
alter @v.xdut.vloop_b[acmag] = 0
alter @iinj_b[acmag] = 1
ac dec 40 100 1g
wrdata loop_b_i.dat real(v(xdut.xs_b)) imag(v(xdut.xs_b)) real(i(v.xdut.vloop_b)) imag(i(v.xdut.vloop_b))
alter @iinj_b[acmag] = 0

* low-pass
alter @v.xdut.vloop_l[acmag] = 1
ac dec 40 100 1g
wrdata loop_l_v.dat real(v(xdut.xs_l)) imag(v(xdut.xs_l)) real(i(v.xdut.vloop_l)) imag(i(v.xdut.vloop_l))
alter @v.xdut.vloop_l[acmag] = 0
alter @iinj_l[acmag] = 1
ac dec 40 100 1g
wrdata loop_l_i.dat real(v(xdut.xs_l)) imag(v(xdut.xs_l)) real(i(v.xdut.vloop_l)) imag(i(v.xdut.vloop_l))
alter @iinj_l[acmag] = 0

* high-pass
alter @v.xdut.vloop_h[acmag] = 1
ac dec 40 100 1g
wrdata loop_h_v.dat real(v(xdut.xs_h)) imag(v(xdut.xs_h)) real(i(v.xdut.vloop_h)) imag(i(v.xdut.vloop_h))
alter @v.xdut.vloop_h[acmag] = 0
alter @iinj_h[acmag] = 1
ac dec 40 100 1g
wrdata loop_h_i.dat real(v(xdut.xs_h)) imag(v(xdut.xs_h)) real(i(v.xdut.vloop_h)) imag(i(v.xdut.vloop_h))
alter @iinj_h[acmag] = 0
.endc
.end
