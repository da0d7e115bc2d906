#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of benches/crossings.toml and writes
doc/crossings.rst from the tables that signoff leaves. Run by `make crossings`, outside CI."""
import argparse
import concurrent.futures
import datetime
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
    "offset": "mdac (zero-input residue)",
    "settle": "whole converter (settling)",
}


def simulate(bench, corner, out):
    folder = out / f"{bench}-{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}-{corner}.log").write_text(done.stdout + done.stderr)
    table = folder / "spec" / "table.md"
    if done.returncode != 0 or not table.exists():
        return bench, corner, None
    rows = []
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"unexpected line in {table}: {line}")
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    if not rows:
        return bench, corner, None
    return bench, corner, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    jobs = [(bench, corner) for bench in BENCHES for corner in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: simulate(*job, out), jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    made = f"commit {commit}{' with uncommitted changes' if dirty else ''}, {datetime.date.today()}"

    lines = ["Corner crossings", "================", "",
             "Each block's shortest testbench was run once at the crossings that the specification's",
             "ranges allow, beside the four sign-off corners. The figures are schematic figures from",
             f"``make crossings`` ({made}). Status is signoff's own word for each figure.", "",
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
            lines += [f"   * - {bench} ({block})", f"     - {about}", f"     - {limit} {unit}"]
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
