#!/usr/bin/env python3
"""Runs dc0, dc7, a_up and gb_dn at tt, ss_cold and ff_cold with each simulator setting and with the
reference, through the converter testbench's own deck generator, and prints the accuracy tables. Outside CI.

The corner headers and cells are those that signoff hands the converter testbench, which
`signoff sim signoff/ansca.toml converter --corner CORNER` leaves in its run folder."""
import argparse
import concurrent.futures
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ansca.reconstruct import LSB, Weights, residue  # noqa: E402
from ansca.records import DC_DECISIONS, FRAMES, RESIDUE_DECISIONS  # noqa: E402

spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches" / "converter" / "run.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SETTINGS = {
    "reference": "klu method=gear reltol=1e-5 rshunt=1e12",
    "3e-4": "klu method=gear reltol=3e-4 rshunt=1e12",
    "5e-4": "klu method=gear reltol=5e-4 rshunt=1e12",
}
CORNERS = ("tt", "ss_cold", "ff_cold")
DECKS = ("dc0", "dc7", "a_up", "gb_dn")
# the decks whose codes parted at 3e-4 run first
FIRST = (("a_up", "tt"), ("gb_dn", "tt"), ("gb_dn", "ss_cold"))
LIMIT_LSB = 0.05
COMPARATOR = ("xdut.xsub.cmp_p", "xdut.xsub.cmp_n", "xdut.xsub.thp", "xdut.xsub.thn")


class CheckError(RuntimeError):
    pass


def corner_environment(folder, corner, sequencer):
    header = folder / corner / "header.spice"
    netlist = folder / corner / "cells.spice"
    if not header.is_file() or not netlist.is_file():
        raise CheckError(f"no header.spice or cells.spice in {folder / corner}")
    text = header.read_text()
    found = {}
    for name, pattern in (("vdd", r"(?m)^\.param vdd=(\S+)"), ("vddd", r"(?m)^\.param vddd=(\S+)"),
                          ("temperature", r"(?m)^\.temp (\S+)")):
        match = re.search(pattern, text)
        if not match:
            raise CheckError(f"{header}: no {name}")
        found[name] = float(match.group(1))
    return {"header": str(header), "netlist": str(netlist), "sequencer": sequencer, **found}


def decisions(name):
    return DC_DECISIONS if name.startswith("dc") else len(FRAMES[name]) + RESIDUE_DECISIONS


def write_deck(name, setting, environment):
    # the testbench reads SETTINGS when it writes the control block
    bench.SETTINGS = SETTINGS[setting]
    count = decisions(name)
    if name.startswith("dc"):
        volts = bench.DC_INPUTS[int(name[2:])]
        text = bench.deck(f"dc input {volts:+.2f} V", volts, None, count, 1, environment)
    else:
        slot = list(FRAMES).index(name)
        text = bench.deck(f"test-mode frame {name}", 0.0, slot, count, 1, environment)

    # comparator inputs and thresholds as the early phase falls, which starts the strobe. The strobe's
    # own edge kicks these nodes back by millivolts, so they are read just before it.
    middle = environment["vdd"] / 2
    measures = []
    for decision in range(count):
        early_fall = bench.SETTLE + (decision + 2) * bench.HALF - bench.GAP - bench.EARLY
        measures.append(f"meas tran strobe_{decision} when v(xdut.cmpclk)={middle:g} rise=1 td={early_fall:.4e}")
        for node in COMPARATOR:
            measures.append(f"meas tran {node.split('.')[-1]}_{decision} find v({node}) at={early_fall:.4e}")
    text = re.sub(r"(?m)^save .*$", lambda line: line.group(0) + " xdut.cmpclk " + " ".join(COMPARATOR), text)
    text = text.replace("\n.endc", "\n" + "\n".join(measures) + "\n.endc")
    if text.count("meas tran strobe_") != count:
        raise CheckError(f"{name}: the deck's control block was not found")
    return text


def prepare(name, corner, setting, environment, out, spiceinit):
    """The deck's folder. A result kept from an earlier run is used only while its deck is unchanged."""
    work = out / setting / corner / name
    work.mkdir(parents=True, exist_ok=True)
    text = write_deck(name, setting, environment)
    deck = work / "deck.sp"
    if not deck.is_file() or deck.read_text() != text:
        (work / "result.json").unlink(missing_ok=True)
        deck.write_text(text)
    shutil.copy(spiceinit, work / ".spiceinit")
    return work


def simulate(work):
    result = work / "result.json"
    if result.is_file():
        return json.loads(result.read_text())

    # cpu seconds of this ngspice alone, since several run at once
    with open(work / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (work / "deck.log").read_text()
    if process.returncode != 0 or re.search(r"(?im)^error|failed|fatal|timestep too small", text):
        raise CheckError(f"ngspice failed on {work / 'deck.sp'}, see deck.log")
    values = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+0-9.eE]+)", text)}
    found = {"values": values, "cpu": usage.ru_utime + usage.ru_stime}
    result.write_text(json.dumps(found))
    return found


def outcome(name, found, environment):
    """Codes, value in volts and, per decision, the comparator input and the nearer threshold."""
    count = decisions(name)
    codes, mismatches = bench.codes(found["values"], count, environment["vdd"], environment["vddd"], name)
    if mismatches:
        raise CheckError(f"{name}: pins and dac switches disagree in {mismatches} decisions")
    start = 0 if name.startswith("dc") else len(FRAMES[name])
    value = residue(codes, Weights.nominal(), start)

    inputs = []
    for decision in range(count):
        try:
            cmp_p, cmp_n, thp, thn = (found["values"][f"{node.split('.')[-1]}_{decision}"] for node in COMPARATOR)
        except KeyError as missing:
            raise CheckError(f"{name}: {missing} was not measured") from None
        signal, threshold = cmp_p - cmp_n, thp - thn
        nearer = threshold if signal >= 0 else -threshold
        inputs.append((signal, nearer))
    return codes, value, inputs


def parted(codes, reference):
    return next((k for k, (a, b) in enumerate(zip(codes, reference)) if a != b), None)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", default="build/signoff/ansca.sim.converter/spec/converter",
                        help="folder with CORNER/header.spice and CORNER/cells.spice from signoff")
    parser.add_argument("--spiceinit", default="build/signoff/ansca.sim.converter/spice/.spiceinit")
    parser.add_argument("--out", default="build/accuracy")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--settings", nargs="*", default=list(SETTINGS))
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spiceinit = (ROOT / arguments.spiceinit).resolve()
    if not spiceinit.is_file():
        raise CheckError(f"no {spiceinit}")
    if "reference" not in arguments.settings or not set(arguments.settings) <= set(SETTINGS):
        raise CheckError(f"settings must include the reference and come from {', '.join(SETTINGS)}")

    sequencer = str(bench.build_sequencer(out))
    environments = {corner: corner_environment((ROOT / arguments.netlists).resolve(), corner, sequencer)
                    for corner in CORNERS}

    # parted decks first, then the references and the candidate, then the rest
    candidates = [setting for setting in arguments.settings if setting != "reference"]
    rest = [(name, corner) for corner in CORNERS for name in DECKS if (name, corner) not in FIRST]
    jobs = [(name, corner, setting) for name, corner in FIRST for setting in ("reference", *candidates)]
    jobs += [(name, corner, setting) for name, corner in rest for setting in ("reference", *candidates[-1:])]
    jobs += [(name, corner, setting) for name, corner in rest for setting in candidates[:-1]]
    works = [prepare(*job, environments[job[1]], out, spiceinit) for job in jobs]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = dict(zip(jobs, pool.map(simulate, works)))

    # values against the reference
    print("deck corner reference_mv " + " ".join(f"codes_{s} value_mv_{s} difference_lsb_{s}" for s in candidates)
          + " cpu_s_reference " + " ".join(f"cpu_s_{s}" for s in candidates))
    worst = {setting: 0.0 for setting in candidates}
    partings = []
    for corner in CORNERS:
        for name in DECKS:
            environment = environments[corner]
            wanted, expected, reference = outcome(name, runs[name, corner, "reference"], environment)
            line = f"{name} {corner} {expected * 1e3:.3f}"
            for setting in candidates:
                codes, value, inputs = outcome(name, runs[name, corner, setting], environment)
                first = parted(codes, wanted)
                worst[setting] = max(worst[setting], abs(value - expected) / LSB)
                line += f" {'yes' if first is None else f'to_d{first - 1}'} {value * 1e3:.3f} {(value - expected) / LSB:+.3f}"
                if first is not None:
                    partings.append((setting, name, corner, first, inputs, reference))
            cpu = " ".join(f"{runs[name, corner, setting]['cpu']:.0f}" for setting in ("reference", *candidates))
            print(f"{line} {cpu}")

    # a parted decision is numerical noise when the reference's input lies closer to its threshold than
    # the setting's error there, which is the first residue's error grown by the residue gains. The sign is
    # not checked, because the comparator's decision point sits up to about 10 mV from +-(thp - thn).
    print()
    print("setting deck corner decision reference_input_mv setting_input_mv threshold_mv margin_uv "
          "first_residue first_error_uv decision_error_uv growth noise")
    explained = {setting: True for setting in candidates}
    for setting, name, corner, first, inputs, reference in partings:
        start = max(1, len(FRAMES.get(name, ())))
        signal, threshold = reference[first]
        margin = signal - threshold
        error = inputs[first][0] - signal
        first_error = inputs[start][0] - reference[start][0]
        growth = abs(error / first_error) ** (1 / (first - start)) if first > start and first_error else float("nan")
        noise = abs(margin) < abs(error)
        explained[setting] &= noise
        print(f"{setting} {name} {corner} d{first} {signal * 1e3:+.3f} {inputs[first][0] * 1e3:+.3f} "
              f"{threshold * 1e3:+.3f} {margin * 1e6:+.0f} r{start} {first_error * 1e6:+.1f} {error * 1e6:+.0f} "
              f"{growth:.2f} {'yes' if noise else 'no'}")

    # verdict and cpu over the same decks
    print()
    for setting in candidates:
        verdict = "pass" if worst[setting] <= LIMIT_LSB and explained[setting] else "fail"
        print(f"check {setting}: {verdict}, worst difference {worst[setting]:.3f} LSB, "
              f"parted codes {'all' if explained[setting] else 'not all'} numerical noise")
    total = {setting: sum(runs[job]["cpu"] for job in runs if job[2] == setting) for setting in ("reference", *candidates)}
    print("cpu_s " + " ".join(f"{setting}={seconds:.0f}" for setting, seconds in total.items()))
    if len(candidates) > 1:
        print(f"cpu_ratio {candidates[-1]}/{candidates[0]} = {total[candidates[-1]] / total[candidates[0]]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, bench.BenchError, KeyError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        sys.exit(1)
