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

Flow
----

``flow/run.py`` takes the RTL through the kit's stock OpenROAD flow (Yosys with read_slang, placement, clock
tree, global and detailed routing, fill) with both library corners in every repair, then times the routed
block in OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate, and counts
routing DRC, KLayout DRC, antenna and electrical violations. The kit's whole-chip density rules are reported
apart from the violations. ``doc/plots/sequencer_layout.png`` shows the routed
block. One run of the script of commit 8dc5c68 outside CI gave:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - violations (routing DRC, KLayout DRC, antenna, electrical)
     - 0
   * - setup slack, slow / fast, ns
     - 48.1 / 49.1
   * - hold slack, slow / fast, ns
     - 0.332 / 0.105
   * - density rules failed (reported apart)
     - 13
   * - CPU time, min
     - 100, with 56 minutes of wall time on 2 threads

The flow is not in the sign-off configuration, because that time does not fit beside the converter testbench
in CI, so its three rows stay on the pending list.

Co-simulation with the converter
--------------------------------

In the converter testbench this RTL drives tm and the force pins of each of the twelve test-mode frames
through the decode's own level shifters, and it reads the converter's decision pins. Each frame deck holds
one ngspice d_cosim instance that runs Icarus Verilog (``simulation="ivlng"``). The testbench compiles
``rtl/sequencer.sv`` and the wrapper ``benches/converter/frame_sequencer.sv`` with ``iverilog -g2012`` into
its run folder at every run. Icarus was chosen over Verilator (vlnggen), which this ngspice also loads,
because it builds the image in under a second without a C++ compiler and keeps the declared port order.

Every frame deck stays independent and starts the sequencer from reset. The wrapper acts as the tester
during the first 10 ns of the deck's tracking phase, on a 10 GHz clock of its own. It holds reset for two
clocks, shifts in the control word (tm held, the deck's frame as first slot, one repeat), starts the pass
and waits 80 clocks while the two reciprocal gains are formed. It then hands the sequencer the converter's
clock and trk, and the first falling edge with trk high starts the frame. The weights stay at zero, because
the force pins do not depend on them and a single-slot run gives no valid estimates. trk is hidden from the
sequencer during the set-up, because the armed sequencer would otherwise start the frame on the fast clock.
The pins are held low while reset is asserted, because the flops are unknown until its first edges. The
deck passes the frame's slot as the plusarg ``+frame``, and a missing or wrong slot stops the wrapper with
``$fatal``, which fails the deck.

.. list-table::
   :header-rows: 1

   * - signals
     - analog side
     - digital side
   * - clk, trk
     - bench sources at vddd with 0.5 ns edges
     - adc bridge, threshold vddd/2, 0.1 ns delay
   * - da_up, da_dn, db_up, db_dn
     - the converter's pins
     - the same adc bridge
   * - tm, fa_en, fa_up, fa_dn, fb_en, fb_up, fb_dn
     - dac bridge from 0 to vddd with 0.5 ns edges, then 100 ohm to the pin
     - d_cosim output delay 1 ns

A forced code therefore reaches its pin about 1.4 ns after the clock edge that launches it, and tm rises
3 ns into the deck instead of being high from the start. ngspice lowers trtol from 7 to 1 in any deck that
holds an XSPICE device, which doubled the time points of a frame deck, so the decks set ``xtrtol`` to 7 and
keep the time-step control of the other decks.

The co-simulation was run once at tt on the circuit of commit 175d6a8 and compared with the piecewise-linear
drive that it replaced, on the same circuit. Frame ga_up took 33,096 Newton iterations and 9,083 time points
against 32,289 and 8,863, or 2.5 % more, and 256 CPU-seconds against 230 on a loaded machine. The whole
converter testbench took 62.3 CPU-minutes, with 153 to 216 s for each frame deck.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - piecewise-linear drive
     - sequencer RTL
   * - dc_err_cal_lsb
     - 0.1451
     - 0.1429
   * - ga_test
     - 1.874017
     - 1.874014
   * - gb_test
     - 1.874006
     - 1.874021
   * - gain_b_phys_pct
     - 0.0151
     - 0.0159

The DC codes and the codes of seven frames are unchanged. Frames b_dn, gb_up, gb_dn, zba_dn and ga_dn part
from d13 to d17. Frame gb_up was rerun with both drives at reltol 1e-5, where the two agree within 1 uV in the
first residue and in all 19 codes, and these are the codes that the co-simulation gives at the testbench's
reltol 3e-4. At reltol 3e-4 the first residue lies 16 uV from the reference with the piecewise-linear drive
and 11 uV with the RTL, and the difference grows by the residue gain with every amplification until a residue
near a threshold is decided the other way. The late codes of these frames are therefore set by the testbench's
integration error (Converter testbench, section Accuracy) and not by the RTL.
