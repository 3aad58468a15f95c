==========================================
drystone-biquad datasheet
==========================================

1 Description
=============

drystone-biquad is a current-mode band-select biquad for the
bioimpedance receive channel of a wrist-worn health monitor. It is a
hard macro on IHP SG13G2 with sg13_lv devices and one supply of 1.08 V
to 1.32 V, centred at 50 kHz with a Q of 2, and untrimmed. Four
dual-output second-generation current conveyors close a two-integrator
loop around two grounded MIM capacitors and two floating rppd
resistors, after *A New Current-mode Multifunction Filter with High
Impedance Outputs Using Minimum Number of Passive Elements* (Section
II). Band-pass, low-pass, high-pass and band-reject currents leave the
macro at four high-impedance outputs, each on top of a quiescent
current for the next stage's input mirror. A test mode closes the
band-pass output back to the input, so that the filter oscillates at
its own f0, and a counter reports the oscillation period as a count of
a 1 MHz clock.

The block diagram is shown below. Node sum is the summing node at the
iin pin, node A carries C1 (32 pF) and node B carries C2 (64 pF), and
R1 and R2 are 51 kOhm and 102 kOhm.

::

                +---------------------------------------------------------+
   iin  --------+--> sum (x of S) --R1-- x of L           R2 -- x of B     |
                |       |                  |                |              |
                |   S  z+ -> node B (C2)   L  z+ -> br      B  z+ -> node A (C1)
                |       z- -> x of H       |  z- -> lp      |  z- 7/8 -> bp or sum
                |   H  y = vref, z+ -> br, z- -> hp                        |
                |                                                          |
   bp lp hp br <+-- iq_source at each pin (quiescent current)              |
                |                                                          |
   en  ---------+-> logic_supply: enables, hv header, clk gate, reset      |
   clk ---------+-> test_sequencer (count[9:0], done) <- StrongARM(A)     |
   test --------+-> test_switch: loop changeover, negative damping         |
                |   bias_gen: beta multiplier, cascode lines               |
                |   vref_keeper: vref, hold line, keepers, precharge       |
                +---------------------------------------------------------+

2 Ports
=======

The macro's ports are listed in the table below. Output currents flow
out of the macro into the next stage.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - iin
     - analog in
     - electrode current, up to 1 uA peak, into sum at vref
   * - bp, lp, hp, br
     - analog out
     - quiescent current plus the filtered current, into a
       diode-connected nMOS input mirror
   * - en
     - digital in
     - enable, active high
   * - test
     - digital in
     - test mode, active high, set before en rises
   * - clk
     - digital in
     - 1 MHz clock, gated at the pin while en is low
   * - count[9:0]
     - digital out
     - clk cycles over eight oscillation periods, 1023 for a failed
       test, zero outside test mode
   * - done
     - digital out
     - count is valid

3 Operating conditions
======================

The macro is specified over the conditions below. Section 4 gives
every figure at the three sign-off corners, and f0, Q and the notch
also at both ends of temperature and supply with each corner's
transistors and passives.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Range
     - Note
   * - Supply
     - 1.08 V to 1.32 V
     - one supply for the analog blocks and the logic header
   * - Temperature
     - 0 C to 70 C
     -
   * - Input
     - up to 1 uA peak
     - through 1 MOhm and 10 pF, coupled by 100 nF, 1 pF at the pad
   * - Output loads
     - diode-connected nMOS mirror, w = 1 um, l = 4 um
     - one at each of bp, lp, hp and br
   * - Clock
     - 1 MHz, 5 ns edges
     - through 200 Ohm at each digital input

The sign-off corners are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors, capacitors
     - Temperature
     - Supply
   * - tt
     - typical
     - typical
     - 27 C
     - 1.2 V
   * - slow_cold
     - ss
     - wcs
     - 0 C
     - 1.08 V
   * - fast_hot
     - ff
     - bcs
     - 70 C
     - 1.32 V

The sign-off corners pair slow transistors with 0 C and fast
transistors with 70 C. Because the rppd resistors rise with
temperature, f0 is lowest with slow transistors at 70 C and highest
with fast transistors at 0 C, so the sign-off corners are not the
extremes of f0.

4 Electrical characteristics
============================

The table below gives every row of the specification, and the project's
own rows, at every corner at which it is judged. Unless noted, the
figures come from the whole sign-off run in CI on a clean clone at
commit dc0365d. The rows at 0 C and 70 C, 1.08 V and 1.32 V come from
the CI run at commit baf6272, in which every other row read the same.
In both runs the conveyors, bias_gen and test_switch are simulated
from their extracted layout (wiring capacitance) and the other blocks from their schematics
with estimated wire loads. The source column says whether a figure comes
from that netlist ("extracted core"), from the error model, or from a
logic simulation or flow.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 10 14 20

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
     - State
   * - Band-pass f0 (kHz)
     - 40 to 60
     - 48.64
     - 40.33
     - 59.53
     - extracted core
     - met at these corners, missed at slow 70 C and fast 0 C
   * - Band-pass Q
     - 1.7 to 2.3
     - 2.024
     - 2.089
     - 1.983
     - extracted core
     - met
   * - Notch, band-reject minimum below its 5 kHz level (dB)
     - at least 30
     - 42.3
     - 33.0
     - 30.9
     - extracted core
     - met
   * - Test-mode frequency against f0 (%)
     - at most 5
     - 0.30
     - 0.69
     - 0.28
     - extracted core
     - met, StrongARM
   * - Settling from enable, within 1% (us)
     - at most 150
     - 32.3
     - 45.0
     - 22.7
     - extracted core
     - met
   * - Supply current at 1.2 V, 27 C (uA)
     - at most 90
     - 87.3
     -
     -
     - extracted core
     - met
   * - Power-down current at 70 C, clk running (nA)
     - at most 200
     -
     -
     - 118.0
     - extracted core
     - met
   * - Model f0 against the extracted f0 (%)
     - at most 3
     - 0.37
     - 0.47
     - 0.29
     - model
     - met
   * - Dynamic range at 1 uA peak, stretch (dB)
     - at least 56
     - 46.7
     - 48.3
     - 44.8
     - model (.noise)
     - missed
   * - THD at 1 uA peak below the fundamental, stretch (dB)
     - at least 40
     - 46.7
     - 40.7
     - 50.2
     - extracted core
     - met
   * - Band-pass gain at f0, 1 uA tone (dB)
     - -1.5 to 1.5 (-0.5 to 0.5 at tt)
     - -0.003
     - 0.180
     - -0.154
     - extracted core
     - met
   * - Follower phase margin, worst conveyor (deg)
     - at least 60
     - 65.4
     - 68.8
     - 61.6
     - extracted core
     - met, each loop broken in the shipped core
   * - Bias start-up (us)
     - at most 30
     - 2.95
     - 4.00
     - 2.33
     - extracted core
     - met, bias_gen in the macro
   * - Q over 10 mismatch samples
     - 1.7 to 2.3
     - 2.007 to 2.047
     -
     -
     - extracted core
     - met
   * - Notch over 10 mismatch samples (dB)
     - at least 30
     - 34.9 to 56.6
     -
     -
     - extracted core
     - met
   * - Notch over 10 slow_cold samples (dB)
     - at least 30
     -
     - 28.8 to 42.9
     -
     - extracted core
     - two samples missed, listed
   * - Test-mode frequency over 3 samples (%)
     - at most 5
     - 0.15, 0.93 and 0.04
     -
     -
     - extracted core
     - met, StrongARM
   * - Settling after a tone during power-down (us)
     - at most 150
     - 64.9
     - 87.3
     - 48.1
     - extracted core
     - met
   * - Settling over 4 slow_cold samples (us)
     - at most 150
     -
     - 43.4 to 50.3
     -
     - extracted core
     - met, residual at br -0.16% to -0.04%
   * - Counter bench failures, reset unknowns
     - 0, 0
     - 0, 0
     -
     -
     - Icarus
     - met
   * - Counter route violations, setup and hold slack (ns)
     - 0, at least 0
     - 0, 298.72, 0.109
     -
     -
     - OpenROAD flow, slow and fast corners, 5% derate
     - met
   * - Hold buffer phase margin, en low (deg)
     - at least 60
     - 103.1
     - 78.9
     - 71.7
     - extracted core
     - met
   * - Precharge regulator phase margin (deg)
     - at least 60
     - 82.3
     - 67.4
     - 93.0
     - extracted core
     - met
   * - Model Q
     - 1.7 to 2.3
     - 2.017
     - 2.073
     - 1.983
     - model
     - met
   * - f0 at 0 C and 70 C, 1.08 V and 1.32 V (kHz)
     - 40 to 60
     - 48.06 to 48.98
     - 39.71 to 40.48
     - 59.34 to 60.45
     - extracted core
     - missed at slow 70 C and fast 0 C, listed
   * - Q at 0 C and 70 C, 1.08 V and 1.32 V
     - 1.7 to 2.3
     - 1.995 to 2.059
     - 2.008 to 2.089
     - 1.983 to 2.037
     - extracted core
     - met
   * - Notch at 0 C and 70 C, 1.08 V and 1.32 V (dB)
     - at least 30
     - 33.3 to 41.4
     - 33.0 to 51.3
     - 30.9 to 48.9
     - extracted core
     - met
   * - StrongARM decision at 2 mV above and below vref
     - 1 and -1
     - 1, -1
     - 1, -1
     - 1, -1
     - extracted core
     - met
   * - StrongARM step on node A at 40 mV (mV)
     - at most 0.2
     - 0.059
     - 0.043
     - 0.081
     - extracted core
     - met

The resistor unit centres f0 on the extracted core between its two
extremes. The schematic of every cell gives 48.66 kHz, 40.35 kHz and
59.58 kHz (Q 2.026, 2.089 and 1.985) at tt, slow_cold and fast_hot
(`signoff sim bp_ac --schematic` at commit 55926f4).

f0, Q and the notch at each corner's transistors and passives at both
ends of temperature and supply are given below (project rows
f0_temperature_supply, q_temperature_supply and
notch_temperature_supply, extracted core, CI run at commit baf6272).

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Transistors, passives
     - Figure
     - 0 C, 1.08 V
     - 0 C, 1.32 V
     - 70 C, 1.08 V
     - 70 C, 1.32 V
   * - tt, typical
     - f0 (kHz)
     - 48.816
     - 48.976
     - 48.063
     - 48.237
   * - ss, wcs
     - f0 (kHz)
     - 40.332
     - 40.483
     - 39.705 (missed)
     - 39.867 (missed)
   * - ff, bcs
     - f0 (kHz)
     - 60.272 (missed)
     - 60.446 (missed)
     - 59.340
     - 59.534
   * - tt, typical
     - Q
     - 2.059
     - 2.015
     - 2.026
     - 1.995
   * - ss, wcs
     - Q
     - 2.089
     - 2.034
     - 2.046
     - 2.008
   * - ff, bcs
     - Q
     - 2.037
     - 2.001
     - 2.008
     - 1.983
   * - tt, typical
     - notch (dB)
     - 41.4
     - 40.7
     - 39.7
     - 33.3
   * - ss, wcs
     - notch (dB)
     - 33.0
     - 50.0
     - 51.3
     - 36.5
   * - ff, bcs
     - notch (dB)
     - 48.9
     - 35.6
     - 34.4
     - 30.9

f0 is 0.74% outside the window with slow transistors at 70 C and with
fast transistors at 0 C. Its span over these conditions, 1.522, is wider
than the window's 1.5, and the kit's rppd and cap_cmim alone span 1.512
(41.95 kHz to 63.42 kHz), so no centring of the untrimmed filter meets
both ends. Q and the notch hold at all twelve conditions.

At the crossings of passives against transistors, which the
specification's ranges also allow, f0 is 39.96 kHz (fast transistors at
70 C and 1.32 V with wcs passives) and 60.07 kHz (slow transistors at
0 C and 1.08 V with bcs passives), 0.10% and 0.12% outside the window,
and the notch is 29.99 dB and 30.9 dB (`make crossings` at commit
53b5801).

The output quiescent currents and the least current of each pin with a
1 uA tone at each corner are given below (filter_tran, the CI run). Each pin's
quiescent current stays above its signal peak at every corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - I_Q at tt (uA)
     - Least current, tt (uA)
     - Least current, slow_cold (uA)
     - Least current, fast_hot (uA)
   * - bp
     - 2.48
     - 1.48
     - 0.78
     - 2.61
   * - lp
     - 4.90
     - 2.93
     - 1.66
     - 5.03
   * - hp
     - 5.27
     - 3.24
     - 1.86
     - 5.68
   * - br
     - 3.64
     - 3.60
     - 2.66
     - 4.81

5 Test mode
===========

The tester sets test, then raises en. The filter first settles with the
test loop open. The sequence below then runs on the 1 MHz clock, and the
count is read once done is high. f0 is 1 MHz times eight over the
count.

When the loop closes, the loop-close line steps a 1.2 pF part of C1 and
so moves node A by about 40 mV, and the oscillation grows from there.
A clocked StrongARM comparator (cell strongarm) squares the oscillation
by comparing node A with vref on every rising clk edge. Its input pair
(1 um by 0.2 um) keeps the gate charge on node A to a few fF, and its
regenerative latch sets an output latch, which holds the decision for
the whole clock period. The comparator is clocked through a static gate
of its own (cell cmp_clock_gate) only from the end of the ring step to
done, and its output is held high while the gate is closed, so the
first counted rise is a real crossing. The sequencer samples the output
through two flip-flops.

The comparator's behaviour is given below from the decision bench
(strongarm_decision, the comparator in the macro started with node A at
a set offset from vref).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Latch delay after the clock edge, 2 mV to 40 mV offset (ns)
     - 0.40 to 0.56
     - 0.92 to 1.69
     - 0.26 to 0.35
   * - Largest step on node A from a decision or a reset (mV)
     - 0.059
     - 0.043
     - 0.081

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Step
     - clk cycles
     - Action
   * - settle
     - 40
     - filter settles in normal mode, loop open
   * - ring
     - 20
     - 7/8 of B's z- current steered into sum; the residual damping and
       the negative-damping leg make the filter oscillate at its f0
   * - skip
     - one period
     - comparator on; its first rising edge starts the count
   * - count
     - eight periods
     - clk cycles counted over eight comparator periods, about 165 at
       48.6 kHz
   * - done
     - one
     - count is held, done rises one cycle later

A rising comparator edge counts only after the comparator output has
been low for five clk cycles, so a second decision near a crossing is
ignored. A test whose oscillation never reaches the comparator ends
1024 cycles after the comparator is turned on, with count 1023 and done
high. The tester reads 1023 as a failed test. Outside test mode, and
until done, the count is zero.

6 Enable and power-down
=======================

With en low every current source, the bias and the logic header are
off, clk is gated at the pin, the outputs carry only leakage, and
vref_keeper holds sum, node A and node B from a copy of the summer's
follower running on a few nA, so that the input coupling capacitor
keeps the charge it has with en high. The held sum lies 0.7 mV, 2.0 mV
and -0.4 mV from the enabled sum at tt, slow_cold and fast_hot. When en
falls, the enable buffer turns the conveyors' sinks off one stage
before their copy switches, so each output delivers at most 4.7 fC
above its enabled current (br at fast_hot) in a few nanoseconds, beside
53 fC to 131 fC that each next-stage mirror receives anyway as the
output decays (benches/extra/enable_fall.sp, README Section 5). After
en rises the bias starts in about 3 us to 5 us and the output quiescent
currents settle within 1% in the time given in Section 4. After the
first supply-up the macro needs about 0.4 s before its first enable,
while the precharge charges the input coupling capacitor through the
electrode's 1 MOhm (vref_keeper alone, `make powerup` on 2026-12-24).
An enable sooner than that leaves lp and br 9% to 18% off for a few
tenths of a second, while the coupling capacitor charges through the
electrode (`make macro-powerup`, run on the keeper before the hold
replica; README, Section 5).

The figures of this section come from the CI run: enable settling
32.3 us, 45.0 us and 22.7 us, and 64.9 us, 87.3 us and 48.1 us when a
1 uA, 5 kHz tone reached the input while en was low. With en low the
macro draws 118.0 nA at fast_hot with clk running and a 1 uA tone at the
input. Of that, vref_keeper alone draws about 60 nA (`make
keeper-powerdown`, README Section 5).

7 Area
======

The conveyors, bias_gen and test_switch are drawn. The other blocks and
the passives are not, so the passive area is given as drawn device area
from the schematics. The drawn cells are listed below with their area
from the sign-off runs of their own configurations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Plot
   * - do_ccii_s (summer)
     - 16392
     - layout_do_ccii_s.png
   * - do_ccii_lh (low-pass and high-pass, twice)
     - 16123
     - layout_do_ccii_lh.png
   * - do_ccii_b (band-pass)
     - 15420
     - layout_do_ccii_b.png
   * - bias_gen
     - 11100
     - bias_gen.png
   * - test_switch
     - 1652
     - test_switch.png

The five drawn cells of the macro take 76810 um2. The passives take
152195 um2, made up as follows.

.. list-table::
   :header-rows: 1

   * - Passive
     - Devices
     - Area (um2)
   * - R1 and R2
     - 18 rppd units, 10 um by 310.95 um
     - 55971
   * - C1 and C2
     - 30 MIM units of 3.2 pF, 46.19 um square; one C1 unit split into
       36.50 um and 28.28 um squares (2.0 pF and the 1.2 pF kick part)
     - 64004
   * - Cancelling capacitor and its series resistor
     - one MIM unit, 12.9 um square (0.25 pF), and one rppd unit, 1 um
       by 770 um (about 200 kOhm)
     - 936
   * - Miller capacitors
     - 3.5 pF in do_ccii_s, 1 pF in each other conveyor
     - 4333
   * - Miller nulling resistors
     - rppd, 1 um wide
     - 900
   * - Bypass and compensation capacitors
     - vref, hold line, hold buffer's gate (15 pF), logic supply
     - 26051

8 Error model
=============

The error model (model/biquad.py) takes alpha (magnitude and phase),
beta, x impedance and the uncopied x current of each conveyor, the
resistor strings with their well current, the capacitor banks with
their well and wire loads, the node admittances of nodes A and B, and
the admittance of the cancelling capacitor, all measured at the same
corner on the same netlist. It predicts f0 and Q from the determinant of
the node equations, and the band-pass gain and notch from a complex
solve of the four output currents. The model's figures beside the
filter's are given below (the CI run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model / filter
     - slow_cold, model / filter
     - fast_hot, model / filter
   * - f0 (kHz)
     - 48.82 / 48.64
     - 40.52 / 40.33
     - 59.71 / 59.53
   * - Q
     - 2.017 / 2.024
     - 2.073 / 2.089
     - 1.983 / 1.983
   * - Notch (dB)
     - 40.4 / 42.3
     - 34.6 / 33.0
     - 30.8 / 30.9
   * - Band-pass gain at f0 (dB)
     - 0.009 / 0.014
     - 0.210 / 0.214
     - -0.148 / -0.145
   * - Dynamic range at 1 uA peak (dB)
     - 46.7
     - 48.3
     - 44.8

The band-pass output noise is integrated from f0/10 to 10 f0 from an
ngspice .noise run of the filter at the same corner, in which the rppd
units give 4kTR. Over the -3 dB band alone the dynamic range is 55.6 dB,
57.2 dB and 53.7 dB. At tt about half the noise at f0 comes from the
band-pass conveyor and a third from bias_gen. ngspice's transient has
no device noise, so the test mode's noise is not estimated. Over
temperature at tt (0 C to 70 C, make model-temperature at commit
864e6f3) the model follows the filter's f0 within 0.37%. With the
second- and third-order coefficients of each conveyor taken from a tone
at f0, the model gives THD over input level within 1.2 dB of the
transistor figure at 1 uA at the three corners (make model-thd at
commit 8def503; README, Section 5).

9 Plots
=======

The plots below are made by doc/plots.py from the runs named beside
each.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Plot
     - Content and run
   * - responses_tt.png
     - the four output currents against frequency at tt, `make responses`
       at commit 80cee30
   * - bandpass_corners.png
     - the band-pass response at the three corners, the same runs
   * - test_mode_tt.png
     - node A and done during the test sequence at tt, with the
       StrongARM, the CI run at commit d3c0ca6
   * - enable_tt.png
     - the four output currents after en rises at 10 us, tt, the CI run
   * - bp_noise_tt.png
     - the band-pass output noise density at tt, the model bench of the
       CI run
   * - layout_do_ccii_s.png, layout_do_ccii_lh.png, layout_do_ccii_b.png,
       bias_gen.png, test_switch.png
     - the drawn cells, `make pictures`

10 What was run and what was not
================================

Every row of Section 4 was run at the corners given, in one whole
sign-off run. The test mode counts with the StrongARM at every corner
and in each of the three tt samples. Over mismatch at slow_cold and fast_hot the
test mode was not run with the StrongARM. The stretch row dynamic_range
is missed, and two of ten slow_cold samples miss the notch row of the
project. Band-pass f0 is missed with slow transistors at 70 C and with
fast transistors at 0 C, each with its own passives, at both supply
ends (Section 4). The crossings of supply, temperature, transistors and
passives were run outside sign-off and not over mismatch, bp_ac and
br_ac on this release and the other benches before its changes. The
notch at fast_hot_wcs is 29.99 dB. The keeper of this release was not run from a supply
ramp, and no bench runs en high, then low, then high again. The top
level, the passives and the undrawn blocks are not laid out. The open
items are listed in signoff/pending, which CI prints.
