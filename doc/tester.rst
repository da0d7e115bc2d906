Production test and calibration
===============================

Each die is calibrated once at production test. The test-mode sequencer in the host's digital forces the
twelve measurement frames through the converter and forms one pass of weight estimates. The tester reads
them out, applies the damped update and the gain normalization with ``python3 -m ansca.tester``, loads the
new weights and starts the next pass. After ten passes the six weights are screened and written into the
host's reconstruction. The frames, the iteration and the sequencer's chain are described in the datasheet
(test mode and calibration) and the sequencer reference.

Pins and levels
---------------

.. list-table::
   :header-rows: 1

   * - pin
     - level during the test
     - source
   * - vdd
     - 3.3 V (3.0 to 3.6 V)
     - tester supply
   * - vddd
     - 1.2 V (1.08 to 1.32 V)
     - tester supply
   * - refp, refn, vcm
     - 2.03 V, 0.97 V, 1.5 V, each with 100 pF at the pin
     - host references
   * - p1, p1e, p2, p2e, trk, trke
     - vdd, 6 MHz clock, 83.33 ns half-periods, 4 ns non-overlap, early phases 2 ns ahead
     - host clock generator
   * - vinp, vinn
     - may stay connected, because the input switches stay open in test mode
     - application
   * - clk, rst_n, start, shift, sdi, sdo, busy
     - vddd
     - tester, through the host's test access
   * - tm, fa_*, fb_*, da_*, db_*
     - vddd, between the sequencer and the converter
     - internal

Entering and leaving test mode
------------------------------

Hold rst_n low for at least two clocks with the phases running, then release it. The sequencer asserts tm
for as long as busy is high, and also while idle when bit 15 of the control word is set. With tm asserted,
set A samples a zero differential input (its bottom plates at vcm and the reset OTA output), and the
bootstrapped input switches stay open. Clearing bit 15 and letting the last pass end returns the converter to
normal conversion on the next tracking window. No analog setting changes between the modes.

Frame counts and averaging
--------------------------

A pass runs the twelve frames in the order of the frame table, each N times, with N set by the
control word (1 to 64). The residues are noise limited: the converter's input-referred noise is about
0.2 mV rms, and averaging 64 frames brings it to about 25 uV, about 1/80 LSB of 2 V/1024. Production uses
N = 64. A pass then takes 396,677 clocks (66 ms), and ten passes 0.66 s plus the shifts.

Procedure
---------

1. Load the nominal weights (0.9275 V for each step, with the signs of the frame table, and 15/8 for both
   gains) and the control word (N - 1 in bits 5:0, first frame 0, bit 15 set): 196 bits on sdi, each word
   most significant bit first, one bit per rising clock edge with shift high. The four steps go first, then
   the reciprocals 1/ga, 1/gb and 1/N, then the control word. ``ansca.tester.load_bits`` gives the bits, with
   the reciprocals formed from the gains as loaded.
2. Pulse start for one clock and wait for busy to fall.
3. Shift out the six estimates (144 bits on sdo) and append them as one line of six 6-digit hexadecimal
   words to the die's word file.
4. Run ``python3 -m ansca.tester WORDFILE``. It prints each pass's estimates and, as ``next``, the weights
   for the following pass. Its ``load`` line holds the seven words to load for them: the four steps, then
   1/ga, 1/gb and 1/N for the repeat count given with ``--repeats`` (64 when omitted). Load these words and
   the same control word.
5. Repeat steps 2 to 4 until the file holds ten lines. The ``next`` weights after the tenth pass are the
   die's coefficients, and the last line printed is the screening verdict.

The command exits with 1 when the word file is missing, a line is not six hexadecimal words or the repeat
count is outside 1 to 64, and with 2 when a weight misses its window. Gains at or below 1 have no reciprocal,
so the command then prints no ``load`` line.

Screening
---------

.. list-table::
   :header-rows: 1

   * - weight
     - window
     - typical (transistor runs, tt)
   * - dda_up, ddb_up
     - 0.918 to 0.937 V
     - 0.9265 V
   * - dda_dn, ddb_dn
     - -0.937 to -0.918 V
     - -0.9267 V
   * - ga, gb
     - 1.865 to 1.880
     - 1.8740

The typical values are the calibrated weights of the converter testbench at tt (run outside CI at commit
1359862). The corners tt, ss_hot and ff_cold of the same runs lie within 0.03 % of them. Capacitor matching
moves a gain by about 0.03 % (one sigma), while a missing or extra capacitor unit or a switch that does not
close moves a gain by 5 % or more, so the windows sit at about ten sigma of the matching.

A die that misses a window, or whose word file cannot be read after one retest, is rejected. Its weights are
not loaded, because a weight that far from nominal points at a defect that the calibration would only partly
hide.

Loading the coefficients
------------------------

The host's reconstruction takes the six weights in the sequencer's signed 24-bit format with 20 fraction bits
and in the same order (dda_up, dda_dn, ddb_up, ddb_dn, ga, gb). Store the words that the tenth ``next`` line gives,
as ``ansca.tester.to_word`` forms them. The offset (d0's steps and the sampling pedestals) is not trimmed,
and the endpoint-corrected figures of the datasheet do not include it.
