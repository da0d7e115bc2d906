Test-mode sequencer
===================

``rtl/sequencer.sv`` runs one calibration pass of the converter's test mode. It holds tm, forces the twelve frame
types of the architecture's frame table in that table's order, each N times (N from 1 to 64), reconstructs
the residue of every repeat with the six weights it holds (the four DAC steps and the reciprocals of the two
gains), averages over the repeats and forms the pass's six weight estimates, the two gain ratios included.
The tester reads the estimates through a serial chain, applies the damped update and the gain normalization
(``ansca/tester.py``), loads the new weights and starts the next pass, ten passes in all. Reset is
asynchronous and active low, and every flop is reset.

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
     - asynchronous reset, active low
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
before the next frame's tracking. The sequencer then evaluates the repeat and lets the converter's frames
pass unforced until it has done so. The next frame whose tracking it sees is forced as the next repeat, in
the same way as the first.

Words and the chain
-------------------

The chain runs from sdi through the control word, the three reciprocals, the four steps and the six
estimates to sdo, each word most significant bit first. A load is 196 shifts: the four steps, 1/ga, 1/gb,
1/N, then the control word. Before the first shift of a read, sdo shows the most significant bit of the
dda_up estimate, and 144 shifts read all six. The chain does not move while busy.

.. list-table::
   :header-rows: 1

   * - words
     - format
     - sized for
   * - steps dda_up, dda_dn, ddb_up, ddb_dn, loaded
     - signed 24-bit, 20 fraction bits, volts
     - 0.95 uV, 5e-4 LSB of 2 V/1024, below the 1/16 LSB that one frame resolves and the 1/80 LSB left by 64 repeats, with a range of +-8
   * - 1/ga, 1/gb, 1/N, loaded
     - unsigned 28-bit fraction
     - rounding within 2^-29, so that 1/N of any N from 1 to 64 moves an average by less than 0.25 units of the steps' last bit
   * - estimates dda_up to gb, read
     - signed 24-bit, 20 fraction bits, volts for the steps and a plain ratio for the gains
     - the same step resolution, and a gain to 1e-6
   * - control
     - 16 bits
     - the fields below

The tester forms the reciprocals from the gains it loads. Both gains must lie above 1 and each gain ratio
below 4. A 1/N of 1 is loaded as the largest fraction, 1 - 2^-28.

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

The decisions of each repeat are stored, 17 positions of two bits. The sequencer then sums the residue
backward from the last position, adding each position's step and multiplying by the set's reciprocal gain,
and adds it into the frame's sum over the repeats. After the last repeat the sum is multiplied by 1/N. The
steps are the zero frames' averages less the others'. The averages that the gb frames subtract (b_up and
b_dn) are formed as zb's average less the step estimate, so only one average is held. Each gain estimate is
the mean of two ratios, each the numerator's difference over the step it follows from.

One multiplier (shift and add, one bit of the reciprocal a clock) and one restoring divider (one quotient
bit a clock) share the product, multiplier and residue registers and one adder. The horner steps, repeat
sums and frame differences have a second adder, because the multiplexers that a single adder would need
cost more area than the adder they save. The divider takes the step's magnitude by subtracting or adding it
according to its sign. It takes the numerator as a working converter makes it, positive after the first
ratio of each gain is complemented, and shifted 2 bits down so that a ratio below 4 keeps the remainder
below the divisor. A numerator of the other sign gives a ratio of zero, and the die then fails the gain
window.

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - sized for
   * - residue, product
     - 32, 24 of them fraction
     - a residue of one repeat, its products and the divider's remainder, with 4 bits below the words so that the truncations of 17 multiplies and an average stay below one unit of the words
   * - total
     - 32, 24 of them fraction
     - the sum of 64 residues of up to 1.9 V
   * - held zero-frame average
     - 28, 24 of them fraction
     - one averaged residue
   * - multiplier and quotient bits
     - 28
     - a reciprocal, or the 22 quotient bits of a ratio below 4 with 20 fraction bits
   * - stored decisions
     - 17 x 2
     - the free decisions of one repeat
   * - repeat count, position, bit count, frame, clock tick
     - 6, 5, 5, 4, 4
     - 64 repeats, 17 positions, 28 multiply steps, 12 frames, the 11 clocks of a frame

Each truncating multiply by 1/g loses less than one unit of 2^-24, and the losses decay by 1/g per position,
so a residue lies within 2.2 units of 2^-24 of exact. In the difference of two averages these losses, the
truncations of the averages and the rounding of 1/N come to less than 0.4 units of 2^-20. A step estimate,
truncated to 20 bits, therefore lies within 2 units of 2^-20 (1.9 uV, 1e-3 LSB) of
``ansca.calibrate.estimate`` rounded to the same format. A gain ratio carries the error of the step in its
denominator (up to 2.8 units of 2^-20 in the ratio), of the step that the gb frames add back (1.9), of the
dividend's shift (0.3) and its own truncation (1), and the mean and the reference's rounding add one more,
so a gain estimate lies within 7 units (7e-6). These are the tolerances of the Verilator testbench, whose
cases come within 2 units.

A repeat costs 43 frames of the converter (516 clocks), most of it the 17 multiplies of 28 clocks, so a pass
trades test time for the per-position decision counts that the first design kept. The Verilator testbench
gives these pass times:

.. list-table::
   :header-rows: 1

   * - repeats
     - clocks a pass
     - time at 6 MHz
   * - 1
     - 6,581
     - 1.1 ms
   * - 64
     - 396,677
     - 66 ms

Verification
------------

``python3 benches/sequencer/run.py`` builds and runs both benches and prints ``failures`` and ``unknown_outputs``.
The Verilator testbench (``benches/sequencer/sequencer_tb.sv``) plays a converter that answers each forced
prefix with the decisions that ``tests/cases/sequencer_cases.py`` wrote from an ideal stage with known
weights. It checks every estimate word of every pass against ``ansca.calibrate.estimate`` on the residues
averaged over the repeats, within the tolerances above, checks that the frames run in table order, and
checks a single-frame run and the tm bit. The cases run 1, 2, 5 and 64 repeats. The Icarus reset test
(``benches/sequencer/sequencer_reset_tb.sv``) counts the outputs that are unknown after reset, while idle and
during a pass.

Flow
----

``flow/run.py`` takes the RTL through the kit's stock OpenROAD flow (Yosys with read_slang, placement, clock
tree, global and detailed routing, fill) with both library corners in every repair, then times the routed
block in OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate, and counts
routing DRC, KLayout DRC, antenna and electrical violations. The kit's whole-chip density rules are reported
apart from the violations. The script is the command bench flow of the sign-off configuration, so CI
judges its violations and worst slacks, and its cell count and cell area against half of the first design's.
One run of the script outside CI, on the RTL of commit c0669e5, gave:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cells and cell area after the flow's synthesis
     - 4,119 cells, 65,340 um2
   * - flip-flops
     - 574 (28,120 um2)
   * - violations (routing DRC, KLayout DRC, antenna, electrical)
     - 0
   * - setup slack, slow / fast, ns
     - 47.9 / 49.0
   * - hold slack, slow / fast, ns
     - 0.373 / 0.124
   * - density rules failed (reported apart)
     - 13
   * - CPU time, min
     - 17.5, with 11 minutes of wall time on 2 threads, 12.6 of the CPU minutes in detailed routing

The first design (commit 8dc5c68) synthesized to 11,258 cells and 154,837 um2 with 1,120 flip-flops and
took 100 CPU-minutes in the same script. The flip-flops are 43 % of the area, because the kit has no
flip-flop without reset, and 340 of them hold the chain's words. ``doc/plots/sequencer_layout.png`` shows the routed block of
that run.

Co-simulation with the converter
--------------------------------

In the converter testbench this RTL drives tm and the force pins of each of the twelve test-mode frames
through the decode's own level shifters, and it reads the converter's decision pins. Each frame deck holds
one ngspice d_cosim instance that runs Icarus Verilog (``simulation="ivlng"``). The testbench compiles
``rtl/sequencer.sv`` and the wrapper ``benches/converter/frame_sequencer.sv`` with ``iverilog -g2012`` into
its run folder at every run. Icarus was chosen over Verilator (vlnggen), which this ngspice also loads,
because it builds the image in under a second without a C++ compiler and keeps the declared port order.

Every frame deck stays independent and starts the sequencer from reset. The wrapper acts as the tester
during the first 2.2 ns of the deck's tracking phase, on a 10 GHz clock of its own. It holds reset for two
clocks, shifts in the control word (tm held, the deck's frame as first slot, one repeat), which lies next to
sdi, starts the pass and waits two clocks. It then hands the sequencer the converter's clock and trk, and the
first falling edge with trk high starts the frame. The steps and reciprocals stay at zero, because the force
pins do not depend on them and a single-slot run gives no valid estimates. trk is hidden from the
sequencer during the set-up, because the armed sequencer would otherwise start the frame on the fast clock.
The pins are held low while reset is asserted, because Icarus sees no falling edge of reset at time zero and
the flops stay unknown until the first clock edge. The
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

An Icarus run of the wrapper alone, with a frame deck's clock and trk, gives the same tm and force-pin edges
for all twelve slots with this RTL as with the sequencer and wrapper of commit 63c5e81, whose 80-clock wait
for the reciprocal gains is gone.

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
