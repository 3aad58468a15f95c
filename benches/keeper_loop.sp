keeper_loop: loop margins of the hold buffer and the precharge regulator
* ---------------------------------------------------------------
* keeper_loop.sp  hold buffer and precharge loops with en low
* ---------------------------------------------------------------
.include benches/common/fixture.spice
.include benches/logic/test_sequencer_cosim.spice
.include cells/biquad_core.spice
.option num_threads=1 method=gear reltol=1e-4

* ---------------------------------------------------------------
* Supply, inputs and loads
* ---------------------------------------------------------------
.param charge     = 0
.param park       = 1e15

Vdd   vdd    0 {vdd}
Ven   en_s   0 0
Xen   en_s   en digital_pin
Vtest test_s 0 0
Xtest test_s test digital_pin
Vclk  clk_s  0 0
Xclk  clk_s  clk digital_pin

Isig norton 0 dc 0
Xsource norton iin source_network

* The coupling capacitor's charge current while the precharge runs. It
* stands beside the capacitor, which carries no current in an
* operating point.
Icharge iin norton dc {charge}

Xdut iin bp lp hp br en test clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done vdd 0 biquad_core
Xload_bp bp mirror_load
Xload_lp lp mirror_load
Xload_hp hp mirror_load
Xload_br br mirror_load
Xcount c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 done count_loads

* ---------------------------------------------------------------
* Precharge state
* ---------------------------------------------------------------
* After supply-up the hold driver's gate sits at vdd on its capacitor,
* and the hold buffer's picoampere tail takes milliseconds or more to
* pull it down. The precharge runs in that time. An operating point
* finds neither this state nor the set flag, because the hold buffer
* would take the charge current and the flag would fall, so the
* precharge runs park both at vdd through 1 Ohm. In the hold runs the
* resistors are 1e15 Ohm, a conductance below gmin.
Rpark_gate vdd xdut.xkeeper.hg   {park}
Rpark_flag vdd xdut.xkeeper.busy {park}

* ---------------------------------------------------------------
* Loop injection
* ---------------------------------------------------------------
* Each loop is opened at its 0 V probe in vref_keeper, in front of the
* sensing gate. The first ac run drives the probe's voltage, the second
* a current into the driven side (Middlebrook's double injection). With
* the current on the driven side, the probe carries only the small gate
* current, which wrdata keeps to full precision.
Ihold_inject 0 xdut.xkeeper.hold dc 0 ac 0
Ipre_inject  0 iin                dc 0 ac 0

* The precharge flag is a latch. It starts clear for the hold runs.
.nodeset v(xdut.xkeeper.busy)=0
.nodeset v(xdut.xkeeper.hold)={7*vdd/15}

* The en-low state runs on picoamperes at slow_cold (see enable.sp).
.option gmin=1e-14

.control
let supply = @vdd[dc]
let vref_ratio = 7/15

* ---------------------------------------------------------------
* Hold buffer, en low and the precharge flag clear
* ---------------------------------------------------------------
op
let value = v(xdut.xkeeper.busy)
echo "busy_v = $&value" > keeper_hold_state.txt
let value = v(xdut.xkeeper.hold)
echo "level_v = $&value" >> keeper_hold_state.txt
let value = v(xdut.vref)
echo "vref_v = $&value" >> keeper_hold_state.txt
echo "supply_v = $&supply" >> keeper_hold_state.txt

alter @v.xdut.xkeeper.vhold_probe[acmag] = 1
ac dec 40 10u 1g
set voltplot = $curplot
alter @v.xdut.xkeeper.vhold_probe[acmag] = 0
alter @ihold_inject[acmag] = 1
ac dec 40 10u 1g
let drive_re = real({$voltplot}.v(xdut.xkeeper.hold))
let drive_im = imag({$voltplot}.v(xdut.xkeeper.hold))
let sense_re = real({$voltplot}.v(xdut.xkeeper.hold_fb))
let sense_im = imag({$voltplot}.v(xdut.xkeeper.hold_fb))
let probe_re = real(i(v.xdut.xkeeper.vhold_probe))
let probe_im = imag(i(v.xdut.xkeeper.vhold_probe))
wrdata keeper_hold.dat drive_re drive_im sense_re sense_im probe_re probe_im

* ---------------------------------------------------------------
* Precharge regulator, flag set, at the start and end of its charge
* ---------------------------------------------------------------
* The charge starts at vref across the source's 1 MOhm and the flag
* falls near 5 nA, so 10 nA stands for the end.
let value = vref_ratio*supply/1e6
set charges = ( $&value 10e-9 )
set states = ( start end )
foreach index 1 2
  set state = $states[$index]
  alterparam park = 1
  alterparam charge = $charges[$index]
  reset

  op
  let value = v(xdut.xkeeper.busy)
  echo "busy_v = $&value" > keeper_{$state}_state.txt
  let value = v(iin)
  echo "level_v = $&value" >> keeper_{$state}_state.txt
  let value = v(xdut.vref)
  echo "vref_v = $&value" >> keeper_{$state}_state.txt
  echo "supply_v = $&supply" >> keeper_{$state}_state.txt
  let value = v(xdut.xkeeper.gate)
  echo "gate_v = $&value" >> keeper_{$state}_state.txt

  alter @v.xdut.xkeeper.vpre_probe[acmag] = 1
  ac dec 40 10u 1g
  set voltplot = $curplot
  alter @v.xdut.xkeeper.vpre_probe[acmag] = 0
  alter @ipre_inject[acmag] = 1
  ac dec 40 10u 1g
  let drive_re = real({$voltplot}.v(iin))
  let drive_im = imag({$voltplot}.v(iin))
  let sense_re = real({$voltplot}.v(xdut.xkeeper.sum_fb))
  let sense_im = imag({$voltplot}.v(xdut.xkeeper.sum_fb))
  let probe_re = real(i(v.xdut.xkeeper.vpre_probe))
  let probe_im = imag(i(v.xdut.xkeeper.vpre_probe))
  wrdata keeper_{$state}.dat drive_re drive_im sense_re sense_im probe_re probe_im
end
.endc
.end
