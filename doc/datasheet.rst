ANSCA datasheet
===============

ANSCA is a 10-bit, 500 kS/s cyclic ADC for IHP SG13G2. One 1.5-bit stage recirculates the residue, and a
single fully differential folded-cascode OTA serves two flip-around capacitor sets, A and B, in ping-pong, so
that each set samples the residue that the other amplifies. The DAC steps and residue gains of both sets are
measured through the converter in a test mode, and the host applies them in the reconstruction. Analog
devices are sg13_hv MOS at vdd (3.0 to 3.6 V) and cap_cmim capacitors, and the digital pins run at vddd
(1.08 to 1.32 V).

Operation
---------

A conversion is 12 clocks of 6 MHz, or 24 half-periods. During half-periods 0 and 1 (trk) set A tracks the
input through the bootstrapped switches, while the OTA is held in unity feedback and set B samples its output.
The comparators read the input for d0 through a multiplexer whose select latch is set by trk and cleared by
the first p1 rise. From half-period 2 on, set A amplifies while p1 is high and set B while p2 is high. Each
half-period ends in the same order: the early phase falls and opens the sampling set's top plates, the
comparators strobe on that edge while the OTA still holds the output in closed loop, the bottom plates open
2 ns later, and 4 ns after that the other set's phase rises and loads its decision register. The comparators
stay in evaluation until about 1.5 ns after that rise, so an undecided comparator gives code 0.

The flip-around transfer of each set is

.. math::

   r_{k+1} = G_s\,r_k - D_s(d_k), \qquad G = 15/8,\; D(\pm 1) = \pm\tfrac{7}{8} V_{ref},\; D(0) = 0

with Cs of 7 and Cf of 8 units of 59 fF per side. The host reconstructs a conversion from d0 to d12 as

.. math::

   x = \sum_{k=0}^{12} \frac{D_{s(k)}(d_k)}{G_{s(0)} G_{s(1)} \cdots G_{s(k)}}, \qquad s(k) = A \text{ for even } k,\; B \text{ for odd } k

and rounds it to a signed 11-bit word with an LSB of 2 V/1024. The word covers -2 V to +2 V, so the
untrimmed offset never clips a full-scale input. The offset D_s(0) is left in.

The boost capacitors of the input switches charge only while trk is low, so after power-up a conversion is
valid only once trk has been low, and the first conversion of a phase sequence that starts in tracking is to
be discarded.

Performance
-----------

Every figure below is from the CI run of commit a603408, with the offset untrimmed. "Transistors" figures come
from the whole converter in ngspice with the extracted MDAC core (each DC figure from the single conversion of
its deck, which tracks from the deck's start), "schematic" from block benches, and "model"
from the behavioural model fed by block runs of the same corner. DC error, INL and DNL are endpoint corrected.

.. list-table::
   :header-rows: 1

   * - figure
     - weights
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - source
   * - DC error, eight inputs, LSB
     - nominal
     - 0.18
     - 0.19
     - 0.21
     - 0.19
     - transistors
   * - DC error, eight inputs, LSB
     - calibrated
     - 0.066
     - 0.069
     - 0.070
     - 0.111
     - transistors
   * - DC error, three mismatch samples at tt, LSB
     - calibrated
     - 0.085, 0.086, 0.042
     -
     -
     -
     - transistors
   * - INL, worst of ten seeds, LSB
     - nominal / calibrated
     - 0.43 / 0.16
     - 0.47 / 0.18
     - 0.44 / 0.17
     - 0.44 / 0.19
     - model
   * - DNL, worst of ten seeds, LSB
     - nominal / calibrated
     - 0.37 / 0.21
     - 0.39 / 0.24
     - 0.39 / 0.22
     - 0.30 / 0.20
     - model
   * - SFDR, full-scale tone near Nyquist, worst of ten seeds, dB
     - nominal / calibrated
     - 73.6 / 86.2
     - 72.0 / 85.9
     - 73.3 / 84.7
     - 73.1 / 84.7
     - model
   * - SNDR, the same, dB
     - nominal / calibrated
     - 60.9 / 61.3
     - 60.5 / 61.0
     - 60.9 / 61.5
     - 60.9 / 61.5
     - model
   * - input-referred noise, mV rms
     - any
     - 0.167
     - 0.211
     - 0.148
     - 0.145
     - schematic (.noise estimate)
   * - power while converting, mW
     - any
     - 1.86
     - 1.78
     - 1.31
     - 2.15
     - transistors

The power at corners other than tt comes from the converter testbench's power deck of the same run; the
specification bounds it at tt only. Three fixed-seed mismatch samples at ff_cold, the worst corner for the
calibrated DC error, gave 0.037, 0.065 and 0.132 LSB calibrated (0.115, 0.340 and 0.269 nominal) in ``make
mismatch`` outside CI on the circuit of commit 63c5e81 at reltol 3e-4 (Calibrated DC error under mismatch). ``doc/plots/dc_error_tt.png`` shows the DC error at tt with both sets of
weights (``tools/plot_dc.py`` on the run's decision record), ``doc/plots/spectrum_tt.png`` and
``doc/plots/inl_tt.png`` the model's spectrum and INL at tt for the seed with the lowest calibrated SFDR
(``tools/plot_model.py`` on the run's model parameters), and ``doc/plots/settle_tt.png`` the settling steps
at tt (``tools/plot_benches.py`` on the settle deck of ``signoff sim`` at commit 4f722f8, with steps of at most
0.5 ns).

``doc/plots/loop_tt.png`` shows the differential loop gain of the extracted MDAC core in the amplify phase of
set A at tt (``tools/plot_benches.py`` on the loop deck of ``signoff sim`` at commit 175d6a8): 28.0 MHz of
unity-gain frequency and 86.8 degrees of phase margin. Below about 50 kHz the curve is flat at 51 dB. The
extraction holds about 4.8 fF between the core's outputs and its summing nodes (2.3 fF from outp to sump,
1.3 fF from outn to sumn, 0.6 fF each across), inside the cell, so the probes at the output ports cannot
cut that path. It closes a second feedback loop of about 1/700 around the OTA, and the return ratio at the
probe reads A/(1 + A Bp) B instead of A B. The same deck with those four capacitors left out of the
extraction gives 70.9 dB at 1 kHz, as the schematic core does (70.4 dB), and 87.3 degrees of phase margin.
In the converter the path only adds to the feedback capacitance, so the low-frequency figure of the plot
is a property of the probe, not of the amplifier.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - vinp, vinn
     - in
     - analog
     - input, 1.0 to 2.0 V each side, 2 V peak-to-peak differential full scale
   * - refp, refn, vcm
     - in
     - analog
     - 2.03 V, 0.97 V and 1.5 V, each decoupled with 100 pF at the pin
   * - p1, p1e, p2, p2e
     - in
     - vdd
     - non-overlapping phases, 4 ns apart; the early phases fall 2 ns before their phases
   * - trk, trke
     - in
     - vdd
     - tracking window, half-periods 0 and 1
   * - tm
     - in
     - vddd
     - test mode: set A samples a zero differential input and the input switches stay open
   * - fa_en, fa_up, fa_dn
     - in
     - vddd
     - set A's forced code, set on the falling clock edge, loaded at the next p1 rise
   * - fb_en, fb_up, fb_dn
     - in
     - vddd
     - set B's forced code, set on the rising clock edge, loaded at the next p2 rise
   * - da_up, da_dn
     - out
     - vddd
     - set A's code, valid from 15 ns after p1 rises for a whole clock
   * - db_up, db_dn
     - out
     - vddd
     - set B's code, valid from 15 ns after p2 rises for a whole clock
   * - vdd, vddd, vss
     - supply
     -
     - 3.0 to 3.6 V, 1.08 to 1.32 V, ground

Test mode and calibration
-------------------------

With tm asserted, set A samples vcm on its DAC capacitors and the reset OTA output on its feedback
capacitors, so the input is zero. The force pins replace the comparator decision of a chosen cycle. A
measurement frame forces its first one to three codes and converts the remaining residue with 17 more
decisions. Twelve frames give the six weights (the two DAC steps and the residue gain of each set), each as a
difference of two frames that differ in one forced code, so offsets and pedestals cancel.

.. list-table::
   :header-rows: 1

   * - frame
     - forced codes
     - gives
   * - za, a_up, a_dn
     - A0, A+1, A-1
     - set A's steps from r1
   * - zb, b_up, b_dn
     - A0 B0, A0 B+1, A0 B-1
     - set B's steps from r2
   * - gb_up, gb_dn
     - A+1 B-1, A-1 B+1
     - GB, twice
   * - zba_dn, ga_up, zba_up, ga_dn
     - A0 B0 A-1, A0 B+1 A-1, A0 B0 A+1, A0 B-1 A+1
     - GA, twice

The calibration (``ansca.calibrate``) starts from nominal weights and makes ten passes. Each pass keeps a
quarter of the old estimate and takes three quarters of the new one, because the plain iteration has a mode
at -1.04, and scales the gains so that (GA - 1)/(GB - 1) equals the ratio of the sets' DAC spans, because
zero-input frames cannot separate GA from GB. The calibrated DAC steps keep one common scale factor from the
nominal start, which endpoint-corrected figures do not see.

On the die, the test-mode sequencer (``rtl/sequencer.sv``) runs the frames, evaluates each residue with the
weights that the tester loaded, averages the repeats and shifts the six estimates out. The tester applies the
damped update and the normalization and loads the next pass (Production test and calibration). The sequencer
synthesizes to 4,119 cells and 65,340 um2 of cell area in the kit's stock OpenROAD flow, and a pass takes
1.1 ms at one repeat a frame and 66 ms at 64 repeats (Test-mode sequencer, section Arithmetic).

Residue gain
------------

Each set's gain is 15/8 less the finite-gain share 1/(A beta), about 0.03 %. While neither set amplifies, an
NMOS switch (eq, 2/0.45 um, driven by a NOR of p1, p2 and trk) shorts the two summing nodes. Without it the
floating summing nodes followed the output in the 4 ns non-overlap, and the OTA input capacitance carried a
charge proportional to the last residue into the next set's amplification. That memory cost set A 0.37 % and
set B 0.24 % of gain at tt and was not alike in the two sets, which the calibration cannot separate. With the
short, the physical gains of the gain decks are 1.8745 (A) and 1.8737 (B) at tt and 1.8746 and 1.8737 at
ff_cold on the extracted core (runs outside CI at commit 1359862). The remaining difference of 0.04 to 0.05 %
comes from the sets' different switches (set A carries the input switches), and the calibration shares it
evenly.

The short also removes the offset that the OTA input capacitance used to store between amplifications. It is
held open while trk keeps the OTA in reset, because closed it pulls the inputs together against the reset
switches and raises the offset that the reset output leaves on the feedback capacitors. A 1 mV offset in
series with one OTA input then gives 3.5 to 3.7 mV of zero-input residue over the corners. Review case R1
bounds the offset with pedestal at 6 mV (3 sigma), which the ota_offset row reads as the zero-input residue
r1/3.5. The model's offset is r1 over its feedback factor plus one (3.57 at tt), so the row's 6 mV is
5.87 mV in the model, and the model bench's runs at plus and minus 6 mV lie 2 % beyond the row's limit. In the behavioural model (``python3 -m ansca.model
tests/cases/model_typical.toml``, typed-in typical parameters, not block runs) the zba_dn frame's residue
leaves the range from which the following decisions converge once the offset passes about 6.1 mV, and the
calibrated SFDR falls from 86 dB at 6 mV to 65 dB at 7 mV. On the parameters that the model bench wrote at tt
(commit 63c5e81, ten seeds, the model alone with the offset stepped) the cliff starts earlier. The calibrated
SFDR is 85.7 dB at 5.7 mV, 79.0 dB at 5.9 mV, 75.2 dB at 6.0 mV and 66.6 dB at 6.4 mV, so 68 dB is crossed
near 6.3 mV. The offset bench gives 3.70 mV at ff_cold, the
worst corner (20 samples each at tt, ss_hot and ff_cold, outside CI).

Model figures
-------------

The long records (a full-scale tone near Nyquist, a sine histogram, ten capacitor and comparator seeds) are
carried by the behavioural model (``ansca/model.py``), whose parameters come from block runs at the corner it
reports (``benches/model/run.py``). The OTA's residue is swept in closed loop at the amplify feedback factor
with its real load, which gives the virtual-ground error against the output. DAC steps of 0.93 V and 52 mV on
the drawn MDAC give the slew rate and the linear time constant. The amplify-phase .noise run gives the OTA's
sampled noise as an estimate. A nominal run of the offset bench gives the OTA offset with pedestal, and eight
fixed-seed samples of the offset and comparator benches give the mismatch sigmas. The unit capacitor's
matching is the kit's coefficient, and the summing-node capacitance is the drawn wiring plus the input pair's
gate capacitance. The model converts with nominal and with calibrated weights (ten damped passes on its own
test-mode frames) and reports the worst seed. The figures below are model figures, from the model bench in
the CI run of commit a603408.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SFDR, calibrated / raw, dB
     - 86.2 / 73.6
     - 85.9 / 72.0
     - 84.7 / 73.3
     - 84.7 / 73.1
   * - SNDR, calibrated / raw, dB
     - 61.3 / 60.9
     - 61.0 / 60.5
     - 61.5 / 60.9
     - 61.5 / 60.9
   * - INL, calibrated / raw, LSB
     - 0.16 / 0.43
     - 0.18 / 0.47
     - 0.17 / 0.44
     - 0.19 / 0.44
   * - DNL, calibrated / raw, LSB
     - 0.21 / 0.37
     - 0.24 / 0.39
     - 0.22 / 0.39
     - 0.20 / 0.30
   * - calibrated SFDR at +6 / -6 mV of OTA offset, dB
     - 74.4 / 74.7
     - 78.4 / 79.1
     - 75.2 / 74.4
     - 71.3 / 71.3
   * - largest output word, LSB
     - 529
     - 526
     - 529
     - 533

The calibrated SFDR holds above 68 dB only while the OTA offset with pedestal stays within about 6 mV. The
model bench's eight-sample sigma of the offset is 1.34 to 1.41 mV over the corners, and the offset bench
gives 3.70 mV at 3 sigma at ff_cold, the worst corner (review case R1, same CI run).

The planted OTA fault (the cascode-bias replicas without their triode devices) drops the OTA bench's DC gain
at ss_hot from 80.9 to 53.1 dB and its swing gain from 74.4 to 39.7 dB. The model bench then gives a
calibrated SFDR of 61.5 dB and an SNDR of 56.2 dB at ss_cold, below their limits, and 71.0 and 60.3 dB at
ss_hot (runs of the patched copy outside CI), so the fault is caught at ss_cold and not at ss_hot, where the
architecture expected it.

Layout
------

The MDAC core (the OTA, its CMFB and both capacitor sets) is drawn in Magic by ``layout/ota.tcl`` and
``layout/mdac_core.tcl`` from the kit's device generators. It measures 167.1 x 158.2 um (26,435 um2). The
capacitor array is on the left and the OTA on the right, with a 10 um channel between them in which sump,
sumn, outp and outn run on Metal4 to the top edge, a grounded track between the inputs and the outputs. Every
array net leaves on the top edge, where the set switches sit.

The array holds 17 rows of 6 units of 6.2 x 6.2 um at a 9 um pitch. The outer rows and columns are dummies
with both plates on vss. Each of the four inner columns is one set and side (a_topp, b_topn, b_topp, a_topn
from left to right, so sets A and B are placed ABBA and the n side mirrors the p side), and each column
alternates 8 Cf and 7 Cs units, so that Cs and Cf of a set and side share one centroid in x and y. The top
plates are joined on TopMetal1 down each column over a grounded Metal5 mesh, and the bottom-plate buses run
on Metal4 under the units or the mesh.

The top-plate wiring of the extracted core (``signoff extract signoff/mdac_core.toml mdac_core`` on the layout
of commit 63c5e81) is given below in fF. The totals differ by 0.7 %, but they are made up differently. Set A's
columns lie beside the dummies and carry more to ground, and set B's two columns are neighbours and couple to
each other. Each top plate also couples to the neighbouring column of the other set and side.

.. list-table::
   :header-rows: 1

   * - net
     - to ground
     - to the same set's other top plate
     - to the other set's top plate
     - to its own Cs and Cf bottom plates
     - to other bottom plates
     - total
   * - a_topp, a_topn
     - 15.24
     - 0
     - 5.65
     - 10.45
     - 0.42
     - 31.76
   * - b_topp, b_topn
     - 9.38
     - 5.65
     - 5.65
     - 10.45
     - 0.84
     - 31.97

The summing nodes carry 16.2 fF (sump) and 23.0 fF (sumn) to ground and 15.1 fF to each other. While a set
amplifies, its top plates join the summing nodes, so a capacitor between the two sides counts twice, because
they move in opposite directions, and one to the set's own bottom plates belongs to Cs or Cf. The model bench
therefore takes each set's own wiring, the mean of its two sides: 92.4 fF for set A and 98.3 fF for set B,
to which the input pair's gate capacitance is added. At tt that lowers set B's gain against set A's by 1.0e-6 in
the model's linear weights, well below the resolution of the test-mode frames (model bench at tt on the
circuit of commit 63c5e81, outside CI).

The OTA measures 97.1 x 91.3 um. The folded cascode is mirrored about a vertical axis, with the sinks at the
bottom, then the NMOS cascodes, the input pair, the PMOS cascodes and the folding sources at the top. The
input pair is common-centroid (ABBA halves of four fingers) with tied dummies, flanked by the two halves of
the tail source, and the sinks and folding sources are interdigitated with dummy fingers at the row ends. The
bias branch, the CMFB and the reset switches sit east of a Metal4 bus, with the CMFB capacitors above them.
The signal ports face the array and the clocks leave on the east edge. ``doc/plots/mdac_core_layout.png``
shows the core.
