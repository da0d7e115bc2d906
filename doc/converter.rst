Converter testbench
===================

``benches/converter/run.py`` is a command testbench. At each corner it writes 22 independent ngspice decks,
runs at most four at once, reads the output codes and residues, and prints its figures. Every deck includes
the corner's header and the leaf-cell netlists that signoff hands it, and ``spice/ansca.spice`` for the upper
levels, so the whole converter is simulated on transistors, with the extracted MDAC core and the schematics
of the other leaf cells.

Stimulus
--------

The testbench stands in for the host chip. Each signal comes from a piecewise-linear source with 0.5 ns edges
through 100 ohm (phases and digital pins) or 50 ohm (input, 1 ns edges), except in the test-mode frames, where
the sequencer RTL drives tm and the force pins through dac bridges with 0.5 ns edges and the same 100 ohm
(Test-mode sequencer, section Co-simulation with the converter). The references and vcm come through 10 ohm
with 100 pF at the pin. A deck starts with 20 ns of tracking with the OTA in reset, then one conversion of
83.33 ns half-periods, so the first conversion tracks for 182 ns. Phases are high from the start of their
half-period to 4 ns before its end, and early phases fall 2 ns before their phases.

.. list-table::
   :header-rows: 1

   * - deck
     - input
     - what it ends with
   * - dc0 to dc7
     - -0.99, -0.71, -0.43, -0.15, 0.13, 0.41, 0.69, 0.97 V differential
     - d12
   * - the twelve test-mode frames
     - zero (tm asserted), forced codes from the sequencer
     - 17 decisions after the forced ones
   * - power
     - 0.41 V, two full conversions at 500 kS/s
     - the end of the second conversion
   * - gain_lo, gain_hi
     - -0.13 and +0.13 V, d0 to d2 forced to 0, three phases stretched to 300 ns
     - the end of the third stretched phase

The first conversion of the power deck is also the DC conversion of 0.41 V (dc5), so dc5 gets no deck of its
own. A mismatch sample skips the power deck and runs dc5 alone.

The sequencer launches each forced code on the clock edge one half-period before the phase that loads it and
holds it for one clock, and its pins follow that edge by about 1.4 ns. The gain decks hold fa_en and fb_en
high from piecewise-linear sources. Each decision is read from da_up/da_dn (even decisions) or db_up/db_dn
(odd decisions) 40 ns after its register loads, and at the same time from the set's DAC switch drive (a_dp,
a_dn, b_dp, b_dn). A frame ends 2 ns after its last decision is read.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - dc_err_nominal_lsb
     - endpoint-corrected DC error of the eight DC conversions, nominal weights. It is taken from the
       values reconstructed from d0 to d12 before rounding, so that the word's half-LSB rounding does not
       hide the differences between mismatch samples. Each value must still fit the 11-bit word.
   * - dc_err_cal_lsb
     - the same with the six weights calibrated from the twelve transistor frames (ten damped passes)
   * - power_mw
     - average power from vdd, vddd, refp, refn and vcm over the two full conversions
   * - ga_test, gb_test
     - residue gains of sets A and B from the calibration
   * - ga_phys, gb_phys
     - residue gains of sets A and B from the two stretched-phase decks
   * - gain_a_phys_pct, gain_b_phys_pct
     - 100 |G_test / G_phys - 1| for each set
   * - ga_model, gb_model
     - each set's test-mode gain from the behavioural model's own frames and calibration, fed by the
       capacitor units and summing-node wiring read from the netlist and a closed-loop OTA sweep at the
       corner (the model bench's sweep deck, about 0.7 CPU-minutes), with ideal settling, no noise and no
       offsets
   * - gain_a_err_pct, gain_b_err_pct
     - 100 |G_model / G_test - 1| for each set
   * - code_mismatches
     - decisions whose output pins differ from the code on the set's DAC switches, or that show both up
       and dn
   * - cpu_min
     - CPU time of all ngspice runs of the corner

A mismatch sample (SIGNOFF_SEED set) judges only the calibrated DC error, so it skips the power and gain
decks and the model's gain prediction, and prints neither power nor the gain figures. At tt the prediction
gave 1.87461 for both sets against the test-mode 1.87402 and 1.87401, 0.032 % apart (the decks of the tt
run of commit 1359862 read again with the prediction added, outside CI).

Physical gains
--------------

The test-mode gains come from zero-input frames and an iteration that fixes the split between GA and GB by
the ratio of the DAC spans. The two gain decks measure each set's gain directly. With tm low, set A tracks
the input, and then every phase is stretched to 300 ns with its code forced to 0 through fa_en and fb_en:
set A amplifies the input to r1, set B amplifies r1 to r2, and set A amplifies r2 to r3. Each residue
(outp - outn) is read as the early phase opens the top plates of the set that samples it, and the tracked
input is read at the pins as trke falls. From the two decks

    GA_phys = (r3(hi) - r3(lo)) / (r2(hi) - r2(lo)),   GB_phys = (r2(hi) - r2(lo)) / (r1(hi) - r1(lo))

so offsets and pedestals cancel. Each set's gain is taken on a residue that it sampled from the OTA output,
as in a conversion, so both include the summing-node memory (the charge that the OTA input capacitance
keeps from the previous amplification). The gain from the input to r1 has no such charge, because the OTA
leaves reset just before it, and is printed as ga_input only. The inputs of +-0.13 V keep r3 within
+-0.86 V, the range that the gain-measurement frames cover. The testbench fails when a DAC middle switch is
not closed at a reading, which would mean that a forced code did not arrive.

.. list-table::
   :header-rows: 1

   * - corner
     - GA test
     - GA phys
     - gain_a_phys_pct
     - GB test
     - GB phys
     - gain_b_phys_pct
     - GA from the input
   * - tt
     - 1.87402
     - 1.87454
     - 0.028
     - 1.87401
     - 1.87372
     - 0.015
     - 1.87168
   * - ss_hot
     - 1.87385
     - 1.87425
     - 0.021
     - 1.87387
     - 1.87367
     - 0.011
     - 1.87179
   * - ff_cold
     - 1.87402
     - 1.87461
     - 0.031
     - 1.87403
     - 1.87366
     - 0.020
     - 1.87138

The rows were run outside CI at commit 1359862, on the extracted core. The summing nodes are shorted while
neither set amplifies, so each set's gain is taken without memory of the previous residue. Before the short,
set A lost 0.37 % and set B 0.24 % of gain at tt, and the test-mode gains missed the physical ones by up to
0.12 %, because the calibration sets (GA - 1)/(GB - 1) to the ratio of the DAC spans and so shares any
difference between the sets evenly. The remaining difference of 0.04 to 0.05 % between the physical gains
comes from the sets' switches (only set A carries the input switches), and the calibration's even split
leaves each set within 0.031 % of its physical gain. The gain from the input to r1, 0.15 % lower, is printed
for information only.

Simulator settings
------------------

The decks use gear integration with reltol = 3e-4 and the default trtol (7) and the KLU solver, and the 2 ns
print step is also the largest time step. rshunt = 1e12 puts 1 Tohm from every node to ground, which lets the
operating point converge at ss_cold and ff_cold.

Each deck spends its time in 585 PSP devices (153 of them in the extracted MDAC core, 178 in decode and 119
in phasebuf), evaluated 3.7 times per time point on average. Deck dc3 at tt (run outside CI at commit
c8175f4, idle machine) had 4,270 accepted and 1,490 rejected time points in 1.23 us, about 290 accepted
points a half-period, of which about 250 fall in the 11 ns from the early phase's fall to 5 ns after the
next phase's rise: the comparators regenerate, the registers load, and the top-plate, DAC and feedback
switches move there. The other 72 ns of a half-period take about 40 points at the 2 ns step. The following were tried on single decks at tt, first
on the schematic core. Iteration counts are given because the CPU seconds of one deck varied by up to 50 %
with the load of the machine.

.. list-table::
   :header-rows: 1

   * - change
     - effect
     - kept
   * - trapezoidal integration, reltol 3e-4, trtol 20
     - dc3 in 9,800 iterations against 22,300 with gear at reltol 1e-4, but 4 of 17 decks stopped with
       "timestep too small" on refp, and the codes moved
     - no
   * - gear, reltol 3e-4, trtol 20
     - a DC deck in 12,300 iterations, 39 CPU-minutes for the corner on the schematic core, but the values
       of dc0, dc7, a_up and gb_dn moved by 0.09 to 0.26 LSB from the reference
     - no
   * - gear, reltol 3e-4, default trtol (7)
     - a_up in 23,900 iterations against 25,100 with reltol 1e-4 and trtol 20, but gb_dn at ss_cold missed
       the reference by 0.089 LSB and dc7 at ss_cold by its last decision
     - yes
   * - gear, reltol 3e-4, trtol 4
     - gb_dn at ss_cold in 35,700 iterations against 29,400 with trtol 7 and 43,700 with reltol 1e-4, and
       within 0.03 LSB of the reference
     - no, for CPU time (see below)
   * - largest step 10 ns instead of 2 ns
     - 10 % fewer time points with trapezoidal integration, none with gear
     - no
   * - KLU, vntol 1e-4, itl4 20, bypass
     - no change of more than 2 % on a loaded machine
     - no
   * - KLU alone, idle machine, extracted core
     - dc3 in 157 CPU-s against 192 with the same iterations, the matrix factor time from 27 to 12 s, the
       pins within 3e-11 V
     - yes
   * - abstol 1e-9, abstol 1e-7, xmu 0.4, smooth phase edges
     - 9 % fewer iterations with codes moved, or "timestep too small"
     - no
   * - 20 ns of tracking before the first conversion instead of 100 ns, and a frame that ends 2 ns after
       its last reading instead of 10 ns
     - about 2 % of the simulated time
     - yes
   * - dc5 read from the power deck's first conversion
     - one DC deck fewer, about 3 % of the CPU time
     - yes
   * - decode with dynamic slave latches whose storage nodes serve as the complements (202 to 178 devices)
     - same function, code_mismatches 0, about 4 % fewer devices
     - yes
   * - phasebuf with complex gates and without the second inverter of each switch drive (114 to 82 devices)
     - the loss of gain from the summing-node memory rose from 0.24 to 0.82 % in set B, because the switch
       order in the non-overlap changed
     - no

Accuracy
--------

The settings were checked against gear at reltol 1e-5 with the default trtol and KLU on two DC decks and two
frames at tt, ss_cold and ff_cold, with the same decks and netlists, once with the extracted MDAC core and
once with its schematic (the OTA and capset schematics in place of the extraction). The decks were written by
the testbench's own deck generator and run with ngspice outside CI on the circuit of commit 1359862, six at a time on a
shared machine. The value is x of a DC deck, and the residue after the forced codes of a frame (r1 of a_up,
r2 of gb_dn), both reconstructed with nominal weights from the decisions, and the difference is in LSB of
2 V/1024. "to dN" means that the codes agree up to dN. A DC deck whose codes differ only in d12 differs by
about 0.13 LSB, because d12 carries that weight.

Extracted core, reltol 3e-4, default trtol (the testbench's settings):

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - codes equal
     - value, mV
     - reference, mV
     - difference, LSB
     - CPU s
     - reference CPU s
   * - dc0
     - tt
     - yes
     - -989.941
     - -989.941
     - +0.000
     - 337
     - 702
   * - dc7
     - tt
     - yes
     - 969.892
     - 969.892
     - +0.000
     - 320
     - 666
   * - a_up
     - tt
     - to d14
     - -926.985
     - -927.002
     - +0.008
     - 222
     - 1103
   * - gb_dn
     - tt
     - yes
     - 809.442
     - 809.442
     - +0.000
     - 199
     - 1094
   * - dc0
     - ss_cold
     - yes
     - -989.511
     - -989.511
     - +0.000
     - 212
     - 660
   * - dc7
     - ss_cold
     - yes
     - 969.892
     - 969.892
     - +0.000
     - 144
     - 575
   * - a_up
     - ss_cold
     - yes
     - -926.509
     - -926.509
     - +0.000
     - 222
     - 886
   * - gb_dn
     - ss_cold
     - yes
     - 809.959
     - 809.959
     - +0.000
     - 220
     - 849
   * - dc0
     - ff_cold
     - yes
     - -990.432
     - -990.432
     - +0.000
     - 176
     - 572
   * - dc7
     - ff_cold
     - yes
     - 969.663
     - 969.663
     - +0.000
     - 181
     - 557
   * - a_up
     - ff_cold
     - yes
     - -927.476
     - -927.476
     - +0.000
     - 236
     - 788
   * - gb_dn
     - ff_cold
     - to d16
     - 808.548
     - 808.530
     - +0.009
     - 248
     - 842

Schematic core, the same settings:

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - codes equal
     - value, mV
     - reference, mV
     - difference, LSB
     - CPU s
     - reference CPU s
   * - dc0
     - tt
     - yes
     - -990.579
     - -990.579
     - +0.000
     - 174
     - 556
   * - dc7
     - tt
     - yes
     - 970.482
     - 970.482
     - +0.000
     - 140
     - 559
   * - a_up
     - tt
     - yes
     - -926.839
     - -926.839
     - +0.000
     - 236
     - 768
   * - gb_dn
     - tt
     - to d16
     - 810.301
     - 810.304
     - -0.001
     - 188
     - 736
   * - dc0
     - ss_cold
     - yes
     - -990.002
     - -990.002
     - +0.000
     - 177
     - 501
   * - dc7
     - ss_cold
     - to d11
     - 970.168
     - 969.906
     - +0.134
     - 159
     - 491
   * - a_up
     - ss_cold
     - to d12
     - -926.604
     - -926.587
     - -0.009
     - 207
     - 653
   * - gb_dn
     - ss_cold
     - to d12
     - 809.904
     - 809.851
     - +0.027
     - 186
     - 729
   * - dc0
     - ff_cold
     - yes
     - -990.808
     - -990.808
     - +0.000
     - 167
     - 497
   * - dc7
     - ff_cold
     - yes
     - 970.744
     - 970.744
     - +0.000
     - 162
     - 480
   * - a_up
     - ff_cold
     - to d9
     - -926.963
     - -926.939
     - -0.013
     - 214
     - 662
   * - gb_dn
     - ff_cold
     - to d9
     - 810.535
     - 810.510
     - +0.013
     - 210
     - 655

On the extracted core, which the testbench simulates, every value lies within 0.009 LSB of its reference.
The codes of a_up at tt and gb_dn at ff_cold part after d14 and d16, where a decision weighs less than
0.01 LSB. On the schematic core every value but one lies within 0.027 LSB. The exception is dc7 at
ss_cold, whose last decision d12 comes out differently, which moves x by the 0.13 LSB that d12 weighs, so the
schematic-core table misses the check there (pending as converter_accuracy). Before the summing-node short,
the same settings missed on the extracted core at ss_cold (gb_dn by 0.089 LSB and dc7 by its last
decision), and trtol 4 met the check there at 20 to 35 % more CPU time.

Once the summing-node short was held open during reset and the sequencer RTL drove the frames, the extracted
core was checked once more on the same four decks, written by the testbench of commit 8dc5c68 from the
corner netlists of its CI run and run outside CI, five at a time beside other simulations.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - codes equal
     - value, mV
     - reference, mV
     - difference, LSB
     - CPU s
     - reference CPU s
   * - dc0
     - tt
     - yes
     - -990.002
     - -990.002
     - +0.000
     - 163
     - 558
   * - dc7
     - tt
     - yes
     - 969.892
     - 969.892
     - +0.000
     - 167
     - 536
   * - a_up
     - tt
     - to d15
     - -926.733
     - -926.751
     - +0.009
     - 251
     - 816
   * - gb_dn
     - tt
     - to d14
     - 809.892
     - 809.902
     - -0.005
     - 264
     - 852
   * - dc0
     - ss_cold
     - yes
     - -989.511
     - -989.511
     - +0.000
     - 170
     - 557
   * - dc7
     - ss_cold
     - yes
     - 969.892
     - 969.892
     - +0.000
     - 162
     - 563
   * - a_up
     - ss_cold
     - yes
     - -926.321
     - -926.321
     - +0.000
     - 236
     - 822
   * - gb_dn
     - ss_cold
     - to d17
     - 810.322
     - 810.301
     - +0.011
     - 254
     - 822
   * - dc0
     - ff_cold
     - yes
     - -990.170
     - -990.170
     - +0.000
     - 181
     - 558
   * - dc7
     - ff_cold
     - yes
     - 969.892
     - 969.892
     - +0.000
     - 174
     - 544
   * - a_up
     - ff_cold
     - yes
     - -927.136
     - -927.136
     - +0.000
     - 279
     - 859
   * - gb_dn
     - ff_cold
     - yes
     - 809.155
     - 809.155
     - +0.000
     - 288
     - 902

Every value lies within 0.011 LSB of its reference, and the DC decks keep all their codes. The codes of a_up
and gb_dn at tt and of gb_dn at ss_cold part after d14 to d17, so the check of identical codes is still
missed on three frames (pending as converter_accuracy). The schematic core was not rerun.

CPU time
--------

Three attempts at the CPU time are recorded. The first circuit took 65 to 73 CPU-minutes a corner in CI with
gear at reltol 1e-4 and trtol 20. The second attempt took gear at reltol 3e-4 with the default trtol, 20 ns
of settling before the first conversion, frames that end 2 ns after their last reading, dc5 from the power
deck and a decode of 178 devices, and the corner took 64.1 CPU-minutes at tt on the extracted core (16.2 for
the seven DC decks, 37.9 for the twelve frames, 8.3 for the power deck and 1.7 for the gain decks) and near
80 at the cold corners. The third attempt added KLU, which cut a DC deck by 18 % on an idle machine, and
starts the power deck first, which shortens the wall time of a corner but not its CPU time. With the
summing-node short, whole corners took 72.8 (tt), 65.4 (ss_hot) and 75.8 (ff_cold) CPU-minutes (runs outside
CI at commit 1359862, sharing 8 cores with other simulations at a load of 10 to 13). The load alone changes
the CPU time of one deck by up to 50 %, so these figures are not comparable with the idle-machine ones to
better than that.

Run time
--------

The architecture's 20 CPU-minutes a corner (15 before the sequencer's co-simulation and the model's gain
prediction) are out of reach for this testbench in ngspice. A corner simulates about 36 us, or 430
half-periods: 8.6 us in seven DC decks, 20.8 us in the twelve frames, 4.0 us in the power deck and 2.2 us in
the gain decks, none of which can be shortened without fewer decisions than the specification names. Deck
dc3 took 157 CPU-seconds for 14.7 half-periods on an idle machine, about 10.7 s a half-period, so the
corner needs about 77 CPU-minutes at that rate. 15 minutes would need 2.1 s a half-period, which is about 60
time points at the present 585 devices or about 120 at half the devices, against about 400 accepted and
rejected points now. Halving the devices would need a decode and phasebuf of half their size and an
extracted core without dummies and split fingers, and the edge points are set by the reltol that the
accuracy check needs. The row converter_cpu stays on the pending list with its three attempts.

CPU ledger
----------

The ledger gives each bench's CPU time at one corner, measured with ``/usr/bin/time`` around ``signoff sim``
at tt on a loaded machine (the converter from its decks' analysis times above, the MDAC core configuration
from one whole ``signoff run``), and the number of runs that CI makes of it.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a run
     - runs in CI
     - CPU in CI, min
   * - converter
     - 65 to 76 min on a loaded machine
     - 4 corners and 3 samples at tt
     - about 500
   * - sequencer (Verilator bench, Icarus reset test)
     - 0.5 min
     - 1, and 1 for the frame-order fault
     - 1
   * - model (block runs and the behavioural model)
     - 2.1 to 3.0 min
     - 4, and 4 for the OTA fault
     - 20
   * - flow (stock OpenROAD flow of the sequencer, slow and fast corners)
     - 89 to 100 min under load, 50 to 56 min of wall time on 2 threads
     - none, not in the configuration
     - 0
   * - settle
     - 4.3 min
     - 4
     - 17
   * - startup
     - 36 s
     - 4, and 4 for the start-up fault
     - 5
   * - offset
     - 4 to 5 s
     - 4, and 20 samples at each of 3 corners
     - 5
   * - cmpoffset
     - 3.5 s
     - 4, and 20 samples at each of 2 corners
     - 3
   * - ota
     - 32 s
     - 4
     - 2
   * - loop
     - 8.5 s
     - 4 in each configuration
     - 1
   * - comparator, noise, bootsw
     - 8, 4 and 2 s
     - 4 each
     - 1
   * - mdac_core configuration (DRC, LVS, extraction, loop, layout fault)
     - 1 min
     - 1
     - 1

The whole of .ci/run took 629 CPU-minutes in the CI run of commit 8dc5c68 (85 minutes on 8 cores), against
the 200 of the budget, 615 in the CI run of commit 4b299b2 and 705 in the CI run of commit a05abda before
KLU. The converter is the whole excess. In the CI run of 8dc5c68, with seven converter runs sharing 8 cores,
the converter printed 76.4 to 88.5 CPU-minutes a corner and 74.3 to 75.6 for each mismatch sample, with the
sequencer's co-simulation in its frames, and the model bench 2.8 to 3.0. The three planted faults of the
converter's configuration took 221 s of wall time together, most of it the model bench at four corners for
the OTA fault.