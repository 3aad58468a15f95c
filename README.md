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
by estimated wire loads. A Python error model predicts f0, Q, the notch
and the band-pass gain from the conveyors' measured parameters, and the
test sequencer has a self-checking bench and goes through the kit's
stock OpenROAD flow. The datasheet is doc/datasheet.rst.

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
   clk ----------+-> test_sequencer (count[9:0], done) <- StrongARM(A)  |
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
| strongarm | cells/strongarm.spice | not drawn | clocked StrongARM comparator of node A against vref with its output latch, output held high while idle |
| cmp_clock_gate | cells/cmp_clock_gate.spice | not drawn | static gate that passes clk to the StrongARM only while the sequencer counts |
| logic_supply | cells/logic_supply.spice | not drawn | clk gate, sg13_hv header for the logic, output clamps, delayed reset |
| biquad_core | cells/biquad_core.spice | not drawn | top level, R1, R2, C1, C2, the 0 V follower loop probes and the wire loads between blocks |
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
judged at. The figures come from the whole sign-off run in CI on a clean
clone at commit dc0365d (`.ci/run`, which calls
`signoff run signoff/biquad.toml`), with the conveyors, bias_gen and
test_switch extracted and the other blocks as schematics. The three
temperature_supply rows come from the CI run at commit baf6272, in which
every other row read as at commit dc0365d. signoff labels
such a mixed netlist "on the schematic". Mismatch rows use the fixed
seeds that sign-off gives.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| f0 (kHz) | 40 to 60 | 48.64 | 40.33 | 59.53 | met on the extracted core at these corners, missed at slow 70 C and fast 0 C (below) |
| q | 1.7 to 2.3 | 2.024 | 2.089 | 1.983 | met on the extracted core |
| notch (dB) | at least 30 | 42.3 | 33.0 | 30.9 | met |
| test_frequency (%) | at most 5 | 0.30 (count 164) | 0.69 (count 197) | 0.28 (count 134) | met, StrongARM |
| enable_settle (us) | at most 150 | 32.3 | 45.0 | 22.7 | met |
| supply_current (uA) | at most 90 | 87.3 | | | met |
| powerdown_current (nA) | at most 200 | | | 118.0 | met |
| model_f0 (%) | at most 3 | 0.37 | 0.47 | 0.29 | met |
| dynamic_range (dB, stretch) | at least 56 | 46.7 | 48.3 | 44.8 | missed, listed |
| thd (dB below, stretch) | at least 40 | 46.7 | 40.7 | 50.2 | met |
| function_typical (dB) | -0.5 to 0.5 | -0.003 | | | met |
| function (dB) | -1.5 to 1.5 | -0.003 | 0.180 | -0.154 | met |
| follower_stability (deg) | at least 60 | 65.4 | 68.8 | 61.6 | met, each loop broken inside the shipped core |
| bias_startup (us) | at most 30 | 2.95 | 4.00 | 2.33 | met, bias_gen inside the macro |
| q_mismatch, 10 samples | 1.7 to 2.3 | 2.007 to 2.047 | | | met |
| notch_mismatch (dB), 10 samples | at least 30 | 34.9 to 56.6 | | | met |
| test_frequency_mismatch (%), 3 samples | at most 5 | 0.15, 0.93 and 0.04 (counts 164, 163, 165) | | | met, StrongARM |
| counter_bench (failures) | 0 | 0 | | | met, no corner |
| counter_reset (unknown outputs) | 0 | 0 | | | met, no corner |
| counter_route (violations) | 0 | 0 | | | met, no corner |
| counter_setup_slack (ns) | at least 0 | 298.72 | | | met, worst of slow and fast |
| counter_hold_slack (ns) | at least 0 | 0.109 | | | met, worst of slow and fast |
| enable_after_tone (us), project row | at most 150 | 64.9 | 87.3 | 48.1 | met |
| enable_settle_mismatch_slow_cold (us), project row, 4 samples | at most 150 | | 43.4 to 50.3 | | met |
| notch_mismatch_slow_cold (dB), project row, 10 samples | at least 30 | | 28.8 to 42.9 | | missed in two samples, listed |
| hold_buffer_stability (deg), project row | at least 60 | 103.1 | 78.9 | 71.7 | met |
| precharge_stability (deg), project row | at least 60 | 82.3 | 67.4 | 93.0 | met |
| model_q, project row | 1.7 to 2.3 | 2.017 | 2.073 | 1.983 | met |
| f0_temperature_supply (kHz), project row | 40 to 60 | 48.06 to 48.98 | 39.71 to 40.48 | 59.34 to 60.45 | missed at ss 70 C and ff 0 C, listed |
| q_temperature_supply, project row | 1.7 to 2.3 | 1.995 to 2.059 | 2.008 to 2.089 | 1.983 to 2.037 | met |
| notch_temperature_supply (dB), project row | at least 30 | 33.3 to 41.4 | 33.0 to 51.3 | 30.9 to 48.9 | met |
| strongarm_decision_high and _low, project rows | 1 and -1 | 1, -1 | 1, -1 | 1, -1 | met |
| strongarm_kickback (mV), project row | at most 0.2 | 0.059 | 0.043 | 0.081 | met |

The project rows are these. enable_after_tone repeats the enable bench
with a 1 uA, 5 kHz electrode tone at iin while en is low.
enable_settle_mismatch_slow_cold runs enable over four slow_cold samples.
notch_mismatch_slow_cold runs br_ac over ten slow_cold samples.
hold_buffer_stability and precharge_stability open the two loops of
vref_keeper at 0 V probes in the shipped macro (keeper_loop), with en low
and with the precharge flag set. model_q holds the error model's Q to
the specification's Q window. strongarm_decision runs the StrongARM in
the macro from operating points with node A 2 mV, 10 mV and 40 mV above
and below vref, and its rows hold the 2 mV decisions and the step that
a decision or a reset leaves on node A at 40 mV. The three
temperature_supply rows run bp_ac and br_ac at each corner's
transistors and passives at 0 C and 70 C, each at 1.08 V and 1.32 V.

test_mode runs to done with the StrongARM at every corner and in each
of the three tt samples. Node A peaks at 139 mV, 80 mV and 222 mV during
the count at tt, slow_cold and fast_hot, and the largest step that one
decision leaves on node A is 0.054 mV (0.039% of the node A peak),
0.036 mV (0.045%) and 0.47 mV (0.21%). At fast_hot the few large steps
lie within the 0.8 mV that test_mode's reltol of 1e-3 allows, and
strongarm_decision reads at most 0.081 mV there at reltol 1e-4 (design
notes, Section 7.28). The runs pass the clock edges only with the
bench's clock vertices, and a change to how the edges are simulated
can move a stop to another run (design notes, Sections 7.28 and 7.31);
the solver's lack of voltage limiting in the PSP devices is the cause
(Section 7.9). In the release before, the third tt sample stopped at
177.5 us; with the clock of this release every run reaches done.

The planted faults are listed below with their state in the CI run.

| Fault | Patch | Row it must fail | State |
|---|---|---|---|
| bias_startup_left_on | the start-up injector's gate on vss, schematic and layout | powerdown_current | caught (19838 nA) |
| clk_ungated | the logic clock gate held open while en is low | powerdown_current | not caught: the planted copy's powerdown run stops at 3.0 us, listed with a 'tool:' reason |
| counter_off_by_one | the last counted edge one late, so nine periods are counted | counter_bench | caught (26 failures) |
| bandpass_copy_ratio | B's z+ copy transistor at 14.4 um in place of 9.6 um, schematic and layout | model_q | caught (model Q 2.39 to 2.53 over the three corners) |

The layout fault mirror_drain_open is in the do_ccii configuration
(Section 3.2).

### 3.1 f0 on the schematic and the extracted core

The sign-off corners pair slow transistors and wcs passives with 0 C,
and fast transistors and bcs passives with 70 C. The rppd units rise by
1.2% from 0 C to 70 C, so f0 falls with temperature (48.82 kHz to
48.06 kHz at tt and 1.08 V) and its extremes lie at slow transistors at
70 C and fast transistors at 0 C. The table below gives f0 of the
extracted core at each corner's transistors and passives at both ends
of temperature and supply (the project row f0_temperature_supply, CI
run at commit baf6272).

| Transistors, passives | 0 C, 1.08 V | 0 C, 1.32 V | 70 C, 1.08 V | 70 C, 1.32 V |
|---|---|---|---|---|
| tt, typical | 48.816 | 48.976 | 48.063 | 48.237 |
| ss, wcs | 40.332 | 40.483 | 39.705 | 39.867 |
| ff, bcs | 60.272 | 60.446 | 59.340 | 59.534 |

f0 misses the window at slow transistors at 70 C (39.705 kHz at 1.08 V
and 39.867 kHz at 1.32 V) and at fast transistors at 0 C (60.272 kHz and
60.446 kHz), 0.74% outside at each end. The resistor unit (310.95 um)
already puts f0 equally far outside at both, and the span of 1.522 is
wider than the window's 1.5, so no centring meets both. The kit's rppd
and cap_cmim alone span 1.512 over the same conditions (41.95 kHz to
63.42 kHz), and the conveyors add a fall of 0.3% from 0 C to 70 C and a
rise of 0.33% from 1.08 V to 1.32 V. This row stays open
(signoff/pending, with the attempts to mend it in the design notes,
Section 7.32). Q and the notch hold at all twelve conditions.

The table below compares the extracted core (the CI run) with the schematics of
every cell (`signoff sim signoff/biquad.toml bp_ac --schematic` at commit
55926f4), and gives the error model's prediction from the CI run.

| Figure | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| f0 (kHz) | extracted | 48.64 | 40.33 | 59.53 |
| f0 (kHz) | schematic | 48.66 | 40.35 | 59.58 |
| f0 (kHz) | model | 48.82 | 40.52 | 59.71 |
| q | extracted | 2.024 | 2.089 | 1.983 |
| q | schematic | 2.026 | 2.089 | 1.985 |
| q | model | 2.017 | 2.073 | 1.983 |
| notch (dB) | extracted | 42.3 | 33.0 | 30.9 |
| notch (dB) | model | 40.4 | 34.6 | 30.8 |

### 3.3 Changes in this release

- Project rows run bp_ac and br_ac at each corner's transistors and
  passives at 0 C and 70 C, each at 1.08 V and 1.32 V
  (f0_temperature_supply, q_temperature_supply and
  notch_temperature_supply). f0 misses the window with slow transistors
  at 70 C and fast transistors at 0 C, which the sign-off corners do not
  hold (Section 3.1). Q and the notch hold. The circuit is unchanged.
- `.ci/run` runs at most six simulations at once and NumPy's OpenBLAS
  on one thread, which cut its CPU time (Section 8).

- The test count uses the specification's clocked StrongARM comparator
  again (cells strongarm and cmp_clock_gate), in place of the
  continuous-time comparator of the release before. Its output is held
  high while its clock is gated off, so the first counted rise is a
  real crossing. test_mode drives clk as a pulse source until the
  comparator's clock can start and from 62 us as a repeated PWL with a
  vertex every 0.5 ns through each edge, and holds the step to 20 ns,
  which lets every run pass the clock edges (design notes, Sections
  7.28 and 7.31). A decision bench, strongarm_decision, runs the
  comparator in the macro from set offsets of node A at every corner.
- The benches that run the macro with en high start every node of the
  project's cells at its operating point at tt
  (benches/common/start_en_high.spice, written by
  scripts/start_values.py, `make start-values`), so that an operating
  point takes some tens of Newton iterations in place of thousands and
  no longer falls to the transient search at slow_cold. br_ac no longer
  holds the fixture of conveyor copies that printed gA and gB; the error
  model prints them at every corner. filter_tran settles six periods
  before its eight analysed ones. Together these bring `.ci/run` under
  its CPU budget (Section 8). Every row reads as in the release before,
  except that test_mode at slow_cold counts 197 in place of 198 (0.69%
  in place of 0.18%) with the new clock.
- Each conveyor's xs pin reaches x through a 0 V loop probe in
  biquad_core, and the loop bench opens each follower there with the
  whole macro around it. The cancelling capacitor on x of H has 200 kOhm
  in series, which lifts the high-pass follower at fast_hot from 58.1 to
  66.1 degrees.
- vref_keeper has 0 V probes at the hold buffer's and the precharge
  regulator's inputs, which the new bench keeper_loop opens. The hold
  driver runs at four times the pair current with 15 pF on its gate, for
  its margin at fast_hot.
- The enable buffer in logic_supply has a third stage, so that en_a falls
  before enb_a rises when en falls. The extra charge at the outputs when
  en falls is now under 5 fC at every pin and corner (design notes,
  Sections 7.24 and 7.30).
- bias_start runs bias_gen inside the whole macro.
- The error model's Q is a project row (model_q), which the planted
  fault bandpass_copy_ratio fails.
- The Python packages live in a virtual environment under build/, and
  `make filter` runs the typical corner on nominal devices only; the
  mismatch samples run under `make filter-mismatch`.

### 3.2 Block rows

Each drawn cell has a configuration of its own with one row on the block
alone, run whole on 2026-12-25 at commit 60182bc and again in the CI run
at commit dc0365d with the same worst and extreme figures.
Every figure in this table comes from the cell's extraction.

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
below as drawn device area from the schematics, take about 0.152 mm2.

| Passive | Devices | Area (um2) |
|---|---|---|
| R1 and R2 | 18 rppd units, 10 um by 310.95 um | 55971 |
| C1 and C2 | 30 MIM units of 3.2 pF, 46.19 um square; one C1 unit split into 36.50 um and 28.28 um squares (2.0 pF and the 1.2 pF kick part) | 64004 |
| Cancelling capacitor and its series resistor | one MIM unit, 12.9 um square (0.25 pF), and one rppd unit, 1 um by 770 um (about 200 kOhm) | 936 |
| Miller capacitors | 3.5 pF in do_ccii_s, 1 pF in each other conveyor | 4333 |
| Miller nulling resistors | rppd, 1 um wide, 300 um and 3 times 200 um | 900 |
| Bypass and compensation capacitors | vref 20 pF (two MIM), hold line, hold buffer's 15 pF gate capacitor, logic supply decap | 26051 |
| Total | | 152195 |

The script scripts/own_rules.py measures two of the kit's rules on every
built GDS: every part of an N+ area outside an n-well within 20 um of a
substrate tie (LU.b), and the space beside a wide line on Metal1 to
Metal5 and TopMetal2. It runs in `make test`, with drawn clean and
failing cases at each boundary of each rule, and finds no violation in
the five cells.

## 5 Runs outside CI

These runs are not part of CI. They take the drawn cells from their
extraction (`make extract`). The crossings pair the extremes of the
specification's range in ways that the sign-off corners do not: supply
against transistors and temperature, and passives against transistors.
Slow transistors at 70 C and fast transistors at 0 C, each with the
passives of its own corner, are the extremes of f0 and are rows in CI
(f0_temperature_supply, Section 3.1), not crossings here.

| Corner | Transistors | Passives | Temperature | Supply |
|---|---|---|---|---|
| slow_cold_1v32 | ss | wcs | 0 C | 1.32 V |
| fast_hot_1v08 | ff | bcs | 70 C | 1.08 V |
| fast_hot_wcs | ff | wcs | 70 C | 1.32 V |
| slow_cold_bcs | ss | bcs | 0 C | 1.08 V |

`make crossings` runs each block's shortest bench at the four crossings.
Its results are below, each at the supply of its corner in the table
above. bp_ac and br_ac were run at commit 53b5801
(`make -j4 crossings CROSSING_BENCHES="bp_ac br_ac"`). The runs of
ccii_char, bias_start and enable were made at commit 86cee23, those of
supply at commit faac083 and those of loop at commit 48a2353, before
the cancelling capacitor was added.

| Bench, figure | slow_cold_1v32 | fast_hot_1v08 | fast_hot_wcs | slow_cold_bcs |
|---|---|---|---|---|
| bp_ac, f0 (kHz) | 40.48 | 59.34 | 39.96 | 60.07 |
| bp_ac, q | 2.034 | 2.008 | 1.969 | 2.110 |
| br_ac, notch (dB) | 50.0 | 34.4 | 29.99 | 30.9 |
| loop, phase margin (deg) | 69.5 | 62.7 | 69.4 | 62.8 |
| supply (uA) | stops at 11.0 us | 111.5 | 95.5 | 80.4 |
| bias_start, start-up (us) | 5.00 | 4.34 | 3.65 | 4.22 |
| enable, settling (us) | 49.4 | 18.6 | 26.0 | 34.8 |
| ccii_char, summer alpha phase (mrad) | 19.5 | 12.9 | 18.0 | 14.6 |

f0 leaves the 40 kHz to 60 kHz window at fast_hot_wcs (39.96 kHz at
1.32 V) and slow_cold_bcs (60.07 kHz at 1.08 V), by 0.10% and 0.12%.
These misses are smaller than those of slow transistors at 70 C and
fast transistors at 0 C with their own passives (0.74%, Section 3.1).
The notch at fast_hot_wcs is 29.99 dB, just under 30 dB, and at least
30.9 dB at the other crossings. The supply bench stopped on a clock edge at slow_cold_1v32
at commit faac083; with this release's circuit its operating point fails
there (working copy of commit 7d1f1e7 with the hold replica merged).
These are listed.

All figures of this section come from the extracted drawn cells with the
other blocks as schematics. `make width` runs bp_ac with the rppd units 30 nm narrower at slow_cold
and 30 nm wider at fast_hot: f0 is 40.20 kHz and 59.68 kHz (q 2.089 and
1.984), both inside the window (commit a543999).

`make responses` writes the four output responses at the three corners
for the datasheet's plots (commit 80cee30). `make model-temperature`
runs the error model and the filter from 0 C to 70 C at tt (commit
864e6f3, before the cancelling capacitor, conveyors, bias_gen and
test_switch extracted): f0 falls from 48.88 kHz to
48.13 kHz and Q from 2.042 to 2.016 on the filter, and the model follows
within 0.37%.

`make model-thd` gives the error model's THD over input level at the
three corners (commit 8def503, before the test-count changes of this
release, which do not touch the conveyors). Each conveyor's second- and
third-order coefficients come from a tone at f0 on the conveyor as it is
loaded in the filter. The table compares the band-pass output with
filter_tran on transistors with the drawn cells extracted, at each
corner: at 1 uA from `signoff sim` of the bench at commit 4d5b0b3, at the
other levels from a scratch copy of it with the tone level changed (not
committed). "Beyond" marks a level at which the summer's x stage
leaves the range of the model's sweep; its x stage takes at most about
2.0, 1.44 and 2.7 uA peak at tt, slow_cold and fast_hot.

| Level (uA) | tt, transistors | tt, model | slow_cold, transistors | slow_cold, model | fast_hot, transistors | fast_hot, model |
|---|---|---|---|---|---|---|
| 0.25 | -59.5 | -57.8 | -54.4 | -52.3 | -62.6 | -61.1 |
| 0.5 | -53.4 | -51.8 | -48.1 | -46.3 | -56.5 | -55.1 |
| 1 | -46.7 | -45.8 | -40.7 | -40.2 | -50.2 | -49.0 |
| 2 | -34.0 | beyond | -17.9 | beyond | -42.6 | -42.9 |
| 4 | -17.2 | beyond | -15.4 | beyond | -21.2 | beyond |

THD is in dB of the fundamental. The model counts the second and third
harmonics, filter_tran the second to the fifth.

`make macro-powerup` runs the whole macro from an all-zero supply ramp
of 10 us, with en tied to the supply and with en raised 30 us later
(doc/design_notes.rst, Section 7.21). It was run at commit 0a6a025 (tt
and slow_cold, the keeper before the hold replica) and at commit 4e4eda5
(fast_hot, that keeper with two leakage changes that were not kept);
the keeper of this release was not run from a supply ramp.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias start after the ramp's start, en tied (us) | 6.55 | 8.35 | 5.42 |
| bias start after en, en late (us) | 0.89 | 1.53 | 0.60 |
| bp and hp within 1%, en late, after en (us) | 28.6, 32.0 | 44.5, 39.6 | 23.0, 25.5 |
| lp and br at the end of the record (%) | -11.4, +15.3 | -13.7, +18.4 | -8.8, +12.7 |
| input charge current at the end (nA) | 557 | 501 | 614 |

`make keeper-powerdown` runs vref_keeper alone with en low, loaded as in
the macro, and the whole macro beside it with clk static (working copy
of commit 0020c21, with the hold driver of this release): the keeper
draws 59.8 nA at fast_hot (divider 15.3 nA, hold buffer 31.7 nA),
2.4 nA at tt and 0.13 nA at slow_cold, and the macro 115.9 nA at
fast_hot.

benches/extra/enable_fall.sp lowers en at 1 us with 0.2 ns steps and
prints the charge above the enabled current at each output pin
(`scripts/run_extra.sh benches/extra/enable_fall.sp CORNER DIR`, circuit
of commit 6c2d86d). At fast_hot it is 0.12 fC at bp, 3.6 fC at lp,
3.8 fC at hp and 4.7 fC at br, and at tt at most 3.4 fC, against 53 fC
to 131 fC that reach each next-stage mirror anyway as the output decays
(design notes, Sections 7.24 and 7.30).

benches/extra/comparator_edges.sp is the reduced deck of the comparator's
clock path (logic_supply, cmp_clock_gate, strongarm, node A as a sine,
the sequencer co-simulated). It reproduces the clock-edge stops of
test_mode in under a minute, and runs to done at the three corners with
test_mode's clock source and 20 ns step (design notes, Section 7.28).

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
`make counter` runs the counter's self-checking bench and reset test,
`make counter-flow` the OpenROAD flow of the counter. `make pictures`
remakes the layout pictures after a layout change, and doc/plots.py the
datasheet's plots from the runs named there (it needs matplotlib, which
CI does not install). After a change of the cells, `make start-values`
rewrites the benches' operating-point start values
(benches/common/start_en_high.spice), which are committed with their
generator. A stale file starts the search further away and could lead
it to another operating point, so write it again after every change.

## 7 Tools

The project needs these tools on the PATH, and the IHP SG13G2 kit under
$PDK_ROOT:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: corners, mismatch, rows, DRC, LVS, extraction, planted faults |
| ngspice 45 | every bench, with the kit's OSDI models |
| KLayout | the layout scripts and their pictures, with the kit's PCells |
| Verilator | the test sequencer co-simulated in ngspice (d_cosim, built by vlnggen) |
| Icarus Verilog | the counter's self-checking bench and its reset test |
| Yosys | the test sequencer synthesised to the kit's standard cells for the supply and powerdown benches |
| OpenROAD-flow-scripts ($FLOW_HOME) | the counter placed and routed on the kit's standard cells, with slack at the slow and fast corners |
| Python 3 with NumPy and pytest | the error model, the measurement scripts, the own rule script and their tests |

signoff prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items
in signoff/pending, which CI prints. In the CI run on a clean clone at
commit baf6272 (.ci/run, exit 0) the macro's configuration ended in
SIGNOFF OPEN, with f0_temperature_supply, notch_mismatch_slow_cold,
the stretch row dynamic_range and the planted fault clk_ungated open
and listed,
do_ccii in SIGNOFF OPEN on its mismatch row, and bias_gen and
test_switch in SIGNOFF PASS. The other three planted faults of the
macro were caught, and the layout fault of do_ccii too.

## 8 CPU time

The runs below were made with `time bash .ci/run` on clean clones, on
eight cores with nothing beside them, one after another on one
afternoon. Each exited 0 with the same verdicts and the same value of
every row.

| Commit | Change | Wall | User CPU (min) |
|---|---|---|---|
| baf6272 | the three temperature_supply rows | 22 min 40 s | 130.9 |
| 83756e3 | documents only | 22 min 42 s | 129.5 |
| 2ac8947 | signoff runs at most six simulations at once | 23 min 53 s | 121.1 |
| cd21532 | OpenBLAS on one thread | 27 min 38 s | 139.8 |
| 227b292 | documents only | 26 min 39 s | 133.4 |
| 7c1386d | documents only | 27 min 0 s | 134.2 |

Every run is over the budget of 120 CPU minutes. The three
temperature_supply rows add 24 runs of bp_ac and br_ac, 1.5 CPU
minutes, and the rest is the speed of the machine, which changed by a
sixth within the afternoon: test_mode took 73.7, 68.2 and 81.1 minutes
in the runs of commits baf6272, 2ac8947 and cd21532 (63.5 in the run of
commit dc0365d below), and filter_tran at tt, run alone with nothing
beside it, took 126 s to 135 s of CPU at some times and 164 s at
another. Two changes to `.ci/run` cut the work itself. With six
simulations at once in place of eight, a filter_tran run took 159 s in
place of 167 s of CPU (mean of twelve and sixteen runs, six and eight
at a time alternated), and the CI run 6% less than the one before it.
With OpenBLAS on one thread the project's tests take 44 s of CPU in
place of 97 s. The work is thus about 120 CPU minutes on this machine
at its faster times and up to a sixth more at its slower ones; only a
cheaper test_mode can give it a margin (design notes, Section 7.31).

`time bash .ci/run` on a clean clone of commit dc0365d, on eight cores
with nothing beside it, took 20 min 10 s of wall time and 113.1 CPU
minutes of user time (0.8 minutes of system time), under the budget of
30 minutes and 120 CPU minutes. The record before, at commit d3c0ca6,
took 23 min 53 s and 142.3 CPU minutes, and a run of commit 2058d71,
with this release's test_mode clock but without the start values,
24 min 14 s and 150.7 CPU minutes, in which one br_ac sample at
slow_cold spent 5 minutes on the transient search. The same bench takes
about 8% longer in one run than in another on this machine, and
with eight runs at once each takes about 20% longer than alone, so the
margin of 7 CPU minutes is smaller than the spread; the two works that
follow add rows (supply ripple, the enable cycle, and notch and f0 over
mismatch at both extremes), and their runs will need the same care.
The six test_mode runs with the StrongARM take 63.5 of the minutes,
8.6 to 13.6 each against the plan's 8, and the attempts to cut them
are in the design notes, Section 7.31. A second run on a clean clone of
commit 15e4506, which changes only documents, the open items and the
start values' test, ended with the same verdicts and the same value of
every row in 18 min 20 s of wall time and 101.2 CPU minutes (test_mode
55.7 of them, 7.8 to 11.7 each), and a third on a clean clone of commit
a7a5211, which only renames a test input, in 20 min 56 s and 118.6 CPU
minutes (test_mode 65.8 of them, 9.4 to 14.2 each), again with the same
verdicts and values. The machine's own speed thus moves the total by up
to a sixth between runs of the same work, and the budget held in each
of the three runs, in the last by 1.4 minutes.

The table gives the CPU time of each bench in that run in minutes, as
the time from the start of each single-threaded ngspice run or command
to its last output. The runs of the rows take 104.5 minutes, and those
of the four planted faults and the rest (the build, the project's tests
and the three configurations of the drawn cells) 8.6 more.

| Bench | tt | slow_cold | fast_hot | samples | all |
|---|---|---|---|---|---|
| bp_ac | 0.06 | 0.07 | 0.07 | 0.06 to 0.08 each (10 at tt) | 0.9 |
| br_ac | 0.07 | 0.07 | 0.06 | 0.06 to 0.08 each (10 at tt), 0.07 to 0.36 each (10 at slow_cold) | 1.9 |
| filter_tran | 2.13 | 2.34 | 1.82 | | 6.3 |
| test_mode | 9.83 | 13.60 | 8.64 | 10.16 to 10.82 each (3 at tt) | 63.5 |
| strongarm_decision | 2.38 | 2.27 | 1.84 | | 6.5 |
| enable | 0.90 | 0.82 | 0.80 | 0.77 to 1.05 each (4 at slow_cold) | 6.0 |
| enable_tone | 1.87 | 1.70 | 1.68 | | 5.2 |
| supply | 3.32 | | | | 3.3 |
| powerdown | | | 3.41 | | 3.4 |
| loop | 0.11 | 0.12 | 0.11 | | 0.3 |
| keeper_loop | 0.59 | 0.39 | 0.64 | | 1.6 |
| bias_start | 0.82 | 0.94 | 0.86 | | 2.6 |
| model | 0.33 | 0.37 | 0.35 | | 1.0 |
| counter_sim | 0.00 | | | | 0.0 |
| counter_flow | 1.79 | | | | 1.8 |

## 9 What was not run

- test_mode over mismatch at slow_cold and fast_hot is not part of the
  whole run (the locked row runs its samples at tt), and was not run
  with the StrongARM outside it either.
- The planted fault clk_ungated is not caught, because the planted
  copy's powerdown run stops on the ungated clock (a 'tool:' item).
- The stretch row dynamic_range is missed (44.8 dB to 48.3 dB against
  56 dB, noise from f0/10 to 10 f0). Three filter attempts on the bias
  lines gained at most 1.3 dB and were not kept.
- No bench turns en off after a run with en high and then on again (the
  hold line's wake-up and the enable cycle).
- The whole macro was not run from a supply ramp with this release's
  keeper.
- The top level, the passives and the blocks other than the conveyors,
  bias_gen and test_switch are not drawn.
- f0 leaves the window at slow transistors at 70 C (39.705 kHz) and
  fast transistors at 0 C (60.446 kHz), each with its own passives
  (Section 3.1); three attempts to mend it were not kept.
- `.ci/run` took 121.1 to 139.8 CPU minutes in six runs on this
  machine, over its budget of 120 (Section 8).
- The crossings were run outside CI and not over mismatch, bp_ac and
  br_ac on this release and the other benches before its changes; the
  notch is 29.99 dB at fast_hot_wcs, and the supply bench's operating
  point fails at slow_cold_1v32.

doc/design_review.rst gives the review findings with the test that covers
each, and doc/design_notes.rst the design failures met on the way.
