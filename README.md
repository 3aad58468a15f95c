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

In this release the three conveyor variants, bias_gen and test_switch are
drawn in KLayout from the kit's PCells, and every row of the macro is
simulated with those five cells extracted (wiring capacitance). The
passives stay kit devices, and the remaining blocks are schematics joined
by estimated wire loads.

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

The cells are listed in the table below.

| Cell | Schematic | Layout | Contents |
|---|---|---|---|
| do_ccii_s | cells/do_ccii_s.spice | layout/do_ccii.py | summer conveyor, 3.5 pF Miller capacitor for the 11 pF at sum |
| do_ccii_lh | cells/do_ccii_lh.spice | layout/do_ccii.py | low-pass and high-pass conveyor, x stage 4.5 uA |
| do_ccii_b | cells/do_ccii_b.spice | layout/do_ccii.py | band-pass conveyor, z- split 7:1 |
| bias_gen | cells/bias_gen.spice | layout/bias_gen.py | beta-multiplier reference on rppd with start-up, mirror and cascode lines |
| test_switch | cells/test_switch.spice | layout/test_switch.py | changeover of B's z- legs and the saturating negative-damping leg |
| vref_keeper | cells/vref_keeper.spice | not drawn | vref divider, hold follower, keepers of sum, A and B, precharge after supply-up |
| iq_source | cells/iq_source.spice | not drawn | quiescent current at each output pin |
| strongarm | cells/strongarm.spice | not drawn | clocked comparator of node A against vref, with output latch |
| cmp_clock_gate | cells/cmp_clock_gate.spice | not drawn | comparator clock gate, enabled on the falling clk edge |
| logic_supply | cells/logic_supply.spice | not drawn | clk gate, sg13_hv header for the logic, output clamps, delayed reset |
| biquad_core | cells/biquad_core.spice | not drawn | top level, R1, R2, C1, C2 and the wire loads between blocks |
| test_sequencer | rtl/test_sequencer.sv | not drawn | loop-closing sequence and the count over eight periods |

## 2 Ports

The macro's ports are given below.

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
380 ms at fast_hot; schematic of vref_keeper alone, `make powerup` on
2026-12-24, before this release's changes, and not repeated).

## 3 Results

Each row of the specification is given below at every corner it is
judged at. The figures come from the whole sign-off run
`signoff run signoff/biquad.toml` of 2026-12-25 at commit 60182bc
(run B), with the conveyors, bias_gen and test_switch extracted and the
other blocks as schematics. signoff labels such a mixed netlist
"on the schematic". Mismatch rows use the fixed seeds that sign-off
gives.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| f0 (kHz) | 40 to 60 | 48.61 | 40.31 | 59.50 | met on the extracted core |
| q | 1.7 to 2.3 | 2.031 | 2.098 | 1.990 | met on the extracted core |
| notch (dB) | at least 30 | 36.2 | 36.7 | 28.9 | missed at fast_hot, listed |
| test_frequency (%) | at most 5 | 0.26 (count 165; `signoff sim` at commit e3bc797, as run B's tt run timed out) | stops at 174.5 us | stops at 173.0 us | met at tt, not measured elsewhere, listed |
| enable_settle (us) | at most 150 | 32.1 | 51.3 | 18.3 | met |
| supply_current (uA) | at most 90 | 87.3 | | | met |
| powerdown_current (nA) | at most 200 | | | 127.6 | met |
| model_f0 | within 3% | | | | model not built, listed |
| dynamic_range (dB, stretch) | at least 56 | | | | model not built |
| thd (dB below, stretch) | at least 40 | 46.7 | 40.7 | 50.2 | met |
| function_typical (dB) | -0.5 to 0.5 | -0.003 | | | met |
| function (dB) | -1.5 to 1.5 | -0.003 | 0.182 | -0.155 | met |
| follower_stability (deg) | at least 60 | 66.2 | 69.3 | 62.7 | met; from `signoff sim loop` at commit 48a2353, as run B's slow_cold run fell to a false operating point, since mended |
| bias_startup (us) | at most 30 | 3.39 | 4.20 | 3.07 | met |
| q_mismatch, 10 samples | 1.7 to 2.3 | 2.016 to 2.051 | | | met |
| notch_mismatch (dB), 10 samples | at least 30 | 34.1 to 47.5 | | | met |
| test_frequency_mismatch, 3 samples | at most 5% | no count (time-out) | | | not measured, listed |
| counter_bench, counter_reset, counter_route, counter_setup_slack, counter_hold_slack | | | | | counter bench and flow not built, listed |
| enable_after_tone (us), project row | at most 150 | 67.0 | 88.0 | 50.9 | met |
| enable_settle_mismatch_slow_cold (us), project row, 4 samples | at most 150 | | 50.8 to 55.8 | | met, residual at br -0.39% to -0.48% |
| notch_mismatch_slow_cold (dB), project row, 10 samples | at least 30 | | 29.7 to 41.7 | | missed in one sample, listed |

The project rows are these. enable_after_tone repeats the enable bench
with a 1 uA, 5 kHz electrode tone at iin while en is low.
enable_settle_mismatch_slow_cold runs enable over four slow_cold samples
and prints the residual at br at the end of the run.
notch_mismatch_slow_cold runs br_ac over ten slow_cold samples.

The planted fault bias_startup_left_on (the start-up injector's gate on
vss in the bias schematic and layout) raises the power-down current to
19.8 uA (signoff sim powerdown at fast_hot on a patched copy) and fails powerdown_current, as it must. The planted fault
clk_ungated (the clock gate held open) gives no figure, because its
powerdown run stops with "timestep too small", and it is listed as open.

### 3.1 f0 on the schematic and the extracted core

The resistor unit (312.3 um) centres f0 on the extracted core, so that
it lies as far inside 40 kHz at slow_cold as inside 60 kHz at fast_hot.
The table compares the extracted core (run B) with the schematics of
every cell (`signoff sim signoff/biquad.toml bp_ac --schematic` at
commit c1f11e4, whose circuits are those of run B).

| Figure | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| f0 (kHz) | extracted | 48.61 | 40.31 | 59.50 |
| f0 (kHz) | schematic | 48.65 | 40.34 | 59.57 |
| q | extracted | 2.031 | 2.098 | 1.990 |
| q | schematic | 2.033 | 2.098 | 1.993 |

### 3.2 Block rows

Each drawn cell has a configuration of its own with one row on the block
alone, run whole on 2026-12-25 at commit 60182bc. Every figure in this
table comes from the cell's extraction.

| Configuration | Row | Limit | tt | slow_cold | fast_hot | Verdict |
|---|---|---|---|---|---|---|
| signoff/do_ccii.toml | ccii_alpha (%) | at most 1 | 0.48 | 0.66 | 0.13 | met |
| signoff/do_ccii.toml | ccii_alpha_mismatch (%), 10 samples | at most 1 | 0.87 to 2.81 | | | missed, listed |
| signoff/bias_gen.toml | bias_current (uA) | 0.72 to 1.75 | 1.003 | 0.751 | 1.383 | PASS |
| signoff/test_switch.toml | switch_on_resistance (kOhm) | at most 57 | 2.50 | 17.2 | 1.00 | PASS |
| signoff/test_switch.toml | switch_peak_drop (mV) | at most 100 | 4.4 | 38.6 | 1.8 | PASS |

The do_ccii configuration also holds the layout fault mirror_drain_open
(a z- mirror unit's drain left off its net), which its LVS catches.
do_ccii ends in SIGNOFF OPEN on the mismatch row, the other two in
SIGNOFF PASS.

## 4 Drawn cells

Each cell is one KLayout script that places the kit's PCells and draws
its own wires. Input pairs and the beta-multiplier devices are
common-centroid, copy and mirror units are interdigitated with dummies
at both ends, and every row has substrate or well ties. DRC is clean and
LVS matches for each (the three configurations above). The areas and
wiring capacitances come from the same runs.

| Cell | Area (um2) | Wiring capacitance (fF) | Picture |
|---|---|---|---|
| do_ccii_s | 16392 | 857 | doc/layout_do_ccii_s.png |
| do_ccii_lh (twice in the macro) | 16123 | 812 | doc/layout_do_ccii_lh.png |
| do_ccii_b | 15420 | 705 | doc/layout_do_ccii_b.png |
| bias_gen | 11100 | 551 | doc/bias_gen.png |
| test_switch | 1652 | 140 | doc/test_switch.png |

The five drawn cells of the macro take 76810 um2. The passives, given
below as drawn device area from the schematics, take about 0.14 mm2.

| Passive | Devices | Area (um2) |
|---|---|---|
| R1 and R2 | 18 rppd units, 10 um by 312.3 um | 56214 |
| C1 and C2 | 30 MIM units, 46.19 um square (3.2 pF) | 64005 |
| Miller capacitors | 3.5 pF in do_ccii_s, 1 pF in each other conveyor | 4333 |
| Miller nulling resistors | rppd, 1 um wide, 300 um and 3 times 200 um | 900 |
| Bypass capacitors | vref 20 pF (two MIM), hold line, logic supply decap | 16051 |
| Total | | 141503 |

The script scripts/own_rules.py measures two of the kit's rules on every
built GDS: every part of an N+ area outside an n-well within 20 um of a
substrate tie (LU.b), and the space beside a wide line on Metal1 to
Metal5 and TopMetal2. It runs in `make test`, with drawn clean and
failing cases at each boundary of each rule, and finds no violation in
the five cells.

## 5 Runs outside CI

These runs were made once, on 2026-12-25, with the drawn cells taken from
their extraction (`make extract`). The crossings pair the supply,
temperature, transistor and passive extremes of the specification's
range, which the sign-off corners hold together.

| Corner | Transistors | Passives | Temperature | Supply |
|---|---|---|---|---|
| slow_cold_1v32 | ss | wcs | 0 C | 1.32 V |
| fast_hot_1v08 | ff | bcs | 70 C | 1.08 V |
| fast_hot_wcs | ff | wcs | 70 C | 1.32 V |
| slow_cold_bcs | ss | bcs | 0 C | 1.08 V |

`make crossings` runs each block's shortest bench at the four crossings.
Its results are below. The runs of bp_ac, br_ac, ccii_char, bias_start
and enable were made at commit 86cee23, those of supply at commit
faac083 and those of loop at commit 48a2353 (`make -j4 crossings
CROSSING_BENCHES=supply`, and the same with loop), after the logic's
clock gate and the loop bench's nodesets were mended.

| Bench, figure | slow_cold_1v32 | fast_hot_1v08 | fast_hot_wcs | slow_cold_bcs |
|---|---|---|---|---|
| bp_ac, f0 (kHz) | 40.46 | 59.31 | 39.94 | 60.05 |
| bp_ac, q | 2.042 | 2.015 | 1.976 | 2.118 |
| br_ac, notch (dB) | 42.6 | 31.5 | 28.2 | 33.7 |
| loop, phase margin (deg) | 69.5 | 62.7 | 69.4 | 62.8 |
| supply (uA) | stops at 11.0 us | 111.5 | 95.5 | 80.4 |
| bias_start, start-up (us) | 5.00 | 4.34 | 3.65 | 4.22 |
| enable, settling (us) | 49.4 | 18.6 | 26.0 | 34.8 |
| ccii_char, summer alpha phase (mrad) | 19.5 | 12.9 | 18.0 | 14.6 |

f0 leaves the 40 kHz to 60 kHz window at the two crossings of transistors
against passives, by 0.15% and 0.08%, as the design review expected: the
passive spread there exceeds the window, and no centring meets both
without trim. The notch at fast_hot_wcs misses 30 dB, and the supply
bench stops on a clock edge at slow_cold_1v32. These are listed.

All figures of this section come from the extracted drawn cells with the
other blocks as schematics. `make width` runs bp_ac with the rppd units 30 nm narrower at slow_cold
and 30 nm wider at fast_hot: f0 is 40.20 kHz and 59.68 kHz (q 2.096 and
1.991), both inside the window (commit e970c13).

`make tracking` sweeps y over vref plus or minus 0.15 V with R1 on x of
L and R2 on x of B, at slow_cold and the crossings (commit c1f11e4).

| Corner | L error (%) | B error (%) | least tail voltage (V) |
|---|---|---|---|
| slow_cold | 1.81 | 1.09 | 0.114 |
| slow_cold_1v32 | 1.25 | 0.85 | 0.212 |
| fast_hot_1v08 | 1.34 | 1.07 | 0.216 |
| fast_hot_wcs | 1.04 | 0.83 | 0.323 |
| slow_cold_bcs | 1.82 | 1.16 | 0.108 |

## 6 Use

The main job runs the filter at typical and prints f0, Q and the notch:

    make filter

The project's own tests (the measurement scripts, the own rule script and
the logic build) run with:

    make test

`CORNER=slow_cold make filter` runs another corner. `make signoff` runs the
whole sign-off of the macro, as CI does with every configuration.
`make pictures` remakes the layout pictures after a layout change.

## 7 Tools

The project needs these tools on the PATH, and the IHP SG13G2 kit under
$PDK_ROOT:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch, rows, DRC, LVS, extraction, planted faults |
| ngspice 45 | every bench, with the kit's OSDI models |
| KLayout | the layout scripts and their pictures, with the kit's PCells |
| Verilator | the test sequencer co-simulated in ngspice (d_cosim, built by vlnggen) |
| Yosys | the test sequencer synthesised to the kit's standard cells for the supply and powerdown benches |
| Python 3 with NumPy and pytest | the measurement scripts, the own rule script and their tests |

signoff prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items
in signoff/pending, which CI prints. In the CI run on a clean clone at
commit b1e1818 the macro's configuration ended in SIGNOFF OPEN (1540 s of
wall time), do_ccii in SIGNOFF OPEN, and bias_gen and test_switch in
SIGNOFF PASS. The planted fault bias_startup_left_on was caught there,
and clk_ungated was not (listed).

## 8 CPU time

The CPU time of each bench in run B is given below in minutes, as the
time from the start of each ngspice run to its last output. Each run is
single-threaded, and eight runs shared eight cores. The runs of test_mode at tt and on the three samples were stopped by
signoff's 15-minute time-out in this run, and it is now 30 minutes. The
sum is about 132 minutes with those four at 15 minutes each, above the
120-minute budget of the whole run. A test_mode run at tt takes 10 to 14 minutes to done
(`signoff sim signoff/biquad.toml test_mode --corner tt` at commit
e3bc797: count 165, 0.26% from the band-pass f0, node A peak 58 mV
during the count, done at 363.5 us, 13.9 minutes while other runs shared
the cores).

| Bench | tt | slow_cold | fast_hot | samples |
|---|---|---|---|---|
| bp_ac | 0.35 | 0.34 | 0.18 | 0.21 to 0.25 each (10 at tt) |
| br_ac | 0.50 | 0.65 | 0.35 | 0.27 to 0.36 each (10 at tt), 0.42 to 0.58 each (10 at slow_cold) |
| filter_tran | 3.04 | 3.95 | 2.76 | |
| test_mode | 15 (time-out) | 10.29 (stopped) | 7.20 (stopped) | 15 each (3 at tt, time-out) |
| enable | 1.11 | 1.30 | 0.92 | 1.09 to 1.26 each (4 at slow_cold) |
| enable_tone | 1.80 | 2.00 | 1.66 | |
| supply | 5.99 | | | |
| powerdown | | | 4.38 | |
| loop | 0.66 | 2.36 | 0.79 | |
| bias_start | 1.50 | 1.43 | 1.38 | |

## 9 What was not run

- The error model, the counter's self-checking bench and flow, the
  planted faults in the model and the logic, and the datasheet are not
  built. Their rows and parts are listed in signoff/pending.
- test_mode does not reach done at slow_cold, fast_hot and the three
  mismatch samples (section 3).
- The top level, the passives and the blocks other than the conveyors,
  bias_gen and test_switch are not drawn.
- The whole macro was not run from a supply ramp. The precharge was run on
  vref_keeper alone.
- The crossings were run once, outside CI, and not over mismatch.

doc/design_review.rst gives the review findings with the test that covers
each, and doc/design_notes.rst the design failures met on the way.
