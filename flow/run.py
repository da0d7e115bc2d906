#!/usr/bin/env python3
"""Take rtl/sequencer.sv through the stock OpenROAD flow and print its violations and slack."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
STAGES = ("logs", "objects", "reports", "results", "sta")

# liberty and wire scale of each sign-off corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({done.returncode}), see {log}:\n" + "\n".join(tail))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what}: {text} (nothing constrained?)")
    return value


def route_drc(logs):
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise FlowError(f"no detailed-routing metrics at {path}")
    metrics = json.loads(path.read_text())
    try:
        return int(metrics["detailedroute__route__drc_errors"])
    except (KeyError, ValueError):
        raise FlowError(f"no routing DRC count in {path}")


def klayout_drc(reports):
    """Return (rule violations, failed density rules) from the flow's KLayout run."""
    path = reports / "6_drc.lyrdb"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"KLayout DRC report {path}: {error}")
    descriptions = {}
    for category in tree.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = (category.findtext("description") or "").lower()
    rules, density = 0, set()
    for item in tree.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise FlowError(f"KLayout DRC report {path}: unknown category {name!r}")
        text = descriptions[name]
        if "density" in text or "coverage ratio" in text:
            density.add(name)
        else:
            rules += 1
    return rules, len(density)


def synthesis(reports):
    """Return (cells, cell area in um2) from the flow's own synthesis report."""
    path = reports / "synth_stat.txt"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"synthesis report {path}: {error}")
    cells = re.findall(r"^\s*(\d+)\s+\S+\s+cells$", text, flags=re.MULTILINE)
    area = re.findall(r"^\s*Chip area for module '\\?sequencer': (\S+)$", text, flags=re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise FlowError(f"synthesis report {path}: no single cell count and chip area")
    return int(cells[0]), number(area[0], "cell area")


def timing(corner, results, work, env):
    library, scale = CORNERS[corner]
    platform = Path(env["PLATFORM_DIR"])
    corner_env = dict(env)
    corner_env.update(
        RESULTS_DIR=str(results),
        CORNER_LIB=str(platform / "lib" / library),
        CORNER_RC_SCALE=str(scale),
        CORNER_SPEF=str(work / "sta" / f"{corner}.spef"),
        RCX_RULES=str(platform / "rcx_patterns.rules"),
    )
    log = work / "sta" / f"{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "sta.tcl")], log, corner_env)
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"result (\w+) (\S+)$", line)
        if match:
            found[match[1]] = number(match[2], f"{corner} {match[1]}")
    wanted = ("setup_slack_ns", "hold_slack_ns", "max_slew", "max_capacitance", "max_fanout", "antenna_nets")
    missing = [key for key in wanted if key not in found]
    if missing:
        raise FlowError(f"{log} lacks {', '.join(missing)}")
    return found


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)
    (work / "sta").mkdir(parents=True)

    env = dict(os.environ)
    env["PLATFORM_DIR"] = str(Path(env["FLOW_HOME"]) / "platforms" / "ihp-sg13g2")
    make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]
    run(make + ["finish", "drc"], work / "sta" / "flow.log", env)

    base = Path("ihp-sg13g2") / "sequencer" / "base"
    results, logs, reports = work / "results" / base, work / "logs" / base, work / "reports" / base
    corners = {corner: timing(corner, results, work, env) for corner in CORNERS}
    cells, area = synthesis(reports)

    # counted: detailed-routing DRC, the KLayout deck's rules, antenna nets, and slew, capacitance and
    # fanout limits at both corners. The deck's global density and fill-coverage rules are printed apart,
    # because they hold for the whole chip after its fill and no bare block meets them.
    routing = route_drc(logs)
    rules, density = klayout_drc(reports)
    antenna = int(max(corner["antenna_nets"] for corner in corners.values()))
    electrical = int(sum(corner[key] for corner in corners.values()
                         for key in ("max_slew", "max_capacitance", "max_fanout")))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"route_drc = {routing}")
    print(f"klayout_drc = {rules}")
    print(f"antenna_nets = {antenna}")
    print(f"electrical = {electrical}")
    print(f"violations = {routing + rules + antenna + electrical}")
    print(f"density_rules_failed = {density}")
    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in corners.values()):.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
