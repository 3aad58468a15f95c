=====================================
drystone-biquad design review
=====================================

1 Findings
==========

The plan was reviewed against the specification before design work.
Each finding below is a failing case of the first plan, with its
severity, the fix now in the design and the test or run that covers it.
The result column gives the state of this release, with the conveyors,
bias_gen and test_switch extracted. Figures at the three corners come
from the whole sign-off run named in the README's results table (the
CI run at commit dc0365d).

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 18 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result now
   * - 1
     - Node losses of 60 nS at A and 250 nS at B and extra poles on the
       high-pass copy leave the notch at 26 dB to 28 dB.
     - blocks notch
     - cascoded z stages, one residual budget for losses and phase,
       equal stage counts on the copy paths
     - br_ac at every corner, notch_mismatch; the model bench prints gA
       and gB from the conveyor characterisation at every corner
     - 42.3 dB at tt, 33.0 dB at slow_cold and 30.9 dB at fast_hot with
       the cancelling capacitor from node A into x of H (CI run);
       notch_mismatch 34.9 dB to 56.6 dB. The model's gA and gB are
       6.3 nS and 7.7 nS at tt, 6.7 nS and 6.8 nS at slow_cold, and
       12.3 nS and 21.7 nS at fast_hot, inside the plan's 25 nS and
       50 nS. The conveyor's z+ conductance and alpha phase miss their
       own budgets and stay open.
   * - 2
     - With en low sum floats, and its step at enable discharges the
       100 nF input capacitor through 1 MOhm (100 ms).
     - blocks enable_settle
     - vref_keeper holds sum, A and B at vref while en is low
     - enable at every corner from the en-low operating point, final
       values from an en-high one; keeper_powerup outside CI
     - met: 32.3 us at tt, 45.0 us at slow_cold, 22.7 us at fast_hot;
       V(sum) with en low is within 14 mV of its en-high value at every
       corner.
       The power-up run is in section 2, case 2.
   * - 3
     - Logic leakage and an ungated clock exceed 200 nA at fast_hot, and
       d_cosim logic draws no supply current.
     - blocks powerdown_current
     - clk gated at the pin, logic behind an sg13_hv header with clamped
       outputs, powerdown bench on the logic's cell transistors
     - powerdown at fast_hot with clk and a tone running; planted fault
       bias_startup_left_on
     - met, 118.0 nA. The planted fault bias_startup_left_on gives
       19.8 uA and fails the row. With the StrongARM's clock gate in the
       macro the planted copy of clk_ungated stops at 3.0 us and gives
       no current, so it is not caught; it is listed with a 'tool:'
       reason (design notes, 7.29).
   * - 4
     - The test oscillation started by the enable transient swings node A
       far beyond its range and the count reads 15% low at fast_hot.
     - blocks test_frequency
     - the loop closes after settling, 7/8 of B's z- is steered, a
       saturating leg limits node A, the comparator clock starts after
       the growth
     - test_mode at every corner and three mismatch samples, printing
       the node A peak during the count
     - test_mode with the StrongARM: counts 164, 198 and 134 at tt,
       slow_cold and fast_hot (0.30%, 0.18% and 0.28%), node A peak
       139 mV, 80 mV and 222 mV during the count. Two tt samples count
       0.15% and 0.93% off, the third stops (case 17).
   * - 5
     - At slow_cold and 1.08 V the node A swing runs the nMOS input pair
       into triode, and the bias leaves 0.4 uA above the signal peak.
     - costs margin
     - R1 = 51 kOhm with C1 = 32 pF, stages biased for slow_cold
     - make tracking (y-to-x over vref plus or minus 0.15 V, slow_cold,
       1.08 V); filter_tran at slow_cold with tones at f0 and 0.935 f0
     - The first tracking run had no current on x and read 0.13%; with
       R1 on x the error was 15.7% (case 11). Now at most 1.81% at
       slow_cold with a least tail voltage of 0.114 V (make tracking).
       filter_tran at slow_cold: gain at f0 +0.18 dB, harmonics 40.7 dB below the fundamental.
   * - 6
     - The passive spread with wcs at 70 C and bcs at 0 C exceeds the
       f0 window, so no centring meets both.
     - blocks f0
     - none without trim; f0 centred on the extracted core
     - project row f0_temperature_supply in CI; bp_ac at the crossings
       (make crossings)
     - held: 39.705 kHz with slow transistors at 70 C, 1.08 V, and
       60.446 kHz with fast transistors at 0 C, 1.32 V (extracted core);
       three attempts not kept; listed
   * - 7
     - The kit's corners omit the rppd line-width spread, which moves f0
       by 1.5% at 2 um width.
     - blocks f0 on silicon
     - R1 and R2 units 10 um wide
     - bp_ac at slow_cold 30 nm narrower and at fast_hot 30 nm wider,
       outside CI
     - met: 40.20 kHz at slow_cold 30 nm narrower, 59.68 kHz at
       fast_hot 30 nm wider (make width)
   * - 8
     - The bench ceilings add to about 68 CPU minutes and the test
       sequence doubles the longest run.
     - other
     - comparator clock gated until the count, harmonics taken from
       filter_tran, CPU per bench recorded
     - whole sign-off run timed in the README
     - about 132 CPU minutes, with four test_mode runs stopped by the time-out and two stopping early; listed

2 Second review
===============

A second reading of the plan gave three more cases. Each was run as the
shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Run
     - Result
   * - 1
     - The body capacitance of the 10 um wide rppd units leads the x
       currents of B and L, which are copied to node A and br, and
       fills the notch to about 22 dB.
     - br_ac and bp_ac at tt with the kit's rppd model, which carries the
       body capacitance at its body terminal
     - held: 18.4 dB with every body at vss. Fixed by placing the units
       nearest each x end over an n-well on the node that the conveyor
       follows; 42.3 dB at tt now (CI run), and notch at every corner in
       CI.
   * - 2
     - After power-up with en low, the keeper cannot charge the empty
       100 nF input capacitor, so the first enable misses 150 us.
     - keeper_powerup, vref_keeper alone from an all-zero supply ramp
       with the input source network, outside CI (make powerup)
     - held for the plan. Fixed by the precharge in vref_keeper, which
       sources about 1 uA after supply-up and stops by itself. The
       macro is ready 364 ms after supply-up at tt, 355 ms at
       slow_cold and 380 ms at fast_hot (sum within 15 mV of vref and
       under 15 nA in the source resistor). The whole macro was not run
       from a supply ramp.
   * - 3
     - A 1 uA, 5 kHz electrode current during power-down swings the
       joined keeper nodes and vref, and vref recovers too slowly after
       enable.
     - enable_tone, the enable bench with the tone before en rises at
       the peak of sum, at every corner in CI (row enable_after_tone)
     - held for the plan. Fixed by holding sum, A and B from a
       follower of vref on its own line; vref moves 0.15 mV while sum
       swings 354 mV, and the outputs settle in 72 us at tt, 98 us at
       slow_cold and 54 us at fast_hot.

3 Review of the first circuit
=============================

The first transistor circuit was reviewed as a whole and eight cases
(9 to 16) were found. Each is given below with the test or run that
covers it and its result on the circuit of this release. Whole-run
figures come from `signoff run signoff/biquad.toml` named in the
README's results table, with the conveyors, bias_gen and test_switch
simulated from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 24 22 50

   * - Case
     - Failing case
     - Test or run
     - Result now
   * - 9
     - test_mode stopped on a clk edge at tt, fast_hot and the three
       samples, because the inner node of the kit's clock-gate cell was
       held only by off devices.
     - test_mode at every corner and sample, run to done
     - The kit's clock-gate cell was first replaced by a gate of the
       project's own with every node driven, but the run still stopped
       at slow_cold and fast_hot: Newton diverged across the clock path
       and the clocked comparator within one 1.5 ns step, PSP then
       returned NaN, and the NaN stayed in the solution vector (design
       notes, 7.9). A continuous-time comparator then stood in for the
       StrongARM for one release (7.16). The StrongARM is back (case
       17), and test_mode runs to done at every corner and in two of
       three samples with the clock source of design notes 7.28; a
       1.2 pF part of C1 on the loop-close line starts the oscillation
       at about 40 mV (7.17).
   * - 10
     - One test_mode run took about 25 CPU minutes.
     - CPU of each run, whole run under 120 CPU minutes
     - Settle and ring are 40 and 20 clock cycles and one period is
       skipped, because the loop-close step starts the oscillation. With
       the StrongARM a run takes 9.9 to 13.9 minutes to done, with about
       210 time points a clock period (design notes, 7.28), so the whole
       run misses its CPU budget (case 23).
   * - 11
     - L's x stage sank at most 2.7 uA at slow_cold, and y-to-x
       tracking with R1 on x was 15.7% off at vref - 0.15 V.
     - make tracking with R1 and R2 on x, vref plus or minus 0.15 V,
       at slow_cold and the four crossings (drawn conveyors extracted);
       filter_tran at every corner
     - Each x stage carries 1.5 times its slow_cold peak. Tracking
       error at most 1.81% at slow_cold (B 1.09%), 1.04% to 1.82% at
       the crossings, least tail voltage 0.108 V (slow_cold_bcs). THD
       40.7 dB below the fundamental at slow_cold, 50.2 dB at worst of
       the other corners.
   * - 12
     - br carried 1.29 uA at slow_cold against a 1 uA peak.
     - filter_tran prints the least current of each pin
     - Least currents at slow_cold with a 1 uA tone: bp 0.78 uA, lp
       1.66 uA, hp 1.86 uA, br 2.66 uA (br now has 4 uA at tt).
   * - 13
     - The hold level and the enabled sum differed by 7.8 mV at
       slow_cold, a 0.6% to 0.9% residual at br after enable.
     - project row enable_settle_mismatch_slow_cold (four samples),
       printing the residual at br
     - The hold level comes from a copy of the summer's follower with a
       second gain stage (design notes, 7.18). Held sum 2.0 mV above
       the enabled sum at slow_cold (1.4 mV to 4.5 mV over four
       samples), settling 43.4 us to 50.3 us, residual at br -0.16% to
       -0.04% (CI run). The project row prints the step as
       hold_step_mv.
   * - 14
     - The circuit's f0 was 5.1% under the ideal, and extraction moves
       the loads in a window of plus or minus 0.8%.
     - bp_ac at every corner on the extracted core, beside the
       schematic
     - Resistor unit 310.95 um, with the cancelling capacitor on node A.
       f0 extracted 48.64, 40.33 and 59.53 kHz at tt, slow_cold and
       fast_hot (CI run), against 48.66, 40.35 and 59.58 kHz on the
       schematic of commit 55926f4, so 0.8% inside the limits at
       slow_cold and fast_hot. Slow transistors at 70 C and fast
       transistors at 0 C miss (case 6).
   * - 15
     - The summer's follower crossed over near 0.37 MHz into 11 pF;
       the low-pass output was 27 dB short of its ideal rejection at
       500 kHz and the slow_cold notch over mismatch was 24.9 dB to
       32.4 dB.
     - ccii_char at every corner; project row notch_mismatch_slow_cold
       (ten samples, at least 30 dB); rejection at 500 kHz from bp_ac
     - The summer's follower now crosses over at 0.92 MHz at tt (loop,
       signoff sim at tt), and its x impedance at 500 kHz is 7.1 kOhm at
       tt and 5.1 kOhm at fast_hot (ccii_char, which prints alpha,
       beta, x impedance and z conductances of every conveyor under
       stable names). bp_ac rejects the low-pass output at 500 kHz by
       18.1 dB at tt, 15.8 dB at slow_cold and 20.2 dB at fast_hot, still
       about 22 dB short of the ideal. The error model traced the notch
       residual at fast_hot to the uncopied x current of L, and a 0.25 pF
       capacitor from node A into x of H cancels it at br. On the
       extracted core the notch is 42.3 dB at tt, 33.0 dB at slow_cold and
       30.9 dB at fast_hot (CI run), and notch_mismatch_slow_cold gives
       28.8 dB to 42.9 dB with two samples of ten under 30 dB, which stays
       listed with its attempts.
   * - 16
     - A test whose oscillator never started left done low for ever,
       and one extra comparator edge a period halved the count.
     - counter_sim: the self-checking bench of test_sequencer against
       its reference model, and the reset test in Icarus
     - The timer runs from the start of the comparator clock and ends a
       dead test with count 1023 after 1024 cycles; a rising edge counts
       only after five low cycles. 31 cases, among them a dead and a
       stalled oscillator and chatter at either crossing, with no
       failure and no unknown output after reset (counter_bench and
       counter_reset met). The planted fault counter_off_by_one is
       caught with 25 misses.

4 Review of the drawn core
==========================

The release with the conveyors, bias_gen and test_switch drawn and
extracted was reviewed as a whole and seven cases (17 to 23) were found.
Cases 17, 21, 22 and 23 are repaired in this release and are given below
with the test or run that covers each and its result. Whole-run figures
come from the CI run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 24 22 50

   * - Case
     - Failing case
     - Test or run
     - Result now
   * - 17
     - The specification's clocked StrongARM comparator had been
       replaced by a continuous-time comparator, because test_mode
       stopped on clk edges once the latch had decided (Newton crossed
       the clock path in one step and PSP returned NaN).
     - test_mode at every corner and sample with the StrongARM,
       printing the largest step that a decision leaves on node A; the
       decision bench strongarm_decision where the run still stops
     - The StrongARM (cells strongarm and cmp_clock_gate) is the test
       comparator again, with its output held high while its clock is
       gated off. test_mode drives clk as a pulse source until the
       comparator's clock can start and then as a repeated PWL with a
       vertex every 0.5 ns through each edge, holds the step to 20 ns
       and runs at trtol 7 (design notes, 7.28 and 7.31). It runs to done
       at tt, slow_cold and fast_hot (0.30%, 0.69% and 0.28%) and in the
       three tt samples (0.15%, 0.93% and 0.04%), so test_frequency and
       test_frequency_mismatch are met with the StrongARM. The
       largest step that one decision leaves on node A during the count
       is 0.054 mV, 0.036 mV and 0.47 mV, 0.039%, 0.045% and 0.21% of the
       node A peak. strongarm_decision decides 2 mV right at every
       corner, with a latch delay of 0.4 ns to 1.7 ns and at most
       0.081 mV on node A.
   * - 18
     - A 10 mV ripple on vdd reaches the outputs near f0 at signal level,
       because vref is a ratio of vdd while C1 and C2 return to vss.
     - a project row of output ripple at 1 kHz, 50 kHz and 1 MHz, every
       corner
     - not repaired in this release; taken up with the quiet reference
       and the enable cycle.
   * - 19
     - The notch over mismatch misses 30 dB in two of ten fast_hot
       samples and one of ten slow_cold samples.
     - project rows of br_ac over ten samples at slow_cold and at
       fast_hot
     - not repaired in this release; the slow_cold row stays listed
       with its attempts, and the fast_hot row comes with the work on
       the notch and f0 over mismatch.
   * - 20
     - f0 over mismatch at fast_hot lies 0.4% inside 60 kHz.
     - project rows of bp_ac over ten samples at slow_cold and at
       fast_hot
     - not repaired in this release; taken up with the notch over
       mismatch.
   * - 21
     - The follower loops ran on a hand copy of the filter network, the
       hold buffer's and the precharge regulator's margins came from
       scratch runs only, and bias_start loaded bias_gen with the first
       cut's currents.
     - loop (follower_stability), keeper_loop (project rows
       hold_buffer_stability and precharge_stability) and bias_start
       (bias_startup), each on the shipped macro at every corner
     - loop opens each follower at a 0 V probe on its x-to-xs
       connection inside biquad_core by double injection. The worst
       loop, the band-pass follower, has 65.4, 68.8 and 61.6 degrees at
       tt, slow_cold and fast_hot. The high-pass follower had 58.1
       degrees at fast_hot until 200 kOhm went in series with the
       cancelling capacitor (66.1 degrees). keeper_loop gives the hold
       buffer 103.1, 78.9 and 71.7 degrees after its driver was halved
       and its gate capacitor raised to 15 pF (48.9 degrees at fast_hot
       before), and the precharge regulator 82.3, 67.4 and 93.0
       degrees. bias_start runs bias_gen inside the macro and starts in
       2.95 us, 4.00 us and 2.33 us. No bench holds a copy of the
       network. The enable cycle with en high, then low, then high is
       not run (open item keeper_wakeup).
   * - 22
     - The circuit fault bandpass_copy_ratio was judged only on the
       transistor row q, so nothing showed that the model sees it.
     - project row model_q (the error model's Q, 1.7 to 2.3) and the
       planted fault bandpass_copy_ratio, which must fail it
     - With the fault the model's Q is 2.39 to 2.53 over the three
       corners, and model_q fails (CI run). The nominal model Q is
       2.017, 2.073 and 1.983.
   * - 23
     - .ci/run took 40.5 minutes of wall time and 180 CPU minutes on a
       clean clone.
     - `time bash .ci/run` on a clean clone, recorded in the README
     - The whole `.ci/run` on a clean clone of commit dc0365d took
       20 min 10 s of wall time and 113.1 CPU minutes, under 30 minutes
       and 120 CPU minutes. With the rows at 0 C and 70 C added, six
       runs took 121.1 to 139.8 CPU minutes on a machine whose speed
       moved by a sixth between them, over the budget (README,
       Section 8). The benches that run with en high start
       their operating points from the macro's own at tt, which cut
       each from thousands of Newton iterations to some tens and ended
       the falls to the transient search at slow_cold; br_ac lost its
       node-conductance fixture and filter_tran four settling periods.
       The six test_mode runs with the StrongARM still take 63.5 of the
       minutes (8.6 to 13.6 each against the plan's 8), because the
       clock edges that let them pass cost about 120 of the 180 time
       points of a clock period during the count (design notes, 7.31).
       The README
       gives each bench's CPU time at each corner.
