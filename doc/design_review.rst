=====================================
drystone-biquad design review
=====================================

1 Findings
==========

The plan was reviewed against the specification before design work.
Each finding below is a failing case of the first plan, with its
severity, the fix now in the design and the test or run that covers it.
The result column gives the state of the schematic circuit; the runs are
named in the README's results table, and figures at all three corners
come from the whole sign-off run recorded there.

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
     - br_ac at every corner (prints gA and gB), notch_mismatch
     - 46.6 dB at tt, 34.3 dB at fast_hot, 28.2 dB at slow_cold (missed,
       listed); notch_mismatch 37.2 dB to 48.5 dB. gA and gB are 3.6 nS
       to 8.3 nS and 5.7 nS to 16.3 nS, so the floor at slow_cold comes
       from phase lag (band-pass gain +0.42 dB at f0), not from node
       loss. The conveyor's z+ conductance and alpha phase miss their
       own budgets and stay open.
   * - 2
     - With en low sum floats, and its step at enable discharges the
       100 nF input capacitor through 1 MOhm (100 ms).
     - blocks enable_settle
     - vref_keeper holds sum, A and B at vref while en is low
     - enable at every corner from the en-low operating point, final
       values from an en-high one; keeper_powerup outside CI
     - met: 32 us at tt, 53 us at slow_cold, 12 us at fast_hot; V(sum)
       with en low is within 8 mV of its en-high value at every corner.
       The power-up run is in section 2, case 2.
   * - 3
     - Logic leakage and an ungated clock exceed 200 nA at fast_hot, and
       d_cosim logic draws no supply current.
     - blocks powerdown_current
     - clk gated at the pin, logic behind an sg13_hv header with clamped
       outputs, powerdown bench on the logic's cell transistors
     - powerdown at fast_hot with clk and a tone running; planted fault
       bias_startup_left_on
     - met, 176 nA. The planted fault gives 19.8 uA and fails the row.
       A second fault that ungates clk is not built yet and is listed.
   * - 4
     - The test oscillation started by the enable transient swings node A
       far beyond its range and the count reads 15% low at fast_hot.
     - blocks test_frequency
     - the loop closes after settling, 7/8 of B's z- is steered, a
       saturating leg limits node A, the comparator clock starts after
       the growth
     - test_mode at every corner and three mismatch samples, printing
       the node A peak during the count
     - 0.38% at slow_cold (count 198, node A peak 79 mV during the
       count). At tt, fast_hot and the samples ngspice stops on a clock
       edge with "timestep too small"; not measured, listed.
   * - 5
     - At slow_cold and 1.08 V the node A swing runs the nMOS input pair
       into triode, and the bias leaves 0.4 uA above the signal peak.
     - costs margin
     - R1 = 51 kOhm with C1 = 32 pF, stages biased for slow_cold
     - make tracking (y-to-x over vref plus or minus 0.15 V, slow_cold,
       1.08 V); filter_tran at slow_cold with tones at f0 and 0.935 f0
     - tracking error 0.11% (ix 3.6 uA) and 0.13% (ix 2 uA), least tail
       voltage 0.16 V. filter_tran at slow_cold: node A peak 115 mV at f0
       and 118 mV at 0.935 f0, gain at f0 +0.44 dB.
   * - 6
     - The passive spread at the crossings (wcs at 70 C, bcs at 0 C)
       exceeds the f0 window, so no centring meets both.
     - blocks f0 at the crossings
     - none without trim; f0 centred at 48.6 kHz
     - bp_ac at the two crossings, outside CI (make crossings)
     - held: 39.97 kHz with wcs passives at fast, 70 C and 1.32 V,
       59.94 kHz with bcs passives at slow, 0 C and 1.08 V; listed
   * - 7
     - The kit's corners omit the rppd line-width spread, which moves f0
       by 1.5% at 2 um width.
     - blocks f0 on silicon
     - R1 and R2 units 10 um wide
     - bp_ac at slow_cold 30 nm narrower and at fast_hot 30 nm wider,
       outside CI
     - not run yet, listed
   * - 8
     - The bench ceilings add to about 68 CPU minutes and the test
       sequence doubles the longest run.
     - other
     - comparator clock gated until the count, harmonics taken from
       filter_tran, CPU per bench recorded
     - whole sign-off run timed in the README
     - 78 CPU minutes with four test_mode runs stopped early; about 190
       if all complete, above the 150 allowed, listed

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
       follows; 46.6 dB at tt now, and notch at every corner in CI.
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
