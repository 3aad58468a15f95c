======================================
drystone-biquad design notes
======================================

1 Scope
=======

These notes keep each design failure met while the first transistor
circuit was built, with its cause and its fix. Figures name the run that
gave them. "signoff sim" runs are single benches of
``signoff/biquad.toml`` on the schematic, at the corner given. Block runs
were made outside sign-off on a bench of the block alone, and are not
repeated in CI.

2 Kit behaviour
===============

2.1 Width scaling of bias devices
---------------------------------

A single wide finger does not carry the current that its width predicts.
An nMOS w=16u l=2u on vbn carried 1.9 times the current of four w=4u
devices, and a pMOS w=28.8u on vbp carried 0.85 uA where 3.5 uA was
expected (block runs of bias_gen and iq_source at tt). The threshold of
the kit's devices depends strongly on finger width. Every mirror copy is
therefore built from fingers close to the reference finger (4 um nMOS,
8 um pMOS) with ng, in every cell.

2.2 nMOS output conductance
---------------------------

An nMOS w=4u l=2u carries 1.0 uA at 0.24 V and 1.2 uA at 0.6 V of drain
voltage. The first vcp generator mirrored the core into a 0.6 V drain
and its drop came out 0.28 V to 0.45 V over corners. Its sink is now
cascoded from vcn, and vcn is made from the core alone.

The same effect sets the z+ output conductance of do_ccii (section 4.1)
and the offset of the keeper's hold follower (section 5.2).

2.3 Picoampere devices
----------------------

One element of the vref divider carries 0.5 pA at slow_cold, 14 pA at tt
and 0.5 nA at fast_hot. A device that must be controlled at such a level
cannot be an open-loop n/p pair, because the n and p gate voltages do not
track (section 5.2).

3 Simulator behaviour
=====================

3.1 One analysis with Icarus
----------------------------

The Icarus form of d_cosim (``ivlng``) runs one analysis per ngspice
process, and a second one stops with "This VVP simulation has already
run", also after ``reset``. The test_mode and enable benches need an
operating point or an .ac before their transient. The sequencer is
therefore co-simulated through Verilator (vlnggen), which allows several
analyses in one process. Verilator orders the outputs with the one-bit
ports first and the bus most significant bit first.

3.2 Stalls on clock edges
-------------------------

With 50 ns and 20 ns step limits, test_mode stopped at 8.5 us to
10.5 us, always on a clock edge just after reset, with "timestep too
small" and no node named. The pin nodes en, test and clk carried only
gate charge behind the driver's 200 Ohm. Each digital pin of the
benches now carries the pad's 1 pF, and the co-simulated logic carries
the input loads of its cell netlist (100 fF on clk, 60 fF on rst_n).
That moved the stop but did not remove it. In the whole sign-off run
test_mode still stopped 1.5 ns to 2.3 ns into a clock edge at tt
(38.0 us), at fast_hot (29.0 us) and in the three samples, and ran
through only at slow_cold. On short runs at tt, gmin and rshunt
changes, other bridge delays, a 20 ns step limit and maxord 2 each
moved the stop to another edge or left it where it was. Trap
integration passed the first 42 us at tt but stopped at 39.0 us at
fast_hot. A charge tolerance of 1e-16 C passed the first 42 us at tt,
and its full run was not completed. The cause was not found, and
test_frequency stays open.

3.3 Cost of the test sequence
-----------------------------

ngspice sets trtol to 1 for the whole circuit when it holds an XSPICE
device, and every edge of the 1 MHz clock then costs about 75 time
points. The test sequence of about 650 us took 2 s to 3 s of CPU per
microsecond (reltol 1e-4), beyond the 30 minutes that a run may take.
test_mode now runs at reltol 1e-3, which the count does not need
tighter, and stops when done rises. Restoring trtol 7 with ``set
xtrtol=7`` halved the time points but stalled at 6 us, and was not
kept then. With the clock vertices and the 20 ns step of Section 7.28
test_mode runs at trtol 7 again.

3.4 Scalars between analyses
----------------------------

Each analysis opens a new plot, so a vector made with ``let`` after one
analysis is gone after the next. Values that a later analysis needs are
passed as variables (``set name = "$&vector"``).

4 Conveyor
==========

4.1 Open figures of the first cut
---------------------------------

The do_ccii first cut meets its stability, tracking and supply targets
and misses four of its own budget figures. These come from block runs
at the three corners (ix = 3.6 uA, bias from bias_gen).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Budget
   * - z+ output conductance, 0.4 V to 0.7 V (nS)
     - 133
     - 96
     - 193
     - 15
   * - phase of alpha at 50 kHz, cc = 1 pF (mrad)
     - 6.3
     - 8.5
     - 4.7
     - 3
   * - sigma of z- alpha, 10 seeds at tt (%)
     - 1.09
     -
     -
     - 0.5
   * - supply, ix 3.6 / ix 2 (uA)
     - 14.9 / 8.9
     - 10.4 / 6.3
     - 21.8 / 12.9
     -

The nMOS sink of z+ (l = 2u at 0.2 V) has about 2.5 uS of output
conductance and its l = 0.5u cascode only about 22 of gain. A cascode of
l = 1u only moved 133 nS to 107 nS, so a gain-boosted cascode is the
likely fix. The Miller current of the compensation reaches x but not the
z copies, which gives the alpha phase error. The z- mismatch is set by
the l = 4u nMOS mirror units, and longer units would move the mirror pole
below 20 MHz. In the whole circuit the notch still meets its row at tt
(br_ac, section 6), so these stay open as budget misses.

4.2 Summer phase margin
-----------------------

The summer follower had 49 degrees with cc = 2 pF, because its x node
carries the 11 pF of the source and pad. The summer now has 3 pF and the
other three conveyors 1 pF.

4.3 Systematic offset
---------------------

The follower showed 2 mV to 3.6 mV of systematic x offset. The pMOS load
of the input pair is now at the current density of the x driver
(w = 4u times itail, l = 4u), and the offset is below 0.2 mV.

4.4 Reading the phase margin
----------------------------

The return ratio broken at xs also contains the filter's own loops,
which cross 0 dB near f0. The loop bench reads the phase margin at the
last 0 dB crossing and wraps it into 0 to 360 degrees.

5 Bias, reference and keepers
=============================

5.1 bias_gen
------------

The first core (W/L 24, l = 1u) left its nMOS diode at 67 mV of drain
voltage at fast_hot, below weak-inversion saturation. The core is now
W/L 2 (l = 2u, 4 um fingers). An early draft also deadlocked, because
the vbn source was cascoded by vcp and the vcp sink sat on vbn. The vcp
sink now mirrors the core directly.

The block runs of bias_gen gave the figures below (reference current
through a cascoded vbp copy).

.. list-table::
   :header-rows: 1

   * - Corner
     - start-up (us)
     - supply (uA)
     - power-down leakage (nA)
     - reference against tt
   * - tt
     - 4.06
     - 5.15
     - 0.18
     - 1.00
   * - slow_cold
     - 4.92
     - 3.82
     - 0.01
     - 0.75
   * - fast_hot
     - 3.78
     - 7.16
     - 5.35
     - 1.38

5.2 Hold line offset
--------------------

The first hold buffer of vref_keeper was an open diamond follower
(n and p source followers in series) fed from a second divider. It held
sum 65 mV above vref at tt with en low (signoff sim enable, tt:
V(sum) 0.623 V with en low against 0.557 V with en high). Its devices
ran at about 130 pA, where the n and p gate voltages do not cancel. The
100 nF input capacitor then discharged through the source's 1 MOhm after
enable, and lp and br had not settled after 300 us.

The hold line is now a unity-gain follower of vref itself (an nMOS pair
with a pMOS mirror, tail at four times the divider current). A plain
follower of this kind still held 23 mV high at tt and 26 mV at fast_hot,
because its output pMOS, with about 0.6 V more drain voltage than the
diode, carries about three times the diode's current. The output-side
input device is three times wider, which leaves 3 mV at tt, 2 mV at
fast_hot and 2 mV at slow_cold (block runs of vref_keeper with en low).
With it, enable settles in 40 us at tt (signoff sim enable, tt).

5.3 vref divider current
------------------------

The first vref divider (15 diodes of W/L 0.5) carried 14 pA at tt and
0.4 pA at slow_cold. At slow_cold no operating point of the whole
macro converged (gmin and source stepping failed), and each bench fell
back on a transient operating point of several CPU minutes (signoff
run, bp_ac, br_ac and enable at slow_cold). With 0.4 pA vref was held
by leakage rather than by the divider. The diodes are now W/L 50
(about 40 pA at slow_cold, 1.4 nA at tt, 50 nA at fast_hot) and the
operating point converges directly. The hold follower's tail equals
the divider current; at a third of it, hold sat 19 mV above vref at
slow_cold under the leakage of the held nodes, and lp and br missed
the 1% band after enable. The cost is power-down current: the block
draws about 115 nA at fast_hot with en low, and the macro 176 nA
against the specification's 200 nA (signoff sim powerdown,
fast_hot).

5.4 Operating point with en low
-------------------------------

The precharge flag is a latch. A transient operating point, which
starts from a supply ramp, leaves it set, so the precharge kept
sourcing 1 uA into sum against the keepers and the en-low state was
that of a macro just powered up. The benches that start with en low
set the flag clear with .nodeset and use gmin = 1e-14, because the
default 1 pS per junction is larger than the picoampere currents of
the en-low state at slow_cold. The enable bench then settles in 53 us
at slow_cold, where it missed before with V(sum) 14 mV off.

5.5 Precharge
-------------

The first busy flag of the precharge tripped at 20 nA and then hung at
mid-level drawing 6 uA for 10 ms, because the replica fought the latch.
The replica is now four times the output with a current-limiting
cascode. At fast_hot the power-up kick was lost, and a larger kick
capacitor and a capacitor on busyb fixed it.

5.6 iq_source switch
--------------------

An nMOS power-down switch at the pin lost the current at slow_cold for
pins near 0.6 V, where its gate drive fell under 0.5 V. The switch is a
pMOS on enb between the source and its cascode.

6 Filter
========

6.1 Resistor body capacitance
-----------------------------

The rppd model carries the poly-to-substrate capacitance at its body
terminal. With every unit's body at vss, the body current of the driven
end of R2 entered the x current of B and was copied into node A, and
that of R1 into br. The first whole circuit gave Q = 1.89, a band-pass
gain at f0 of -0.65 dB and a notch of 18.4 dB (schematic, tt). The
units nearest each x end now lie over an n-well tied to the node that
the conveyor follows (3 of 6 units of R1 on node A, 5 of 12 units of R2
on node B). That current then nets to zero at the copied ends and lands
on the capacitor nodes. The notch became 30.5 dB and the gain at f0
-0.09 dB (schematic, tt, before the f0 retune below).

6.2 Notch and distortion at slow_cold
-------------------------------------

The whole sign-off run gives a notch of 28.2 dB at slow_cold against
30 dB, with 46.6 dB at tt and 34.3 dB at fast_hot, and the band-pass
gain at f0 is +0.42 dB there. gA and gB are below 6 nS at slow_cold, so
the floor is set by phase lag in the loop, where the follower crossover
is lowest (0.37 MHz for the summer, 0.95 MHz for B). The harmonics lie
33.9 dB below the fundamental at slow_cold (stretch row, 40 dB). Both
stay open; more follower bandwidth at slow_cold, at the phase margin
that fast_hot leaves (61.7 degrees), is the likely fix.

6.3 f0 centring
---------------

With 327 um resistor units f0 came out at 46.2 kHz at tt, below the
48.6 kHz centre that the corner window needs. The wire and well loads
on the schematic lower f0 by about 5%. The units are now 310.5 um long,
which gives 48.6 kHz (signoff sim bp_ac, tt).

7 Second circuit and drawn cells
================================

The failures below were met while the review of the first circuit was
repaired and the conveyors, bias_gen and test_switch were drawn.

7.1 x-stage headroom at slow_cold
---------------------------------

With R1 on x and vref at 7/15 of 1.08 V, the low-pass conveyor tracked
y to x 15.7% off at vref - 0.15 V, because its x stage sank at most
about 2.7 uA at a bias of 0.75 of typical. The conveyor was split into
three fixed-size variants, and each x stage now carries 1.5 times its
slow_cold peak (4.5 uA in do_ccii_lh for the 2.17 uA low-pass and
high-pass peak). `make tracking` now gives at most 1.81% at slow_cold
and 1.04% to 1.82% at the crossings, with the input tail at 0.108 V or
more (commit c1f11e4, conveyors extracted).

7.2 Summer bandwidth and the slow_cold notch
--------------------------------------------

The summer's follower crossed over near 0.37 MHz with the 11 pF of the
source and pad, and its phase lag in the loop held the slow_cold notch
at 28.2 dB. A 2.5 pF Miller capacitor with a 52 kOhm nulling resistor
raised the notch to 33.7 dB but left too little phase margin at
fast_hot. The summer now has 3.5 pF with a 78 kOhm nulling resistor,
which gives about 70 degrees at fast_hot. With the conveyors extracted
the notch at slow_cold is 36.7 dB, and 29.7 dB to 41.7 dB over ten
mismatch samples (run B, the whole sign-off run at commit 60182bc,
slow_cold). At fast_hot it was 28.9 dB in the same run (Section 7.12
gives the repair).

7.3 vref divider in power-down
------------------------------

The divider that was raised for slow_cold convergence drew about
115 nA at fast_hot with en low and left the macro at 176 nA. Its
elements are now W/L = 25 (half of the first cut's), with the hold
follower's tail mirror at the same size, and the macro draws 127.6 nA at
fast_hot (run B, commit 60182bc, fast_hot, extracted drawn cells).

7.4 z- copy at fast_hot
-----------------------

The drawn conveyors copied z- 1.36% low at fast_hot. The z- diode units
had only 0.217 V of Vgs there, so the diode cascode on vcn kept 15 mV
and ran in triode. The units are now narrower and 6 um long (0.8 um in
lh and s, 0.42 um in b), which raises their Vgs to 0.33 V and gives the
cascode 77 mV (schematic, fast_hot). The z- error at fast_hot is
0.02% in lh and b and 0.11% in s (ccii_alpha on the extracted cells at
commit ae3aa3b), and ccii_alpha is 0.13% at fast_hot in the whole
do_ccii run at commit 60182bc. A diode cascode driven from vcn shifted down, and one with its
gate tied to the units' gates, each failed at another corner. Units of
a quarter width at l = 4u fixed fast_hot too, but raised the z- phase
and the z- spread by about 30%.

7.5 Loop bench operating point
------------------------------

With the new z- units the loop bench found no operating point at tt by
gmin or source stepping, and ngspice's pseudo-transient fallback ended
in a false state (sum at 1.17 V with 0.85 V across the break
inductor). The return ratio then read -35 dB and the post script
refused it. Nodesets at vref on every copy's filter nodes restore the
operating point.

7.6 Changeover switch drop
--------------------------

The 1 um changeover switches of test_switch dropped 102 mV from b7 to
sum at the 1.75 uA peak at slow_cold, above the 0.1 V that leaves
headroom for the movement of sum, while the on-resistance row (taken
between the two peaks) passed. The switches are now 2 um wide, the
drop is 38.6 mV at slow_cold (test_switch run at commit 60182bc,
extracted), and a row (switch_peak_drop) judges it at the peak.

7.7 Layout
----------

The conveyor layout script first carried a size table of its own,
which fell out of date when the summer's compensation changed. The
script now refuses a size that differs from the schematic. The first
conveyor cells were about 30% larger than needed, because every row had
the n-well of the widest pMOS; the wells are now sized for each row.

7.8 Undriven nodes in the comparator and the logic clock gate
-------------------------------------------------------------

The comparator's NOR output latch left its pMOS stack node floating
while both inputs were high (1.21 V at a fast_hot stop), and its tail sat
at 0.48 V in reset, held only by the input pair in weak inversion. The
logic clock gate was a NAND whose stack node was held only by weak or
off devices while clk was low. The latch is now a pair of cross-coupled
inverters with an nMOS pull-down on each side, the tail is precharged to
vdd in reset, and the clock gate is a transmission gate with a hold-down
and an inverter, so every node is driven in both states. With these the
supply bench runs at fast_hot_1v08, fast_hot_wcs and slow_cold_bcs
(make crossings at commit faac083, 111.5, 95.5 and 80.4 uA), where it
had stopped on the first falling clk edge, and test_mode reaches done at
tt. It still stops at 11.0 us at slow_cold_1v32.

7.9 test_mode stops
-------------------

test_mode still stops with "timestep too small" 1.5 ns to 2 ns into a
falling clk edge once the comparator is clocked: at 173.0 us at
fast_hot and 174.5 us at slow_cold (run B, commit 60182bc). The saved state at the stop equals
the state one clock period earlier apart from the slow drift of the
filter nodes, so no floating node was found. A longer co-simulation
delay (1 ns) and slower bridge inputs (1 ns) only moved the stop at
fast_hot from 173.0 us to 169.0 us (signoff sim test_mode at commit
faac083 with each change in a scratch copy).
xtrtol at 7 stopped the run at 6 us, and only 1 lets tt through.

A reduced deck holds the stop in about a minute instead of ten: the
logic_supply, cmp_clock_gate and strongarm cells of the fast_hot run, node
A as an 80 mV sine about vref, and the sequencer co-simulated as in
test_mode. It stops at 169 us or 170 us, 1.5 ns to 2 ns into a falling
clk edge, as the whole macro does. With the comparator clock enabled from
reset it stops at 6.0 us. With the co-simulated sequencer left out and its
pins tied through 2 kOhm, the transient still stops on a clk edge at
10.5 us with trtol at 7 (the value ngspice uses without XSPICE devices),
so the co-simulation is not the cause. A 1 GOhm leak from every node of
the three cells to vss, and rshunt, left the stop where it was, so no
floating node is involved.

Floating-point traps and a record of each Newton iterate at the failing
step (10.5039 us, a 1.5 ns step across the clk edge) show the order. The
clock path's first inverter in logic_supply is at its switching point at
the start of the step. In one iteration its output (clkgb) goes to
-1.5 V, then the comparator clock, the comparator's tail and its inner
nodes leave the rails, and an inner node of a PSP device reaches 1e15 V.
Only then does the PSP model return NaN. The NaN stays in the solution
vector, so every retry with a smaller step starts from it and fails,
which gives the "timestep too small" with the step at the minimum
divided by 8. The PSP devices through OSDI have no voltage limiting, so
an iterate that crosses a high-gain logic chain in one step is not held
back. The stop needs the comparator to have switched at least once.
Changes to the comparator (no tail precharge, an inverter pair after the
output latch, a stronger latch), trapezoidal integration, first-order
Gear, reltol at 1e-4 and KLU each moved the stop to another clock edge or
another corner, and none ran to done at all three corners of the
reduced deck. test_frequency stays open at slow_cold and fast_hot (runs
of 2026-12-25 in a scratch folder, not kept).

In run D two of the three tt samples ran the whole 400 us without a
count: node A was 12 mV to 17 mV peak when the comparator clock started
and grew with a time constant near 180 us, against the 50 us of the
plan, so the comparator's offset hid it. With the negative-damping leg's
tail at 0.385 uA in place of 0.23 uA, node A reached 52 mV by 150 us and
one sample counted (0.47%), but the nominal run and the other two
samples stopped with "timestep too small", and in the counted sample
node A reached 230 mV. The change was not kept.
The run first stopped when done crossed half the supply, which left
done at 0.61 V, below the count script's logic level. It now stops at
0.9 of the supply.

7.10 Planted faults on a drawn cell
-----------------------------------

Once bias_gen was simulated from its extraction, the start-up fault
that patched only its schematic no longer changed the macro's netlist,
and the whole run reported it as not caught. A layout-only patch is
refused by the extraction, because LVS no longer matches. The fault now
patches the schematic and the layout alike, as a slip carried from one
to the other would be, and the power-down current rises to 19.8 uA.
The first CI run on a clean clone still missed it, because the fault's
copy kept the GDS built before the patch. The fault entry now rebuilds
the copy's layout (make layout).

7.11 Loop bench operating point at the crossings
------------------------------------------------

The nodesets of the loop bench were fixed at 0.55 V, the vref of 1.2 V.
At slow_cold_1v32 and slow_cold_bcs the operating point again fell to
the transient fallback and a false state. The nodesets now follow the
supply's vref, and the operating point converges directly at every
corner and crossing. Nodesets on the capacitor nodes as well failed
again at slow_cold.

7.12 Notch at fast_hot
----------------------

The error model showed that the notch residual at fast_hot comes mostly
from the current into the capacitance on x of L (its 1 pF Miller
capacitor, cascode drains and wiring), which L's z+ copy to br does not
carry. With that term set to zero the model's notch at fast_hot rose
from 28.6 dB to 45.8 dB. H's x is a low-impedance node at vref, so a
capacitor from node A into x of H draws the same kind of current and H
copies it to br with the opposite sign. The capacitor's value trades
slow_cold against fast_hot, since the residual left by the other
conveyors changes sign between them (br_ac, signoff sim on 2026-12-25
in a scratch branch from commit 27f044e, with the resistor unit at
310.1 um, 311.0 um and 312.0 um for the three values, extracted
conveyors, bias_gen and test_switch).

.. list-table::
   :header-rows: 1

   * - Capacitor
     - tt (dB)
     - slow_cold (dB)
     - fast_hot (dB)
     - slow_cold, 10 samples (dB)
   * - none (run B)
     - 36.2
     - 36.7
     - 28.9
     - 29.7 to 41.7, one under 30
   * - 0.45 pF
     - 59.1
     - 30.7
     - 33.1
     - not run
   * - 0.36 pF
     - 46.1
     - 31.6
     - 32.2
     - 27.0 to 34.1, four under 30
   * - 0.25 pF
     - 41.4
     - 33.1
     - 31.0
     - 27.9 to 36.0, one under 30

0.25 pF is used. It also loads node A, so the resistor unit went from
312.3 um to 311.1 um to keep f0 centred. The slow_cold mismatch row is
limited by the spread of the z copies (ccii_alpha_mismatch) and stays
listed.

7.13 Test count without an oscillation
--------------------------------------

The saturation timer of the sequencer ran only after the second
comparator edge, so a test whose oscillator never started left done low
for ever. The timer now runs from the start of the comparator clock,
and the test ends with count 1023 after 1024 cycles. A single wrong
comparator decision at a crossing added a rising edge and halved the
count. A rising edge now counts only after the comparator has been low
for five clk cycles, which rejects the extra edge at either crossing
(counter_sim, cases chatter_*).

7.14 Error model
----------------

The first model read Q = 2.17 against 2.03 at tt, and a notch of
20.8 dB against 36.2 dB. The z stages copy the x driver's current but
not the current into the capacitance on x (about 1.1 pF in B and L),
which in the filter sits across R2 and R1. It is now a term of its own
(gamma), measured with y driven and x open, and the model reads 2.024
and 35.3 dB. At 0 C and 10 C the bench first failed with missing
figures, because ngspice's notes on stderr landed inside the printed
numbers; stderr now goes to a file of its own, which is checked for
errors. .noise stops with "no data saved for Noise analysis" when the
deck has a save line, so the filter deck has none.

7.15 Counter flow
-----------------

The inputs have a minimum delay of 0 while the clock tree adds 0.15 ns
to 0.35 ns of latency, so the flow puts a delay cell on test and rst_n
to mend hold. Fill cells are placed after routing, so check_drc runs
again on the final layout.

7.16 Continuous-time test comparator
------------------------------------

The clocked comparator was the trigger of the test_mode stops of
Section 7.9. Its latch and its clock gate switched on every clk edge,
and the stop needed the comparator to have decided at least once. The
oscillation crosses vref only twice in 20 us, so a clocked decision
every microsecond was never needed. The StrongARM latch and its clock
gate are replaced by test_comparator, a two-stage amplifier with a
0.23 uA first stage and an output inverter, powered only while the
sequencer counts. The sequencer already sampled cmp through two
flip-flops, and its five-cycle low filter rejects chatter at a crossing,
so the logic is unchanged apart from the comments. Nothing analog is
clocked now, and no kickback reaches node A. With it, test_mode ran to
done at tt, slow_cold and fast_hot (`signoff sim signoff/biquad.toml
test_mode` on 2026-12-25, working copy of commit 4d5b0b3 with the new
comparator): 0.24% at tt and 0.36% at fast_hot. At slow_cold the
oscillation was still too small when the 400 us of the run ended, and
in one tt sample node A sat 6.8 mV above vref, so the 2 mV to 15 mV
oscillation around it reached the comparator only after 300 us.

7.17 Start of the test oscillation
----------------------------------

The oscillation grew from the small kick of the changeover, with a time
constant of 120 us to 200 us at tt and slow_cold instead of the 50 us of
the plan. A stronger negative-damping leg is not the cure: the leg
saturates at its tail current, so a larger tail raises the amplitude as
much as the growth rate. With the tail at 0.46 uA node A reached 250 mV
at tt and 310 mV at fast_hot, and the count was 2.0% and 6.0% off
(`signoff sim` at tt and fast_hot, scratch copy, not kept).

The oscillation now starts at a defined amplitude. The tenth C1 unit is
split, and its 1.2 pF part has its lower plate on the loop-close line
of test_switch, which is driven to vss outside test mode. When the loop
closes, that line steps to vdd and node A moves by about 40 mV. Node A
was then 84 mV, 143 mV and 227 mV peak during the count at slow_cold, tt
and fast_hot (`signoff sim signoff/biquad.toml test_mode` at the three
corners with three samples each, working copy of commit 4d5b0b3 with
this release's circuit and a settle step of 60 cycles). Node A keeps the same
capacitance, so f0 is unchanged. With the kick the ring step needs only
20 clk cycles in place of 100. Node A lay within 2 mV of its final level
about 35 us after en at tt and slow_cold, so the settle step went from
60 to 40 cycles as well. The sequencer skips one period before the
count in place of two: a rise counts only after five low cycles, so the
comparator's first rise after it is turned on is already a real
crossing. Together these cut about a third of the simulated time of a
test_mode run. The counter bench's case stall_9 (nine periods, then
none) now ends in a valid count, and stall_8 is the stall case at the
boundary.

7.18 Hold level from a replica of the summer
--------------------------------------------

The single-stage hold follower sat 9.9 mV above vref at slow_cold, where
the 6.5 pA that the held nodes leak was a third of its tail current. The
summer itself sits within 0.5 mV of vref at every corner, so the step at
enable came almost wholly from the hold buffer. The buffer is now a copy
of the summer's follower (the same pair and load devices, a driver at
eight times the pair current) with a second gain stage, which divides
the leakage by the first stage's gain. It holds sum 2.8 mV above its
enabled level at slow_cold, 1.1 mV at tt and 0.2 mV below it at fast_hot,
and the residual at br after enable is -0.10% at slow_cold against
-0.37% before (`signoff sim signoff/biquad.toml enable`, working copy of
commit a8a30bd). It runs on 1/200 to 1/60000 of the summer's current,
so it follows the summer's systematic offset only within a few mV, and
its mismatch is its own.

The first cut let a tone at sum swing the driver's gate, and the
powerdown run read 256.6 nA at fast_hot. A 10 pF capacitor from the
driver's gate to vdd keeps the gate still and sets the dominant pole
(50 degrees of margin at fast_hot), and powerdown reads 139.3 nA. A
0.5 um by 0.13 um clamp on that gate leaked enough at fast_hot to hold
the line 4.2 mV low; a 0.3 um by 2 um clamp does not. vref is 3.8 mV
lower with en high than with en low at slow_cold and moves only 0.44 mV
within the run, so the step is measured inside the run (hold_step_mv)
and not between two operating points. One mismatch sample had no en-low
operating point until the benches gave the hold line a starting value.

7.19 THD record of the error model
----------------------------------

The first weakly nonlinear model took each conveyor's coefficients from
dc sweeps and read 9 dB to 11 dB less THD at 1 uA than filter_tran. At
f0 the conveyors make far more second harmonic than their dc sweeps
show: the summer's y-to-x error at 2 f0 is 3.4 times its dc fit, and its
z+ copy misses a nonlinear part of the compensation current. The
coefficients now come from a tone at f0 on each conveyor as it is loaded
in the filter, and the model lands within 1.2 dB of filter_tran at the
three corners (`make model-thd` at commit 8def503). The first sweep deck,
with abstol at 1e-15 and vntol at 1e-9, found no operating point in ten
minutes; 1e-14 and 1e-8 converge in about a minute.

7.20 f0 centring after the test-count changes
---------------------------------------------

With the comparator, the kick capacitor and the hold replica in place,
f0 was 40.305 kHz at slow_cold and 59.489 kHz at fast_hot, 0.76% and
0.85% inside the window. The resistor unit went from 311.1 um to
310.95 um, which gives 40.322 kHz and 59.518 kHz, 0.80% inside at both
ends (`signoff sim signoff/biquad.toml bp_ac` at the three corners,
working copy of commit 0adcb58).

7.21 Power-up of the whole macro
--------------------------------

The macro was run from an all-zero supply ramp of 10 us, once with en
tied to the supply and once with en raised 30 us later
(`make macro-powerup`). The bias, vref and the precharge flag start at
every corner, and band-pass and high-pass settle within 1% 23 us to
45 us after en. Low-pass and band-reject do not: they carry the charge
current of the empty 100 nF input coupling capacitor (about 0.5 uA to
0.6 uA through the electrode's 1 MOhm), because the precharge runs only
while en is low, and they end the record 9% to 18% off. With the 100 ms
time constant of the coupling they need an estimated 0.2 s to 0.3 s to
come within 1% (not simulated). The macro cannot mend this, and the
datasheet's wait of about 0.4 s with en low after supply-up covers it.
These runs were made on the keeper as it stood before the hold replica
(tt and slow_cold) and with two leakage changes of its own (fast_hot);
the keeper of this release was not run from a supply ramp.

The co-simulated logic's en-high operating point reports 91.6 uA at tt
against 86.9 uA after a 20 us transient, so the deck takes its steady
supply current from the transient. The cause was not traced.

7.22 Operating points with the hold buffer off
----------------------------------------------

With en high the hold buffer is off, and its output line is held only by
leakage. In the first whole run with the replica, one slow_cold mismatch
sample of br_ac found no operating point (ngspice's transient fallback
failed too), so notch_mismatch_slow_cold was not measured (CI on a clean
clone at commit 7effa01). br_ac now gives the line a starting value at
the vref ratio, as the benches with en low already did, and all ten
samples are measured. The same starting value in bp_ac made the planted
copy-ratio fault find no operating point at slow_cold, and its transient
fallback ran for more than 15 minutes, so bp_ac has none. Driving the
line while en is high was not done: parked on vref it moved vref by up
to 22 mV, and parked on vss it would pull sum, A and B down through the
keepers when en falls, until the buffer has come up.

7.23 Hold buffer and precharge loop margins
-------------------------------------------

The keeper_loop bench opens each loop of vref_keeper at a 0 V probe in
front of its sensing gate, inside the shipped macro with en low, and
combines a voltage and a current injection at the probe (Middlebrook's
double injection). The hold buffer runs with the precharge flag clear.
The precharge regulator runs with the flag set, once with the charge
current at its start (vref across the source's 1 MOhm) and once at
10 nA, near the end of the charge. An operating point holds neither the
set flag nor the hold driver off, because the hold buffer takes the
charge current and the flag falls, so these runs park the flag and the
driver's gate at vdd through 1 Ohm, as they stand in the first
milliseconds after supply-up.

The hold loop's dominant pole is on the driver's gate. Its second pole
is at hold, where the source's 1 MOhm meets about 110 pF of sum, A and B
(near 1.5 kHz at every corner). At fast_hot the bias is high enough that
the loop crossed over beside that pole, with 48.9 degrees at 1.48 kHz
(keeper_loop at commit 4affc15, fast_hot). At slow_cold the coupling
capacitor is the load up to the crossover (0.1 Hz), so the order of the
poles turns round and the gate capacitor becomes the second pole. The
attempts are listed in the table below, which gives the hold margin at
each corner (keeper_loop, signoff sim at the corner).

.. list-table::
   :header-rows: 1

   * - Hold buffer
     - tt (deg)
     - slow_cold (deg)
     - fast_hot (deg)
   * - 10 pF gate capacitor, driver at 8 times the pair current
     - 113.7
     - 76.9
     - 48.9
   * - 25 pF, driver at 8 times
     - not run
     - 60.7
     - 66.0
   * - 10 pF, driver at 4 times
     - not run
     - 81.0
     - 63.9
   * - 15 pF, driver at 4 times (kept)
     - 102.7
     - 76.5
     - 71.2

A larger gate capacitor alone traded slow_cold against fast_hot. Half
the driver current lowers the second stage's transconductance, which
moves the crossover down at both ends. The driver is half as wide as
well, so its current density and the replica's systematic offset are
unchanged, and it sinks with two units instead of four. The kept circuit
crosses over at 659 Hz at fast_hot and at 0.050 Hz at slow_cold
(commit c1544d2). With it, enable settles in 32.1 us and enable_tone
in 65.0 us at tt, the hold step is -0.89 mV, and powerdown reads 5.19 nA
at tt (`signoff sim signoff/biquad.toml enable enable_tone powerdown
--corner tt`, commit c1544d2), and powerdown reads 116.9 nA at fast_hot
(same commit). At commit 0020c21 enable settles in 40.1 us at slow_cold
with a hold step of 1.45 mV, and in 22.5 us at fast_hot with -2.90 mV,
against -2.73 mV with the earlier driver in the same deck.

The precharge regulator has 82.1, 67.5 and 92.9 degrees at the start of
the charge at tt, slow_cold and fast_hot, crossing over near 1.4 MHz, and
103 to 108 degrees at 10 nA (commit c1544d2). It needed no change.

Below about 1 Hz both return ratios turn negative. vref moves by 1.3% of
a dc step at sum at tt, and through the divider's high impedance this
closes a second path to each amplifier's vref input. With vref driven
from a source both ratios stay positive down to dc, and above 1 Hz they
are unchanged, so the margins are read at the crossover as they are.

7.24 Output charge when en falls
--------------------------------

Every output current rose for a few nanoseconds when en fell. A run
with en falling at 1 us and 0.2 ns steps (benches/extra/enable_fall.sp
through scripts/run_extra.sh, extracted conveyors, commit c1544d2) gave
the charge above the enabled current that reaches each next-stage
mirror, listed in the table below with the peak current and the whole
charge that reaches the mirror after the fall.

.. list-table::
   :header-rows: 1

   * - Corner
     - br peak (uA)
     - br excess (fC)
     - lp and hp excess (fC)
     - bp excess (fC)
     - br after the fall (fC)
   * - tt
     - 4.86 from 3.64
     - 5.39
     - 3.05 and 3.12
     - 0.15
     - 141
   * - slow_cold
     - 2.84 from 2.72
     - 0.34
     - 2.65 and 2.70
     - 0.10
     - 121
   * - fast_hot
     - 7.20 from 4.85
     - 10.39
     - 3.22 and 3.37
     - 0.16
     - 155

enb_a rose about 1.3 ns before en_a fell. The conveyors' power-down
clamps on enb pull the gates of the nMOS sinks to vss (cgp of z+ fell
from 0.28 V to 0.01 V within 2 ns in the fast_hot run, and nd of z- is
clamped the same way), while the pMOS copies and quiescent sources still
conducted, so the pin current rose. At br the z+ pMOS copies of L and H
then added more. When en_a fell, XMoffg lifted the driver's gate g, and
through the copy's gate capacitance it lifted the node behind the
opened series switch (psp) from 1.28 V to 1.49 V at fast_hot. That
charge left through the copy into br for about 5 ns.

Wider devices on the falling-en edge of the enable buffers in
logic_supply (4 um pMOS into enb_a and 2 um nMOS into en_a) sharpened
both edges, and br fell only to 7.98 fC at fast_hot, with lp and hp at
3.63 fC and 3.81 fC. The lift of psp was then the whole spike. The
buffer now has three stages, so en_a falls one stage before enb_a rises
and g is lifted while the series switches still tie psp to vdd. The
charges are listed in the table below (the same deck at each corner,
working copy of commit e0805e7 with the three-stage buffer).

.. list-table::
   :header-rows: 1

   * - Corner
     - br peak (uA)
     - br excess (fC)
     - lp and hp excess (fC)
     - bp excess (fC)
     - br after the fall (fC)
   * - tt
     - 4.21 from 3.64
     - 1.95
     - 3.28 and 3.38
     - 0.12
     - 121
   * - slow_cold
     - 3.07 from 2.72
     - 0.10
     - 2.87 and 2.92
     - 0.10
     - 107
   * - fast_hot
     - 6.19 from 4.85
     - 4.48
     - 3.59 and 3.81
     - 0.12
     - 131

Now lp and hp rise while their z- sinks are off and the quiescent
sources wait for enb_a, to 12.1 uA from 7.0 uA at fast_hot, for 0.5 ns
at half height. The next stage's mirror sees at most 4.5 fC above its
enabled current at any pin (br at fast_hot, 3.4 ns at half height),
against 53 fC to 131 fC that reaches it after every en fall as the
output decays. With en low the third stage's
nMOS adds its leakage to the power-down current.
The three-stage buffer raises powerdown at fast_hot to 118.3 nA. With it
enable settles in 32.1 us, enable_tone in 65.0 us and supply reads
87.3 uA at tt (`signoff sim`, working copy of commit e0805e7 with the
buffer).

7.25 Follower loops in the shipped core
---------------------------------------

The loop bench ran on a copy of the filter network that no longer
matched the core: the resistor unit of an earlier f0 centring, no
cancelling capacitor on x of H, resistor bodies at vss, and no keeper,
test switch or comparator. Each follower is now probed inside
biquad_core by a 0 V source between x and xs (Vloop_s, Vloop_b, Vloop_l
and Vloop_h), and the bench opens one loop at a time by Tian's double
injection: one ac run with 1 V in series at the probe and one with 1 A
into the xs side. Both sides of the break stay loaded as in the
product.

The first run on the shipped core gave the margins below (`signoff sim
signoff/biquad.toml loop`, deck and core of commit 38dd795).

.. list-table::
   :header-rows: 1

   * - Follower
     - tt (deg)
     - slow_cold (deg)
     - fast_hot (deg)
   * - summer
     - 77.2
     - 84.3
     - 70.4
   * - band-pass
     - 65.4
     - 68.7
     - 61.6
   * - low-pass
     - 74.5
     - 77.6
     - 70.1
   * - high-pass
     - 68.2
     - 74.6
     - 58.1

The high-pass follower missed 60 degrees at fast_hot. Its x is hx,
which carries the 0.25 pF cancelling capacitor from node A (Section
7.12), and node A is an ac ground at the crossover near 4.5 MHz. With
the capacitor left out the margin was 69.4 degrees. A 200 kOhm rppd
resistor in series with the capacitor (w = 1 um, l = 770 um) hides it
above about 3 MHz and turns the cancelling current by only about 0.9
degrees at f0. With 100 kOhm the margin was 63.1 degrees, with 200 kOhm
66.1 and with 400 kOhm 65.7, and the resistor's body at vss or at node A
made no difference (scratch runs of the high-pass loop alone at
fast_hot). The notch went from 30.94 dB to 30.85 dB at fast_hot and from
33.02 dB to 33.13 dB at slow_cold (br_ac, working copy of commit
b8533e4, and the same deck without the resistor). Over the ten
slow_cold mismatch samples it is 29.47 dB to 42.69 dB with one sample
under 30 dB, as before (br_ac at commit 5be57ed).

The probe sources change the path of the operating-point search. With
the probes alone, bp_ac at slow_cold fell back on the transient
operating point (70.8 s of CPU against 25.1 s for the same deck without
them, f0 unchanged at 40.322 kHz). With the series resistor as well it
converged by gmin stepping again (20.9 s). The loop bench repeats the
operating point in each of its eight ac runs, and at slow_cold each one
fell back on the transient operating point (8 min 44 s in all) until the
filter nodes and the four xs nodes were started at vref.

With the probes and the resistor together, enable and enable_tone at
slow_cold fell back on the transient operating point as well (139 s and
176 s of CPU against 53 s and 96 s on the core without either), though
each change alone did not. The model bench took 402 s at slow_cold
against 194 s in the CI run at commit 66e68aa, because its filter deck
fell back in each of its analyses. These three decks now start the filter nodes at
vref in the same way, and then converge by gmin stepping: enable in
59 s with a settling time of 45.20 us against 45.19 us, enable_tone in
102 s, and the model bench in 52 s with the same figures. enable at
fast_hot is unchanged at 49 s. bp_ac and filter_tran at slow_cold, br_ac
at the three corners, powerdown at fast_hot and supply at tt converge
by gmin stepping without it, and so do the four slow_cold mismatch
samples of enable (settling 38.1 us to 46.6 us). test_mode, the other
mismatch samples and the crossings were not checked.

The margins with the resistor in place are given below (`signoff sim
signoff/biquad.toml loop`, commit 327f2d7 at tt and commit 56a3fc5 at
slow_cold and fast_hot, which carry the same circuit and deck). The
band-pass follower at fast_hot has the least margin.

.. list-table::
   :header-rows: 1

   * - Follower
     - tt (deg)
     - slow_cold (deg)
     - fast_hot (deg)
   * - summer
     - 77.2
     - 84.4
     - 70.5
   * - band-pass
     - 65.4
     - 68.7
     - 61.6
   * - low-pass
     - 74.5
     - 77.7
     - 70.2
   * - high-pass
     - 73.9
     - 77.6
     - 66.1

7.26 Bias start-up in the macro
-------------------------------

bias_start loaded bias_gen with four quiescent sources at the first
cut's currents (3.6, 3.6, 2 and 2 uA against 4.5, 4.5, 2.5 and 4 uA) and
the rest of the macro as gate area on each line. It now runs the whole
macro and reads the reference current through a copy on the macro's vbn
line. A deck with two macros, one for each case, ended in a
segmentation fault after the operating point, with a warning of a
duplicate value in the second co-simulated sequencer. The enable step
and the 1 ms supply ramp are therefore two transients of one macro in
turn. The two supply dips of the block bench (to 0.85 V and to 0 V for
10 us) are no longer run.

In the enable case a bias that never starts settles at the leakage
level, and the old script took that level as its reference, so the case
read as settled. The script now takes a final reference current under
0.1 uA as not started.

The macro runs give the start-up times below (`signoff sim
signoff/biquad.toml bias_start`, deck of commit f24de60). In the ramp
case the reference current follows the supply and lies within 1% of its
final value when the ramp ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (uA)
     - Enable step (us)
     - Supply ramp (us)
   * - tt
     - 1.214
     - 2.95
     - 0
   * - slow_cold
     - 0.832
     - 3.92
     - 0
   * - fast_hot
     - 1.760
     - 2.29
     - 0

7.27 StrongARM comparator in the test count
-------------------------------------------

The clocked StrongARM comparator is back in the macro in place of the
continuous-time comparator of Section 7.16. Latch and clock gate are
those of Section 7.8, and the gate passes clk only while the
sequencer's cmp_clk_en is high.

The first whole test_mode run with it at tt (attempt 2 of Section 7.28)
read a count of 159, 3.45% off, while node A itself crossed vref every
20.49 us, 0.35% from the small-signal f0. The output latch keeps its
last state while its clock is off. It held low, the first decision
after the clock started was high, and the sequencer took that for a
crossing and restarted the count there instead of at a crossing, so the
eight counted rises spanned less than eight periods. The continuous-time
comparator's output was high while it was off, which the skip of one
period in Section 7.17 relied on. The StrongARM now holds out high
while enable is low (an inverter and one nMOS on outb), so the first
counted rise is a real crossing again, and the sequencer is unchanged.

A decision leaves a step of 0.04 mV to 0.08 mV on node A, which is
0.04% to 0.06% of the node A amplitude during the count and well inside
the 0.3% of the error budget. The decision bench (strongarm_decision)
runs the comparator in the macro from operating points with node A set
about 2 mV, 10 mV and 40 mV above and below vref, by a dc current into
the summing node. Every decision was right at the three corners. The
latch delay runs from the comparator clock at half the supply to the
first of ia and ib at half the supply, and the step is the larger of
those across the first decision and across the reset that follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offsets reached (mV)
     - Latch delay (ns)
     - Step on node A (mV)
   * - tt
     - +2.4, -1.9, +10.8, -10.3, +42.4, -41.9
     - 0.40 to 0.56
     - 0.056 to 0.060
   * - slow_cold
     - +2.6, -2.0, +11.8, -11.3, +46.4, -45.9
     - 0.92 to 1.73
     - 0.041 to 0.043
   * - fast_hot
     - +2.1, -1.7, +9.8, -9.3, +38.4, -38.0
     - 0.26 to 0.35
     - 0.078 to 0.081

The table is from `signoff sim signoff/biquad.toml strongarm_decision`
at each corner on the working copy of commit 3d3312f.

7.28 Comparator clock edges in the simulation
---------------------------------------------

With the StrongARM clocked, test_mode again stopped with "timestep too
small" (124.5 us at tt, `signoff sim` at commit 8a8054c), as in
Section 7.9. The reduced deck of that section is kept as
benches/extra/comparator_edges.sp (run with scripts/run_extra.sh). It
holds logic_supply, cmp_clock_gate, strongarm and the co-simulated
sequencer, and node A is 32 pF driven to an 80 mV sine about vref
through 3.2 pF. With the pulse clock of the benches it stopped at
129.5 us at tt, 72.0 us at fast_hot and 87.5 us at slow_cold, 0.4 to
0.8 minutes into the run. Only how the edges are simulated was changed,
never the cells, in the attempts below (`signoff sim` and
scripts/run_extra.sh on working copies of commits 8a8054c to aca7b3c,
the corners one at a time, no mismatch samples).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reduced deck
     - Whole test_mode
   * - (1) clk as a repeated PWL with a vertex every 0.5 ns through each
       5 ns edge and 2 ns past it, so that every vertex is a breakpoint
       and the steps across the edges stay short
     - done at tt and fast_hot, stopped at 87.5 us at slow_cold; with a
       vertex every 0.25 ns it stopped there too
     - stopped at 106.5 us at tt
   * - (2) as (1), with the step held to 20 ns through the whole run
     - done at tt, slow_cold and fast_hot (1.8 CPU minutes each)
     - done at tt (13.3 CPU minutes, count 159 before the change of
       Section 7.27)
   * - (3) as (2), with trtol back at 7 (``set xtrtol=7``)
     - done at slow_cold (1.4 CPU minutes)
     - done at tt (0.30%, 9.8 CPU minutes) and fast_hot (0.28%,
       8.7 CPU minutes), stopped at 251.5 us at slow_cold, 12.3 CPU
       minutes in and about 40 us before done; of three tt samples, two
       read 0.17% and 0.35% and one stopped at 194.5 us

The stops of (1) came at the first step after a breakpoint, not inside
the edge. Three more vertices at 5 ns, 2 ns and 1 ns before each edge,
where the clock is still flat, moved the stops to those vertices
(85.5 us at slow_cold and 108.5 us at tt on the reduced deck). A limit
of 100 Newton iterations per step (itl4) left the stop at 87.5 us.
Coarser edges with (3), a vertex every 1 ns and a 40 ns step, stopped
the reduced deck at 163.5 us at slow_cold. test_mode keeps (3).

Wire loads as they would be drawn (0.5 fF on each inner node of the
StrongARM and its clock gate, 1 fF on oa, ob and the comparator clock)
were tried on a scratch copy of commit 1a75cf2 and not kept. With the
pulse clock the reduced deck then ran to done at tt but stopped at
75.5 us at slow_cold and 219.5 us at fast_hot, and with test_mode's
clock the whole run at slow_cold stopped at 139.5 us.

Each test_mode run still takes 9 to 12 CPU minutes against the 6 that
were aimed for. The run holds about 210 time points per clock period,
140 of them on the two edges, at about 11 ms each. KLU in place of the
default solver saved nothing on the reduced deck.

test_mode prints the largest step at a comparator clock edge on node A
over the counted periods (kickback_mv, and kickback_pct of the node A
peak). At tt it is 0.054 mV (0.039%). At fast_hot it is 0.77 mV
(0.35%), but most edges there show 0.06 mV as well, and the few larger
steps come near the positive peaks of node A, alternate in sign from
one edge to the next and stay under the 0.8 mV that reltol 1e-3 allows
on a node at 0.79 V. In the second tt sample one edge of 329 shows
0.91 mV (0.54%) and every other one 0.061 mV or less. The decision
bench at reltol 1e-4 reads at most 0.081 mV at fast_hot, so the large
steps are taken for the solver's tolerance and not for kickback, and
test_mode's kickback_pct is a bound only where it is small.

7.29 Planted clock-gate fault with the StrongARM
------------------------------------------------

The planted fault clk_ungated lets clkg follow clk while en is low.
With the StrongARM in the macro its powerdown run stops with "timestep
too small" (trouble with node en) at 17.5 us at fast_hot, 4.8 us at tt
and 7.0 us at slow_cold, and so gives no current (`signoff sim
signoff/biquad.toml powerdown` on a scratch copy of commit 3d3312f with
the patch applied). clkg is the clock input of cmp_clock_gate, whose
supply vddl is switched off while en is low. The continuous-time
comparator had no clock input, and the fault left the open items with
it (commit 7d1f1e7). The
clock vertices and the 20 ns step of test_mode moved the stop to
8.5 us at fast_hot. Without the fault, powerdown runs and reads 5.95 nA
at tt, and supply reads 87.3 uA at tt (working copy of commit
aca7b3c).


7.30 Enable edge of the merged macro
------------------------------------

The first CI run after the StrongARM, the follower probes and the
three-stage enable buffer came together (commit a0d7847) failed where
none of the three had failed alone. test_mode at tt stopped 1.3 us after
en rose, supply read 91.7 uA at tt from an operating point found only
by the transient search, strongarm_decision at tt started two of its
runs from false states (node A 316 mV below vref where 40 mV above was
set), and bias_start stopped at 20 us at tt. The third enable stage
pulled enb_a down through a 0.3 um nMOS into the enb gates of every
conveyor and iq_source, so enb_a fell slowly after en rose. With the
two-stage buffer of the release before, test_mode ran past the stop
and supply, strongarm_decision, bias_start and test_mode at tt all
passed (signoff sim at tt on the working copy of commit a0d7847).

That nMOS is now 1 um wide, and the en-fall order of Section 7.24 is
kept. At tt test_mode counts 164 (0.30%), supply reads 87.3 uA,
bias_start 2.95 us and every decision of strongarm_decision is right
with at most 0.059 mV on node A. The charge above the enabled current
at en fall is 4.72 fC at br at fast_hot and 2.17 fC at tt (3.8 fC and
3.4 fC at hp), and powerdown at fast_hot reads 118.0 nA, 0.8 nA more
(benches/extra/enable_fall.sp through scripts/run_extra.sh and
`signoff sim powerdown`, circuit of commit 6c2d86d).

7.31 Cost of the whole run
--------------------------

With the StrongARM each test_mode run takes 7.6 to 14.2 CPU minutes
in the CI run at commit d3c0ca6 (Section 7.28), and the six runs of
the rows take 65.0 of the 142.3 CPU minutes of `.ci/run`. The following were tried to cut it, each with
its result.

1. A clock vertex every 1 ns through each edge in place of 0.5 ns
   (working copy of commit a0d7847 with the two-stage enable buffer).
   The tt run was 17% cheaper but counted 163 (0.91%), and the runs at
   fast_hot and in two of three tt samples stopped at 70 us, 163 us and
   230 us. Not kept.
2. KLU in place of the default solver. supply at tt took 154 s against
   231 s (operating point 14 s against 40 s, transient 140 s against
   190 s) with the same current, but powerdown and filter_tran took as
   long as before, test_mode gained nothing (Section 7.28), and the loop
   bench warned of singular matrices and took 330 s at slow_cold.
   Not kept.
3. Start values at vref on the filter and follower nodes in bp_ac,
   br_ac, filter_tran and strongarm_decision, against the operating
   points that fall to the transient search at slow_cold. Five of the
   eleven br_ac runs at slow_cold still fell back, the nominal one among
   them, which had not before. Not kept in bp_ac, br_ac and filter_tran.
   strongarm_decision keeps them, because in the CI run at commit
   6c2d86d three of its six operating points at slow_cold came from the
   transient search with node A 400 mV to 470 mV below vref, and its
   kickback row failed on them. With the start values every offset is
   reached at the three corners.
4. filter_tran with its step capped at 1/200 of the tone period in
   place of 1/400. Gain and harmonics were unchanged (0.178 dB and
   40.72 dB at slow_cold). The one run was made beside a CI run and
   showed no saving that could be told from the load (384 s against
   241 s on a lighter machine). Not kept.

5. Start values at vref for the hold line and for the node between the
   cancelling capacitor and its resistor in the loop bench, whose eight
   operating points at slow_cold all fell to the transient search in
   the CI run at commit 6c2d86d (7.6 minutes). The run at slow_cold
   then took 1.5 minutes with the same margins (`signoff sim loop` on
   the working copy of commit de090f9), and 1.7 minutes in the CI run
   at commit d3c0ca6. Kept. The same start
   for the cancelling capacitor's node in br_ac moved the fallbacks to
   other slow_cold samples (two where there had been three) and was not
   kept.

The second round below was run with `signoff sim` on working copies of
commit 969258a, each test_mode change over all six runs of the rows
(tt with its three samples, slow_cold and fast_hot) and each other
change at the corners named. Up to twelve runs shared the eight cores,
so the counts of Newton iterations and time points, which ngspice gives
with ``rusage``, are the measure here rather than seconds. At tt the
test_mode run of commit 969258a took 53918 time points and 152683
Newton iterations: about 103 points in each clock period before the
count and 211 during it, of which 70 to 78 lie on each edge and about
27 in each flat half period.

6. The clock as a pulse source (four corners a period) until the
   comparator's clock can start, and the dense PWL only from 62 us (the
   comparator's clock first rises at 65.5 us). Before the count a period
   then holds about 104 points. slow_cold stopped at 78.51 us, 9.4 ns
   into a rising edge, and the first tt sample at 246.50 us. Not kept
   alone.
7. (6) without the four vertices in the 2 ns after each edge. Every one
   of the six runs reached done: 0.30% at tt, 0.04% to 0.93% in the
   samples, 0.69% at slow_cold and 0.28% at fast_hot. At tt the run took
   41696 points and 128542 iterations, 23% and 16% fewer. Kept.
8. The falling edge as one 5 ns ramp, the rising edge dense. Every run
   stopped on a falling edge, 2.0 ns to 2.4 ns into it (110.002 us at
   tt, 71.002 us at fast_hot, 87.002 us at slow_cold). Not kept.
9. The step cap at 40 ns in place of 20 ns on (7). Every run stopped at
   the first vertex of a rising edge (85.50 us at tt, 104.50 us in the
   first tt sample, 73.50 us at fast_hot, 245.50 us at slow_cold); with a
   vertex 20 ns before each edge as well, two tt samples stopped at
   2.26 us and 2.29 us, during the enable transient. Not kept.
10. Dense vertices only from 0.3 to 0.7 of the supply, with 1.5 ns ramps
    on either side. The nominal tt run stopped at 207.504 us and the
    second sample at 223.504 us, 3.5 ns into a rising edge. Not kept.
11. A start value of 0 V for the precharge flag in the benches that run
    with en high, where en holds the flag clear. The model's filter deck
    at slow_cold, whose three operating points each took about
    12300 iterations and the transient search, then took about 3000,
    and the model bench 0.86 CPU minutes against 3.0 (`signoff sim
    model`, nothing else running), with the same figures. filter_tran at
    slow_cold fell back three times with the flag's start alone and not
    at all with the hold line's start at vref beside it (3.4 against
    5.3 CPU minutes, gain 0.1796 dB and harmonics 40.72 dB as before).
    br_ac at slow_cold fell back in two of eleven runs with both starts,
    in four with the cancelling capacitor's node at vref as well, in five
    without the hold line's start and in six with it at 0 V; without the
    node-conductance fixture (12) it fell back in four. Operating points
    one at a time show that each choice rescues some samples and loses
    others: of samples 1, 2, 6 and 9, three converged directly with the
    flag's start alone and three with all three starts. Kept: the flag
    and the hold line in br_ac, filter_tran and the model's filter deck.
    Going straight to ngspice's transient search (``optran 0 0 0``)
    failed with "timestep too small". Neither gmin stepping with factors
    of 3 to 1000 nor reltol 1e-3 cut the 2000 to 3600 iterations of an
    operating point that converges.
12. br_ac without the fixture of conveyor copies that printed gA and gB
    (the error model prints them at every corner from the conveyor
    characterisation, as the plan asks): a run at slow_cold took 19.7 s
    against 28.2 s with the same notch (35.143 dB). filter_tran settles
    six periods (9 time constants of the envelope or more) in place of
    ten before its eight analysed ones, with the same gain, harmonics
    and swings at the three corners, and the enable benches read the
    en-low sum from the first point of their transient in place of an
    operating point of their own. Kept.
13. Start values for every node of the project's own cells inside the
    macro, taken from its operating point with en high at tt as a
    fraction of vdd (benches/common/start_en_high.spice, written by
    scripts/start_values.py, `make start-values`). An operating point of
    the whole macro that took 2075 Newton iterations at tt took 16 from
    all its nodes, and slow_cold sample 6 of br_ac, which had taken the
    transient search for five minutes in the CI run at commit 2058d71,
    took 29. In bp_ac, br_ac, filter_tran, loop, supply and the model's
    filter deck every row then read as in that CI run (f0 48.6353 kHz,
    q 2.02351, notch 42.2994 dB at tt and 28.750 dB to 42.930 dB over
    the slow_cold samples, follower margins 65.43 and 61.60 degrees, the
    model to the last digit printed), and the slow_cold runs of br_ac,
    eleven in all, took 1.2 CPU minutes against 11 to 15. Kept there.
    A second file from the en-low operating point made the enable
    bench's operating points fall back more often at slow_cold (8.3
    against 6.4 CPU minutes for its five runs there), since the en-low
    state runs on picoamperes there. The en-high file with the enable
    benches' own en-low start values written after it left none of
    those five runs on the transient search (4.6 CPU minutes, settling
    44.97 us and 43.36 us to 50.32 us as before), and enable and
    enable_tone keep that. In the supply bench, with the logic as cell
    transistors, the file sent the operating point to source stepping
    and the run took longer than without it, and in strongarm_decision
    it landed the 40 mV operating point at slow_cold with node A 405 mV
    below vref, with the bench's own start values after it as well;
    neither keeps it. powerdown, bias_start and keeper_loop, which run
    with en low, and test_mode, whose every change moves where the
    solver stops (items 6 to 10), keep their own start values.

With (7), (11) and (12) the CI run on a clean clone of commit 2058d71
took 24 min 14 s and 150.7 CPU minutes: test_mode took 66.7 minutes
against 65.0 before, since each of its runs took longer with eight runs
at once than the counts of (7) promised, and one br_ac sample at
slow_cold spent
5 minutes on the transient search. With (13) as well, the CI run of
commit dc0365d took 20 min 10 s and 113.1 CPU minutes, every test_mode
run reached done, and every figure read as in the run of commit
2058d71.

The CPU time of the whole run is given in the README, Section 8.

7.32 f0 with slow transistors hot and fast transistors cold
-----------------------------------------------------------

The sign-off corners pair slow transistors and wcs passives with 0 C,
and fast transistors and bcs passives with 70 C. f0 falls with
temperature (48.816 kHz to 48.063 kHz at tt and 1.08 V), so those
pairings pull f0 toward the centre, and its extremes lie with slow
transistors at 70 C and fast transistors at 0 C. There f0 is
39.705 kHz and 39.867 kHz (1.08 V and 1.32 V) and 60.272 kHz and
60.446 kHz, 0.74% outside the window at each end (`signoff sim
signoff/biquad.toml bp_ac --at temp=0,70 --at vdd=1.08,1.32` at the
three corners, working copy of commit 53b5801, drawn cells extracted).
The crossings run before paired only the passives against the
transistors, so this was not seen. The project row
f0_temperature_supply now runs these conditions in CI, beside
q_temperature_supply and notch_temperature_supply, which hold.

The span of f0 over the twelve conditions is 1.522 against the
window's 1.5. The kit's rppd and cap_cmim alone give 41.95 kHz (wcs,
70 C) to 63.42 kHz (bcs, 0 C), a span of 1.512: the sheet resistance
and the MIM capacitance give 1.494, and the rppd unit rises 1.2% from
0 C to 70 C (8047 Ohm to 8147 Ohm at tt). The conveyors add a fall of
0.3% from 0 C to 70 C and a rise of 0.33% from 1.08 V to 1.32 V.
Swapping the error model's parameters between conditions one group at
a time puts both on the real part of each follower's x impedance.
About 570 Ohm to 970 Ohm at tt, it is 1/(gm A1) with A1 the gain of
the first stage, which the nMOS pair's output conductance sets. A1
goes as 1/T in weak inversion and falls 19% from 0 C to 70 C, and the
tail current, and so A1, rises with vref, which follows vdd.

Even with ideal conveyors the span stays at 1.512, so a mend must give
f0 a rising share with temperature or a share that moves against the
passive corners. The conveyors cannot do that soundly: their x
resistance comes from gm of the beta multiplier, which tracks rppd at
best, and A1 only falls with temperature. A resistive first-stage load
on rppd would make the x resistance track R1 and R2 exactly, but a
gain of 30 needs about 2 MOhm, which drops about 1 V at the pair's
current. A share of the loop set by transistors, such as a larger x
resistance on a triode load, would move against the passives where the
corners pair slow transistors with wcs passives, but with them at the
crossings of fast transistors with wcs passives and slow with bcs,
which already miss, and the x resistance moves with the signal current,
so a larger share costs THD. Another resistor type or a non-MIM
capacitor leaves the specification's technique. The tries
below were made, each with its result.

1. Self-cascoded input pairs in the three conveyor variants (a top
   device of eight times the pair's fingers, same gate, l = 2 um) and
   the resistor unit at 313.70 um to keep the centre. The x
   resistance fell to about 95 Ohm to 170 Ohm, the drift at tt from -1.54%
   to -1.31% and the supply rise from 0.33% to 0.09%. f0 spanned
   39.889 kHz to 60.280 kHz (1.511), still outside at four
   conditions. The high-pass follower's margin at fast_hot fell to
   about 49 degrees and the band-pass follower's to 54.5 degrees,
   against the 60 degrees of the follower row, and ten slow_cold
   samples gave a notch of 27.54 dB to 41.11 dB with four under
   30 dB, against 27.86 dB to 36.94 dB with two on the same netlists.
   All on the schematic of every cell (`signoff sim --schematic`),
   since the conveyors were not redrawn. Not kept.
2. The same with the top device at four times the pair's fingers.
   f0 spanned 39.94 kHz to 60.43 kHz (1.513), the least follower
   margin was 57.2 degrees, and the notch at slow_cold, 0 C and 1.08 V
   fell to 28.50 dB (schematic). Not kept.
3. R1 and R2 as strings of short rppd units (480 and 960 units,
   10 um by 3.618 um), so that the unit's head resistance, which the
   kit gives a temperature coefficient of -950 ppm/K and no corner,
   takes 7% of each resistor. The drift at tt fell to -1.03%, and f0
   spanned 40.072 kHz to 59.865 kHz over the twelve conditions with Q
   1.983 to 2.092 and the notch at least 31.26 dB at slow_cold and
   fast_hot (`signoff sim` of bp_ac and br_ac on a copy of the working
   tree, drawn cells extracted). It meets the row only through a term
   that the kit holds fixed over every corner and gives no mismatch,
   while the margin it leaves is 0.18%. The 1440 units also made bp_ac
   about 3.4 times as costly (15 s against 4.4 s of CPU a run), which
   the CI budget cannot carry in test_mode. Narrower units with fewer
   heads would bring back the line-width error of design review case 7.
   Not kept.

f0 with slow transistors at 70 C and fast transistors at 0 C stays
open with its figures in signoff/pending.
