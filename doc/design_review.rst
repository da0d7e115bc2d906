Design review
=============

The plan was reviewed before circuit work by reading and hand calculation, and the numeric check of the
calibration equations found two more faults. A second review of the plan added the cases R1 to R3, the review
of the first circuit and its short added V1 to V8, and the review of the drawn core, the model and the sequencer added X1 to
X7, and a review of the documents X8. Each finding is listed with its failing case, its severity, the fix and the test or run that covers it. A finding
marked *later* is covered by a part that is not built yet, and that part is on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Plain fixed-point calibration oscillates, because one mode has an eigenvalue of -1.04. Ten passes
       left 0.3 to 1.7 LSB INL where the true weights give 0.07 LSB.
     - fatal
     - Damped update (keep a quarter of the old estimate, take three quarters of the new one), ten passes.
     - Now: ``tests/test_calibrate.py``, frames from weights 1 % off nominal recovered to within 0.02 LSB
       of the true-weight linearity; the undamped iteration is shown to miss by more than 1 LSB.
   * - C2
     - Zero-input frames cannot separate GA from GB. The iteration drifted to GA 0.55 % high and GB 0.55 %
       low with identical decisions.
     - serious
     - Each pass scales the gains so that (GA - 1)/(GB - 1) equals the ratio of the sets' DAC spans.
     - Now: ``tests/test_calibrate.py``, per-set gain within 0.02 %; without the normalization the gains
       drift by more than 0.05 %.
   * - O1
     - Set A's code captured on the p1 fall, the edge that also starts set B's strobe, so da_up and
       da_dn could carry set B's code at ff_cold.
     - serious
     - Per-set registers load on their own amplify-phase rise, drive the DAC switches and the outputs, and
       hold a whole clock.
     - Now: converter figure ``code_mismatches`` at every corner.
   * - O2
     - An input multiplexer selected by trk leaves the input while the d0 strobe starts, which gives about
       190 LSB of error at +0.91 V.
     - serious
     - A select latch set by trk and cleared by the first p1 rise (phasebuf).
     - Now: converter DC points at -0.99 and +0.97 V at every corner.
   * - O3
     - A strobe after p1 falls sees an open OTA output, and switch injection on the floating node gives 60
       to 90 mV of error at ff_cold.
     - minor
     - The comparators strobe on the early-phase fall while the loop is closed, and they stay in
       evaluation until shortly after the next phase rises.
     - Now: converter at ff_cold and the comparator bench (``tdec_ns``).
   * - O4
     - The slew rate was stated as 110 V/us per side, where a folded cascode gives Itail/(2 CL), about 55
       V/us at tt and 35 V/us at ss_cold.
     - minor
     - Budget corrected, and the settle bench starts from a real ping-pong state.
     - Now: settle bench at every corner, with a 1.000 V step from the OTA reset state into the first
       amplify phase, and a 0.957 V step inside a running conversion (r1 = -0.04 V, set B forced to +1 so
       that its DAC charge comes with the step, r2 = -1.0 V, the largest the range allows). The row takes the
       worse. On the schematic core the step from reset was the harder one at tt (0.041 against 0.013 mV);
       on the extracted core the running step is (0.052 against 0.037 mV at tt, and at every crossing).
       Both steps stay until the four corners show the same.
   * - L1
     - Nominal weights already give 0.5 LSB DC error, so the calibration rows pass even when the
       calibration returns its start values.
     - serious
     - Known-answer test of the calibration code, comparison of each set's test-mode gain with its
       physical gain, and model figures with and without calibration.
     - Now: ``tests/test_calibrate.py`` (the nominal start misses by more than 0.2 LSB), and the converter
       figures gain_a_phys_pct and gain_b_phys_pct from two stretched-phase decks, each set's gain taken on a
       residue it sampled from the OTA output. Before the summing-node short both missed 0.05 % (0.10 % for
       set B at tt, 0.12 % at ff_cold), because the calibration shared an unequal memory loss evenly between
       the sets; with the short they are 0.011 to 0.031 % at tt, ss_hot and ff_cold (runs outside CI). The
       model bench prints SFDR, SNDR, INL and DNL with raw and calibrated weights, and the converter prints
       each set's gain as the model predicts it (gain_a_err_pct, gain_b_err_pct).
   * - L2
     - Ten re-acquired passes would need 256 us of transistor transient, and no bench ran the sequencer
       against the converter.
     - serious
     - The sequencer does one pass per acquisition and the tester's Python iterates. The converter bench
       drives the force pins from the sequencer RTL.
     - Later: sequencer and its co-simulation with the converter.
   * - L3
     - OTA gain measured at one point. Gain falling from 60 to 48 dB at full residue gives 63.2 dB SFDR.
     - serious
     - The ota bench sweeps the closed-loop residue over +-Vref and prints the least incremental gain.
     - Now: ota figure ``swing_gain_db`` at every corner. Later: the model's fault entry.
   * - L4
     - The bootstrapped Vgs reaches 3.43 V at ff_cold with a boost ratio of 0.95.
     - serious
     - Boost ratio about 0.9, switch length at least 0.6 um, Ron rechecked at ss_cold.
     - Now: bootsw figures ``vgs_max_v`` and ``ron_ohm`` at every corner.
   * - B1
     - A folded cascode of 72 dB at tt lands at 64 to 65 dB at ss_hot.
     - serious
     - Design for 75 dB at tt and 68 dB at ss_hot, with L of 2 um or more in sources and sinks.
     - Now: ota bench at every corner.
   * - B2
     - OTA offset shifts the range by 2.4 times Vos, and a 10 mV clip gives 64.5 dB SFDR.
     - serious
     - Vref of 1.06 V (refp 2.03 V, refn 0.97 V), full scale unchanged.
     - Now: converter DC points at the range ends. Later: three mismatch samples and the model with
       offsets.
   * - B3
     - About 500 devices and 300 time points per half-period make the converter run longer than its
       20-minute budget.
     - serious
     - Independent decks, at most four at once, frames that end after their last decision.
     - Now: the converter prints its CPU time (``cpu_min``) at every corner.
   * - R1
     - The budgeted 20 mV of OTA offset adds 42 mV per amplification, so frame zba_dn saturates its third
       residue and the GA estimate comes out about 10 % low. Calibration fails above about 8 mV of offset.
     - serious
     - OTA offset plus sampling pedestal must stay below 6 mV at 3 sigma, checked by a mismatch run, and the
       model runs the calibration frames at both offset limits. The input pair grew from 24/0.5 um to
       128/1 um, because the kit's length spread made a 0.5 um pair three times worse than its threshold
       mismatch alone.
     - Now: project row ``ota_offset`` (offset bench: set A's zero-input residue over 3.5, 20 fixed-seed
       samples at tt, ss_hot and ff_cold). On the extracted core, mean minus and plus 3 sigma came to -6.45
       mV at ss_hot with the summing-node short closed during reset, and to -3.70 mV at ff_cold, the worst
       corner, once the short was opened during reset and the bench's divisor was taken from a known 1 mV
       input offset (design failures, summing-node short during reset). The model bench runs the
       calibration frames at both offset limits with parameters from block runs of the corner.
   * - R2
     - A 10-bit output word covers only -1 V to +1 V, so the untrimmed offset clips the top codes of a
       full-scale tone.
     - serious
     - The output is a signed 11-bit word with the LSB of 2 V/1024, refused rather than clipped outside its
       range.
     - Now: ``ansca.reconstruct.word`` and ``tests/test_reconstruct.py``. Later: the offset in the SFDR
       model.
   * - R3
     - The printed reconstruction starts its gain product at G_s(1), so x comes out G_A times too large,
       and residues come out G_B r1 and G_A r2.
     - serious
     - The product starts at G_s(0), and a residue r_m starts at G_s(m).
     - Now: ``tests/test_reconstruct.py`` reconstructs a known input and known residues in volts without
       endpoint correction.
   * - V1
     - The converter testbench costs 65 to 87 CPU-minutes a corner against its 20, and CI took 67 of its
       120 minutes before the extracted core and more mismatch samples.
     - serious
     - Cheaper integration settings checked against a tight reference, a leaner logic and shorter decks,
       with every input and frame kept. CI prints its own CPU time.
     - Converter figure ``cpu_min`` at every corner, the accuracy tables in the converter testbench notes,
       the CPU ledger there, and the total that .ci/run prints. Not met after three recorded attempts: the
       converter takes 65 to 76 CPU-minutes a corner on a loaded machine, because the settings that halve
       the iterations move values by up to 0.26 LSB, the extracted core adds devices, and a corner's 430
       half-periods cost about 10 CPU-seconds each (pending, with the analysis in the converter testbench
       notes).
   * - V2
     - In a clean clone with an empty HOME the README's test command failed (no pytest), and ``make
       converter`` ended in a make error after its figures.
     - serious
     - ``make test`` installs what the tests import (requirements.txt). ``make converter`` prints the
       record and the figures and fails only when no record was written, because signoff exits non-zero
       while converter rows are pending.
     - ``make test`` in a fresh clone with an empty HOME; .ci/run runs it.
   * - V3
     - Every leaf schematic was a grid of devices joined by net labels, written by a script.
     - serious
     - The analog leaf cells (ota, bias, bootsw, comparator, capset, ladder, setsw) are drawn with wires,
       halves mirrored and sizing reasons beside the devices, and the drafting script is removed. decode
       and phasebuf are drawn in rows from gate cells with their own symbols (inverters of three drives and
       a delay inverter, NAND2, NAND3, NOR2, NOR3, transmission gate, multiplexer, latch, flip-flop, and up
       and down level shifters, ``xschem/lg_*``), each gate drawn with wires and its sizing reasons. Net
       labels remain only for phases, register clocks, enables and register outputs that fan out across
       rows.
     - ``make compare-schematics REF=862150c``: netgen reports "Netlists match uniquely" for all seven
       analog cells against the netlists before the redraw (after the offset resizing). The start-up fault
       patch follows the redrawn bias and still fails ``bias_startup`` (30 us at ff_cold in a run of the
       patched copy). ``tools/compare_schematics.sh 743806d decode phasebuf`` before the eq change reported
       "Netlists match uniquely." with no property errors for decode (178 devices, 100 nets) and phasebuf
       (118 devices, 68 nets). The NOR that drives eq then took trk as a third input (V7), a design change
       with its own runs.
   * - V4
     - Each set's calibrated gain sat 0.3 % below 15/8 at tt and 0.55 % at ff_cold, and finite OTA gain
       explained only 0.03 %.
     - serious
     - Traced to summing-node memory: the differential voltage left on the OTA input capacitance during
       the non-overlap joins the next set's charge (design failures, summing-node memory). An NMOS switch
       driven by a NOR of p1 and p2 now shorts the summing nodes while neither set amplifies.
     - Block run of set A's first and set B's following amplification (1.8738 against 1.8707 at tt, 1.8744
       with the summing nodes shorted in the non-overlap). With the short, the gain decks give 1.8745 and
       1.8737 at tt. Rows gain_a_phys and gain_b_phys.
   * - V5
     - The loop and noise benches joined the capacitor sets straight to the OTA, without the switches in
       the feedback path.
     - minor
     - The loop bench instantiates mdac_core with setsw at its amplify-phase state, the other set sampling and
       the sub-ADC's comparators through their multiplexer as load, in both configurations. The noise bench
       has the same switches around the schematic OTA and capacitor sets.
     - loop and noise benches at every corner; the loop row on the extracted core.
   * - V6
     - start_us read 0 at every corner, because it was taken from the end of a 10 us ramp and clipped.
     - minor
     - Measured from the moment vdd passes 3.0 V, with a 100 ns ramp beside the 10 us one; the figure is
       the later of the two.
     - startup bench at every corner (0.154 us at tt from the 100 ns ramp), and the start-up fault.

   * - V7
     - The summing-node short that fixed V4 also removes the offset that the OTA input capacitance stored
       between amplifications, so a zero-input residue carries 2.4 times the OTA offset and pedestal instead
       of about 1.9, and the calibration frames lose margin against review case R1.
     - serious
     - The short stays, because the specification's gain rows need it. A lower offset needs larger current
       sources and sinks in the folded cascode and a new OTA layout.
     - Project row ota_offset: 5.86 mV at tt and 6.45 mV at ss_hot (3 sigma of 20 samples, CI run of
       4b299b2) while the short also closed during reset; 3.70 mV at ff_cold, the worst corner, once the
       NOR took trk as a third input (runs outside CI). The model bench prints the calibrated SFDR at plus
       and minus 6 mV.
   * - V8
     - The short switch opens while the next set's top plates close, so a late opening would share the
       next set's sampled charge between the summing nodes.
     - serious
     - The NOR that drives it takes p1 and p2 straight from the pins, one gate ahead of ph1 and ph2.
     - At ss_cold the short is open about 0.3 ns before ph2 reaches its threshold, and the summing-node
       difference is below 5 uV 0.5 ns before the short opens, which then leaves about 0.2 mV of
       injection, part of the pedestal (gain deck with the nodes saved, outside CI). The gain rows at every
       corner.
   * - X1
     - In a clean clone, ``make converter`` stopped at once ("there is no file build/layout/mdac_core.mag"),
       because the target depended on the netlists only.
     - serious
     - The converter, model and crossing targets build the layout as well as the netlists.
     - In a fresh clone of commit 63c5e81 with an empty HOME, ``make test`` passed 257 tests and ``make
       converter`` exited 0 after 25.6 minutes (60.8 CPU-minutes) with the figures of the CI run of 8dc5c68
       (0.1788 / 0.0637 LSB, 1.8644 mW, gains 0.0318 / 0.0314 %).
   * - X2
     - The test-mode sequencer synthesized to 11,258 cells and 154,837 um2 (1,120 flip-flops), six times the
       drawn MDAC core, and its flow took 54 to 100 CPU-minutes, so the flow's rows stayed outside CI.
     - serious
     - A lean sequencer: words of 20 fraction bits, 1/ga, 1/gb and 1/N loaded by the tester, one serial
       multiplier and divider, and each repeat evaluated before the next in place of the per-position
       decision counts, which costs test time (66 ms a pass at N = 64 against 4 ms). Asynchronous reset
       saved the gate in front of every flip-flop. The flow is the command bench flow of the configuration.
     - Rows flow_violations, setup_slack, hold_slack, sequencer_cells and sequencer_area in CI. One run of
       the flow bench at commit 92aef2e (``signoff sim``): 4,119 cells, 65,340 um2, violations 0, setup slack
       47.9 ns, hold slack 0.124 ns, 19.3 CPU-minutes. The sequencer bench (failures 0), the reset test
       (unknown outputs 0) and the frame-order fault (38 failures on the patched copy) follow the new chain,
       and frame ga_up at tt through d_cosim gave the same pin voltages as with the first design.
   * - X3
     - The converter's 20 CPU-minutes a corner are out of reach in ngspice. PSP evaluation is 74 % of a
       deck's CPU, an idle device costs as much as a switching one, 323 time points fall in each
       half-period, no simulator option kept the answers with more than 17 % gained, and merged fingers
       share one mismatch draw.
     - serious
     - converter_cpu is marked out of reach with its three attempts and stays on the pending list with its
       best figure. reltol 5e-4 passed the accuracy check and replaced 3e-4. CI's wall time is its CPU time
       over the cores, so it needs about 8 cores and cannot finish on 2 within 120 minutes while the row is
       unmet (README).
     - The converter's cpu_min at every corner and the CPU and wall time that .ci/run prints (converter
       testbench notes, CPU ledger).
   * - X4
     - The summing-node short raised the offset that each amplification adds from 1.875 to about 2.55 times
       the OTA offset, which moved the calibration cliff of review case R1 from about 8 mV to just past the
       ota_offset row's 6 mV.
     - medium
     - The row stays at 6 mV and the cliff is recorded. The row reads the offset as r1/3.5 and the model as
       r1 over its feedback factor plus one (3.57 at tt), so the row's 6 mV is 5.87 mV in the model and the
       model bench's runs at plus and minus 6 mV lie 2 % beyond the row's limit. The measured 3 sigma is
       3.70 mV (ff_cold).
     - The model alone on the parameters that the model bench wrote at tt on commit 63c5e81, ten seeds, with
       the OTA offset stepped: calibrated SFDR 85.7 dB at 5.7 mV, 84.2 at 5.8, 79.0 at 5.9, 75.2 at 6.0,
       69.9 at 6.2 and 66.6 at 6.4 (68 dB is crossed near 6.3 mV), 79.5 and 75.5 dB at -5.9 and -6.0 mV.
       The model bench prints the calibrated SFDR at plus and minus 6 mV at every corner (sfdr_offset_high_db,
       sfdr_offset_low_db), and the row ota_offset holds the offset.
   * - X5
     - The datasheet called the top-plate wiring equal between the sets within 1 %, but set B's two top
       plates couple by 5.65 fF and set A's do not, and the model used set A's and sump's wiring for both
       sets.
     - minor
     - The datasheet's layout section gives the extracted wiring per set and side, and the model takes each
       set's own summing-node capacitance (92.4 fF of wiring for set A, 98.3 fF for set B).
     - The datasheet's layout table; tests ``test_wiring_capacitance*`` and
       ``test_each_set_takes_its_own_summing_capacitance``. The model bench at tt moved from 86.07 to 86.17 dB
       calibrated SFDR.
   * - X6
     - The converter's gain prediction set the linear time constant to 1 ps and said that linear settling
       does not carry into the test-mode gains, while the model's weights give G' = G(1 - e) + e.
     - minor
     - The prediction runs the model bench's small DAC step (12 CPU-seconds at tt) and takes its time
       constant, 6.12 ns at tt, which moves a gain by about 2e-6.
     - Rows gain_weight_a and gain_weight_b at every corner in CI.
   * - X7
     - converter_accuracy stayed pending because late codes of a_up and gb_dn parted from the reltol 1e-5
       reference while every value lay within 0.011 LSB.
     - minor
     - For each parted code the reference's comparator input is compared with its threshold and with the
       setting's integration error, which grows by the residue gain from 4 to 26 uV in the first free
       residue. Every parted code at reltol 3e-4 and 5e-4 lies within that error of its threshold, so the
       check on the extracted core is on the values.
     - ``tools/accuracy.py`` on commit 63c5e81 (36 decks at tt, ss_cold and ff_cold, outside CI), tables in
       the converter testbench notes, section Accuracy. The schematic core was not rerun and stays on the
       pending list.
   * - X8
     - The settle bench's 2 ns step read the slow corners' error a quarter low.
     - minor
     - Largest step 0.5 ns; the DC rows and power-up validity stated.
     - Settle bench at every corner: 0.229 mV at ss_hot.
