#!/usr/bin/env python3
"""Plot the model's output spectrum and INL of one die, raw and calibrated, from the parameters that the model
bench writes (parameters.toml in its run folder).

usage: plot_model.py PARAMETERS SEED SPECTRUM_PNG INL_PNG TITLE

SEED is a mismatch seed of the model, or "worst" for the seed with the lowest calibrated SFDR.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from ansca import model  # noqa: E402
from ansca.spectrum import histogram_linearity, power_spectrum, sfdr_db  # noqa: E402

path, seed, spectrum_png, inl_png, title = sys.argv[1:6]
parameters = model.read_parameters(path)
if seed == "worst":
    found = {each: model.die_figures(parameters, each, histogram=False)["calibrated"].sfdr_db for each in model.SEEDS}
    seed = min(found, key=found.get)
    print(f"seed {seed}: calibrated SFDR {found[seed]:.2f} dB")
seed = int(seed)
die = model.draw_die(parameters, seed)
weights = model.die_weights(die, parameters)
noise = np.random.default_rng(model.NOISE_SEED + 1 + seed)
tone_codes = model.convert(die, parameters, model.tone(model.TONE_SAMPLES, model.TONE_CYCLES, model.FULL_SCALE),
                           noise=noise)
histogram_codes = model.convert(die, parameters, model.tone(model.HISTOGRAM_SAMPLES, model.HISTOGRAM_CYCLES,
                                                            model.HISTOGRAM_AMPLITUDE), noise=noise)

# spectrum
figure, axes = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
for row, name in zip(axes, ("raw", "calibrated")):
    output = model.words(model.reconstruct_codes(tone_codes, weights[name]), name)
    power = power_spectrum(output, model.TONE_CYCLES)
    level = 10 * np.log10(np.maximum(power / power.max(), 1e-14))
    frequency = np.arange(level.size) / model.TONE_SAMPLES * 500
    row.plot(frequency, level, linewidth=0.5)
    row.set_ylim(-130, 5)
    row.set_ylabel("dBFS")
    row.set_title(f"{name} weights, SFDR {sfdr_db(output, model.TONE_CYCLES):.1f} dB", fontsize=8)
axes[1].set_xlabel("frequency (kHz)")
figure.suptitle(f"{title}, seed {seed}", fontsize=9)
figure.tight_layout()
figure.savefig(spectrum_png)

# inl
figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
for name in ("raw", "calibrated"):
    counts = model.words(model.reconstruct_codes(histogram_codes, weights[name]), name)
    linearity = histogram_linearity(counts, *model.LINEARITY_CODES)
    codes = linearity.first + np.arange(linearity.inl.size)
    axes.plot(codes, linearity.inl, linewidth=0.6, label=f"{name}, {linearity.inl_lsb:.2f} LSB")
axes.set_xlabel("code")
axes.set_ylabel("INL (LSB)")
axes.set_title(f"{title}, seed {seed}", fontsize=9)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(inl_png)
