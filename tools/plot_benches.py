#!/usr/bin/env python3
"""Plot the loop gain or the settling step from a bench's signoff run folder, by running the bench's deck
once more with its curves written out.

usage: plot_benches.py loop|settle RUN_FOLDER PNG TITLE

RUN_FOLDER is a corner folder that signoff leaves, for example build/signoff/mdac_core/spec/loop/tt, with
run.sp and cells.spice in it and the kit's .spiceinit two levels up in spice/.
"""
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HALF = 83.333e-9

# the curves each deck already computes, written out after its last measure
CURVES = {
    "loop": ("print pm_deg", "wrdata plot.txt loop_db loop_phase"),
    "settle": ("print settle_reset_mv settle_run_mv step_v run_step_v settle_mv",
               "wrdata plot.txt rstep rfinal rrun rrunfinal"),
}


def run(kind, folder):
    deck = (folder / "run.sp").read_text()
    anchor, written = CURVES[kind]
    if anchor not in deck:
        sys.exit(f"{folder / 'run.sp'} has no line '{anchor}'; is it the {kind} bench?")
    (folder / "plot.sp").write_text(deck.replace(anchor, f"{anchor}\n{written}", 1))
    init = next((parent / "spice" for parent in folder.parents if (parent / "spice" / ".spiceinit").is_file()), None)
    if init is None:
        sys.exit(f"no spice/.spiceinit above {folder}")
    done = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    if done.returncode != 0 or not (folder / "plot.txt").is_file():
        sys.exit(f"ngspice failed on {folder / 'plot.sp'}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return np.loadtxt(folder / "plot.txt")


def loop(data, png, title):
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 3]
    phase = (phase + 180) % 360 - 180
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.semilogx(frequency, gain)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def settle(data, png, title):
    time = data[:, 0]
    step, step_final, running, running_final = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100)
    top.plot(time * 1e9, step, label="from reset")
    top.plot(time * 1e9, running, label="inside a conversion")
    top.set_ylabel("residue (V)")
    top.set_xlabel("time (ns)")
    top.legend(fontsize=8)

    # error against the stretched-phase final value of each step, where the bench reads it, over the
    # amplify phase that follows the step's phase edge
    for label, residue, final, edge, read in (("from reset", step, step_final, 266.67e-9, 500e-9),
                                              ("inside a conversion", running, running_final, 350e-9, 555e-9)):
        shown = (time > edge) & (time < edge + HALF - 6e-9)
        value = np.interp(read, time, final)
        bottom.semilogy((time[shown] - edge) * 1e9, np.maximum(np.abs(residue[shown] - value), 1e-7) * 1e3,
                        label=label)
    bottom.axhline(0.5, color="grey", linewidth=0.5)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time after the phase edge (ns)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main():
    kind, folder, png, title = sys.argv[1], Path(sys.argv[2]).resolve(), sys.argv[3], sys.argv[4]
    if kind not in CURVES:
        sys.exit(f"unknown curve {kind}; choose loop or settle")
    data = run(kind, folder)
    {"loop": loop, "settle": settle}[kind](data, png, title)


if __name__ == "__main__":
    main()
