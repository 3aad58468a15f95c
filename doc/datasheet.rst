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
   clk ---------+-> test_sequencer (count[9:0], done) <- strongarm(node A) |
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

The macro is specified over the conditions below. Every figure of
Section 4 is given at the three sign-off corners, which combine them.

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

5 Test mode
===========

The tester sets test, then raises en. The filter first settles with the
test loop open. The sequence below then runs on the 1 MHz clock, and the
count is read once done is high. f0 is 1 MHz times eight over the
count.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Step
     - clk cycles
     - Action
   * - settle
     - 60
     - filter settles in normal mode, loop open
   * - ring
     - 100
     - 7/8 of B's z- current steered into sum; the residual damping and
       the negative-damping leg make the filter oscillate at its f0
   * - skip
     - two periods
     - comparator clocked; its first two rising edges are not counted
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
1024 cycles after the comparator clock starts, with count 1023 and done
high. The tester reads 1023 as a failed test. Outside test mode, and
until done, the count is zero.

6 Enable and power-down
=======================

With en low every current source, the bias and the logic header are
off, clk is gated at the pin, every output carries no current, and
vref_keeper holds sum, node A and node B at vref from a follower of a
few nA, so that the input coupling capacitor keeps its charge. After
en rises the bias starts in about 3 us to 5 us and the output quiescent
currents settle within 1% in the time given in Section 4. After the
first supply-up the macro needs about 0.4 s before its first enable,
while the precharge charges the input coupling capacitor through the
electrode's 1 MOhm.
