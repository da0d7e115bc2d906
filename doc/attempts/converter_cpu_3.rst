converter_cpu, third attempt: KLU, the power deck first, and the run-time analysis
==================================================================================

KLU cut deck dc3 from 192 to 157 CPU-seconds on an idle machine with the same iterations, and the power deck
starts first, which shortens a corner's wall time but not its CPU time. In the CI run of commit 8dc5c68 a
corner took 76.4 to 88.5 CPU-minutes with the summing-node short, the sequencer's co-simulation and the gain
prediction. The review's measurements on deck dc3 and frames a_up and gb_dn showed why no setting reaches 20
minutes. PSP evaluation is 74 % of a deck's CPU, every MOS instance carries 7 internal nodes, an idle device
costs as much as a switching one, and 323 time points fall in each half-period. No simulator option kept the
answers with more than 17 % gained (reltol 5e-4), and merged fingers would share one mismatch draw. reltol
5e-4 then passed the accuracy check and brought a corner to 40.8 to 45.7 CPU-minutes in the CI run of commit
a603408, against 20 (converter testbench notes, sections Accuracy, Run time and CPU ledger).
