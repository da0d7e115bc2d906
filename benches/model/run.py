#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ansca.model import (  # noqa: E402
    CF_UNITS, CS_UNITS, SETTLING_WINDOW, UNIT_AREA_UM2, UNIT_CAPACITANCE, ModelError, Parameters, figures,
)

VREF = 1.06
VCM = 1.5
PARALLEL = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# closed-loop sweep of the ota bench: 21 residues over +-vref, one a clock
LEVELS = 21
CLOCK = 166.667e-9
FIRST_EDGE = 167.667e-9
FIRST_SAMPLE = 328.33e-9
SWEEP_MEASURES = ["input_cgs", "input_cgd"] + [f"{kind}_{index}" for index in range(LEVELS)
                                               for kind in ("vout", "vsum")]

# step decks: set a amplifies a dac step from reset, the small one inside the linear range
SMALL_STEP_MEASURES = ["start", "final", "window"]
TRACK_END = 100e-9
AMPLIFY = 104e-9
STEP_STOP = 404e-9
LARGE_REFERENCE = VREF
SMALL_REFERENCE = 0.06

MISMATCH_SEEDS = tuple(range(1, 9))


class BenchError(RuntimeError):
    pass


def measures(text, names, where):
    """Values printed as name = number, every one of names required."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} is not finite")
    return {name: found[name] for name in names}


def subcircuit(netlist, name):
    """Lines of one .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", joined)
    if not match:
        raise BenchError(f"netlist holds no subcircuit {name}")
    return match.group(0).splitlines()


def capacitor_units(netlist):
    """Units of one capacitor set by role, Cs and Cf, on the p side, with the unit's width and length in um."""
    units = {"cs": 0, "cf": 0}
    sizes = set()
    for line in subcircuit(netlist, "capset")[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or "cap_cmim" not in fields:
            continue
        bottom = fields[2].lower()
        if bottom not in ("csp", "cfp"):
            continue
        values = dict(re.findall(r"(\w+)=([-+.\deE]+)u?", line))
        try:
            width, length, copies = float(values["w"]), float(values["l"]), int(values.get("m", 1))
        except (KeyError, ValueError):
            raise BenchError(f"capset unit without a plain w, l and m: {line.strip()}") from None
        units[bottom[:2]] += copies
        sizes.add((width, length))
    if not units["cs"] or not units["cf"] or len(sizes) != 1:
        raise BenchError(f"capset holds {units['cs']} Cs and {units['cf']} Cf units of {len(sizes)} sizes")
    return units["cs"], units["cf"], sizes.pop()


def farads(text):
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(rf"({NUMBER})([afpn]?)f?", text.lower())
    if not match:
        raise BenchError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def wiring_capacitance(netlist, capset="a"):
    """Extracted wire capacitance that one set's amplification adds to a summing node, the mean of the p and n
    sides. While the set amplifies, its top plate and the summing node are one node. A capacitor to the
    other side's node counts twice, because that node moves the other way, and one to the set's own Cs or
    Cf bottom plate not at all."""
    nodes = {side: {f"sum{side}", f"{capset}_top{side}"} for side in "pn"}
    totals = {"p": 0.0, "n": 0.0}
    seen = set()
    for line in subcircuit(netlist, "mdac_core")[1:-1]:
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = {fields[1].lower(), fields[2].lower()}
        value = farads(fields[3])
        seen |= ends
        for side, other in (("p", "n"), ("n", "p")):
            inside = ends & nodes[side]
            if len(inside) != 1 or len(ends) != 2:
                continue
            (far,) = ends - inside
            if far in nodes[other]:
                totals[side] += 2 * value
            elif far not in (f"{capset}_cs{side}", f"{capset}_cf{side}"):
                totals[side] += value
    missing = sorted(set().union(*nodes.values()) - seen)
    if missing:
        raise BenchError(f"mdac_core carries no extracted capacitance on {', '.join(missing)}; "
                         "is it the drawn core?")
    return (totals["p"] + totals["n"]) / 2


def kit_cap_matching(header):
    """cap_cmim's relative mismatch times the square root of the area in um2, from the kit's mismatch models."""
    match = re.search(r"(?m)^\.lib\s+(\S+)/cornerCAP\.lib", header)
    if not match:
        raise BenchError("header names no cornerCAP.lib")
    path = Path(match.group(1)) / "capacitors_mod_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = re.search(rf"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*({NUMBER})\s*,\s*1?", text)
    if not found:
        raise BenchError(f"{path} gives no cap_carea_mm")
    return float(found.group(1))


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    sections = 0
    lines = []
    for line in header.splitlines():
        match = re.match(r"(?i)^\.lib\s+(\S+/corner(MOSlv|MOShv|RES|CAP)\.lib)\s+(\w+)$", line)
        if match:
            section = match.group(3)
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            line = f".lib {match.group(1)} {section}"
            sections += 1
        elif re.match(r"(?i)^\.option", line):
            line = re.sub(r"\bseed=\d+\s*", "", line)
            line = line.replace(".option", f".option seed={seed}", 1)
        lines.append(line)
    if sections != 4 or not any(line.startswith(f".option seed={seed}") for line in lines):
        raise BenchError("the header's MOS, resistor and capacitor sections or its .option line were not found")
    return "\n".join(lines) + "\n"


def body(deck):
    """A project deck without its title line, its includes made absolute."""
    lines = (ROOT / deck).read_text().splitlines()[1:]
    return "\n".join(re.sub(r"^\.include \.\./", f".include {ROOT}/", line) for line in lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.3f}n {level:.5f}" for time, level in points) + ")"


def sweep_deck(environment):
    """The ota bench's closed-loop residue sweep, read as meas values, with the input pair's gate
    capacitance at the operating point."""
    residues = np.linspace(-VREF, VREF, LEVELS)
    plates = {"p": [(0, VCM)], "n": [(0, VCM)]}
    level = (VCM, VCM)
    for index, residue in enumerate(residues):
        edge = FIRST_EDGE + index * CLOCK
        new = (VCM - 4 / 7 * residue, VCM + 4 / 7 * residue)
        for side, old, value in zip("pn", level, new):
            plates[side] += [(edge, old), (edge + 1e-9, value)]
        level = new
    stop = FIRST_SAMPLE + (LEVELS - 1) * CLOCK + 10e-9

    lines = [
        "* ansca model bench, ota residue sweep",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        "vdd vdd 0 {vdd}",
        "vcm vcmsrc 0 1.5", "rcm vcmsrc vcm 10", "ccm vcm 0 100p",
        "vrst rstsrc 0 pwl(0 {vdd} 161.67n {vdd} 162.67n 0)",
        "vrstb rstbsrc 0 pwl(0 0 161.67n 0 162.67n {vdd})",
        "vck1 ck1src 0 pulse(0 {vdd} 166.67n 1n 1n 78.33n 166.67n)",
        "vck1b ck1bsrc 0 pulse({vdd} 0 166.67n 1n 1n 78.33n 166.67n)",
        "vck2 ck2src 0 pulse(0 {vdd} 250n 1n 1n 78.33n 166.67n)",
        "vck2b ck2bsrc 0 pulse({vdd} 0 250n 1n 1n 78.33n 166.67n)",
    ]
    lines += [f"r{name} {name}src {name} 50" for name in ("rst", "rstb", "ck1", "ck1b", "ck2", "ck2b")]
    lines += [f"vs{side} cs{side}src 0 {pwl(plates[side])}" for side in "pn"]
    lines += [f"rs{side} cs{side}src cs{side} 50" for side in "pn"]
    lines += [
        "xbias ibias vdd 0 bias",
        "xota inp inn outp outn vcm ck1 ck1b ck2 ck2b rst rstb ibias vdd 0 ota",
        "xset inp inn csp csn outp outn 0 capset",
        "xnext vcm vcm outp outn outp outn 0 capset",
        "xcompp outp 0 cparasitic c=30f",
        "xcompn outn 0 cparasitic c=30f",
        "* the virtual-ground error is a few microvolts a step, so the tolerances are tightened",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-14",
        ".control",
        "set num_threads=1",
        "op",
        "let input_cgs = @n.xota.xm1.nsg13_hv_nmos[cgs]",
        "let input_cgd = @n.xota.xm1.nsg13_hv_nmos[cgd]",
        "print input_cgs input_cgd",
        "save outp outn inp inn",
        f"tran 5n {stop * 1e9:.2f}n",
        "let vout = v(outp) - v(outn)",
        "let verr = v(inp) - v(inn)",
    ]
    for index in range(LEVELS):
        time = FIRST_SAMPLE + index * CLOCK
        lines += [f"meas tran vout_{index} find vout at={time * 1e9:.3f}n",
                  f"meas tran vsum_{index} find verr at={time * 1e9:.3f}n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(environment, reference):
    """Set a tracks vcm, then amplifies with its dac at +1 for 300 ns, so its output steps by -(Cs/Cf)
    times the reference from the reset level while set b samples it."""
    signals = {
        "trke": [(0, "{vdd}"), (TRACK_END, "{vdd}"), (TRACK_END + 0.5e-9, 0)],
        "trkeb": [(0, 0), (TRACK_END, 0), (TRACK_END + 0.5e-9, "{vdd}")],
        "trk": [(0, "{vdd}"), (TRACK_END + 2e-9, "{vdd}"), (TRACK_END + 2.5e-9, 0)],
        "trkb": [(0, 0), (TRACK_END + 2e-9, 0), (TRACK_END + 2.5e-9, "{vdd}")],
        "amp": [(0, 0), (AMPLIFY, 0), (AMPLIFY + 0.5e-9, "{vdd}")],
        "ampb": [(0, "{vdd}"), (AMPLIFY, "{vdd}"), (AMPLIFY + 0.5e-9, 0)],
        "eq": [(0, 0), (TRACK_END + 2e-9, 0), (TRACK_END + 2.5e-9, "{vdd}"), (AMPLIFY - 0.2e-9, "{vdd}"),
               (AMPLIFY + 0.3e-9, 0)],
    }
    lines = [
        f"* ansca model bench, dac step of {reference:g} V reference",
        f".include {environment['header']}",
        f".include {environment['netlist']}",
        f".include {ROOT}/spice/mdac.spice",
        "vvdd vdd 0 {vdd}",
        f"vrefp refp_s 0 {VCM + reference / 2:.4f}", "rrefp refp_s refp 10", "crefp refp 0 100p",
        f"vrefn refn_s 0 {VCM - reference / 2:.4f}", "rrefn refn_s refn 10", "crefn refn 0 100p",
        "vvcm vcm_s 0 1.5", "rvcm vcm_s vcm 10", "cvcm vcm 0 100p",
        "vvin vin 0 1.5", "rvinp vin vinp 50", "rvinn vin vinn 50",
        "vhigh high 0 {vdd}",
    ]
    for name, points in signals.items():
        text = " ".join(f"{time * 1e9:.2f}n {level}" for time, level in points)
        lines += [f"v{name} {name}_s 0 pwl({text})", f"r{name} {name}_s {name} 100"]
    lines += [
        "xmdac vinp vinn outp outn vcm refp refn",
        "+ trke trkeb amp ampb high 0 0 high 0 high 0 high",
        "+ high 0 0 high high 0 high 0",
        "+ amp ampb 0 high ampb amp 0 high 0 high 0 high",
        "+ amp ampb 0 high trk trkb eq ibias vdd 0 mdac",
        "xbias ibias vdd 0 bias",
        ".control",
        "set num_threads=1",
        "option rshunt=1e12",
        "save outp outn",
        f"tran 0.2n {STEP_STOP * 1e9:.1f}n",
        "let residue = v(outp) - v(outn)",
        f"meas tran start find residue at={AMPLIFY * 1e9:.2f}n",
        f"meas tran final find residue at={(STEP_STOP - 1e-9) * 1e9:.2f}n",
        f"meas tran window find residue at={(AMPLIFY + SETTLING_WINDOW) * 1e9:.2f}n",
    ]
    for percent in (10, 40):
        lines += [f"let level_{percent} = start + {percent / 100} * (final - start)",
                  f"meas tran time_{percent} when residue=$&level_{percent} cross=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wrap(title, header, netlist, deck):
    return f"* {title}\n.include {header}\n.include {netlist}\n" + body(deck)


def plan(environment):
    header_text = Path(environment["header"]).read_text()
    jobs = {
        "sweep": (sweep_deck(environment), SWEEP_MEASURES),
        "step_large": (step_deck(environment, LARGE_REFERENCE), ["start", "final", "time_10", "time_40"]),
        "step_small": (step_deck(environment, SMALL_REFERENCE), SMALL_STEP_MEASURES),
        "noise": (wrap("ansca model bench, noise", environment["header"], environment["netlist"],
                       "benches/noise.sp"), ["residue_uv"]),
    }

    jobs["offset"] = (wrap("ansca model bench, ota offset", environment["header"], environment["netlist"],
                           "benches/offset.sp"), ["residue_mv"])

    # mismatch sigmas from a few fixed-seed samples of the offset and comparator benches, run with the
    # kit's mismatch sections of this corner
    folder = environment["folder"]
    for seed in MISMATCH_SEEDS:
        path = folder / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(header_text, seed))
        jobs[f"offset_{seed}"] = (wrap(f"ansca model bench, ota offset, seed {seed}", path,
                                       environment["netlist"], "benches/offset.sp"), ["residue_mv"])
        jobs[f"comparator_{seed}"] = (wrap(f"ansca model bench, comparator offset, seed {seed}", path,
                                           environment["netlist"], "benches/cmpoffset.sp"),
                                      ["offset_upper_mv", "offset_lower_mv"])
    return jobs


def simulate(name, text, names, folder):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "deck.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\s*:|failed|timestep too small", log):
        raise BenchError(f"ngspice failed on {name}, see {work / 'deck.log'}")
    return name, measures(done.stdout, names, name)


def ota_table(values):
    """(output, input) pairs of the sweep, the input being the OTA's differential input that holds the output
    (minus the virtual-ground error), taken about its value at zero output so that the offset stays out."""
    output = np.array([values[f"vout_{index}"] for index in range(LEVELS)])
    needed = -np.array([values[f"vsum_{index}"] for index in range(LEVELS)])
    if np.any(np.diff(output) <= 0):
        raise BenchError("sweep residues do not rise level by level")
    needed = needed - np.interp(0.0, output, needed)
    return tuple(zip(output.tolist(), needed.tolist()))


def table_gains_db(table):
    """Gain around zero output and the least incremental gain over the sweep, as the ota bench gives them."""
    output, needed = np.array(table).T
    steps = 20 * np.log10(np.diff(output) / np.diff(needed))
    middle = int(np.argmin(np.abs(output)))
    if middle == 0 or middle == len(output) - 1:
        raise BenchError("sweep does not reach both sides of zero output")
    centre = 20 * math.log10((output[middle + 1] - output[middle - 1]) / (needed[middle + 1] - needed[middle - 1]))
    return centre, float(steps.min())


def slew_rate(values):
    """Differential slew from the large step, over 10 to 40 % of it, which is past the switching kick and
    short of the linear tail."""
    span = abs(values["final"] - values["start"])
    time = values["time_40"] - values["time_10"]
    if time <= 0 or span <= 0:
        raise BenchError(f"large step gives no slew ({span} V in {time} s)")
    return 0.3 * span / time


def time_constant(values):
    """Linear settling time constant that leaves the small step's error at the end of the settling window.

    The model uses the time constant only to find that error, so it is taken there. A fit to earlier
    crossings stretches a slow tail, or a fast start, over the whole window. An overshoot counts by its size.
    """
    step = values["final"] - values["start"]
    error = abs(values["final"] - values["window"])
    if step == 0 or not 0 < error < abs(step):
        raise BenchError(f"small step gives no time constant ({error} V left of a {step} V step)")
    return SETTLING_WINDOW / math.log(abs(step) / error)


def spread(samples, what):
    samples = np.asarray(samples, dtype=float)
    if samples.size < 3:
        raise BenchError(f"{what}: {samples.size} samples are too few for a sigma")
    return float(samples.mean()), float(samples.std(ddof=1))


def model_units(netlist):
    """Cs and Cf units of the netlist's capacitor set, which must be those the model is built for."""
    cs, cf, (width, length) = capacitor_units(netlist)
    if (cs, cf) != (CS_UNITS, CF_UNITS) or not math.isclose(width * length, UNIT_AREA_UM2, rel_tol=1e-3):
        raise BenchError(f"capset holds {cs} Cs and {cf} Cf units of {width} x {length} um, but the model is "
                         f"built for {CS_UNITS} and {CF_UNITS} units of {UNIT_AREA_UM2:g} um2")
    return cs, cf


def summing_capacitance(netlist, sweep, capset="a"):
    """One set's drawn wiring on a summing node and the input pair's gate at its operating point in the sweep."""
    return wiring_capacitance(netlist, capset) + abs(sweep["input_cgs"]) + abs(sweep["input_cgd"])


def parameters(results, netlist, header, temperature):
    cs, cf = model_units(netlist)
    sweep = results["sweep"]
    summing = summing_capacitance(netlist, sweep, "a")
    summing_b = summing_capacitance(netlist, sweep, "b")

    # the offset and noise benches run set a
    feedback = (cs + cf + summing / UNIT_CAPACITANCE) / cf

    # the model holds one ota offset for every seed, so it gets the nominal one, and review case R1 puts
    # the offset at either limit; the samples give its sigma for the record
    # The reset output left on Cf adds about one more offset to the zero-input residue (3.5 to 3.7 times
    # the offset in the offset bench with feedback near 2.55), which the model's frames add as well.
    frame_factor = feedback + 1
    offset = results["offset"]["residue_mv"] * 1e-3 / frame_factor
    _, residue_sigma = spread([results[f"offset_{seed}"]["residue_mv"] for seed in MISMATCH_SEEDS], "ota offset")

    # each comparator about its own mean, the two pooled
    variances = []
    for name in ("offset_upper_mv", "offset_lower_mv"):
        _, sigma = spread([results[f"comparator_{seed}"][name] for seed in MISMATCH_SEEDS], name)
        variances.append(sigma**2)
    comparator_sigma = math.sqrt(sum(variances) / len(variances))

    table = ota_table(sweep)
    found = {
        "vref": VREF,
        "cap_matching": kit_cap_matching(header),
        "summing_capacitance": summing,
        "summing_capacitance_b": summing_b,
        "ota_transfer": table,
        "swing": min(-table[0][0], table[-1][0]),
        "time_constant": time_constant(results["step_small"]),
        "slew_rate": slew_rate(results["step_large"]),
        "comparator_sigma": comparator_sigma * 1e-3,
        "ota_offset": offset,
        "ota_noise": results["noise"]["residue_uv"] * 1e-6 / feedback,
        "temperature": temperature,
    }
    return Parameters.from_mapping(found), feedback, residue_sigma * 1e-3 / frame_factor


def toml(found):
    """Parameters as python3 -m ansca.model reads them, to rerun the model alone."""
    lines = []
    for name, value in found.__dict__.items():
        if name == "ota_transfer":
            pairs = ", ".join(f"[{output!r}, {needed!r}]" for output, needed in value)
            lines.append(f"{name} = [{pairs}]")
        else:
            lines.append(f"{name} = {value!r}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                   "folder": folder}
    corner = os.environ.get("SIGNOFF_CORNER") or "the given corner"
    temperature = float(os.environ["SIGNOFF_TEMP"])
    jobs = plan(environment)

    pool = concurrent.futures.ThreadPoolExecutor(PARALLEL)
    try:
        results = dict(pool.map(lambda item: simulate(item[0], *item[1], folder), jobs.items()))
    finally:
        pool.shutdown(cancel_futures=True)

    found, feedback, offset_sigma = parameters(results, Path(environment["netlist"]).read_text(),
                                Path(environment["header"]).read_text(), temperature)
    (folder / "parameters.toml").write_text(toml(found))
    model = figures(found)

    print(f"# figures from the behavioural model, fed by block runs at {corner}")
    dc_gain, swing_gain = table_gains_db(found.ota_transfer)
    print(f"ota_dc_gain_db = {dc_gain:.2f}")
    print(f"ota_swing_gain_db = {swing_gain:.2f}")
    print(f"summing_capacitance_a_ff = {found.summing_capacitance * 1e15:.1f}")
    print(f"summing_capacitance_b_ff = {found.summing_capacitance_b * 1e15:.1f}")
    print(f"feedback = {feedback:.4f}")
    print(f"time_constant_ns = {found.time_constant * 1e9:.3f}")
    print(f"slew_rate_v_per_us = {found.slew_rate * 1e-6:.2f}")
    print(f"ota_offset_mv = {found.ota_offset * 1e3:.3f}")
    print(f"ota_offset_sigma_mv = {offset_sigma * 1e3:.3f}")
    print(f"comparator_sigma_mv = {found.comparator_sigma * 1e3:.2f}")
    print(f"ota_noise_uv = {found.ota_noise * 1e6:.1f}")
    print(f"cap_matching = {found.cap_matching:.4g}")
    print(f"sfdr_db = {model['sfdr_db']:.2f}")
    print(f"sndr_db = {model['sndr_db']:.2f}")
    print(f"sfdr_raw_db = {model['raw_sfdr_db']:.2f}")
    print(f"sndr_raw_db = {model['raw_sndr_db']:.2f}")
    print(f"inl_cal_lsb = {model['inl_lsb']:.3f}")
    print(f"dnl_cal_lsb = {model['dnl_lsb']:.3f}")
    print(f"inl_raw_lsb = {model['raw_inl_lsb']:.3f}")
    print(f"dnl_raw_lsb = {model['raw_dnl_lsb']:.3f}")
    print(f"sfdr_offset_high_db = {model['sfdr_offset_high_db']:.2f}")
    print(f"sfdr_offset_low_db = {model['sfdr_offset_low_db']:.2f}")
    print(f"word_peak_lsb = {model['word_peak_lsb']}")
    seconds = sum(usage.ru_utime + usage.ru_stime
                  for usage in (resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)))
    print(f"cpu_min = {seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
