# ANSCA

ANSCA is a 10-bit, 500 kS/s cyclic (algorithmic) ADC with DAC-differencing self-calibration, built on IHP
SG13G2 with sg13_hv MOS at 3.3 V and cap_cmim capacitors, for automotive and industrial sensor chips. One
1.5-bit stage recirculates the residue. A single folded-cascode OTA with switched-capacitor common-mode
feedback serves two flip-around capacitor sets in ping-pong, so that each set samples the residue the other
amplifies. In a production test mode the converter measures the DAC steps and residue gain of each set
through itself, and the host's digital applies them in the reconstruction. The datasheet is
`doc/datasheet.rst`.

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

Every figure below is from transistor-level schematics (xschem leaf cells, hand-written SPICE upper levels,
estimated wire loads) in ngspice with the kit's models. None is extracted yet and there is no model yet.
The run that made each figure is named in its row.

Every figure below comes from one run of `bash .ci/run` in a fresh clone of commit 01e5ddf, whose
`signoff run signoff/ansca.toml` ended SIGNOFF OPEN with only the pending rows failing. All are schematic
figures, with every block on transistors.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| ota_dc_gain | OTA DC gain, dB | >= 66 | 78.6 | 77.0 | 77.8 | 78.4 |
| (project) | OTA least incremental gain over +-Vref, dB | (>= 60, budget) | 77.1 | 70.0 | 76.3 | 77.2 |
| phase_margin | loop phase margin, deg (extracted row, schematic figure) | >= 55 | 84.1 | 84.9 | 84.8 | 83.3 |
| cmfb_phase_margin | CMFB loop phase margin, deg (extracted row, schematic figure) | >= 45 | 86.2 | 86.1 | 85.7 | 86.2 |
| settling | residue error 60 ns after a 1 V step, mV (extracted row, schematic figure) | <= 0.5 | 0.043 | 0.121 | 0.054 | 0.044 |
| noise (stretch) | input-referred noise, mV rms, estimate from .noise | <= 0.5 | 0.147 | 0.166 | 0.126 | 0.133 |
| bias_startup | bias start-up after a 10 us supply ramp, us | <= 5 | 0 | 0 | 0 | 0 |
| bootsw_ron | input switch on-resistance, ohm | <= 100 | 38.9 | 66.2 | 35.1 | 25.4 |
| bootsw_vgs | boosted gate-source voltage, V | <= 3.3 | 2.91 | 2.70 | 2.68 | 3.08 |
| comparator_delay | comparator decision, 10 mV overdrive, ns | <= 4 | 0.42 | 0.68 | 0.42 | 0.29 |
| comparator_decisions | wrong comparator decisions | 0 | 0 | 0 | 0 | 0 |
| conversion_typ, conversion | endpoint-corrected DC error, nominal weights, LSB | <= 4 at tt, <= 8 | 0.83 | 0.74 | 0.69 | 1.58 |
| dc_error_cal | the same after calibration from the transistor frames, LSB | <= 4 | 0.10 | 0.08 | 0.10 | 0.15 |
| dc_error_cal_typ | the same at tt, three mismatch samples, LSB | <= 2 | 0.063, 0.064, 0.087 | | | |
| power | power while converting, mW | <= 6 at tt | 1.86 | (1.77) | (1.31) | (2.14) |
| code_mismatches | output code against DAC switch code | 0 | 0 | 0 | 0 | 0 |
| converter_cpu | CPU time of the converter testbench, min | <= 20 (budget) | 70.4 | 65.1 | 69.8 | 72.6 |
| gain_weight_a, gain_weight_b | test-mode gain weight, model against transistors, % | <= 0.2 | not built (needs the model) | | | |

The calibrated weights at tt were GA = 1.8693 and GB = 1.8691 against the nominal 15/8, so each set's
residue gain sits 0.3 % low. Finite OTA gain accounts for only about 0.03 %, and the rest is not yet traced to its source; the calibration captures it either way.
`doc/plots/dc_error_tt.png` shows the DC error at tt with nominal and calibrated weights.


Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Commands

On a fresh machine with the tools below, from the repository root:

```
make test           # installs numpy and pytest (requirements.txt), then runs the product-code tests
make converter      # the converter at typical: its DC conversions, test-mode frames and figures
```

| target | what it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/xschem` |
| `make layout` | draws the OTA and the MDAC core with Magic into `build/layout` |
| `make test` | installs what the tests import and runs `python3 -m pytest -q tests` |
| `make converter` | runs the converter testbench at tt, prints its decision record and figures |
| `make crossings` | runs each block's shortest bench at the crossings and writes `doc/crossings.rst` |
| `make compare-schematics REF=commit` | netgen of each analog leaf cell against its netlist at an earlier commit |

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
| ngspice 45 | every simulation, with the kit's PSP and r3_cmc OSDI models |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11, numpy, pytest | the product code in `ansca/` and its tests |

The product code needs only numpy. scipy was not needed by any of it, so it is not installed.
`tools/plot_dc.py`, which draws `doc/plots/dc_error_tt.png` from a decision record, needs matplotlib, and
`tools/plot_layout.py`, which draws `doc/plots/mdac_core_layout.png` from the core's GDS, needs KLayout's
Python module (`$PYTHON_EXE`); CI runs neither.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells: bootsw, ota, capset, setsw, phasebuf, comparator, ladder, decode, bias |
| `spice/` | upper levels: mdac_core, mdac, subadc, ansca |
| `layout/` | Magic scripts of the drawn blocks: ota and mdac_core |
| `benches/` | ngspice testbenches, the converter's command testbench in `benches/converter/`, and the crossing corners |
| `ansca/` | product code: decision records, reconstruction, calibration, DC error, power, ideal stage |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, converter testbench notes, crossing table, design failures, plots |
| `tools/` | plot scripts, the crossing runner and the schematic comparison |
