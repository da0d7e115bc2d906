converter_cpu, second attempt: shorter decks and a leaner decode
================================================================

The decks were cut to what the rows read. The first conversion settles for 20 ns instead of 100 ns, a frame
ends 2 ns after its last reading instead of 10 ns, and dc5 is read from the power deck's first conversion,
which together saved about 5 % of a corner. decode took dynamic slave latches whose storage nodes serve as the
complements, 202 to 178 devices, about 4 % fewer devices. A phasebuf of complex gates (114 to 82 devices) was
dropped, because the changed switch order raised set B's loss of gain from the summing-node memory from 0.24
to 0.82 %. A corner still simulates about 430 half-periods at about 10 CPU-seconds each (converter testbench
notes, sections Simulator settings and Run time).
