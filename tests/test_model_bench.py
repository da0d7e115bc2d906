import importlib.util
import math
from pathlib import Path

import pytest

from ansca.model import Parameters, read_parameters

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CAPSET = "\n".join(
    [".subckt capset topp topn csp csn cfp cfn vss"]
    + [f"XCS{side}{index} top{side} cs{side} cap_cmim w=6.2u l=6.2u m=1" for index in range(7) for side in "pn"]
    + [f"XCF{side}{index} top{side} cf{side} cap_cmim w=6.2u l=6.2u m=1" for index in range(8) for side in "pn"]
    + [".ends"]
)

CORE = """.subckt mdac_core sump sumn outp outn a_topp a_topn
+ vcm vdd vss
X58 xota_tail sump xota_fp vss sg13_hv_nmos w=16u l=1u
Cw1 sumn sump 15f
Cw2 outp sump 2e-15
Cw3 a_topp vss 1.5e-14
Cw4 a_cfp a_topp 5.4e-15
Cw5 a_topp b_topn 0.5f
Cw6 sumn vss 23f
Cw7 a_topn vss 1.5e-14
Cw8 a_csn a_topn 5f
Cw9 b_topp b_topn 5.65f
Cw10 b_topp vss 9.4f
Cw11 b_topn vss 9.4f
Cw12 sump a_topp 1f
.ends
"""

HEADER = """* tt
.lib {kit}/cornerMOSlv.lib mos_tt
.lib {kit}/cornerMOShv.lib mos_tt
.lib {kit}/cornerRES.lib res_typ
.lib {kit}/cornerCAP.lib cap_typ
.lib {kit}/cornerHBT.lib hbt_typ
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""

KIT_CAPACITORS = """.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
.ends cap_cmim
"""


@pytest.fixture
def kit(tmp_path):
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(KIT_CAPACITORS)
    return tmp_path


def test_measures_known_values():
    text = "Note: no compatibility mode\nvout_0              =  -1.059659e+00\ninput_cgs = 2.39e-13\n"
    assert bench.measures(text, ["vout_0", "input_cgs"], "deck") == {"vout_0": -1.059659, "input_cgs": 2.39e-13}


@pytest.mark.parametrize("text", ["other = 1.0\n", "vout_0 = 1.2.3\n", "vout_0 = nan\n", "vout_0 =\n"])
def test_measures_missing_or_garbled_fails(text):
    with pytest.raises(bench.BenchError, match="vout_0"):
        bench.measures(text, ["vout_0"], "deck")


def test_capacitor_units():
    assert bench.capacitor_units(CAPSET) == (7, 8, (6.2, 6.2))
    short = CAPSET.replace("XCFp7 topp cfp cap_cmim w=6.2u l=6.2u m=1\n", "")
    assert bench.capacitor_units(short)[:2] == (7, 7)


def test_capacitor_units_garbled_fails():
    with pytest.raises(bench.BenchError, match="w, l and m"):
        bench.capacitor_units(CAPSET.replace("XCSp0 topp csp cap_cmim w=6.2u", "XCSp0 topp csp cap_cmim w=wide"))
    with pytest.raises(bench.BenchError, match="no subcircuit capset"):
        bench.capacitor_units(CORE)
    with pytest.raises(bench.BenchError, match="sizes"):
        bench.capacitor_units(CAPSET.replace("XCFp7 topp cfp cap_cmim w=6.2u l=6.2u", "XCFp7 topp cfp cap_cmim w=6.2u l=7u"))


# set a joins sump on the p side and sumn on the n side, so sump to sumn counts twice and sump to a_topp not
# at all, and its own Cf and Cs bottom plates are left out; b_topp to b_topn counts twice for set b only
WIRING_A = ((2 * 15 + 2 + 15 + 0.5) + (2 * 15 + 23 + 15)) / 2 * 1e-15
WIRING_B = ((2 * 15 + 2 + 1 + 2 * 5.65 + 9.4) + (2 * 15 + 23 + 2 * 5.65 + 9.4 + 0.5)) / 2 * 1e-15


def test_wiring_capacitance():
    assert bench.wiring_capacitance(CORE) == pytest.approx(57.75e-15, rel=1e-9)
    assert bench.wiring_capacitance(CORE, "a") == pytest.approx(WIRING_A, rel=1e-9)
    assert bench.wiring_capacitance(CORE, "b") == pytest.approx(63.95e-15, rel=1e-9)
    assert WIRING_B == pytest.approx(63.95e-15, rel=1e-9)


def test_wiring_capacitance_follows_the_set():
    swapped = CORE.replace("a_top", "c_top").replace("b_top", "a_top").replace("c_top", "b_top")
    swapped = swapped.replace("a_cfp", "b_cfp").replace("a_csn", "b_csn")
    assert bench.wiring_capacitance(swapped, "b") == pytest.approx(WIRING_A, rel=1e-9)
    assert bench.wiring_capacitance(swapped, "a") == pytest.approx(WIRING_B, rel=1e-9)


def test_wiring_capacitance_without_a_net_fails():
    with pytest.raises(bench.BenchError, match="sump"):
        bench.wiring_capacitance(CORE.replace("sump", "sumx"))
    with pytest.raises(bench.BenchError, match="b_topp"):
        bench.wiring_capacitance(CORE.replace("b_topp", "b_top"), "b")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.wiring_capacitance(CORE.replace("2e-15", "2x-15"))


def test_farads():
    assert bench.farads("15f") == pytest.approx(15e-15)
    assert bench.farads("1.5068e-14") == pytest.approx(1.5068e-14)
    assert bench.farads("40a") == pytest.approx(40e-18)


def test_kit_cap_matching(kit):
    assert bench.kit_cap_matching(HEADER.format(kit=kit)) == 0.02


def test_kit_cap_matching_missing_fails(kit, tmp_path):
    with pytest.raises(bench.BenchError, match="cornerCAP"):
        bench.kit_cap_matching(HEADER.format(kit=kit).replace("cornerCAP", "cornerXYZ"))
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.kit_cap_matching(HEADER.format(kit=tmp_path / "nokit"))
    (kit / "capacitors_mod_mismatch.lib").write_text(".param cap_carea_mm=1\n")
    with pytest.raises(bench.BenchError, match="cap_carea_mm"):
        bench.kit_cap_matching(HEADER.format(kit=kit))


def test_mismatch_header(kit):
    text = bench.mismatch_header(HEADER.format(kit=kit), 5)
    assert f".lib {kit}/cornerMOShv.lib mos_tt_mismatch" in text
    assert f".lib {kit}/cornerCAP.lib cap_typ_mismatch" in text
    assert f".lib {kit}/cornerHBT.lib hbt_typ\n" in text
    assert ".option seed=5 reltol=1e-4 method=gear" in text
    assert "seed=1" not in text

    # a header that already has the mismatch sections keeps them once
    assert "mismatch_mismatch" not in bench.mismatch_header(text, 6)


def test_mismatch_header_incomplete_fails(kit):
    with pytest.raises(bench.BenchError, match="sections"):
        bench.mismatch_header(HEADER.format(kit=kit).replace(".option", "*.option"), 5)
    with pytest.raises(bench.BenchError, match="sections"):
        bench.mismatch_header(HEADER.format(kit=kit).replace("res_typ", ""), 5)


def sweep_values(gain, offset, outputs=(-1.0, -0.5, 0.0, 0.5, 1.0)):
    values = {}
    for index, output in enumerate(outputs):
        values[f"vout_{index}"] = output
        values[f"vsum_{index}"] = -output / gain + offset
    return values


def test_ota_table_known(monkeypatch):
    monkeypatch.setattr(bench, "LEVELS", 5)
    table = bench.ota_table(sweep_values(1e4, 3e-4))
    assert [pair[0] for pair in table] == [-1.0, -0.5, 0.0, 0.5, 1.0]

    # the input rises with the output, by output/A, and the offset is taken out
    assert [pair[1] for pair in table] == pytest.approx([-1e-4, -0.5e-4, 0.0, 0.5e-4, 1e-4], abs=1e-12)


def test_ota_table_disordered_fails(monkeypatch):
    monkeypatch.setattr(bench, "LEVELS", 5)
    with pytest.raises(bench.BenchError, match="rise"):
        bench.ota_table(sweep_values(1e4, 0.0, (-1.0, 0.5, 0.0, -0.5, 1.0)))
    with pytest.raises(KeyError):
        bench.ota_table({"vout_0": 1.0})


def test_table_gains_db():
    # 1/A of 2e-4 about zero output and 1e-3 on the outer steps
    table = ((-1.0, -6e-4), (-0.5, -1e-4), (0.0, 0.0), (0.5, 1e-4), (1.0, 6e-4))
    centre, least = bench.table_gains_db(table)
    assert centre == pytest.approx(20 * math.log10(5000))
    assert least == pytest.approx(60.0)
    with pytest.raises(bench.BenchError, match="both sides"):
        bench.table_gains_db(((0.0, 0.0), (0.5, 1e-4), (1.0, 2e-4)))


def test_slew_rate():
    # 1 V, 10 to 40 % in 3 ns, either sign of step
    falling = {"start": 0.0, "final": -1.0, "time_10": 110e-9, "time_40": 113e-9}
    rising = {"start": -0.5, "final": 0.5, "time_10": 110e-9, "time_40": 113e-9}
    assert bench.slew_rate(falling) == pytest.approx(1e8)
    assert bench.slew_rate(rising) == pytest.approx(1e8)
    with pytest.raises(bench.BenchError):
        bench.slew_rate({**falling, "time_40": 109e-9})


def test_time_constant():
    # 50 mV steps of either sign with exp(-75/6) of them left at the end of the window
    left = 0.05 * math.exp(-75 / 6)
    falling = {"start": 0.001, "final": -0.049, "window": -0.049 + left}
    rising = {"start": -0.001, "final": 0.049, "window": 0.049 - left}
    assert bench.time_constant(falling) == pytest.approx(6e-9)
    assert bench.time_constant(rising) == pytest.approx(6e-9)

    # an overshoot of the same size gives the same time constant
    assert bench.time_constant({**falling, "window": -0.049 - left}) == pytest.approx(6e-9)

    # three times the error is ln(3) less of window
    slower = {**falling, "window": -0.049 + 3 * left}
    assert bench.time_constant(slower) == pytest.approx(75e-9 / (75 / 6 - math.log(3)))


@pytest.mark.parametrize("window", [-0.049, 0.001, 0.01])
def test_time_constant_without_settling_fails(window):
    with pytest.raises(bench.BenchError, match="no time constant"):
        bench.time_constant({"start": 0.001, "final": -0.049, "window": window})


def test_spread():
    mean, sigma = bench.spread([1.0, 2.0, 3.0], "test")
    assert (mean, sigma) == (2.0, 1.0)
    with pytest.raises(bench.BenchError, match="too few"):
        bench.spread([1.0, 2.0], "test")


def results(offset_mv=0.0, upper=(10.0, -10.0), lower=(2.0, -2.0)):
    found = {
        "sweep": {"input_cgs": 200e-15, "input_cgd": -2e-15,
                  **sweep_values(1e4, 1e-4, tuple(value * 1.06 for value in (-1.0, -0.5, 0.0, 0.5, 1.0)))},
        "step_small": {"start": 0.0, "final": -0.05, "window": -0.05 + 0.05 * math.exp(-15)},
        "step_large": {"start": 0.0, "final": -1.0, "time_10": 0.0, "time_40": 3e-9},
        "noise": {"residue_uv": 300.0},
        "offset": {"residue_mv": offset_mv},
    }
    for index, seed in enumerate(bench.MISMATCH_SEEDS):
        found[f"offset_{seed}"] = {"residue_mv": offset_mv + (1.0 if index % 2 else -1.0)}
        found[f"comparator_{seed}"] = {"offset_upper_mv": upper[index % 2], "offset_lower_mv": lower[index % 2]}
    return found


def test_parameters_known(monkeypatch, kit):
    monkeypatch.setattr(bench, "LEVELS", 5)
    netlist = CAPSET + "\n" + CORE
    found, feedback, offset_sigma = bench.parameters(results(offset_mv=5.0), netlist, HEADER.format(kit=kit), 27)
    assert isinstance(found, Parameters)

    summing = WIRING_A + 202e-15
    assert found.summing_capacitance == pytest.approx(summing, rel=1e-9)
    assert found.summing_capacitance_b == pytest.approx(WIRING_B + 202e-15, rel=1e-9)
    assert feedback == pytest.approx((15 + summing / 59e-15) / 8)
    assert found.ota_offset == pytest.approx(5e-3 / (feedback + 1))
    assert found.ota_noise == pytest.approx(300e-6 / feedback)
    assert found.time_constant == pytest.approx(5e-9)
    assert found.slew_rate == pytest.approx(1e8)
    assert found.cap_matching == 0.02
    assert found.swing == pytest.approx(1.06)

    # each comparator about its own mean: sigmas of about 10.7 and 2.1 mV pooled
    upper, lower = bench.spread([10.0, -10.0] * 4, "u")[1], bench.spread([2.0, -2.0] * 4, "l")[1]
    assert found.comparator_sigma == pytest.approx(1e-3 * math.sqrt((upper**2 + lower**2) / 2))
    assert offset_sigma == pytest.approx(bench.spread([-1.0, 1.0] * 4, "o")[1] * 1e-3 / (feedback + 1))


def test_parameters_offset_sign(monkeypatch, kit):
    monkeypatch.setattr(bench, "LEVELS", 5)
    netlist = CAPSET + "\n" + CORE
    high = bench.parameters(results(offset_mv=5.0), netlist, HEADER.format(kit=kit), 27)[0]
    low = bench.parameters(results(offset_mv=-5.0), netlist, HEADER.format(kit=kit), 27)[0]
    assert high.ota_offset == pytest.approx(-low.ota_offset)
    assert high.ota_offset > 0


def test_parameters_swing_is_the_smaller_end(monkeypatch, kit):
    monkeypatch.setattr(bench, "LEVELS", 5)
    netlist = CAPSET + "\n" + CORE
    for outputs in ((-1.07, -0.5, 0.0, 0.5, 1.05), (-1.05, -0.5, 0.0, 0.5, 1.07)):
        found = results()
        found["sweep"].update(sweep_values(1e4, 0.0, outputs))
        assert bench.parameters(found, netlist, HEADER.format(kit=kit), 27)[0].swing == pytest.approx(1.05)


def test_parameters_wrong_capset_fails(monkeypatch, kit):
    monkeypatch.setattr(bench, "LEVELS", 5)
    short = CAPSET.replace("XCFp7 topp cfp cap_cmim w=6.2u l=6.2u m=1\n", "")
    with pytest.raises(bench.BenchError, match="built for 7 and 8"):
        bench.parameters(results(), short + "\n" + CORE, HEADER.format(kit=kit), 27)


def test_parameters_missing_sample_fails(monkeypatch, kit):
    monkeypatch.setattr(bench, "LEVELS", 5)
    found = results()
    del found["comparator_3"]
    with pytest.raises(KeyError):
        bench.parameters(found, CAPSET + "\n" + CORE, HEADER.format(kit=kit), 27)


def test_parameter_file_reads_back(monkeypatch, kit, tmp_path):
    # the swing is the table's smaller end, so the file must keep every digit of it
    monkeypatch.setattr(bench, "LEVELS", 5)
    found = results()
    found["sweep"].update(sweep_values(1e4, 0.0, (-1.0514412345, -0.5, 0.0, 0.5, 1.0537312345)))
    parameters = bench.parameters(found, CAPSET + "\n" + CORE, HEADER.format(kit=kit), 125)[0]
    path = tmp_path / "parameters.toml"
    path.write_text(bench.toml(parameters))
    assert read_parameters(path) == parameters
