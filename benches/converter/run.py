#!/usr/bin/env python3
"""Converter testbench: eight DC conversions, the twelve test-mode frames, two full conversions for
power and two stretched-phase runs for the physical residue gains, each an independent ngspice deck.
The sequencer RTL drives the force pins of each test-mode frame through d_cosim and Icarus Verilog.

Run by signoff as a command bench; it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VDDD and prints its figures as name = value.
"""
import concurrent.futures
import importlib.util
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ansca.measure import power_mw  # noqa: E402
from ansca.model import ModelError, Parameters, gain_weights  # noqa: E402
from ansca.physical import Reading, deviation_pct, input_gain, physical_gains  # noqa: E402
from ansca.records import DC_DECISIONS, FRAMES, RESIDUE_DECISIONS, RecordError, read_record  # noqa: E402
from ansca.report import figures  # noqa: E402

HALF = 1 / 12e6
GAP = 4e-9
EARLY = 2e-9
EDGE = 0.5e-9
SETTLE = 20e-9
SAMPLE = 40e-9
STRETCH = 300e-9
DC_INPUTS = (-0.99, -0.71, -0.43, -0.15, 0.13, 0.41, 0.69, 0.97)
POWER_INPUT = 0.41
GAIN_INPUTS = (-0.13, 0.13)
REFP, REFN, VCM = 2.03, 0.97, 1.5
PARALLEL = 4
PHASES = ("trk", "trke", "p1", "p1e", "p2", "p2e")
PINS = ("tm", "fa_en", "fa_up", "fa_dn", "fb_en", "fb_up", "fb_dn")
OUTPUTS = ("da_up", "da_dn", "db_up", "db_dn")
DAC = ("xdut.a_dp", "xdut.a_dn", "xdut.b_dp", "xdut.b_dn")
SEQUENCER_SOURCES = (ROOT / "benches" / "converter" / "frame_sequencer.sv", ROOT / "rtl" / "sequencer.sv")

# reltol 5e-4 with the default trtol stays within 0.011 LSB of gear at reltol 1e-5 on the checked decks, and
# the late codes that part from it are decided by integration noise (converter testbench notes, section
# Accuracy). trtol 20 and trapezoidal integration are faster but move codes, and trapezoidal integration also
# stops with "timestep too small" on some decks. KLU halves the factor time of the 4,400 equations and leaves
# the pins within 3e-11 V.
# rshunt of 1 Tohm gives the operating point a path to ground at every node, and without it the
# operating point fails at ss_cold and ff_cold. A summing node at 1.5 V leaks 1.5 pA through it,
# which moves the residue by well under 1 uV in one half-period.
SETTINGS = "klu method=gear reltol=5e-4 rshunt=1e12"


class BenchError(RuntimeError):
    pass


class Job(NamedTuple):
    kind: str
    volts: float
    deck: str
    decisions: int


def pulses(intervals, high):
    """PWL text for a signal that is high on each (start, stop) interval, with EDGE ramps."""
    points = []
    for start, stop in sorted(intervals):
        points += [(start, high)] if start == 0 else [(start, 0.0), (start + EDGE, high)]
        points += [(stop, high), (stop + EDGE, 0.0)]
    points = points if points and points[0][0] == 0 else [(0.0, 0.0), *points]
    return "pwl(" + " ".join(f"{time:.4e} {level:g}" for time, level in points) + ")"


def phase_intervals(starts, last_half):
    """Intervals of trk, trke, p1, p1e, p2 and p2e for conversions starting at each time in starts."""
    found = {name: [] for name in ("trk", "trke", "p1", "p1e", "p2", "p2e")}
    for index, start in enumerate(starts):
        # the first conversion tracks from time zero, so the ota leaves reset settled
        track_from = 0.0 if index == 0 else start
        found["trk"].append((track_from, start + 2 * HALF - GAP))
        found["trke"].append((track_from, start + 2 * HALF - GAP - EARLY))
        for half in range(2, last_half + 1):
            phase = "p1" if half % 2 == 0 else "p2"
            begin = start + half * HALF
            found[phase].append((begin, begin + HALF - GAP))
            found[phase + "e"].append((begin, begin + HALF - GAP - EARLY))
    return found


def clock_intervals(start, stop):
    """The converter clock, high while set A amplifies, from the first conversion's start to stop."""
    count = int((stop - start) / (2 * HALF)) + 1
    return [(start + 2 * index * HALF, start + (2 * index + 1) * HALF) for index in range(count)]


def sequencer(slot, trk, start, stop, environment):
    """The sequencer RTL, armed for one frame slot, with the converter's clock, trk (its intervals) and
    decisions through adc bridges and its tm and force pins through dac bridges at vddd."""
    vddd = environment["vddd"]
    inputs = ("seq_clk", "seq_trk", *OUTPUTS)
    digital_in = " ".join(f"{name}_d" for name in inputs)
    digital_out = " ".join(f"{name}_d" for name in PINS)
    return [f"vseq_clk seq_clk 0 {pulses(clock_intervals(start, stop), vddd)}",
            f"vseq_trk seq_trk 0 {pulses(trk, vddd)}",
            f"asequencer_in [{' '.join(inputs)}] [{digital_in}] sequencer_in",
            f"asequencer [{digital_in}] [{digital_out}] sequencer_rtl",
            f"asequencer_out [{digital_out}] [{' '.join(f'{name}_s' for name in PINS)}] sequencer_out",
            f".model sequencer_in adc_bridge in_low={vddd / 2:g} in_high={vddd / 2:g} "
            "rise_delay=0.1n fall_delay=0.1n",
            f'.model sequencer_rtl d_cosim simulation="ivlng" delay=1n '
            f'sim_args=["{environment["sequencer"]}" "+frame={slot}"]',
            f".model sequencer_out dac_bridge out_low=0 out_high={vddd:g} t_rise={EDGE:g} t_fall={EDGE:g}"]


def sample_time(start, decision):
    return start + (decision + 2) * HALF + SAMPLE


def circuit(title, vin, signals, environment, driven=()):
    """Supplies, references, input, phase and pin sources, and the converter with its output loads. The
    pins in driven get no source here."""
    vdd, vddd = environment["vdd"], environment["vddd"]
    lines = [f"* ansca converter, {title}",
             f".include {environment['header']}",
             f".include {environment['netlist']}",
             f".include {ROOT}/spice/ansca.spice",
             f"vvdd vdd 0 {vdd}",
             f"vvddd vddd 0 {vddd}"]

    # references and common mode through 10 ohm with 100 pF at the pins
    for name, volts in (("refp", REFP), ("refn", REFN), ("vcm", VCM)):
        lines += [f"v{name} {name}_s 0 {volts}", f"r{name} {name}_s {name} 10", f"c{name} {name} 0 100p"]

    # input through 50 ohm, 1 ns edges
    for name, sign in (("vinp", 1), ("vinn", -1)):
        level = VCM + sign * vin / 2
        lines += [f"v{name} {name}_s 0 pwl(0 {VCM} 1n {VCM} 2n {level})", f"r{name} {name}_s {name} 50"]

    # phases at vdd, and test-mode pins at vddd where the sequencer does not drive them
    for name in PHASES + PINS:
        if name in driven:
            lines.append(f"r{name} {name}_s {name} 100")
            continue
        intervals = signals.get(name, [])
        wave = pulses(intervals, vdd if name in PHASES else vddd) if intervals else "0"
        lines += [f"v{name} {name}_s 0 {wave}", f"r{name} {name}_s {name} 100"]

    lines.append("xdut vinp vinn refp refn vcm p1 p1e p2 p2e trk trke tm fa_en fa_up fa_dn fb_en fb_up fb_dn "
                 "da_up da_dn db_up db_dn vdd vddd 0 ansca")
    lines += [f"c{name} {name} 0 50f" for name in OUTPUTS]
    return lines


def control(saved, stop, measures):
    # ngspice cuts trtol from 7 to 1 in a deck that holds an XSPICE device, which doubled the time points of
    # a frame deck, so xtrtol keeps the default of the other decks
    return [".control", "set num_threads=1", "set xtrtol=7", f"option {SETTINGS}", "save " + " ".join(saved),
            f"tran 2n {stop:.4e}", *measures, ".endc", ".end"]


def deck(title, vin, slot, decisions, conversions, environment):
    """A DC or power deck, or with a slot the test-mode frame that the sequencer runs from that slot."""
    start = SETTLE
    starts = [start + n * 24 * HALF for n in range(conversions)]
    last_half = 23 if conversions > 1 else decisions + 1
    # a frame ends just after its last decision reaches the pins
    stop = starts[-1] + 24 * HALF if conversions > 1 else sample_time(start, decisions - 1) + 2e-9

    signals = phase_intervals(starts, last_half)
    test_mode = slot is not None

    measures = []
    for decision in range(decisions):
        side = "a" if decision % 2 == 0 else "b"
        time = sample_time(start, decision)
        for pin in ("up", "dn"):
            measures.append(f"meas tran pin_{pin}_{decision} find v(d{side}_{pin}) at={time:.4e}")
            measures.append(f"meas tran dac_{pin}_{decision} find v(xdut.{side}_d{'p' if pin == 'up' else 'n'}) at={time:.4e}")
    if conversions > 1:
        window = f"from={starts[0]:.4e} to={starts[0] + conversions * 24 * HALF:.4e}"
        for source in ("vvdd", "vvddd", "vrefp", "vrefn", "vvcm"):
            measures.append(f"meas tran i_{source} avg i({source}) {window}")

    saved = [*OUTPUTS, *DAC, "vvdd#branch", "vvddd#branch", "vrefp#branch", "vrefn#branch", "vvcm#branch"]
    lines = circuit(title, vin, signals, environment, PINS if test_mode else ())
    if test_mode:
        lines += sequencer(slot, signals["trk"], start, stop, environment)
    return "\n".join(lines + control(saved, stop, measures)) + "\n"


def gain_deck(title, vin, environment):
    """Set A tracks vin, then each phase is stretched with its code forced to 0: set A amplifies (r1), set B
    amplifies r1 (r2), and set A amplifies r2 (r3)."""
    start = SETTLE
    track = start + 2 * HALF - GAP - EARLY
    begins = [start + 2 * HALF + index * STRETCH for index in range(4)]
    ends = [begin - GAP - EARLY for begin in begins[1:]]
    stop = begins[-1]

    signals = {
        "trk": [(0.0, start + 2 * HALF - GAP)],
        "trke": [(0.0, track)],
        "p1": [(begins[0], begins[1] - GAP), (begins[2], begins[3] - GAP)],
        "p1e": [(begins[0], ends[0]), (begins[2], ends[2])],
        "p2": [(begins[1], begins[2] - GAP)],
        "p2e": [(begins[1], ends[1])],
        "fa_en": [(0.0, stop)],
        "fb_en": [(0.0, stop)],
    }

    # each residue is read as the early phase opens the sampling set's top plates
    measures = [f"meas tran vinp_t find v(vinp) at={track:.4e}",
                f"meas tran vinn_t find v(vinn) at={track:.4e}"]
    for index, time in enumerate(ends, start=1):
        side = "b" if index == 2 else "a"
        measures += [f"meas tran outp_{index} find v(xdut.outp) at={time:.4e}",
                     f"meas tran outn_{index} find v(xdut.outn) at={time:.4e}",
                     f"meas tran mid_{index} find v(xdut.{side}_dm) at={time:.4e}"]
    saved = ["vinp", "vinn", "xdut.outp", "xdut.outn", "xdut.a_dm", "xdut.b_dm"]
    return "\n".join(circuit(title, vin, signals, environment) + control(saved, stop + 2e-9, measures)) + "\n"


def model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def predicted_gains(environment, folder):
    """Each set's test-mode gain as the model's own frames and calibration give it, fed by cheap inputs of
    this corner: the capacitor units and each set's summing-node wiring of the netlist, a closed-loop OTA
    sweep, and the model bench's small DAC step for the linear time constant. Linear settling does carry into
    the gains, as G(1 - e) + e with e = exp(-75 ns/tau). That is about 2e-6 of a gain at tt, below the
    frames' resolution of about 1.3e-5, but it can move a gain by one step. Slewing, noise and offsets are set
    to their ideal values. The model's frames are noiseless in any case, and with its tt parameters the slew
    rate left both gains unchanged and the OTA offset moved them by less than 2e-6."""
    bench = model_bench()
    netlist = Path(environment["netlist"]).read_text()
    bench.model_units(netlist)
    _, sweep = bench.simulate("ota_sweep", bench.sweep_deck(environment), bench.SWEEP_MEASURES, folder)
    _, step = bench.simulate("small_step", bench.step_deck(environment, bench.SMALL_REFERENCE),
                             bench.SMALL_STEP_MEASURES, folder)
    table = bench.ota_table(sweep)
    found = Parameters.from_mapping({
        "vref": bench.VREF,
        "cap_matching": 0.0,
        "summing_capacitance": bench.summing_capacitance(netlist, sweep, "a"),
        "summing_capacitance_b": bench.summing_capacitance(netlist, sweep, "b"),
        "ota_transfer": table,
        "swing": min(-table[0][0], table[-1][0]),
        "time_constant": bench.time_constant(step),
        "slew_rate": 1e12,
        "comparator_sigma": 0.0,
        "ota_offset": 0.0,
        "ota_noise": 0.0,
        "temperature": environment["temperature"],
    })
    return gain_weights(found)


def plan(environment, sample=False):
    jobs = {}

    # the power deck is the longest, so it starts first
    if not sample:
        text = deck("two conversions for power", POWER_INPUT, None, DC_DECISIONS, 2, environment)
        jobs["power"] = Job("power", POWER_INPUT, text, DC_DECISIONS)
    for index, volts in enumerate(DC_INPUTS):
        # the power deck's first conversion is this input's dc conversion
        if volts != POWER_INPUT or sample:
            text = deck(f"dc input {volts:+.2f} V", volts, None, DC_DECISIONS, 1, environment)
            jobs[f"dc{index}"] = Job("dc", volts, text, DC_DECISIONS)
    # the sequencer's frame slots are in the order of the frame table
    for slot, (name, forced) in enumerate(FRAMES.items()):
        decisions = len(forced) + RESIDUE_DECISIONS
        text = deck(f"test-mode frame {name}", 0.0, slot, decisions, 1, environment)
        jobs[name] = Job("frame", 0.0, text, decisions)

    # a mismatch sample judges only the calibrated DC error, so it skips power and the physical gains
    if not sample:
        for name, volts in zip(("gain_lo", "gain_hi"), GAIN_INPUTS):
            jobs[name] = Job("gain", volts, gain_deck(f"physical gains at {volts:+.2f} V", volts, environment), 0)
    return jobs


def build_sequencer(folder):
    """Compiles the sequencer and its set-up wrapper for d_cosim, into the run folder."""
    image = folder / "frame_sequencer.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SEQUENCER_SOURCES)],
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog must be on PATH for the sequencer's co-simulation") from None
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the sequencer, see {folder / 'iverilog.log'}")
    return image


def simulate(name, text, folder):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "frame.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "frame.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "frame.log").write_text(log)

    # a $fatal of the sequencer's wrapper stops only the Verilog side, so its message fails the deck
    if done.returncode != 0 or re.search(r"(?im)^error|failed|fatal|timestep too small", log):
        raise BenchError(f"ngspice failed on {name}, see {work / 'frame.log'}")
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", done.stdout)}
    return name, values


def codes(values, decisions, vdd, vddd, name):
    found, mismatches = [], 0
    for decision in range(decisions):
        try:
            up, dn = (values[f"pin_{pin}_{decision}"] > vddd / 2 for pin in ("up", "dn"))
            dac_up, dac_dn = (values[f"dac_{pin}_{decision}"] > vdd / 2 for pin in ("up", "dn"))
        except KeyError as missing:
            raise BenchError(f"{name}: decision {decision} was not measured ({missing})") from None
        pin_code = int(up) - int(dn) if not (up and dn) else None
        mismatches += pin_code != int(dac_up) - int(dac_dn)
        found.append(pin_code if pin_code is not None else 0)
    return found, mismatches


def reading(values, vdd, name):
    try:
        if min(values[f"mid_{index}"] for index in (1, 2, 3)) < vdd / 2:
            raise BenchError(f"{name}: a forced code 0 did not reach the dac switches")
        residues = [values[f"outp_{index}"] - values[f"outn_{index}"] for index in (1, 2, 3)]
        return Reading(values["vinp_t"] - values["vinn_t"], *residues)
    except KeyError as missing:
        raise BenchError(f"{name}: {missing} was not measured") from None


def main():
    environment = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
    }
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/converter")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment["sequencer"] = build_sequencer(folder)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    jobs = plan(environment, sample)

    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(pool.map(lambda item: simulate(item[0], item[1].deck, folder), jobs.items()))
    if not sample:
        try:
            model_ga, model_gb = predicted_gains(environment, folder)
        except (ModelError, RuntimeError, KeyError, OSError) as error:
            raise BenchError(f"gain prediction: {error}") from None
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    lines, mismatches = ["# ansca decision record, written by benches/converter/run.py"], 0
    for name, job in jobs.items():
        if job.kind == "gain":
            continue
        found, missed = codes(results[name], job.decisions, environment["vdd"], environment["vddd"], name)
        mismatches += missed
        text = " ".join(str(code) for code in found)
        lines.append(f"frame {name} codes {text}" if job.kind == "frame" else f"dc {job.volts:+.4f} codes {text}")
    record = folder / "record.txt"
    record.write_text("\n".join(lines) + "\n")

    try:
        found = figures(read_record(record))
        if not sample:
            low, high = (reading(results[name], environment["vdd"], name) for name in ("gain_lo", "gain_hi"))
            ga_phys, gb_phys = physical_gains(low, high)
            ga_input = input_gain(low, high)
    except (RecordError, ValueError) as error:
        raise BenchError(str(error)) from None
    for line in lines[1:]:
        print(line)
    print(f"dc_err_nominal_lsb = {found['dc_err_nominal_lsb']:.4f}")
    print(f"dc_err_cal_lsb = {found['dc_err_cal_lsb']:.4f}")
    if not sample:
        power = results["power"]
        supplies = [(environment["vdd"], -power["i_vvdd"]), (environment["vddd"], -power["i_vvddd"]),
                    (REFP, -power["i_vrefp"]), (REFN, -power["i_vrefn"]), (VCM, -power["i_vvcm"])]
        print(f"power_mw = {power_mw(supplies):.4f}")
        print(f"ga_test = {found['ga']:.6f}")
        print(f"gb_test = {found['gb']:.6f}")
        print(f"ga_phys = {ga_phys:.6f}")
        print(f"gb_phys = {gb_phys:.6f}")
        print(f"ga_input = {ga_input:.6f}")
        print(f"gain_a_phys_pct = {deviation_pct(found['ga'], ga_phys):.4f}")
        print(f"gain_b_phys_pct = {deviation_pct(found['gb'], gb_phys):.4f}")
        print(f"ga_model = {model_ga:.6f}")
        print(f"gb_model = {model_gb:.6f}")
        print(f"gain_a_err_pct = {deviation_pct(model_ga, found['ga']):.4f}")
        print(f"gain_b_err_pct = {deviation_pct(model_gb, found['gb']):.4f}")
    print(f"code_mismatches = {mismatches}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError) as error:
        print(f"converter bench: {error}", file=sys.stderr)
        sys.exit(1)
