#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of benches/crossings.toml and writes
doc/crossings.rst from the tables that signoff leaves. Run by `make crossings`, outside CI."""
import argparse
import concurrent.futures
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
CROSSINGS = {
    "ss_cold_3v6": "slow MOS, wcs passives, -40 C, 3.6 V",
    "ff_hot_3v0": "fast MOS, bcs passives, 125 C, 3.0 V",
    "ss_fastpass_hot": "slow MOS, bcs passives, 125 C, 3.0 V",
    "ff_slowpass_cold": "fast MOS, wcs passives, -40 C, 3.6 V",
}
BENCHES = {
    "ota": "ota",
    "loop": "ota with both capacitor sets and their switches",
    "startup": "bias",
    "bootsw": "bootsw",
    "comparator": "comparator and ladder",
    "offset": "mdac, zero-input residue",
    "settle": "whole converter",
}


def simulate(bench, corner, out):
    folder = out / f"{bench}-{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}-{corner}.log").write_text(done.stdout + done.stderr)
    (out / f"{bench}-{corner}.commit").write_text(commit() + "\n")


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def collect(bench, corner, out):
    """Rows of signoff's table for one run, or the printed figures where no row is judged there."""
    log = out / f"{bench}-{corner}.log"
    table = out / f"{bench}-{corner}" / "spec" / "table.md"
    if not log.exists() or not table.exists():
        return bench, corner, None
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"unexpected line in {table}: {line}")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    if rows:
        return bench, corner, rows
    printed = re.search(rf"(?m)^{bench} {corner}: (.*)$", log.read_text())
    if not printed:
        return bench, corner, None
    for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", printed.group(1)):
        rows.append((f"{name} (printed, no row at this corner)", "", value, "", "not judged here"))
    return bench, corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--only", nargs="*", default=list(BENCHES), help="benches to run again")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in arguments.only for corner in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(lambda job: simulate(*job, out), jobs))
    results = [collect(bench, corner, out) for bench in BENCHES for corner in CROSSINGS]

    made = {}
    for bench in BENCHES:
        stamps = sorted({(out / f"{bench}-{corner}.commit").read_text().strip()
                         for corner in CROSSINGS if (out / f"{bench}-{corner}.commit").exists()})
        made[bench] = ", ".join(stamps) or "no run"

    lines = ["Corner crossings", "================", "",
             "Each block's shortest testbench was run once at the crossings that the specification's",
             "ranges allow, beside the four sign-off corners, by ``make crossings``"
             f" ({datetime.date.today()}). The blocks are schematics, and loop, offset and settle",
             "simulate the extracted MDAC core. Status is signoff's own word for each figure. The runs",
             "of each bench were made at these commits: "
             + "; ".join(f"{bench} {stamp}" for bench, stamp in made.items()) + ".", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - crossing", "     - process, passives,"
             " temperature, supply"]
    for corner, text in CROSSINGS.items():
        lines += [f"   * - {corner}", f"     - {text}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - bench (block)", "     - row",
              "     - limit"]
    lines += [f"     - {corner}" for corner in CROSSINGS]
    failed = []
    for bench, block in BENCHES.items():
        found = {corner: rows for name, corner, rows in results if name == bench}
        missing = [corner for corner, rows in found.items() if rows is None]
        failed += [f"{bench} at {corner}" for corner in missing]
        abouts = next((rows for rows in found.values() if rows), [])
        for index, (about, limit, _, unit, _) in enumerate(abouts):
            lines += [f"   * - {bench} ({block})", f"     - {about}", f"     - {limit} {unit}".rstrip()]
            for corner in CROSSINGS:
                rows = found.get(corner)
                if rows is None or index >= len(rows):
                    lines.append("     - run failed")
                else:
                    lines.append(f"     - {rows[index][2]} ({rows[index][4]})")
    if failed:
        lines += ["", "Runs that failed and give no figure: " + ", ".join(failed) + "."]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
