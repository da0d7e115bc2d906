#!/usr/bin/env python3
"""Runs the converter testbench on signoff's fixed-seed mismatch samples at ff_cold and writes
doc/mismatch.rst. Run by `make mismatch`, outside CI. Exits non-zero on a failed run, and after
writing the table when a sample misses the limit."""
import argparse
import datetime
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ff_cold"
SAMPLES = 3
ROW = "dc_error_cal_mismatch"
FOLDER = ROOT / "build" / "mismatch"
RUNS = ROOT / "build" / "signoff" / "mismatch.sim.converter" / "spec" / "converter"
FIGURES = ("dc_err_nominal_lsb", "dc_err_cal_lsb", "cpu_min")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def toml_table(name, entries, array=False):
    head = f"[[{name}]]" if array else f"[{name}]"
    return [head, *(f"{key} = {toml_value(value)}" for key, value in entries.items()), ""]


def configuration(limit):
    """The sign-off configuration with its corners and the converter bench, and one row that holds
    nothing but the samples. The converter's other rows would add a plain run of 85 CPU-minutes."""
    project = tomllib.loads((ROOT / "signoff" / "ansca.toml").read_text())
    locked = tomllib.loads((ROOT / "signoff" / "ansca.limits.toml").read_text())
    lines = [f"kind = {toml_value(locked['kind'])}", f"kit = {toml_value(locked['kit'])}", ""]
    lines += toml_table("models", locked["models"])
    for corner in locked["corner"]:
        lines += toml_table("corner", corner, array=True)
    lines += toml_table("library", project["library"])
    for cell in project["cell"]:
        lines += toml_table("cell", cell, array=True)
    lines += toml_table("spice", project["spice"])
    lines += toml_table("bench", next(entry for entry in project["bench"] if entry["name"] == "converter"), array=True)
    lines += toml_table("spec", {
        "name": ROW,
        "figure": "converter.dc_err_cal_lsb",
        "max": limit,
        "unit": "LSB",
        "samples": SAMPLES,
        "corners": [CORNER],
        "reason": "calibrated DC error under mismatch at the fast cold corner, outside CI",
        "about": "endpoint-corrected DC error after transistor-measured calibration, mismatch samples",
    }, array=True)
    return "\n".join(lines)


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def sample_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"mismatch: no {log}")
    text = log.read_text()
    found = {name: re.search(rf"(?m)^{name} = ([-+0-9.eE]+)$", text) for name in FIGURES}
    if missing := [name for name, match in found.items() if not match]:
        raise SystemExit(f"mismatch: {log} does not give {', '.join(missing)}")
    return {name: float(match[1]) for name, match in found.items()}


def simulate(limit):
    """Runs the samples through signoff, after recording the circuit's commit and the start."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "mismatch.toml"
    config.write_text(configuration(limit))
    changed = sorted({line[3:] for line in git("status", "--porcelain", "--untracked-files=all").splitlines()
                      if not line[3:].startswith(("build/", "doc/mismatch.rst"))})
    (FOLDER / "run.json").write_text(json.dumps({
        "commit": git("rev-parse", "--short", "HEAD").strip(),
        "changed": changed,
        "started": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
    }))

    # one run at a time, because each runs four decks side by side
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "converter", "-j", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    (FOLDER / "signoff.log").write_text(done.stdout + done.stderr)
    print(done.stdout + done.stderr, end="")


def write_table(limit):
    """doc/mismatch.rst from the last run's folders. Returns the number of samples that miss the limit."""
    try:
        run = json.loads((FOLDER / "run.json").read_text())
        log = (FOLDER / "signoff.log").read_text()
    except (OSError, ValueError) as error:
        raise SystemExit(f"mismatch: no record of a run in {FOLDER}: {error}") from None
    measured = re.search(rf"(?m)^row {ROW}, (met|missed)", log)
    if re.search(r"runs? failed|not measured", log) or not measured:
        raise SystemExit(f"mismatch: signoff did not measure every sample, see {FOLDER / 'signoff.log'}")

    rows = []
    for sample in range(1, SAMPLES + 1):
        folder = RUNS / f"{CORNER}_sample_{sample}"
        header = (folder / "header.spice").read_text() if (folder / "header.spice").is_file() else ""
        seed = re.search(r"(?m)^\.option seed=(\d+)", header)
        if not seed:
            raise SystemExit(f"mismatch: no seed in {folder / 'header.spice'}")
        rows.append((sample, int(seed[1]), sample_figures(folder)))
    deck = RUNS / f"{CORNER}_sample_1" / "dc0" / "frame.sp"
    settings = re.search(r"(?m)^option (.+)$", deck.read_text()) if deck.is_file() else None
    if not settings:
        raise SystemExit(f"mismatch: no option line in {deck}")

    changed = " and ".join(filter(None, [", ".join(run["changed"][:-1]), *run["changed"][-1:]]))
    source = f"commit {run['commit']}" + f" with uncommitted changes to {changed}" * bool(changed)
    text = ("This file is generated by ``make mismatch`` (``tools/mismatch.py``), outside CI. The converter "
            f"testbench ran at {CORNER} on {SAMPLES} of signoff's fixed-seed mismatch samples, each with its eight "
            "DC conversions and twelve test-mode frames, and without the power and gain decks. The circuit is "
            f"that of {source}, with the MDAC core extracted from its layout. The runs started on "
            f"{run['started']}, with the testbench's transient options ``{settings[1]}``. A sample passes when "
            f"its calibrated error is within {limit:g} LSB.")
    lines = ["Calibrated DC error under mismatch", "==================================", "",
             textwrap.fill(text, 110, break_on_hyphens=False), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - sample", "     - seed", "     - DC error, nominal weights, LSB",
             "     - DC error, calibrated, LSB", "     - limit, LSB", "     - result",
             "     - testbench CPU time, min"]
    misses = 0
    for sample, seed, found in rows:
        passed = found["dc_err_cal_lsb"] <= limit
        misses += not passed
        lines += [f"   * - {sample}", f"     - {seed}", f"     - {found['dc_err_nominal_lsb']:.3f}",
                  f"     - {found['dc_err_cal_lsb']:.3f}", f"     - {limit:g}",
                  f"     - {'pass' if passed else 'miss'}", f"     - {found['cpu_min']:.1f}"]
    (ROOT / "doc" / "mismatch.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true", help="write the table from the last run, simulating nothing")
    arguments = parser.parse_args()
    locked = tomllib.loads((ROOT / "signoff" / "ansca.limits.toml").read_text())
    limit = next(row["max"] for row in locked["spec"] if row["name"] == "dc_error_cal")
    if not arguments.table:
        simulate(limit)
    return 1 if write_table(limit) else 0


if __name__ == "__main__":
    sys.exit(main())
