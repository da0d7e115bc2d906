converter_cpu, first attempt: integration settings
==================================================

The first circuit's converter testbench took 65 to 73 CPU-minutes a corner in CI with gear at reltol 1e-4 and
trtol 20. Trapezoidal integration at reltol 3e-4 and trtol 20 halved the iterations of a DC deck, but 4 of 17
decks stopped with "timestep too small" on refp and the codes moved. Gear at reltol 3e-4 with trtol 20 took
39 CPU-minutes for a corner on the schematic core, but moved dc0, dc7, a_up and gb_dn by 0.09 to 0.26 LSB
from the reltol 1e-5 reference. Gear at reltol 3e-4 with the default trtol (7) was kept. With it the corner
took 64.1 CPU-minutes at tt on the extracted core and near 80 at the cold corners (runs outside CI, converter
testbench notes, sections Simulator settings and CPU time).
