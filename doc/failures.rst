Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and the fix that was kept.

OTA and bias
------------

Swing gain at ss_hot
   The cascode biases were single diode-connected devices. At ss_hot they left the sinks at 0.70 V and the
   sources at 0.73 V of Vds, so the incremental gain at full residue fell to 50 dB. A replica device with a
   triode device in series now sets each cascode bias, which keeps the source and sink Vds between 0.3 and
   0.47 V at every corner. The swing gain at ss_hot rose to 70 dB.

DC gain at tt
   An NMOS cascode of 1 um length limited the DC gain to 74.6 dB at tt. At 2 um the gain is 78.6 dB.

Bias start-up without its start-up device
   The constant-gm core started by itself from supply-ramp coupling into its PMOS gate node at tt and ff_cold,
   so the start-up bench could not tell a missing start-up device. Capacitors from the PMOS gate node to vdd
   (0.6 pF) and from the NMOS gate node to vss (0.34 pF) now hold the core in its zero-current state until the
   start-up device acts.

CMFB operating point
   The switched-capacitor CMFB node had no DC path, so the operating point failed and left the output common
   mode wrong. During reset the CMFB node is now tied to its reference and the outputs to vcm, so every frame
   starts from the same CMFB state.

Common-mode step at reset release
   The output common mode jumped 60 to 75 mV when reset was released, because the CMFB node had to sit 11 mV
   above its reference. The sinks were widened from 72 to 78 um, and the step is now about 12 mV.

Loop bench operating point
   DC paths of 1 Tohm on the summing nodes fought gmin, and the operating point silently fell into a transient
   one with the outputs at 3.06 V. The paths are now 1 Gohm.

Input-pair offset at short length
   The kit gives every MOS a length spread of 3 nm (one sigma) besides its threshold mismatch, and near the
   minimum length the threshold rolls off steeply with length. A 128/0.5 um input pair showed 3.0 mV of
   offset sigma in a 20-sample DC run at tt, where the threshold term alone predicts 1.2 mV. At 1 um length
   the same pair gives 1.0 mV, and set A's zero-input residue has a sigma of 3.0 mV at tt (offset bench,
   20 samples, schematic core).

Summing-node memory between phases
   Each set's calibrated gain came out 0.3 % below 15/8 at tt and 0.55 % below at ff_cold, of which finite OTA
   gain explains only 0.03 %. A block run (schematic core, once outside CI at commit 2e0fa21) traced the rest. With a DC input of +-0.25 V, set A's first
   amplification (from reset) gave a gain of 1.8738 and set B's, which follows set A's, gave 1.8707 at tt.
   When the early phase falls, the loop opens for 4 ns and the OTA output runs 80 mV away, and the floating
   summing nodes follow it through the input pair's capacitance. The differential voltage left on the OTA
   input capacitance (about 2.5 mV for a 0.47 V residue) joins the next set's top-plate charge, so every
   amplification after the first loses a share of gain proportional to the previous residue. In a diagnostic
   run with an ideal switch shorting sump to sumn during the non-overlap, set B's gain rose to 1.8744, which is
   finite gain alone. The error is linear, so the test-mode calibration measures it in GA and GB, but it is
   not alike in the two sets (see the calibrated split below). An NMOS switch of 2/0.45 um (eq) now shorts
   the summing nodes while neither set amplifies, driven by a NOR of p1 and p2 in phasebuf that leads ph2 by
   one gate, so the short is open before set B's top plates close. At ss_cold the summing-node difference
   decays with a time constant of about 0.4 ns and is below 5 uV 0.5 ns before the short opens. In the gain decks
   on the extracted core the physical gains moved from 1.8681/1.8704 (A/B) to 1.8745/1.8737 at tt and from
   1.8606/1.8646 to 1.8746/1.8737 at ff_cold (runs outside CI at commit 1359862).

Summing-node short and the OTA offset
   With the summing nodes left floating, the OTA input capacitance kept the offset from the previous
   amplification and cancelled part of it in the next one, so the zero-input residue carried about 1.9 times
   the OTA offset. The short removes that storage along with the memory, and the residue now carries the full
   2.4 times. The offset bench, which divides the residue by 2.4, read 4.49 mV at 3 sigma at tt without the
   short and 5.86 mV with it (20 samples each, extracted core), and 6.45 mV at ss_hot, over the 6 mV of review
   case R1. The short was kept, because the gain rows of the specification need it. By the kit's threshold
   matching the input pair accounts for about 0.9 mV of the 1.85 mV sigma, so a lower offset needs larger
   current sources and sinks in the folded cascode, which means a new OTA layout.

Summing-node short during reset
   The short was first driven by a NOR of p1 and p2 alone, so it was also closed while trk held the OTA in
   reset. It then pulled the two inputs together against the reset switches, which tie each input to its
   output, and the reset output carried 1.0 (tt) to 1.5 (ss_hot) times the OTA offset into the feedback
   capacitors, against 0.6 with the short open. A 1 mV source in series with one input of the drawn core gave
   4.41, 4.03 and 3.93 mV of zero-input residue at ss_hot, tt and ff_cold, where the offset bench assumed 2.4.
   The NOR now takes trk as a third input, so the short is open during reset and closes in the gap after it.
   The same source then gives 3.52, 3.60 and 3.73 mV, and the bench divides by 3.5. Taken one device group at a
   time at ss_hot (20 samples, the other groups without mismatch), the input pair, the sinks and the sources
   gave 1.81, 1.48 and 0.63 mV of sigma in the old bench's units, and the switches and capacitors less than
   0.12 mV, so the OTA was left as drawn. With both changes ota_offset reads 3.70 mV at 3 sigma at ff_cold, the
   worst corner (20 samples each at tt, ss_hot and ff_cold, outside CI).

Noise bench
   The 1 Gohm DC paths of the noise bench added about 44 uV of noise. They are marked noiseless.

Comparator, ladder and input switch
-----------------------------------

Latch-dominated comparator offset
   With 4 um input devices the comparator's offset sigma was 15.2 mV, and about half came from the latch.
   Larger input pairs and latch devices brought it to 12.9 mV.

Comparator kickback through the input multiplexer
   Both comparators sit behind the d0 input multiplexer, whose first switches were 2/4 um. The comparators'
   kickback on the switch side moved the thresholds outward by 110 to 150 mV, and in the converter at tt a
   residue of 0.387 V (122 mV above the threshold) gave code 0. The plain 50 ohm comparator testbench did not
   show it. Cancelling dummies on the comparator inputs (gate on the input, source and drain on the clock)
   and multiplexer switches of 10/20 um bring the kick at the comparator inputs to a few tens of mV at full
   residue, inside the redundancy.

Boost capacitor
   A 35 um boost capacitor gave 3.28 V of gate-source voltage at slow MOS, wcs capacitors and 3.6 V. At 32 um
   the switch sees 3.22 V there.

Decision time under mismatch
   The comparator testbench measured the delay to the expected output, so a sample that decided wrongly read
   80 ns. It now measures to whichever output rises first and counts wrong decisions apart.

Loop bench phase
   With an early layout of the OTA, 1.7 fF from a CMFB plate to inn made a local loop, the loop phase started
   a whole turn away, and pm_deg read 446 degrees. The bench now brings the crossover phase into one turn
   before it takes the margin, and the coupling was removed from the layout.

Loop gain plateau on the extracted core
   The loop bench read 51 dB of loop gain from 1 to 50 kHz on the extracted core against 70 dB on the
   schematic core. About 4.8 fF between the outputs and the summing nodes inside the drawn core forms a second
   feedback path that the probes at the core's ports leave closed. Leaving those four capacitors out of the
   extraction (one run at tt) restored 70.9 dB. No change was made, because the path only adds feedback in
   the converter; the datasheet explains the plateau beside the plot.

Comparator threshold search
   In an ngspice ``let`` line, ``>`` redirects output to a file, so the first bisection wrote files and never
   compared. The comparisons use ``gt``. Vectors assigned inside the loop are kept in the const plot
   (``let const.name``) because each transient starts a new plot that ``destroy all`` then removes.

Layout
------

Magic and the kit's device generators
   Magic exits 0 after a script error and can leave the previous layout in place, so ``make layout`` deletes
   the views first and checks that new ones exist. ``save`` of a path named the GDS top cell after the path;
   the scripts set the cell name and use ``writeall force``. With build/layout on the search path, ``load``
   reopened the previous run's core and drew over it, so the top cell is created before ``addpath``.
   Generated device cells got random names that two runs could repeat for different devices, so the OTA
   script renames each one after its instance.

Device placement
   With the bottom poly contact off, the MOS generator puts the diffusion 0.095 um below the cell origin,
   and gate bars placed from the origin made Metal1 notches. Devices are placed from their box edge, and only
   the top contact row is drawn, because the unused bottom pads failed the Metal1 minimum area.

Taps and dummies
   Tap strips that reached the cell edge grew ThickGateOx and pSD outside the cell box, and n+ taps close to
   the nwell edge failed NW.e1 and LU.b; the strips are inset and the nwell enlarged. A dummy with source and
   drain on the tail counted as an extra device in LVS, so the input pair's dummies have every terminal on
   vss. TopVia1 strips 0.2 um inside TopMetal1 gave 14 TV1.d errors; they are inset by 0.5 um.

Input coupling to switched nodes
   The inn lines ran beside the CMFB plate lines aop and bop and picked up 1.3 to 1.7 fF that inp did not.
   The Metal4 bus was reordered with a vss line between the inputs and ibias, so every switched node is within
   0.3 fF of both inputs.

Logic schematics
----------------

Gate symbols outside the working folder
   xschem looks for project symbols in its working folder. Run from the repository root, every gate instance
   in decode was netlisted as "IS MISSING" and xschem exited 10. The netlist rule runs xschem inside
   ``xschem/``, and ``.DELETE_ON_ERROR`` keeps a partial netlist from passing the next make.

Netgen pass test
   A pass test that searched for "Netlists match uniquely" also accepted "Netlists match uniquely with
   property errors.", which is how netgen reports a 2.2 um PMOS in place of 2 um in the transmission gate.
   The comparison script now requires the bare line and no property errors.

Product code
------------

Truncation of the residue estimate
   A first tolerance of 1e-5 on the weight estimates was tighter than the truncation of a residue at 17
   decisions (up to 1.5e-5). The tolerance is 5e-5.

Converter
---------

Operating point of the whole converter
   With every phase low at time zero, the top plates and bottom plates of both capacitor sets had no DC path,
   and the transient's initial solution returned NaN on every node. The testbench now starts the first
   conversion's tracking window at time zero, so trk, trke and the OTA reset close a path to every node.

Largest time step
   The first converter decks ran ``tran 0.2n``, which also capped every step at 0.2 ns, so a DC deck took 435 s
   at tt. A 2 ns step argument took it to about 300 s with the same codes.

Dynamic decision registers
   To save devices, both latches of the decision registers were made dynamic. The slave has no DC path while
   its phase is low, so the operating point failed at ss_cold and ff_cold (NaN on every node). The slave has
   its weak keeper again, and the decks add 1 Tohm from every node to ground (rshunt), with which the
   operating point converges at every corner.

Testbench time-out
   With the default of 30 minutes, three converter corners run side by side on a loaded machine were stopped
   by signoff before their power decks finished. The converter testbench now has 110 minutes.

Leaner phase buffers
   A phasebuf with complex gates driving the PMOS halves of the switches directly (114 to 82 devices) changed
   the order of the switch drives in the 4 ns non-overlap. Set B's loss of gain from the summing-node memory
   rose from 0.24 to 0.82 % and the DC error with nominal weights reached 2.5 LSB on the schematic core. The
   original phasebuf was kept. A decode with dynamic slave latches (202 to 178 devices) kept its function.

Trapezoidal integration and loose tolerances
   Trapezoidal runs at reltol 3e-4 stopped with "timestep too small" on refp about 3 ns after a phase rise, at
   the comparator reset, in 4 of 17 decks, because each cap_cmim unit has 55 mohm in series. Gear at reltol
   3e-4 with trtol 20 moved four checked decks by up to 0.26 LSB from a reltol 1e-5 reference. Gear at
   reltol 3e-4 with the default trtol is used, and its miss of 0.09 to 0.13 LSB on two decks at ss_cold is
   recorded in the converter testbench notes.

Set A's physical gain from the input
   A first gain deck took set A's gain from the tracked input to r1, the first amplification from reset,
   which misses the summing-node memory, and it read 0.8 % above the test-mode GA at tt. GA is now taken on a
   residue that set A sampled from the OTA output, as in a conversion.

Calibrated split of the gain between the sets
   The summing-node memory costs set A 0.07 to 0.21 % more gain than set B, because the transitions from B to
   A and from A to B are not alike. The calibration sets (GA - 1)/(GB - 1) to the ratio of the DAC spans,
   which are equal to 0.003 %, so it shares the loss evenly, and the test-mode gains miss the physical ones
   by up to 0.12 % (0.10 % for set B at tt). The linearity does not see the split. With the summing-node
   short the sets differ by 0.04 to 0.05 % and the test-mode gains lie within 0.031 % of the physical ones at
   tt, ss_hot and ff_cold (converter runs outside CI at commit 1359862).

KLU
   KLU made a DC deck 1.5 times faster, but it stopped the operating point of the settle testbench with a
   singular matrix. The settle and other block testbenches keep the default solver. The converter decks use
   KLU, which cut the factor time of a DC deck at tt from 27 to 12 s and its analysis time from 192 to 157 s
   with the same pins to 3e-11 V (run outside CI at commit c8175f4).

Model
-----

Offset fed to the model
   A first model bench fed the model one OTA offset of mean plus 3 sigma (-6.55 mV at tt), and the calibrated
   SFDR came out at 65.0 dB, below the raw 73.6 dB, because the calibration frames fail beyond about 6 mV.
   The model now takes the nominal offset, and the cases of review case R1 run it at plus and minus 6 mV.

Error check on the bench's own measures
   The model bench's check for ngspice errors matched lines that start with "error" and so tripped on its own
   measure names. It now matches "error:" only, and the measures were renamed.

Slew rate window
   The slew rate was first taken over 30 to 70 % of the step, which includes linear settling, and gave 69.7
   instead of 81.4 V/us at tt. It is taken over 10 to 40 %, past the switching kick.

Settling time constant
   The model bench took the OTA's time constant from the 10 % and 1 % error crossings of a 52 mV step and
   stretched it over the 75 ns window. With the planted cascode-bias fault the step has a slow tail, and at
   ss_hot the fit gave 27.7 ns, which predicts 6.7 % of error where the step leaves 1.96 %. The model's first
   amplification then had a gain of 1.740 where a transistor run of the converter gave 1.844 (15 DC inputs,
   first eight decisions, outside CI), its range shrank until the INL sine no longer reached the end codes,
   and the bench stopped. The time constant now reproduces the step's error at the end of the window (18.9
   ns, first-stage gain 1.827), and the INL sine is scaled to the converter's own full scale.

Offset in the test-mode frames
   The model bench divided the zero-input residue by the feedback factor to get the OTA offset, while the
   model's frames add the reset output on Cf on top of it, so the frames carried about 1.4 times the
   residue of the circuit. It now divides by the feedback factor plus one, which a known 1 mV input offset
   supports (design failures, summing-node short during reset).

Sign-off configuration
----------------------

Records of the out-of-reach row
   converter_cpu first named its three attempts as sentences in out_of_reach, which signoff reads as the paths
   of three record files. ``signoff validate`` accepted the configuration, but the judgement of the rows
   stopped with "File name too long", so the CI run of commit eb31cf3 ended SIGNOFF FAIL after every bench had
   run, and the faults could not run against it. The attempts are now three files in ``doc/attempts/``.

Two writers of one name in the mismatch script
   ``tools/mismatch.py`` first named both its TOML table writer and its document table writer ``table``. The
   second definition shadowed the first, so ``make mismatch`` stopped with a TypeError while it wrote its
   configuration, before any run. The recorded samples had run on an earlier copy of the script. The writers
   are now ``toml_table`` and ``write_table``, and the table of the recorded run was rewritten identically.

Sequencer
---------

Last decision of a frame
   The first sum over positions read the last position's count on the same clock edge that adds its final
   decision (d19 of the frames that start at d3), so that decision would have been dropped. A sweep state now
   reads each count one clock later. This was found by reading the RTL before the first simulation.

Queue kept between task calls
   Verilator 5.032 kept the automatic queue of a testbench task from one call to the next, so the frame-order
   check grew every pass and failed. Verilator 5.046 was correct. The task now clears the queue first.

Missing case file
   A missing case file first ended the testbench with failures = 1 and exit 0. It now stops with $fatal, so
   the bench command exits non-zero.

XSPICE and the truncation tolerance
   ngspice lowers trtol from 7 to 1 in any deck that holds an XSPICE device. The first frame deck with the
   sequencer's co-simulation took 18,626 time points and 460 CPU-seconds against 8,863 and 230, and its late
   codes moved. The decks set xtrtol to 7.

Release of the frame set-up
   The co-simulation wrapper released its set-up in the time step of the last falling edge of its fast
   clock, so the sequencer's negative-edge flops saw trk unmasked and started the frame at 10 ns. The
   release now comes half a fast period after that edge.

Unknown pins before reset
   The RTL's flip-flops are unknown in Icarus until the first reset edge, so the DAC bridges saw unknown
   values for 50 ps. The wrapper holds its pins low while reset is asserted.

Lean sequencer at its budget
   With each repeat evaluated before the next and 20 fraction bits, the first lean version synthesized to
   5,243 cells and 77,137 um2, 0.4 % under half of the first design. One adder served every step through input
   multiplexers of up to ten sources, and the synchronous reset put a gate in front of every flip-flop. A
   second adder for the backward sum and the repeat sums, an asynchronous reset, no stored ga and gb words
   (only their reciprocals are used) and one held zero-frame average brought it to 4,119 cells and 65,340 um2.

Chain shift in Icarus
   The chain was first shifted by a for loop over the packed weight and estimate arrays. Verilator and Yosys
   elaborated it, but Icarus rejected the non-constant index, so the co-simulation image did not build. The
   chain is now shifted as one concatenation.
