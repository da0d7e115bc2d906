# ANSCA

ANSCA is a 10-bit, 500 kS/s cyclic (algorithmic) ADC with DAC-differencing self-calibration, built on IHP
SG13G2 with sg13_hv MOS at 3.3 V and cap_cmim capacitors, for automotive and industrial sensor chips. One
1.5-bit stage recirculates the residue. A single folded-cascode OTA with switched-capacitor common-mode
feedback serves two flip-around capacitor sets in ping-pong, so that each set samples the residue the other
amplifies. In a production test mode the converter measures the DAC steps and residue gain of each set
through itself: a SystemVerilog sequencer forces the test-mode frames and forms each pass's estimates, and the
tester's Python iterates them into the weights that the host's digital applies in the reconstruction. The
datasheet is `doc/datasheet.rst`.

```
            +---------+    +-------------------------------------------+
 vinp/vinn -| bootsw  |----|  mdac_core: capset A   ota + SC CMFB        |-- outp/outn
            +---------+    |             capset B   (ping-pong)         |      |
                           |  setsw A, setsw B (top, bottom, DAC)       |      |
                           +-------------------------------------------+      |
 refp/refn/vcm ------------------------------^                                 |
                           +---------------+   +---------------------------+   |
 p1 p1e p2 p2e trk trke -->|   phasebuf    |   | subadc: input mux, ladder, |<--+
                           +---------------+   |  two StrongARM comparators |
 tm fa_* fb_* (vddd) ----->|    decode: registers, force mux, shifters   |<--+
 da_* db_* (vddd) <--------+----------------------------------------------+
                           bias: constant-gm generator with start-up
```

## Results

The figures below come from transistor-level runs in ngspice with the kit's models (xschem leaf cells,
hand-written SPICE upper levels, and the MDAC core extracted from its Magic layout wherever a bench
instantiates it: loop, settle, offset, the model's step decks and the converter) and from the behavioural
model fed by block runs at the same corner. The OTA and noise rows are schematic rows. The settling row is
from `signoff sim signoff/ansca.toml settle --corner C` at each corner on commit 4f722f8, whose settle
testbench takes steps of at most 0.5 ns. Every other figure is from
the run of `bash .ci/run` in a fresh clone of commit a603408, whose `signoff run signoff/ansca.toml` ended
SIGNOFF OPEN with only the pending row converter_cpu failing, and whose `signoff run signoff/mdac_core.toml`
ended SIGNOFF PASS. That run took 52 minutes on 8 cores and 348.1 CPU-minutes. A second CI run, of commit b938fc0, which
changed only documents, plots and pending reasons, gave the same figures and verdicts in 39 minutes and 266.1
CPU-minutes, with the converter at 31.3 to 34.9 CPU-minutes a corner against 39.7 to 45.7, so the CPU time of
the same work varies by about a quarter with the machine.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| ota_dc_gain | OTA DC gain, dB (schematic) | >= 66 | 81.9 | 80.9 | 80.7 | 81.3 |
| phase_margin | loop phase margin, deg (extracted) | >= 55 | 86.8 | 88.5 | 87.7 | 85.9 |
| cmfb_phase_margin | CMFB loop phase margin, deg (extracted) | >= 45 | 88.0 | 89.0 | 88.1 | 87.3 |
| settling | residue error 60 ns after a 1 V step, worse of reset and running state, mV (extracted) | <= 0.5 | 0.052 | 0.229 | 0.212 | 0.029 |
| noise (stretch) | input-referred noise, mV rms, estimate from .noise (schematic) | <= 0.5 | 0.167 | 0.211 | 0.148 | 0.145 |
| bias_startup | start-up, from vdd passing 3.0 V, worse of 10 us and 100 ns ramps, us | <= 5 | 0.154 | 0.235 | 0.175 | 0.111 |
| conversion_typ, conversion | endpoint-corrected DC error, nominal weights, each input the single conversion of its deck, which tracks from the deck's start, LSB (extracted) | <= 4 at tt, <= 8 | 0.18 | 0.19 | 0.21 | 0.19 |
| dc_error_cal | the same after calibration from the transistor frames, LSB (extracted) | <= 4 | 0.066 | 0.069 | 0.070 | 0.111 |
| dc_error_cal_typ | the same at tt, three mismatch samples, LSB (extracted) | <= 2 | 0.085, 0.086, 0.042 | | | |
| power | power while converting, mW (extracted) | <= 6 at tt | 1.86 | | | |
| gain_weight_a, gain_weight_b | test-mode gain, model against transistors, set A / set B, % (model and extracted) | <= 0.2 | 0.030 / 0.030 | 0.019 / 0.017 | 0.032 / 0.032 | 0.023 / 0.023 |
| sfdr | SFDR, full-scale tone near Nyquist, calibrated, worst of ten seeds, dB (model) | >= 68 | 86.2 | 85.9 | 84.7 | 84.7 |
| sndr (stretch) | SNDR, the same, dB (model) | >= 58 | 61.3 | 61.0 | 61.5 | 61.5 |
| sequencer_bench, sequencer_reset | failed checks of the Verilator bench / unknown outputs after reset in Icarus | 0 / 0 | 0 / 0 | | | |
| flow_violations, setup_slack, hold_slack | the sequencer through the stock OpenROAD flow: violations / worst setup and hold slack at the slow and fast corners with 5 % derate, ns | 0 / >= 0 / >= 0 | 0 / 47.9 / 0.124 | | | |
| sequencer_cells, sequencer_area (project) | the sequencer after the flow's synthesis: cells / cell area, um2 | <= 5,629 / <= 77,418 | 4,119 / 65,340 | | | |
| gain_a_phys, gain_b_phys (project) | test-mode gain against physical gain, set A / set B, % (extracted) | <= 0.05 | 0.027 / 0.016 | 0.020 / 0.012 | 0.025 / 0.015 | 0.032 / 0.018 |
| ota_offset (project) | OTA offset and pedestal, mean - 3 sigma / mean + 3 sigma of 20 samples, mV (extracted) | +-6 | -3.58 / 3.34 | -3.50 / 3.25 | | -3.70 / 3.41 |
| comparator_offset (project) | upper and lower threshold, mean - 3 sigma / mean + 3 sigma of 20 samples, mV (schematic) | +-60 | -49.8 / 40.3, -31.3 / 40.0 | | -47.4 / 38.6, -30.5 / 37.4 | |
| bootsw_ron, bootsw_vgs (project) | input switch on-resistance, ohm / boosted Vgs, V (schematic) | <= 100 / <= 3.3 | 38.9 / 2.91 | 66.2 / 2.70 | 35.1 / 2.68 | 25.4 / 3.08 |
| comparator_delay (project) | decision with 10 mV overdrive, ns (schematic) | <= 4 | 0.42 | 0.68 | 0.42 | 0.29 |
| code_mismatches (project) | output code against DAC switch code (extracted) | 0 | 0 | 0 | 0 | 0 |
| converter_cpu (project, out of reach) | CPU time of the converter testbench under CI load, min (extracted) | <= 20 | 43.9 | 40.8 | 43.6 | 45.7 |

The model bench also prints the figures with nominal weights and at the OTA offset limits of review case R1;
the datasheet lists them. `doc/crossings.rst` holds the shortest bench of every block at the four crossings
of the specification's ranges, all met. The drawn core measures 167.1 x 158.2 um (26,435 um2);
`doc/plots/mdac_core_layout.png` shows it. The summing nodes are shorted while neither set amplifies and the
OTA is out of reset, which removed a memory of the previous residue that had cost the sets 0.24 to 0.8 % of
gain, unequally. In the converter's test-mode frames the sequencer RTL drives the force pins through d_cosim
and the decode's level shifters. The sequencer evaluates each repeat before the next, so a calibration pass
takes 66 ms at 64 repeats a frame, and it routes in about 17 CPU-minutes. The planted faults (bias start-up
device, cascode-bias replicas without their triode devices, a capacitor unit left off the array, a
frame-order slip in the sequencer) are all caught.

The calibrated DC error under mismatch at ff_cold, the worst corner for it, is measured outside CI by `make
mismatch`, because three more converter runs do not fit CI. On the circuit of commit 63c5e81 its three
fixed-seed samples gave 0.037, 0.065 and 0.132 LSB against the specification's 4 (`doc/mismatch.rst`).

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints. Two remain.
converter_cpu is out of reach after three recorded attempts (`doc/attempts/`): the converter testbench costs
41 to 46 CPU-minutes a corner under CI load against its 20, because ngspice spends them evaluating the kit's
PSP devices. CI's wall time is therefore its CPU time over the cores. It needs about 8 cores, and on a 2-core
machine it cannot finish within 120 minutes while this row is unmet. converter_accuracy holds the accuracy
check of the schematic core, which was last run on an older circuit and missed there by one late decision. The
extracted core, which every converter bench simulates, meets the check at the testbench's reltol 5e-4.

## Commands

On a fresh machine with the tools below, from the repository root:

```
make test           # installs numpy and pytest (requirements.txt), then runs the product-code tests
make converter      # the converter at typical: its DC conversions, test-mode frames and figures
make model          # block runs at typical and the behavioural model's SFDR, SNDR, INL and DNL
make sequencer      # the sequencer's Verilator testbench and Icarus reset test
```

| target | what it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/xschem` |
| `make layout` | draws the OTA and the MDAC core with Magic into `build/layout` |
| `make test` | installs what the tests import and runs `python3 -m pytest -q tests` |
| `make converter` | runs the converter testbench at tt, prints its decision record and figures |
| `make model` | runs the model bench at tt: block runs, then the model's figures with raw and calibrated weights |
| `make sequencer` | builds and runs the sequencer's Verilator testbench and Icarus reset test |
| `python3 flow/run.py` | takes the sequencer through the stock OpenROAD flow at the slow and fast corners (about 20 CPU-minutes); CI runs it as the bench flow |
| `make mismatch` | runs the converter testbench on three fixed-seed mismatch samples at ff_cold, one at a time (about 50 to 60 CPU-minutes each), and writes `doc/mismatch.rst`; outside CI |
| `make crossings` | runs each block's shortest bench at the crossings and writes `doc/crossings.rst` |
| `make compare-schematics REF=commit` | netgen of each leaf cell against its netlist at an earlier commit |

`bash .ci/run` is what CI runs: it builds the netlists and the layout, runs `make test`, then `signoff run`
on each configuration in `signoff/` (`ansca.toml` of kind models, `mdac_core.toml` of kind analog for the
drawn core), prints `signoff/pending` and its own CPU time.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| xschem | netlists the leaf cells (`make netlists`) |
| Magic 8.3 | draws the OTA and the MDAC core from `layout/*.tcl` with the kit's device generators |
| KLayout, netgen | DRC and LVS inside signoff; netgen also in `make compare-schematics` |
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models, and XSPICE's d_cosim with its Icarus library (ivlng) for the sequencer in the converter's frames |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11, numpy, pytest | the product code in `ansca/` and its tests |
| Verilator 5, Icarus Verilog 13 | the sequencer's testbench and reset test; Icarus (with libvvp) also runs the sequencer inside the converter's frame decks |
| Yosys (read_slang), OpenROAD-flow-scripts | the sequencer's flow in `flow/`, run by CI as the bench flow (`$FLOW_HOME` must point at its flow folder) |

The product code needs only numpy. scipy was not needed by any of it, so it is not installed.
`tools/plot_dc.py` (DC error from a decision record), `tools/plot_model.py` (the model's spectrum and INL from
a model bench's parameters) and `tools/plot_benches.py` (loop gain or settling step from a bench's run
folder) draw the datasheet's plots and need matplotlib, and
`tools/plot_layout.py`, which draws `doc/plots/mdac_core_layout.png` from the core's GDS and, with
`--routing`, `doc/plots/sequencer_layout.png` from the flow's final GDS, needs KLayout's Python module
(`$PYTHON_EXE`); CI runs none of them.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: bootsw, ota, capset, setsw, phasebuf, comparator, ladder, decode, bias, and the gate cells (`lg_*`) that decode and phasebuf are drawn from |
| `spice/` | upper levels: mdac_core, mdac, subadc, ansca |
| `layout/` | Magic scripts of the drawn blocks: ota and mdac_core |
| `benches/` | ngspice testbenches, the command testbenches of the converter, the model and the sequencer, and the crossing corners |
| `rtl/` | the test-mode sequencer in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `ansca/` | product code: decision records, reconstruction, calibration, tester procedure, DC error, power, spectrum and linearity, behavioural model |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, sequencer reference, design review, converter testbench notes, crossing table, design failures, plots |
| `tools/` | plot scripts, the crossing runner and the schematic comparison |
