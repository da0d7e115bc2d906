Test-mode sequencer
===================

``rtl/sequencer.sv`` runs one calibration pass of the converter's test mode. It holds tm, forces the twelve frame
types of the architecture's frame table in that table's order, each N times in a row (N from 1 to 64),
counts the free decisions of each frame, reconstructs each frame's residue with the six weights it holds,
averages over the repeats and forms the pass's six weight estimates. The tester reads the estimates through
a serial chain, applies the damped update and the gain normalization (``ansca/tester.py``), loads the new
weights and starts the next pass, ten passes in all. Reset is synchronous and active low, and every flop
is reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - converter clock, 6 MHz
   * - rst_n
     - in
     - synchronous reset, active low, sampled on both edges
   * - start
     - in
     - starts a pass when idle, sampled on the rising edge
   * - shift
     - in
     - shifts the chain one bit on each rising edge while idle
   * - sdi, sdo
     - in, out
     - chain input and output
   * - busy
     - out
     - high from the accepted start until the estimates are in the chain
   * - trk
     - in
     - tracking window of the converter at vddd, high in half-periods 0 and 1, sampled on the falling edge
   * - tm
     - out
     - test mode, asserted while busy or while the control word's tm bit is set
   * - fa_en, fa_up, fa_dn
     - out
     - set A's forced code, launched on the falling edge of clk
   * - fb_en, fb_up, fb_dn
     - out
     - set B's forced code, launched on the rising edge of clk
   * - da_up, da_dn
     - in
     - set A's code, sampled on the falling edge
   * - db_up, db_dn
     - in
     - set B's code, sampled on the rising edge


A frame is recognized by trk being high at a falling edge. That edge launches the forced d0, the next rising
edge launches the forced d1 and the falling edge after it the forced d2. Each forced code is held for one
clock. Decision d(k) is sampled at the end of half-period k + 2 and d19, the last one used, one clock
before the next frame's tracking, so repeats of a frame run back to back.

Words and the chain
-------------------

Every word is signed 32-bit two's complement with 28 fraction bits, volts for the steps and a plain ratio for
the gains. The weights and estimates are in the order dda_up, dda_dn, ddb_up, ddb_dn, ga, gb. Both gains
must lie between 1 and 2, because the sequencer works with their reciprocals.

The chain runs from sdi through the control word, the six weights and the six estimates to sdo, each word
most significant bit first. A load is 208 shifts: the six weights, then the control word. Before the first
shift of a read, sdo shows the most significant bit of the dda_up estimate, and 192 shifts read all six.
The chain does not move while busy.

.. list-table::
   :header-rows: 1

   * - control bits
     - field
   * - 5:0
     - repeat count N less one
   * - 11:8
     - first frame slot, 0 for a full pass
   * - 15
     - hold tm asserted while idle


The other control bits are unused. A first slot other than 0 runs only the frames from that slot on, for
single-frame runs with the converter. Its estimates are not valid.

Arithmetic
----------

For each frame type the sequencer counts, for every free decision position, how many repeats gave +1 and
how many gave -1. After the last repeat it sums the residue backward from the last position, adding each
position's counts times the set's DAC steps and multiplying by the set's reciprocal gain. The sum over the
repeats is kept with 28 fraction bits, the frame table forms the differences and the four gain ratios, and
the steps are divided by N at the end. A serial multiplier and a restoring divider, one bit per clock, do
all multiplications and divisions.

The estimates agree with ``ansca.calibrate.estimate`` applied to the same frames within 2 units of the last
bit (7.5 nV, 4e-6 LSB of 2 V/1024) in the Verilator testbench.

.. list-table::
   :header-rows: 1

   * - repeats
     - clocks a pass
     - time at 6 MHz
   * - 1
     - 8,240
     - 1.4 ms
   * - 64
     - 23,910
     - 4.0 ms


Verification
------------

``python3 benches/sequencer/run.py`` builds and runs both benches and prints ``failures`` and ``unknown_outputs``.
The Verilator testbench (``benches/sequencer/sequencer_tb.sv``) plays a converter that answers each forced
prefix with the decisions that ``tests/cases/sequencer_cases.py`` wrote from an ideal stage with known
weights. It checks every estimate word of every pass against ``ansca.calibrate.estimate`` on the residues
averaged over the repeats, within 1e-4 LSB, checks that the frames run in table order, and checks a
single-frame run and the tm bit. The Icarus reset test (``benches/sequencer/sequencer_reset_tb.sv``) counts the
outputs that are unknown after reset, while idle and during a pass.
