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
     - 100 times the magnitude of G_test / G_phys - 1, for each set
   * - ga_model, gb_model
     - each set's test-mode gain from the behavioural model's own frames and calibration, fed by the
       capacitor units and each set's summing-node wiring read from the netlist, a closed-loop OTA sweep and
       the small DAC step at the corner (the model bench's sweep and step decks, about 0.6 CPU-minutes
       together at tt), with the step's linear time constant, ideal slewing, no noise and no offsets
   * - gain_a_err_pct, gain_b_err_pct
     - 100 times the magnitude of G_model / G_test - 1, for each set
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

The decks use gear integration with reltol = 5e-4 and the default trtol (7) and the KLU solver, and the 2 ns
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
       the reference by 0.089 LSB and dc7 at ss_cold by its last decision (schematic core); within 0.011
       LSB on the extracted core at commit 63c5e81
     - until the next row
   * - gear, reltol 5e-4, default trtol (7)
     - 0.83 of the CPU time of reltol 3e-4 over the twelve accuracy decks (0.76 where they ran side by
       side), every value within 0.011 LSB of the reference on the extracted core (see Accuracy)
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

The simulator settings are checked against gear at reltol 1e-5 with the default trtol, KLU and the same rshunt,
on two DC decks (dc0 and dc7) and two frames (a_up and gb_dn) at tt, ss_cold and ff_cold. ``tools/accuracy.py``
writes each deck with the testbench's own deck generator, changes only the option line and adds the
comparator nodes to what is saved and measured, runs it in ngspice and prints the figures below. The value is x of a DC deck, or the residue after the forced codes of a
frame (r1 of a_up, r2 of gb_dn), both reconstructed with nominal weights from the decisions, and the difference
is in LSB of 2 V/1024. A setting passes when every value lies within 0.05 LSB of its reference and the codes
are identical, or every decision that parts is decided by numerical noise as described below.

The figures are from the circuit of commit 63c5e81 with the corner headers and cells that signoff hands the
testbench, so with the extracted MDAC core. The decks ran outside CI, three at a time beside other simulations
on a shared machine. "to dN" means that the codes agree up to dN, and the CPU seconds are those of each
ngspice process.

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - reference, mV
     - codes equal, 3e-4
     - value, 3e-4, mV
     - difference, 3e-4, LSB
     - codes equal, 5e-4
     - value, 5e-4, mV
     - difference, 5e-4, LSB
     - CPU s, reference
     - CPU s, 3e-4
     - CPU s, 5e-4
   * - dc0
     - tt
     - -990.002
     - yes
     - -990.002
     - +0.000
     - yes
     - -990.002
     - +0.000
     - 302
     - 102
     - 67
   * - dc7
     - tt
     - 969.892
     - yes
     - 969.892
     - +0.000
     - yes
     - 969.892
     - +0.000
     - 325
     - 112
     - 99
   * - a_up
     - tt
     - -926.751
     - to d15
     - -926.733
     - +0.009
     - to d15
     - -926.733
     - +0.009
     - 533
     - 176
     - 142
   * - gb_dn
     - tt
     - 809.902
     - to d14
     - 809.892
     - -0.005
     - to d17
     - 809.923
     - +0.011
     - 576
     - 205
     - 144
   * - dc0
     - ss_cold
     - -989.511
     - yes
     - -989.511
     - +0.000
     - yes
     - -989.511
     - +0.000
     - 299
     - 113
     - 81
   * - dc7
     - ss_cold
     - 969.892
     - yes
     - 969.892
     - +0.000
     - yes
     - 969.892
     - +0.000
     - 320
     - 107
     - 68
   * - a_up
     - ss_cold
     - -926.321
     - yes
     - -926.321
     - +0.000
     - yes
     - -926.321
     - +0.000
     - 516
     - 152
     - 136
   * - gb_dn
     - ss_cold
     - 810.301
     - to d17
     - 810.322
     - +0.011
     - to d16
     - 810.283
     - -0.009
     - 535
     - 182
     - 141
   * - dc0
     - ff_cold
     - -990.170
     - yes
     - -990.170
     - +0.000
     - yes
     - -990.170
     - +0.000
     - 379
     - 112
     - 104
   * - dc7
     - ff_cold
     - 969.892
     - yes
     - 969.892
     - +0.000
     - yes
     - 969.892
     - +0.000
     - 355
     - 109
     - 100
   * - a_up
     - ff_cold
     - -927.136
     - yes
     - -927.136
     - +0.000
     - to d16
     - -927.158
     - -0.011
     - 526
     - 136
     - 152
   * - gb_dn
     - ff_cold
     - 809.155
     - yes
     - 809.155
     - +0.000
     - to d16
     - 809.174
     - +0.009
     - 586
     - 141
     - 138

Every value lies within 0.011 LSB of its reference at both settings, and the DC decks keep all their codes.
The codes of three frames part at reltol 3e-4 and of five at 5e-4, at d15 to d18.

A frame's residue is amplified up to 17 times by about 1.87, so a small error in the first free residue grows
by about that factor in every half-period until it is larger than the distance of some comparator input from
its threshold. That decision then parts from the reference and the later decisions make up for it, so the
value differs by the first residue's error and at most the weight of the last decision (about 0.011 LSB in
both frames). The table gives, for every parted decision, the reference's
comparator input (cmp_p minus cmp_n in the sub-ADC) and the threshold of the nearer comparator (thp minus thn
of the ladder, which is Vref/4), both read as the early phase falls, and the setting's error in the first free
residue and at the parted decision. The inputs are read just before the strobe because its edge kicks them
and the ladder taps back by millivolts. The growth is the error's mean gain per amplification from the first
free residue to the parted decision.

.. list-table::
   :header-rows: 1

   * - reltol
     - deck
     - corner
     - parts at
     - reference input, mV
     - setting input, mV
     - threshold, mV
     - reference margin, mV
     - first residue error, uV
     - error at the decision, mV
     - growth
     - numerical noise
   * - 3e-4
     - a_up
     - tt
     - d16
     - +129.243
     - +280.504
     - +264.726
     - -135.5
     - r1: +18.0
     - +151.3
     - 1.83
     - yes
   * - 5e-4
     - a_up
     - tt
     - d16
     - +129.243
     - +311.355
     - +264.726
     - -135.5
     - r1: +26.0
     - +182.1
     - 1.80
     - yes
   * - 3e-4
     - gb_dn
     - tt
     - d15
     - +325.672
     - +263.432
     - +264.726
     - +60.9
     - r2: -25.0
     - -62.2
     - 1.82
     - yes
   * - 5e-4
     - gb_dn
     - tt
     - d18
     - -297.696
     - -194.973
     - -264.726
     - -33.0
     - r2: -4.0
     - +102.7
     - 1.89
     - yes
   * - 3e-4
     - gb_dn
     - ss_cold
     - d18
     - -514.420
     - -237.382
     - -264.748
     - -249.7
     - r2: +8.0
     - +277.0
     - 1.92
     - yes
   * - 5e-4
     - gb_dn
     - ss_cold
     - d17
     - -274.318
     - -373.829
     - -264.748
     - -9.6
     - r2: -13.0
     - -99.5
     - 1.82
     - yes
   * - 5e-4
     - a_up
     - ff_cold
     - d17
     - +367.335
     - +261.026
     - +264.693
     - +102.6
     - r1: +7.0
     - -106.3
     - 1.83
     - yes
   * - 5e-4
     - gb_dn
     - ff_cold
     - d17
     - +254.423
     - +441.875
     - +264.693
     - -10.3
     - r2: +6.0
     - +187.5
     - 1.99
     - yes


At every parted decision the reference's input lies closer to its threshold than the setting's error there,
which has grown by 1.80 to 1.99 a half-period from 4 to 26 uV in the first free residue. Every parted code is
therefore decided by numerical noise, and both reltol 3e-4 and reltol 5e-4 meet the check on the extracted
core. Note that the comparator's decision point lies up to about 10 mV from the threshold read here. In gb_dn
at ss_cold the reference decided 0 with its input 9.6 mV beyond the lower threshold, and in dc7 at tt every
setting decided 0 in d8 with the input 0.4 to 1.4 mV beyond the upper one. The redundancy absorbs such
offsets, so the check does not ask on which side of the nominal threshold the setting's input falls.

Over the twelve decks, reltol 5e-4 took 1,371 CPU-seconds against 1,647 at 3e-4 (ratio 0.83) and 5,252 for
the reference. The 3e-4 runs of the nine decks after the first three pairs ran last, while the load of the
machine fell from about 7 to 2, which favours them. The three pairs that ran side by side at every setting
(a_up and gb_dn at tt, gb_dn at ss_cold) took 427 CPU-seconds at 5e-4 against 563 at 3e-4 (ratio 0.76).

The schematic core (the OTA and capset schematics in place of the extraction) was checked only on the circuit
of commit 1359862 at reltol 3e-4 and has not been rerun. There every value but one lay within 0.027 LSB of its
reference, and dc7 at ss_cold came out with a different last decision d12, which moved x by the 0.13 LSB that
d12 weighs. Before the summing-node short was held open during reset, the same settings also missed on the
extracted core at ss_cold (gb_dn by 0.089 LSB and dc7 by its last decision), and trtol 4 met the check there
at 20 to 35 % more CPU time.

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

After the three attempts, reltol 5e-4 passed the accuracy check (see Accuracy) and replaced 3e-4 in the testbench,
which saves about a fifth of a corner's CPU time.

Run time
--------

The architecture's 20 CPU-minutes a corner are out of reach for this testbench in ngspice, and the row
converter_cpu is marked out of reach with its three attempts (first: integration settings; second: shorter
decks and a leaner decode; third: KLU and the power deck first, see CPU time). A corner simulates about
36 us, or 430 half-periods: 8.6 us in seven DC decks, 20.8 us in the twelve frames, 4.0 us in the power deck
and 2.2 us in the gain decks, none of which can be shortened without fewer decisions than the specification
names. Deck dc3 took 157 CPU-seconds for 14.7 half-periods on an idle machine, about 10.7 s a half-period.

Where that time goes was measured on deck dc3 and frames a_up and gb_dn at tt on the extracted core (design
review, finding X3):

.. list-table::
   :header-rows: 1

   * - measurement
     - result
   * - share of the CPU in the PSP model (perf)
     - 74 % (61 % in psp103.osdi, 13 % in libm)
   * - equations inside devices
     - 4,109 of 4,459, because the kit's card gives every MOS instance 7 internal nodes
   * - 300 idle devices on the rails added to a deck
     - 78 % more CPU, so an idle device costs as much as a switching one
   * - instances in decode and phasebuf
     - 51 % of the 587
   * - time points a half-period
     - 323, most of them in the three edge windows at 10 to 30 ps steps
   * - maxord 2 or 3, itl4, noopiter, minbreak, breakpoint-free phase sources
     - no change, or the deck stops on refp
   * - reltol 5e-4
     - 17 % less CPU, gb_dn moved by 0.0156 LSB against reltol 3e-4
   * - reltol 1e-3
     - d12 of dc3 flips
   * - merged extracted fingers (m=)
     - 1.2 times faster, but the copies share one mismatch draw
   * - 8 copies of dc3 at once on 8 cores, 24 copies at once
     - 121.5 and 114.0 CPU-seconds each, so a full load inflates every deck whatever the process count

20 minutes would need about four times fewer device evaluations: 2.1 s a half-period, or about 60 time
points at the present 585 devices, against about 400 accepted and rejected points now. Halving the devices
would need a decode and phasebuf of half their size and an extracted core without dummies and split fingers,
and the edge points are set by the reltol that the accuracy check needs. Because the load inflates every
deck alike, CI's wall time is its CPU time over the cores, and limiting the ngspice processes to the cores
gains nothing. CI therefore needs about 8 cores, and on a 2-core machine it cannot finish within 120 minutes
while converter_cpu is unmet.

CPU ledger
----------

The ledger gives each bench's CPU time a run and the number of runs that CI makes of it. The converter, model
and flow figures are those that the benches printed in the CI run of commit a603408. The settle figure was
measured with ``/usr/bin/time`` around ``signoff sim`` at each of the four corners, run at once on 8 cores, on
commit 4f722f8. The others were measured earlier with ``/usr/bin/time`` around ``signoff sim`` at tt on a
loaded machine, and the MDAC core configuration from one whole ``signoff run``, on circuits that have not
changed since.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU a run
     - runs in CI
     - CPU in CI, min
   * - converter
     - 40.8 to 45.7 min under CI load
     - 4 corners and 3 samples at tt
     - about 294
   * - sequencer (Verilator bench, Icarus reset test)
     - 0.5 min
     - 1, and 1 for the frame-order fault
     - 1
   * - model (block runs and the behavioural model)
     - 1.3 to 1.4 min under CI load
     - 4, and 4 for the OTA fault
     - 13
   * - flow (stock OpenROAD flow of the sequencer, slow and fast corners)
     - 16.9 min in CI, on 2 threads
     - 1
     - 17
   * - settle (steps of at most 0.5 ns)
     - 2.7 to 3.4 min
     - 4
     - 12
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

CI's bound is 90 minutes on 8 cores with the flow in, and its wall time is its CPU time over the cores. The
whole of .ci/run took 348.1 CPU-minutes and 52 minutes on 8 cores in the CI run of commit a603408, with the
converter at reltol 5e-4 and the lean sequencer's flow in the configuration. It took 629 CPU-minutes and 85
minutes in the CI run of commit 8dc5c68, with the converter at reltol 3e-4 and no flow, and 705 in the CI run
of commit a05abda before KLU. A second CI run, of commit b938fc0 with the same benches, took 266.1
CPU-minutes and 39 minutes, with the converter at 31.3 to 34.9 CPU-minutes a run and the flow at 10.8, so the
same work varies by about a quarter with the machine. The converter is still most of it. Seven converter runs start together and
share the 8 cores with the other benches, and the flow runs once they are done.
