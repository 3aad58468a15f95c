# drystone-biquad

drystone-biquad is a current-mode band-select biquad for the bioimpedance
receive channel of a wrist-worn health monitor. It is a hard macro on IHP
SG13G2 with one 1.2 V supply, centred at 50 kHz with a Q of 2. Four
dual-output second-generation current conveyors close a two-integrator loop
around two grounded MIM capacitors and two floating rppd resistors, after
*A New Current-mode Multifunction Filter with High Impedance Outputs Using
Minimum Number of Passive Elements* (Section II). Low-pass, high-pass,
band-pass and band-reject currents leave the macro at four high-impedance
outputs. A test mode turns the filter into an oscillator at its own f0 and
reports that frequency as a count of a 1 MHz clock.

This release is the first transistor circuit, simulated as schematics with
estimated wire loads. No block is drawn yet.

## 1 Block diagram

```
                 +-------------------------------------------------------+
   iin  ---------+--> sum (x of S) --R1-- x of L        R2 -- x of B     |
                 |       |                  |             |              |
                 |   S  z+ -> node B (C2)   L  z+ -> br   B  z+ -> node A (C1)
                 |       z- -> x of H       |  z- -> lp   |  z- 7/8 -> bp or sum
                 |   H  y = vref, z+ -> br, z- -> hp                     |
                 |                                                       |
   bp lp hp br <-+-- iq_source at each pin (quiescent current)           |
                 |                                                       |
   en  ----------+-> logic_supply: enables, hv header, clk gate, reset   |
   clk ----------+-> test_sequencer (count[9:0], done) <- strongarm(A)   |
   test ---------+-> test_switch: loop changeover, negative damping      |
                 |   bias_gen: beta multiplier, cascode lines            |
                 |   vref_keeper: vref, hold line, keepers, precharge    |
                 +-------------------------------------------------------+
```

| Cell | File | Contents |
|---|---|---|
| do_ccii | cells/do_ccii.spice | class-A conveyor, differential-pair follower, cascoded z+ and z- (z- split 7:1), power-down devices |
| bias_gen | cells/bias_gen.spice | beta-multiplier reference on rppd with start-up, mirror and cascode lines |
| vref_keeper | cells/vref_keeper.spice | vref divider, hold follower, keepers of sum, node A and node B, precharge after supply-up |
| iq_source | cells/iq_source.spice | quiescent current at each output pin |
| test_switch | cells/test_switch.spice | changeover of B's z- legs and the saturating negative-damping leg |
| strongarm | cells/strongarm.spice | clocked comparator of node A against vref, with SR latch |
| logic_supply | cells/logic_supply.spice | clk gate, sg13_hv header for the logic, output clamps, delayed reset |
| biquad_core | cells/biquad_core.spice | top level |
| test_sequencer | rtl/test_sequencer.sv | loop-closing sequence and the count over eight periods |

## 2 Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V, 0 C to 70 C |
| iin | analog in | electrode current, up to 1 uA peak, into sum at vref |
| bp, lp, hp, br | analog out | quiescent current plus the filtered current, into a diode-connected nMOS input mirror |
| en | digital in | enable, active high |
| test | digital in | test mode, active high, set before en rises |
| clk | digital in | 1 MHz clock, gated at the pin while en is low |
| count[9:0] | digital out | clk cycles over eight oscillation periods, saturating at 1023, zero outside test mode |
| done | digital out | count is valid |

After supply-up with en low, the macro needs about 0.4 s before the first
enable, while the precharge charges the 100 nF input coupling capacitor
through the electrode's 1 MOhm (364 ms at tt, 355 ms at slow_cold and
380 ms at fast_hot; schematic of vref_keeper alone, run once with
`make powerup` on 2026-12-24).

## 3 Results

The table below gives each row of the specification with its worst figure
over the corners it is judged at. Every figure comes from the schematic
(transistors with junction areas and estimated wire loads), from the whole
sign-off run `signoff run signoff/biquad.toml` of 2026-12-24 at commit
994606b (the circuits and benches have not changed since), at the
corner of its column. The same figures came out of the CI run on a clean
clone. Mismatch rows use
the fixed seeds that sign-off gives, at tt.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| f0 (kHz) | 40 to 60 | 48.61 | 40.25 | 59.55 | met on the schematic; the extracted core is not built |
| q | 1.7 to 2.3 | 2.08 | 2.17 | 2.03 | met on the schematic; the extracted core is not built |
| notch (dB) | at least 30 | 46.6 | 28.2 | 34.3 | missed at slow_cold, listed |
| test_frequency (%) | at most 5 | not measured | 0.38 | not measured | ngspice stops on a clock edge at tt and fast_hot, listed |
| enable_settle (us) | at most 150 | 32.0 | 53.3 | 11.9 | met |
| supply_current (uA) | at most 90 | 70.7 | | | met |
| powerdown_current (nA) | at most 200 | | | 176 | met |
| model_f0 | within 3% | | | | model not built, listed |
| dynamic_range (dB, stretch) | at least 56 | | | | model not built |
| thd (dB below, stretch) | at least 40 | 42.2 | 33.9 | 47.0 | missed at slow_cold |
| function_typical (dB) | -0.5 to 0.5 | 0.118 | | | met |
| function (dB) | -1.5 to 1.5 | 0.118 | 0.444 | -0.165 | met |
| follower_stability (deg) | at least 60 | 64.7 | 67.3 | 61.7 | met |
| bias_startup (us) | at most 30 | 4.06 | 4.92 | 3.78 | met |
| q_mismatch, 10 samples | 1.7 to 2.3 | 2.051 to 2.128 | | | met |
| notch_mismatch (dB), 10 samples | at least 30 | 37.2 to 48.5 | | | met |
| test_frequency_mismatch, 3 samples | at most 5% | not measured | | | ngspice stops on a clock edge, listed |
| counter_bench, counter_reset, counter_route, counter_setup_slack, counter_hold_slack | | | | | counter bench and flow not built, listed |
| enable_after_tone (us), project row | at most 150 | 72.3 | 97.8 | 54.4 | met |

The project row enable_after_tone repeats the enable bench with a 1 uA,
5 kHz electrode tone at iin while en is low, and en rising where sum is
furthest from vref (354 mV at tt, same run). The planted fault bias_startup_left_on
(the gate of the bias start-up injector tied to vss) raises the power-down
current to 19.8 uA and fails powerdown_current, as it must.

The crossings of the specification's ranges were run once outside CI with
`make crossings` on 2026-12-24 (bp_ac, schematic): f0 is 39.97 kHz with wcs passives at
fast, 70 C and 1.32 V, and 59.94 kHz with bcs passives at slow, 0 C and
1.08 V. The first misses the 40 kHz limit by 0.07%, as the design review
expected (no centring meets both crossings without trim). The y-to-x
tracking of both conveyor sizes over vref plus or minus 0.15 V at slow_cold
and 1.08 V (`make tracking` on 2026-12-24, do_ccii and bias_gen
schematics) has at most 0.13% error and leaves the input
tail 0.16 V.

## 4 Use

The main job runs the filter at typical and prints f0, Q and the notch:

    make filter

The project's own tests (the tone measurement) run with:

    make test

`CORNER=slow_cold make filter` runs another corner. `make signoff` runs the
whole sign-off, as CI does.

## 5 Tools

The project needs these tools on the PATH, and the IHP SG13G2 kit under
$PDK_ROOT:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch, rows, planted faults |
| ngspice 45 | every bench, with the kit's OSDI models |
| Verilator | the test sequencer co-simulated in ngspice (d_cosim, built by vlnggen) |
| Yosys | the test sequencer synthesised to the kit's standard cells for the supply and powerdown benches |
| Python 3 with NumPy and pytest | the tone measurement and its tests |

signoff prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items
in signoff/pending, which CI prints. This release ends in SIGNOFF OPEN.

## 6 CPU time

The CPU time of each bench in the whole run above is given below in
minutes. Each ngspice run is single-threaded, and the figure is the
run's duration while eight runs shared eight cores. The whole run took
78 CPU minutes and 29 minutes of wall time (4698 s user). Four of the six
test_mode runs stopped early with the simulator error described above; a
complete test_mode run takes about 25 CPU minutes, so a whole run in
which every test_mode run completes would take about 190 CPU minutes,
above the 150 that CI allows for a machine with 2 cores. The same
run in CI on a clean clone (`.ci/run`) took 83 CPU minutes and 33
minutes of wall time, and ended in SIGNOFF OPEN.

| Bench | tt | slow_cold | fast_hot | tt samples |
|---|---|---|---|---|
| bp_ac | 0.18 | 0.20 | 0.12 | 1.96 (10) |
| br_ac | 0.22 | 0.46 | 0.29 | 2.58 (10) |
| filter_tran | 2.54 | 3.66 | 2.54 | |
| test_mode | 1.58 (stopped) | 25.5 | 1.27 (stopped) | 16.2 (3, stopped) |
| enable | 0.93 | 0.89 | 0.77 | |
| enable_tone | 1.33 | 1.45 | 1.21 | |
| supply | 4.26 | | | |
| powerdown | | | 3.16 | |
| loop | 0.21 | 0.19 | 0.18 | |
| bias_start | 0.53 | 0.57 | 0.61 | |
| planted fault (powerdown) | | | 3.2 | |

## 7 What was not run

- The error model, the counter's self-checking bench and flow, the drawn
  core and the planted faults in the model, the layout and the logic are
  not built. Their rows and parts are listed in signoff/pending.
- The rppd line-width runs of the design review (30 nm narrower and wider)
  were not made.
- The whole macro was not run from a supply ramp. The precharge was run on
  vref_keeper alone.
- No block has been run at the crossings other than bp_ac.

doc/design_review.rst gives the review findings with the test that covers
each, and doc/design_notes.rst the design failures met on the way.
