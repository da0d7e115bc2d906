import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

# a coherent tone leaks nothing into its neighbouring bins, and a tone 0.001 bin off already puts about
# -60 dBc into the next one
LEAKAGE_DBC = -60.0
LEAKAGE_BINS = 2
HARMONICS = 9
LEAST_SAMPLES = 64


class SpectrumError(ValueError):
    pass


def record_array(samples, name="record"):
    try:
        values = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} holds values that are not numbers") from None
    if values.ndim != 1:
        raise SpectrumError(f"{name} must be one sequence of samples, got shape {values.shape}")
    if values.size == 0:
        raise SpectrumError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{name} holds samples that are not finite")
    return values


def harmonic_bins(cycles, count, harmonics=HARMONICS):
    """Bins of harmonics 2 to harmonics of a tone at bin cycles, folded into 0..count/2."""
    bins = set()
    for order in range(2, harmonics + 1):
        place = (order * cycles) % count
        bins.add(min(place, count - place))
    return bins


def power_spectrum(samples, cycles):
    """One-sided power spectrum, bins 0 to N/2, of a coherent record holding exactly cycles periods of a tone.

    cycles and N must be coprime, so that every sample falls on its own phase of the tone. The tone must be
    the largest component away from DC, and its neighbouring bins must hold no leakage.
    """
    values = record_array(samples)
    count = values.size
    if count < LEAST_SAMPLES:
        raise SpectrumError(f"record has {count} samples, needs at least {LEAST_SAMPLES}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"cycles must be a whole number of periods, got {cycles!r}")
    cycles = int(cycles)
    if not 0 < cycles < count / 2:
        raise SpectrumError(f"cycles {cycles} must lie between 0 and half of the {count} samples")
    if math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples repeat the same phases; they must be coprime")

    # double every bin but DC and Nyquist, so that the bins sum to the mean square
    spectrum = np.abs(np.fft.rfft(values)) ** 2 / count**2
    spectrum[1 : (count + 1) // 2] *= 2

    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise SpectrumError("record holds no tone")
    largest = int(np.argmax(spectrum[1:])) + 1
    if largest != cycles:
        raise SpectrumError(f"largest tone is in bin {largest}, not in bin {cycles} of the fundamental")

    harmonics = harmonic_bins(cycles, count)
    for offset in range(1, LEAKAGE_BINS + 1):
        for place in (cycles - offset, cycles + offset):
            if place in harmonics or not 0 < place <= count // 2:
                continue
            level = 10 * math.log10(max(spectrum[place], 1e-300) / fundamental)
            if level > LEAKAGE_DBC:
                raise SpectrumError(
                    f"bin {place} next to the fundamental is at {level:.1f} dBc, so the record is not coherent")
    return spectrum


def sfdr_db(samples, cycles):
    """Fundamental over the largest other component, harmonic or not, DC excluded."""
    spectrum = power_spectrum(samples, cycles)
    spurs = np.delete(spectrum, [0, cycles])
    return float(10 * math.log10(spectrum[cycles] / max(spurs.max(), 1e-300)))


def sndr_db(samples, cycles):
    """Fundamental over everything else, DC excluded."""
    spectrum = power_spectrum(samples, cycles)
    rest = np.delete(spectrum, [0, cycles]).sum()
    return float(10 * math.log10(spectrum[cycles] / max(rest, 1e-300)))


class Linearity(NamedTuple):
    """dnl[i] belongs to code first + i, inl[i] to the transition into code first + i (the last one out of
    code last), both in LSB after endpoint correction."""

    first: int
    dnl: np.ndarray
    inl: np.ndarray

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))


def transition_linearity(levels, first=0):
    """INL and DNL from the transition levels into codes first, first + 1, ... and out of the last code.

    The line runs through the first and the last level (endpoint correction, as for the DC error), and INL is
    the corrected level less its ideal place, so a transition that comes late is positive.
    """
    levels = record_array(levels, "transition levels")
    if levels.size < 3:
        raise SpectrumError(f"{levels.size} transition levels give no linearity, need at least 3")
    steps = np.diff(levels)
    if np.any(steps < 0):
        raise SpectrumError("transition levels must not fall")
    width = (levels[-1] - levels[0]) / steps.size
    if width <= 0:
        raise SpectrumError("transition levels span no range")

    dnl = steps / width - 1
    inl = (levels - levels[0]) / width - np.arange(levels.size)
    return Linearity(int(first), dnl, inl)


def histogram_levels(codes, first, last):
    """Transition levels of codes first to last from a sine-wave code histogram, in units of the amplitude.

    The record must hold a coherent sine, or enough samples of any sine, whose peaks run past both ends of the
    range, so that codes below first and above last occur. The share of samples below a transition at T is
    P = 1/2 + arcsin(T/A)/pi, so T = -A cos(pi P) (IEEE Std 1241-2000, section 4.1.6.3, as used in the High
    Fidelity Analog-to-Digital Conversion for Spaceborne Applications dissertation, section 6.2.2). The
    amplitude and offset of the sine drop out of the endpoint-corrected figures.
    """
    values = record_array(codes, "code record")
    if np.any(values != np.round(values)):
        raise SpectrumError("code record holds values that are not whole codes")
    if isinstance(first, bool) or isinstance(last, bool) or int(first) != first or int(last) != last:
        raise SpectrumError(f"code range {first}..{last} must be whole codes")
    first, last = int(first), int(last)
    if last - first < 1:
        raise SpectrumError(f"code range {first}..{last} holds fewer than two codes")

    below = np.searchsorted(np.sort(values), np.arange(first, last + 2) - 0.5)
    total = values.size
    if below[0] == 0:
        raise SpectrumError(f"no sample falls below code {first}, so the sine does not overrange the low end")
    if below[-1] == total:
        raise SpectrumError(f"no sample falls above code {last}, so the sine does not overrange the high end")
    return -np.cos(np.pi * below / total)


def histogram_linearity(codes, first, last):
    return transition_linearity(histogram_levels(codes, first, last), first)


def worst(values, pick):
    """The worst of several figures: pick is min for a figure with a floor (SFDR) and max for one with a
    ceiling (INL)."""
    figures = record_array(values, "figures")
    if pick is min:
        return float(figures.min())
    if pick is max:
        return float(figures.max())
    raise SpectrumError(f"pick must be min or max, got {pick!r}")


def parse_samples(text, source="record"):
    """Samples of a captured record, one number a line; blank lines and lines from # on are skipped."""
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        try:
            value = float(body)
        except ValueError:
            raise SpectrumError(f"{source}, line {number}: '{body}' is not a number") from None
        if not math.isfinite(value):
            raise SpectrumError(f"{source}, line {number}: '{body}' is not finite")
        values.append(value)
    if not values:
        raise SpectrumError(f"{source}: no samples")
    return np.array(values)


def read_samples(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror or error}") from None
    return parse_samples(text, source=str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ansca.spectrum",
        description="SFDR and SNDR of a coherent record of output words, and INL and DNL from its code histogram.",
    )
    parser.add_argument("record", help="captured output words, one a line")
    parser.add_argument("--cycles", type=int, required=True, help="periods of the tone in the record")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("FIRST", "LAST"),
                        help="code range for INL and DNL; the sine must run past both ends")
    options = parser.parse_args(argv)

    try:
        samples = read_samples(options.record)
        results = {"sfdr_db": sfdr_db(samples, options.cycles), "sndr_db": sndr_db(samples, options.cycles)}
        if options.codes:
            linearity = histogram_linearity(samples, *options.codes)
            results.update(inl_lsb=linearity.inl_lsb, dnl_lsb=linearity.dnl_lsb)
    except SpectrumError as error:
        print(f"ansca.spectrum: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
