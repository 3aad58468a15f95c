* ---------------------------------------------------------------
* parameters.sp  conveyor, node and passive parameters at f0
* ---------------------------------------------------------------
* run.py places this after the netlist of benches/ccii_char.sp, whose
* conveyors, drives and held terminals it measures, and after the
* passives subcircuit that it copies out of cells/biquad_core.spice.

* ---------------------------------------------------------------
* Node loads besides the conveyors
* ---------------------------------------------------------------
* vref_keeper and test_switch as in the macro with en high and the
* test loop open. Nodes A and B and the summing node are held at
* vref, bp and b7 at the mirror diode level.
Xkeeper en enb kref ksum knodea knodeb vdd 0 vref_keeper
Xtest   kb7 kbp ksum knodeb kref 0 kclose en vbn_b vdd 0 test_switch
Vk_sum   ksum   0 {vref_level}
Vk_nodea knodea 0 {vref_level} ac 0
Vk_nodeb knodeb 0 {vref_level} ac 0
Vk_b7    kb7    0 0.55
Vk_bp    kbp    0 0.55

* ---------------------------------------------------------------
* Resistor strings and capacitor banks
* ---------------------------------------------------------------
* One copy for each string. The x end and the well node move
* together, as node A and x of L (or node B and x of B) do in the
* filter, and the summing end is held.
Xpass1 p1x p2x psum1 p1node p2node p1hx 0 passives
Vp1x    p1x    0 {vref_level} ac 0
Vp1node p1node 0 {vref_level} ac 0
Vp1hx   p1hx   0 {vref_level}
Vp1sum  psum1  0 {vref_level}
Vp1xb   p2x    0 {vref_level}
Vp1nb   p2node 0 {vref_level}

Xpass2 q1x q2x psum2 q1node q2node q2hx 0 passives
Vp2hx   q2hx   0 {vref_level}
Vp2x    q2x    0 {vref_level} ac 0
Vp2node q2node 0 {vref_level} ac 0
Vp2sum  psum2  0 {vref_level}
Vp2xl   q1x    0 {vref_level}
Vp2na   q1node 0 {vref_level}

* ---------------------------------------------------------------
* Noise of one rppd unit string
* ---------------------------------------------------------------
* R2's 12 units fed from a noiseless current source, so the output
* noise must be 4kTR of the string.
XRnoise rn rn_1 0 rppd w=10u l=3726u
Vrn     rn_1 0 0
Inoise  0 rn dc 0 ac 1

.control
let f_measure = 50e3

* ---------------------------------------------------------------
* Current into x
* ---------------------------------------------------------------
* Terminal currents are taken into each terminal. The z- current is
* the sum of the 7/8 and 1/8 pins.
alter @vdrive[acmag] = 1
ac lin 1 50k 50k
foreach conveyor s b l h
  let value = real(i(vx_{$conveyor}))
  echo "drive_ix_re_{$conveyor} = $&value"
  let value = imag(i(vx_{$conveyor}))
  echo "drive_ix_im_{$conveyor} = $&value"
  let value = real(v(x_{$conveyor}))
  echo "drive_vx_re_{$conveyor} = $&value"
  let value = imag(v(x_{$conveyor}))
  echo "drive_vx_im_{$conveyor} = $&value"
  let value = real(i(vzp_{$conveyor}))
  echo "drive_izp_re_{$conveyor} = $&value"
  let value = imag(i(vzp_{$conveyor}))
  echo "drive_izp_im_{$conveyor} = $&value"
  let value = real(i(vz7_{$conveyor}) + i(vz1_{$conveyor}))
  echo "drive_izm_re_{$conveyor} = $&value"
  let value = imag(i(vz7_{$conveyor}) + i(vz1_{$conveyor}))
  echo "drive_izm_im_{$conveyor} = $&value"
end
alter @vdrive[acmag] = 0

* ---------------------------------------------------------------
* Voltage on y
* ---------------------------------------------------------------
alter @vy[acmag] = 1
ac lin 1 50k 50k
foreach conveyor s b l h
  let value = real(v(x_{$conveyor}))
  echo "y_vx_re_{$conveyor} = $&value"
  let value = imag(v(x_{$conveyor}))
  echo "y_vx_im_{$conveyor} = $&value"
  let value = real(i(vx_{$conveyor}))
  echo "y_ix_re_{$conveyor} = $&value"
  let value = imag(i(vx_{$conveyor}))
  echo "y_ix_im_{$conveyor} = $&value"
  let value = real(i(vzp_{$conveyor}))
  echo "y_izp_re_{$conveyor} = $&value"
  let value = imag(i(vzp_{$conveyor}))
  echo "y_izp_im_{$conveyor} = $&value"
  let value = real(i(vz7_{$conveyor}) + i(vz1_{$conveyor}))
  echo "y_izm_re_{$conveyor} = $&value"
  let value = imag(i(vz7_{$conveyor}) + i(vz1_{$conveyor}))
  echo "y_izm_im_{$conveyor} = $&value"
end
alter @vy[acmag] = 0

* ---------------------------------------------------------------
* Voltage on z+, node loads and passives
* ---------------------------------------------------------------
* Every source below pushes 1 V ac, so the current that it delivers
* is the admittance. A voltage source's current flows into its +
* node, so the current delivered is -i.
alter @vnode[acmag] = 1
alter @vk_nodea[acmag] = 1
alter @vk_nodeb[acmag] = 1
alter @vp1x[acmag] = 1
alter @vp1node[acmag] = 1
alter @vp2x[acmag] = 1
alter @vp2node[acmag] = 1
ac lin 1 50k 50k
foreach conveyor s b
  let value = real(i(vzp_{$conveyor}))
  echo "node_izp_re_{$conveyor} = $&value"
  let value = imag(i(vzp_{$conveyor}))
  echo "node_izp_im_{$conveyor} = $&value"
end
foreach source vk_nodea vk_nodeb vp1x vp1node vp1sum vp2x vp2node vp2sum
  let value = -real(i({$source}))
  echo "node_{$source}_re = $&value"
  let value = -imag(i({$source}))
  echo "node_{$source}_im = $&value"
end

* current that node A's swing drives into x of H
let value = real(i(vp1hx))
echo "cancel_re = $&value"
let value = imag(i(vp1hx))
echo "cancel_im = $&value"

* ---------------------------------------------------------------
* Resistor noise
* ---------------------------------------------------------------
ac lin 1 1k 1k
let value = real(v(rn))
echo "noise_r_ohm = $&value"
noise v(rn) inoise lin 2 1k 2k
setplot previous
let value = onoise_spectrum[0]^2
echo "noise_psd_v2 = $&value"
.endc
