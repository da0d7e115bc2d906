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
through 100 ohm (phases and digital pins) or 50 ohm (input, 1 ns edges). The references and vcm come through
10 ohm with 100 pF at the pin. A deck starts with 20 ns of tracking with the OTA in reset, then one
conversion of 83.33 ns half-periods, so the first conversion tracks for 182 ns. Phases are high from the
start of their half-period to 4 ns before its end, and early phases fall 2 ns before their phases.

.. list-table::
   :header-rows: 1

   * - deck
     - input
     - what it ends with
   * - dc0 to dc7
     - -0.99, -0.71, -0.43, -0.15, 0.13, 0.41, 0.69, 0.97 V differential
     - d12
   * - the twelve test-mode frames
     - zero (tm asserted), forced codes on the force pins
     - 17 decisions after the forced ones
   * - power
     - 0.41 V, two full conversions at 500 kS/s
     - the end of the second conversion
   * - gain_lo, gain_hi
     - -0.13 and +0.13 V, d0 to d2 forced to 0, three phases stretched to 300 ns
     - the end of the third stretched phase

The first conversion of the power deck is also the DC conversion of 0.41 V (dc5), so dc5 gets no deck of its
own. A mismatch sample skips the power deck and runs dc5 alone.

A force pin is set one half-period before the phase that loads its code and released two half-periods
later. Each decision is read from da_up/da_dn (even decisions) or db_up/db_dn (odd decisions) 40 ns after
its register loads, and at the same time from the set's DAC switch drive (a_dp, a_dn, b_dp, b_dn). A frame
ends 2 ns after its last decision is read.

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
   * - code_mismatches
     - decisions whose output pins differ from the code on the set's DAC switches, or that show both up
       and dn
   * - cpu_min
     - CPU time of all ngspice runs of the corner

A mismatch sample (SIGNOFF_SEED set) judges only the calibrated DC error, so it skips the power and gain
decks and prints neither power nor the gain figures.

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
     - 1.86855
     - 1.86808
     - 0.026
     - 1.86856
     - 1.87042
     - 0.099
     - 1.87167
   * - ss_cold
     - 1.86980
     - 1.86989
     - 0.005
     - 1.86993
     - 1.87123
     - 0.069
     - 1.87175
   * - ff_cold
     - 1.86202
     - 1.86063
     - 0.074
     - 1.86240
     - 1.86458
     - 0.117
     - 1.87137

The gains sit below 15/8 in the circuit itself, not only in the calibration. At tt set A loses 0.37 % and
set B 0.24 %, against 0.18 % from the input to r1, where finite OTA gain alone acts. The calibration finds
nearly the same product GA GB, but it splits it evenly between the sets, because it sets (GA - 1)/(GB - 1)
to the ratio of the DAC spans, and the spans of the two sets are equal to 0.003 %. The summing-node memory
costs set A 0.07 to 0.21 % more gain than set B, so that premise does not hold for it, and the test-mode
gains miss the physical ones by up to 0.12 %. The gains above were run at trtol 7.

Simulator settings
------------------

The decks use gear integration with reltol = 3e-4 and the default trtol (7), and the 2 ns print step is also
the largest time step. rshunt = 1e12 puts 1 Tohm from every node to ground, which lets the operating point
converge at ss_cold and ff_cold.

Each deck spends its time in about 580 PSP devices (153 of them in the extracted MDAC core, 178 in decode
and 114 in phasebuf), evaluated 4 to 5 times per time point, and about 150 time points fall in the few
nanoseconds around the edges of every half-period. The following were tried on single decks at tt, first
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
     - no change of more than 2 %
     - no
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

The settings were checked against gear at reltol 1e-5 with the default trtol on two DC decks and two frames
at tt, ss_cold and ff_cold, with the same decks and netlists (decks written by the testbench and run by hand
with ngspice, three at a time). The value is x of a DC deck, and the residue after the forced codes of a
frame (r1 of a_up, r2 of gb_dn), both reconstructed with nominal weights, and the difference is in LSB of
2 V/1024. "to dN" means that the codes agree up to dN. A DC deck whose codes differ only in d12 differs by
about 0.13 LSB, because d12 carries that weight.

The first table is at trtol 7, the setting that the testbench uses. Every value but gb_dn and dc7 at ss_cold
lies within 0.035 LSB of its reference, so the accuracy check misses its 0.05 LSB at ss_cold.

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
     - to d9
     - -979.073
     - -979.011
     - -0.031
     - 132
     - 408
   * - dc7
     - tt
     - yes
     - 958.963
     - 958.963
     - +0.000
     - 128
     - 487
   * - a_up
     - tt
     - to d12
     - -922.786
     - -922.833
     - +0.024
     - 176
     - 609
   * - gb_dn
     - tt
     - to d12
     - 800.233
     - 800.287
     - -0.027
     - 185
     - 630
   * - dc0
     - ss_cold
     - yes
     - -981.720
     - -981.720
     - +0.000
     - 182
     - 562
   * - dc7
     - ss_cold
     - to d11
     - 961.467
     - 961.729
     - -0.134
     - 165
     - 611
   * - a_up
     - ss_cold
     - to d12
     - -923.614
     - -923.591
     - -0.011
     - 217
     - 714
   * - gb_dn
     - ss_cold
     - to d14
     - 802.436
     - 802.611
     - -0.089
     - 257
     - 747
   * - dc0
     - ff_cold
     - yes
     - -974.237
     - -974.237
     - +0.000
     - 166
     - 541
   * - dc7
     - ff_cold
     - to d10
     - 953.959
     - 953.927
     - +0.017
     - 138
     - 561
   * - a_up
     - ff_cold
     - to d13
     - -917.706
     - -917.774
     - +0.035
     - 249
     - 764
   * - gb_dn
     - ff_cold
     - to d11
     - 789.130
     - 789.152
     - -0.011
     - 252
     - 816

At trtol 4 the four decks at ss_cold were run again, and all four lie within 0.03 LSB.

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
     - ss_cold
     - yes
     - -981.720
     - -981.720
     - +0.000
     - 219
     - 562
   * - dc7
     - ss_cold
     - yes
     - 961.729
     - 961.729
     - +0.000
     - 221
     - 611
   * - a_up
     - ss_cold
     - to d12
     - -923.614
     - -923.591
     - -0.011
     - 286
     - 714
   * - gb_dn
     - ss_cold
     - to d15
     - 802.555
     - 802.611
     - -0.029
     - 342
     - 747

The tt and ff_cold decks were not run again at trtol 4. trtol 4 costs 20 to 35 % more CPU time a deck,
which would take the CI run of seven converter corners and samples to about 95 minutes of its 120 on 8
cores, so the testbench keeps trtol 7 while its CPU time is over budget. The miss at ss_cold is on the pending
list (converter_accuracy).

CPU time
--------

The CPU times below were measured at trtol 7. At tt the 22 decks took 64.1 CPU-minutes: 16.2 for the seven
DC decks, 37.9 for the twelve frames, 8.3 for the power deck and 1.7 for the two gain decks. The runs shared the machine with other jobs (a load of 4 to 7
on 8 cores), which alone changed the CPU time of one deck by up to 50 %. The decks run at every corner took
24 % longer at ff_cold and 27 % longer at ss_cold than at tt, which puts those corners near 80 CPU-minutes.
trtol 4 took 20 to 35 % more CPU time than trtol 7 on the four ss_cold decks above, so a corner would take
about 80 CPU-minutes at tt and 100 at the cold corners. ss_hot was not run outside CI.

This is slower than the 65 to 73 CPU-minutes of the first circuit. The settings that halve the iterations
move values by up to 0.26 LSB, so the accuracy check takes back what the settings gave. The leaner decode and
the shorter decks save about 10 %, and the extracted MDAC core adds 88 PSP devices (153 against the 65 of the
OTA schematic) and 349 parasitic capacitors. The
architecture's budget of 20 CPU-minutes a corner (15 before the sequencer's co-simulation) is not met, and
the row converter_cpu stays on the pending list.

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
     - about 64 min at tt, 80 at the cold corners
     - 4 corners and 3 samples at tt
     - about 500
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

The whole of .ci/run took 705 CPU-minutes in the CI run of commit a05abda (95 minutes on 8 cores), against the 200 of the budget. The converter is the whole
excess. In the CI run of commit a05abda, with seven converter runs sharing 8 cores, the converter printed 89.8
to 103.9 CPU-minutes a corner and 88 for each mismatch sample, because a loaded machine slows each deck.
