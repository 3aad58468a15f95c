filter_tran: whole macro in transient with a 1 uA tone at f0
* ---------------------------------------------------------------
* filter_tran.sp  band-pass gain, distortion and internal swings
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

* the tone's frequency is set in .control once f0 is known
Isig norton 0 dc 0 ac 1 sin(0 1u 48.6k)
Xsource norton iin source_network

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* Every node of the macro starts at its operating point at tt, taken as
* a fraction of vdd (benches/common/start_en_high.spice, written by
* scripts/start_values.py). From zero each operating point took 2000 to
* 12000 Newton iterations, and at slow_cold often ngspice's transient
* search; from these values it takes some tens. The values only start
* the search, which then iterates the real circuit to its tolerances.
.include benches/common/start_en_high.spice

.control
save i(v.xload_bp.vsense) i(v.xload_lp.vsense) i(v.xload_hp.vsense) i(v.xload_br.vsense) v(xdut.nodea) v(xdut.nodeb) v(xdut.vref)

* ---------------------------------------------------------------
* f0 from the small-signal response
* ---------------------------------------------------------------
ac dec 1000 10k 200k
let gain_db = db(i(v.xload_bp.vsense))
meas ac peak_db max gain_db
let edge_db = peak_db - 3.0103
meas ac f_low  when gain_db=$&edge_db rise=1
meas ac f_high when gain_db=$&edge_db fall=1
let f0 = sqrt(f_low*f_high)
let f0_khz = f0/1e3
echo "ac_f0_khz = $&f0_khz"
print f0 > tone_f0.txt

* ---------------------------------------------------------------
* Tone at f0
* ---------------------------------------------------------------
* Scalars pass between analyses as variables, since each analysis
* starts a plot of its own. 6 periods settle the envelope, whose time
* constant 2Q/omega0 is 13 us at tt and 16 us at slow_cold (9 time
* constants or more, a residue under 1e-4 of the tone), and 8 more are
* analysed.
set f0_value = "$&f0"
foreach tone 1 0.935
  let f_tone = $f0_value*$tone
  let period = 1/f_tone
  set t_step = "$&period"
  let t_stop = 14*period
  set t_stop = "$&t_stop"
  let t_from = 6*period
  set t_from = "$&t_from"
  let t_step = period/400
  set t_step = "$&t_step"
  alter @isig[sin] = [ 0 1u $&f_tone ]
  tran $t_step $t_stop 0 $t_step
  if $tone = 1
    linearize
    wrdata tone_bp.dat i(v.xload_bp.vsense)
  end
  let swing_a = v(xdut.nodea) - v(xdut.vref)
  let swing_b = v(xdut.nodeb) - v(xdut.vref)
  meas tran a_max max swing_a from=$t_from
  meas tran a_min min swing_a from=$t_from
  meas tran b_max max swing_b from=$t_from
  meas tran b_min min swing_b from=$t_from
  let peak_a = 1e3*abs(a_max)
  if abs(a_min) > abs(a_max)
    let peak_a = 1e3*abs(a_min)
  end
  let peak_b = 1e3*abs(b_max)
  if abs(b_min) > abs(b_max)
    let peak_b = 1e3*abs(b_min)
  end
  if $tone = 1
    * least current of each output pin under the tone, which must stay
    * clear of zero for the next stage's mirror
    foreach pin bp lp hp br
      meas tran least_{$pin} min i(v.xload_{$pin}.vsense) from=$t_from
      let least_ua = 1e6*least_{$pin}
      echo "least_{$pin}_ua = $&least_ua"
    end
    echo "peak_a_mv = $&peak_a"
    echo "peak_b_mv = $&peak_b"
  else
    echo "peak_a_low_tone_mv = $&peak_a"
    echo "peak_b_low_tone_mv = $&peak_b"
  end
end
.endc
.end
