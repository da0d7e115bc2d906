import argparse
import dataclasses
import math
import numbers
import sys
import tomllib
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .calibrate import calibrate
from .reconstruct import LSB, WORD_MAX, WORD_MIN, Weights
from .records import DC_DECISIONS, FRAMES, RESIDUE_DECISIONS
from .spectrum import histogram_linearity, sfdr_db, sndr_db, worst

BOLTZMANN = 1.380649e-23

# capacitor sets: per side, 7 Cs and 8 Cf units of cap_cmim 6.2 x 6.2 um
CS_UNITS = 7
CF_UNITS = 8
UNIT_AREA_UM2 = 6.2 * 6.2
UNIT_CAPACITANCE = 59e-15

# amplify phase less non-overlap, early phase and register and DAC drive
SETTLING_WINDOW = 75e-9

FULL_SCALE = 1.0

# full-scale coherent tone near Nyquist
TONE_SAMPLES = 8192
TONE_CYCLES = 4091
TONE_PHASE = 0.3

# INL and DNL come from a sine-wave code histogram rather than from the transfer, so that they follow the
# tester's own procedure and carry the noise. The sine runs just past the converter's full scale to open both
# end codes.
HISTOGRAM_SAMPLES = 131072
HISTOGRAM_CYCLES = 65519
HISTOGRAM_AMPLITUDE = 1.02
LINEARITY_CODES = (-511, 510)

SEEDS = tuple(range(10))
NOISE_SEED = 1000
OFFSET_LIMIT = 6e-3

FIXED_POINT_PASSES = 3


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner in volts, farads, seconds and degrees Celsius. Voltages are differential.

    cap_matching is the unit capacitor's relative mismatch times the square root of its area in um2 (about
    0.01 for cap_cmim). summing_capacitance is what a summing node carries besides set A's own Cs and Cf while
    A amplifies (OTA input, wiring, the other set's switches), the mean of the sides, and summing_capacitance_b
    the same for set B (set A's where it is not given). ota_transfer holds (output, input) pairs from a
    closed-loop sweep of the residue: the OTA input that holds each output (output/A for a linear OTA). The
    output clips at +-swing. ota_offset is the input-referred OTA offset with the sampling pedestal, and
    ota_noise the OTA's sampled noise, rms at its input, for one amplification. gain_factor scales a set's
    whole residue, and memory is the share of the previous residue that the summing-node charge subtracts
    from every amplification after the first.
    """

    vref: float
    cap_matching: float
    summing_capacitance: float
    ota_transfer: tuple
    swing: float
    time_constant: float
    slew_rate: float
    comparator_sigma: float
    ota_offset: float
    ota_noise: float
    temperature: float
    gain_factor_a: float = 1.0
    gain_factor_b: float = 1.0
    memory_a: float = 0.0
    memory_b: float = 0.0
    summing_capacitance_b: float | None = None

    def __post_init__(self):
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name == "ota_transfer" or item.name == "summing_capacitance_b" and value is None:
                continue
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} must be a finite number, got {value!r}")
            object.__setattr__(self, item.name, float(value))
        for name in ("vref", "swing", "time_constant", "slew_rate", "gain_factor_a", "gain_factor_b"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name)!r}")
        for name in ("cap_matching", "summing_capacitance", "comparator_sigma", "ota_noise"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative, got {getattr(self, name)!r}")
        if (self.summing_capacitance_b or 0.0) < 0:
            raise ModelError(f"parameter summing_capacitance_b must not be negative, got {self.summing_capacitance_b}")
        if self.temperature < -273.15:
            raise ModelError(f"temperature {self.temperature} C is below absolute zero")
        for name in ("memory_a", "memory_b"):
            if abs(getattr(self, name)) >= 0.5:
                raise ModelError(f"{name} of {getattr(self, name)} is not a small share of the residue")

        try:
            table = np.array(self.ota_transfer, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("ota_transfer must hold (output, input) pairs of numbers") from None
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
            raise ModelError(f"ota_transfer must hold at least two (output, input) pairs, got shape {table.shape}")
        if not np.all(np.isfinite(table)):
            raise ModelError("ota_transfer holds values that are not finite")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise ModelError("ota_transfer outputs must rise strictly")
        if table[0, 0] > -self.swing or table[-1, 0] < self.swing:
            raise ModelError(f"ota_transfer spans {table[0, 0]} to {table[-1, 0]} V, less than the swing "
                             f"of +-{self.swing} V")
        slopes = np.diff(table[:, 1]) / np.diff(table[:, 0])
        if np.any(slopes <= 0) or np.any(slopes >= 0.1):
            raise ModelError("ota_transfer input must rise with the output, at an incremental gain above 20 dB")
        object.__setattr__(self, "ota_transfer", tuple(map(tuple, table.tolist())))

    @classmethod
    def from_mapping(cls, values):
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown model parameter {', '.join(unknown)}")
        try:
            return cls(**values)
        except TypeError as error:
            raise ModelError(f"model parameters: {error}") from None

    def gain_factor(self, side):
        return (self.gain_factor_a, self.gain_factor_b)[side]

    def memory(self, side):
        return (self.memory_a, self.memory_b)[side]

    def summing(self, side):
        if side and self.summing_capacitance_b is not None:
            return self.summing_capacitance_b
        return self.summing_capacitance


def ota_transfer_from_gains(dc_gain_db, swing_gain_db, swing, points=41):
    """OTA table from the ota bench's DC gain and least incremental gain over the swing.

    The incremental gain is taken to fall from dc_gain at zero output to swing_gain at +-swing, with 1/A
    rising with the square of the output, so the OTA input is v/A0 + (1/A1 - 1/A0) v^3 / (3 swing^2). This
    is the two-gain bound of the High Fidelity Analog-to-Digital Conversion for Spaceborne Applications
    dissertation (section 4.2.4) with a smooth curve between its two points.
    """
    for name, value in (("dc_gain_db", dc_gain_db), ("swing_gain_db", swing_gain_db), ("swing", swing)):
        if not math.isfinite(value):
            raise ModelError(f"{name} must be finite, got {value!r}")
    if swing <= 0 or swing_gain_db > dc_gain_db:
        raise ModelError(f"need a positive swing and a swing gain at or below the DC gain, got {swing}, "
                         f"{swing_gain_db} dB and {dc_gain_db} dB")
    centre = 10 ** (-dc_gain_db / 20)
    edge = 10 ** (-swing_gain_db / 20)
    output = np.linspace(-swing, swing, points)
    needed = output * centre + (edge - centre) * output**3 / (3 * swing**2)
    return tuple(zip(output.tolist(), needed.tolist()))


@dataclass(frozen=True)
class Die:
    """One drawn die. cs and cf hold each set's (A, B) total capacitance per side (p, n) in units, and
    thresholds the lower and upper comparator levels in volts."""

    cs: np.ndarray
    cf: np.ndarray
    thresholds: tuple


def draw_die(parameters, seed):
    """Capacitor units and comparator offsets of one die; seed None gives the nominal die."""
    if seed is None:
        cs = np.full((2, 2), float(CS_UNITS))
        cf = np.full((2, 2), float(CF_UNITS))
        offsets = (0.0, 0.0)
    else:
        rng = np.random.default_rng(seed)
        sigma = parameters.cap_matching / math.sqrt(UNIT_AREA_UM2)

        # every unit is its own instance, so each draws its own mismatch
        units = 1 + sigma * rng.standard_normal((2, 2, CS_UNITS + CF_UNITS))
        cs = units[:, :, :CS_UNITS].sum(axis=2)
        cf = units[:, :, CS_UNITS:].sum(axis=2)
        offsets = tuple(parameters.comparator_sigma * rng.standard_normal(2))
    quarter = parameters.vref / 4
    return Die(cs, cf, (-quarter + offsets[0], quarter + offsets[1]))


class SetCoefficients(NamedTuple):
    """Differential transfer of one set: r_next = gain r - step d + feedback (vos - e(r_next)), with feedback the
    reciprocal of the feedback factor, (Cs + Cf + Cp)/Cf averaged over the sides."""

    gain: float
    step: float
    feedback: float


def set_coefficients(die, parameters, side):
    cp = parameters.summing(side) / UNIT_CAPACITANCE
    cs, cf = die.cs[side], die.cf[side]
    ratio = cs / cf

    # each side's charge balance, r_side = (1 + Cs/Cf) v_side - (Cs/Cf) vdac_side + ((Cs + Cf + Cp)/Cf) vx_side,
    # with v_side = +-r/2 and vdac_side = +-d vref/2, is equation 4.26 of the High Fidelity Analog-to-Digital
    # Conversion for Spaceborne Applications dissertation (section 4.2.3.1) for a flip-around stage; the CMFB
    # holds the outputs' common mode
    return SetCoefficients(
        gain=float(np.mean(1 + ratio)),
        step=float(np.mean(ratio)) * parameters.vref,
        feedback=float(np.mean((cs + cf + cp) / cf)),
    )


def ota_input(parameters, output):
    table = np.array(parameters.ota_transfer)
    return np.interp(output, table[:, 0], table[:, 1])


def settle(start, target, parameters):
    """Output at the end of the amplify window: slewing at the slew rate, then a linear exponential tail."""
    step = target - start
    tau = parameters.time_constant
    knee = parameters.slew_rate * tau
    slewing = np.maximum(np.abs(step) / parameters.slew_rate - tau, 0.0)

    linear = step * math.exp(-SETTLING_WINDOW / tau)
    tail = np.sign(step) * knee * np.exp(-(SETTLING_WINDOW - np.minimum(slewing, SETTLING_WINDOW)) / tau)
    error = np.where(np.abs(step) <= knee, linear, tail)

    # a step too large to finish slewing stops where the slew takes it
    unfinished = slewing >= SETTLING_WINDOW
    reached = start + np.sign(step) * parameters.slew_rate * SETTLING_WINDOW
    return np.where(unfinished, reached, target - error)


def amplify(die, parameters, side, residue, code, previous, first, noise):
    """One flip-around amplification by set side (0 for A, 1 for B) of the residue it sampled."""
    coefficients = set_coefficients(die, parameters, side)
    ideal = coefficients.gain * residue - coefficients.step * code
    static = parameters.gain_factor(side) * ideal + coefficients.feedback * parameters.ota_offset
    if not first:
        static = static - parameters.memory(side) * previous

    # the virtual-ground error is a small share of the output, so a few fixed-point passes converge
    swing = parameters.swing
    output = static
    for _ in range(FIXED_POINT_PASSES):
        output = static - coefficients.feedback * ota_input(parameters, np.clip(output, -swing, swing))
    output = np.clip(output, -swing, swing)

    start = np.zeros_like(output) if first else previous
    settled = settle(start, output, parameters)
    if noise is not None:
        settled = settled + coefficients.feedback * parameters.ota_noise * noise.standard_normal(settled.shape)
    return np.clip(settled, -swing, swing)


def sampling_noise(die, parameters, side):
    """kT/C of one set's sample, differential: both sides hold Cs + Cf."""
    capacitance = (die.cs[side] + die.cf[side]) * UNIT_CAPACITANCE
    kelvin = parameters.temperature + 273.15
    return float(math.sqrt(np.sum(BOLTZMANN * kelvin / capacitance)))


def decide(die, residue):
    low, high = die.thresholds
    return np.where(residue > high, 1, np.where(residue < low, -1, 0)).astype(np.int8)


def convert(die, parameters, inputs, decisions=DC_DECISIONS, forced=None, noise=None):
    """Decisions d0 onward for each differential input, each conversion starting from tracking and reset.

    forced holds one row of codes per input, with 2 where the comparators decide. noise is a seeded numpy
    Generator, or None for a noiseless run.
    """
    residue = np.array(inputs, dtype=float)
    if residue.ndim != 1:
        raise ModelError("inputs must be one sequence of volts")
    if noise is not None:
        residue = residue + sampling_noise(die, parameters, 0) * noise.standard_normal(residue.shape)
    codes = np.empty((residue.size, decisions), dtype=np.int8)
    previous = np.zeros_like(residue)

    for k in range(decisions):
        code = decide(die, residue)
        if forced is not None and k < forced.shape[1]:
            code = np.where(forced[:, k] == 2, code, forced[:, k]).astype(np.int8)
        codes[:, k] = code
        if k == decisions - 1:
            break

        side = k % 2
        output = amplify(die, parameters, side, residue, code, previous, k == 0, noise)
        previous = output

        # the other set samples the output
        if noise is not None:
            output = output + sampling_noise(die, parameters, 1 - side) * noise.standard_normal(output.shape)
        residue = output
    return codes


def calibration_frames(die, parameters):
    """The twelve test-mode frames, noiseless.

    With tm asserted set A holds vcm on Cs and the reset OTA output (the offset) on Cf, which is the same
    charge as an input of vos Cf/(Cs + Cf). The sequencer averages up to 64 repeats of each frame, which
    brings 0.2 mV of noise to about 25 uV, below the frames' quantization of 0.012 LSB, so the frames are run
    without noise.
    """
    names = list(FRAMES)
    count = max(len(forced) for forced in FRAMES.values()) + RESIDUE_DECISIONS
    forced = np.full((len(names), count), 2, dtype=np.int8)
    for row, name in enumerate(names):
        forced[row, : len(FRAMES[name])] = FRAMES[name]

    reset = parameters.ota_offset * float(np.mean(die.cf[0] / (die.cs[0] + die.cf[0])))
    codes = convert(die, parameters, np.full(len(names), reset), count, forced)
    return {
        name: tuple(int(code) for code in codes[row, : len(FRAMES[name]) + RESIDUE_DECISIONS])
        for row, name in enumerate(names)
    }


def linear_weights(die, parameters):
    """Each set's weights for every amplification after the first, from its linear part alone: the capacitor
    ratios, the OTA's gain at zero output, the gain factor, the memory and linear settling. These are what the
    frames measure when the model is linear (no slewing, a straight OTA table)."""
    table = np.array(parameters.ota_transfer)
    slope = float(np.interp(0.0, table[:-1, 0] / 2 + table[1:, 0] / 2,
                            np.diff(table[:, 1]) / np.diff(table[:, 0])))
    residual = math.exp(-SETTLING_WINDOW / parameters.time_constant)
    weights = []
    for side in (0, 1):
        coefficients = set_coefficients(die, parameters, side)
        loss = 1 / (1 + coefficients.feedback * slope)
        gain = (parameters.gain_factor(side) * coefficients.gain - parameters.memory(side)) * loss
        step = parameters.gain_factor(side) * coefficients.step * loss
        weights.append((gain * (1 - residual) + residual, step * (1 - residual)))
    (ga, step_a), (gb, step_b) = weights
    return Weights(step_a, -step_a, step_b, -step_b, ga, gb)


def reconstruct_codes(codes, weights):
    """ansca.reconstruct.reconstruct over rows of codes at once."""
    codes = np.asarray(codes)
    total = np.zeros(codes.shape[0])
    product = 1.0
    for k in range(codes.shape[1]):
        product *= weights.gain(k)
        up, down = weights.step(k, 1), weights.step(k, -1)
        total += np.where(codes[:, k] == 1, up, np.where(codes[:, k] == -1, down, 0.0)) / product
    return total


def words(values, what):
    """Signed 11-bit words, rounded as ansca.reconstruct.word does. A value past the word's range means the
    offset and the full scale no longer fit the word (review case R2), so it stops the run."""
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what}: a reconstructed value is not finite")
    counts = np.floor(values / LSB + 0.5)
    if counts.min() < WORD_MIN or counts.max() > WORD_MAX:
        raise ModelError(f"{what}: word reaches {int(counts.min())} to {int(counts.max())}, past the 11-bit "
                         f"range {WORD_MIN}..{WORD_MAX}")
    return counts.astype(int)


def tone(samples, cycles, amplitude, phase=TONE_PHASE):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def histogram_amplitude(die, parameters, weights):
    """Sine amplitude that runs as far past the die's own full scale as HISTOGRAM_AMPLITUDE runs past the
    nominal one, with every set of weights. A first amplification that settles less than the later ones
    shrinks the converted range, and a tester then raises the sine until both end codes open."""
    ends = np.array([-FULL_SCALE, FULL_SCALE])
    codes = convert(die, parameters, ends)
    gains = [float(np.diff(reconstruct_codes(codes, chosen))[0]) / (2 * FULL_SCALE) for chosen in weights.values()]
    if min(gains) <= 0:
        raise ModelError(f"full scale converts to a span of {min(gains):.3g} times its own")
    return HISTOGRAM_AMPLITUDE * max(1.0, 1.0 / min(gains))


class DieFigures(NamedTuple):
    sfdr_db: float
    sndr_db: float
    inl_lsb: float
    dnl_lsb: float
    word_peak: int


def die_weights(die, parameters):
    """Nominal (raw) weights, and the weights that the calibration finds from the die's own frames."""
    return {
        "raw": Weights.nominal(parameters.vref),
        "calibrated": calibrate(calibration_frames(die, parameters), parameters.vref),
    }


def convert_record(parameters, inputs, seed=None, noise=None):
    """Values in volts of a record of differential inputs on one die, with raw and calibrated weights."""
    die = draw_die(parameters, seed)
    codes = convert(die, parameters, inputs, noise=noise)
    return {name: reconstruct_codes(codes, chosen) for name, chosen in die_weights(die, parameters).items()}


def die_figures(parameters, seed, histogram=True):
    """Figures of one die with nominal (raw) and calibrated weights."""
    die = draw_die(parameters, seed)
    weights = die_weights(die, parameters)
    noise = np.random.default_rng(NOISE_SEED + (0 if seed is None else 1 + seed))
    tone_codes = convert(die, parameters, tone(TONE_SAMPLES, TONE_CYCLES, FULL_SCALE), noise=noise)
    if histogram:
        amplitude = histogram_amplitude(die, parameters, weights)
        histogram_codes = convert(die, parameters, tone(HISTOGRAM_SAMPLES, HISTOGRAM_CYCLES, amplitude), noise=noise)

    figures = {}
    for name, chosen in weights.items():
        where = f"seed {seed}, {name} weights"
        output = words(reconstruct_codes(tone_codes, chosen), where)
        inl = dnl = math.nan
        peak = int(np.abs(output).max())
        if histogram:
            counts = words(reconstruct_codes(histogram_codes, chosen), where)
            linearity = histogram_linearity(counts, *LINEARITY_CODES)
            inl, dnl = linearity.inl_lsb, linearity.dnl_lsb
            peak = max(peak, int(np.abs(counts).max()))
        figures[name] = DieFigures(sfdr_db(output, TONE_CYCLES), sndr_db(output, TONE_CYCLES), inl, dnl, peak)
    return figures


def figures(parameters, seeds=SEEDS):
    """Model figures of one corner, the worst over the mismatch seeds, with calibrated and raw weights, and
    the calibrated SFDR with the OTA offset at either limit of review case R1."""
    if not seeds:
        raise ModelError("figures need at least one mismatch seed")
    dies = [die_figures(parameters, seed) for seed in seeds]
    results = {}
    for prefix, name in (("", "calibrated"), ("raw_", "raw")):
        chosen = [die[name] for die in dies]
        results[prefix + "sfdr_db"] = worst([die.sfdr_db for die in chosen], min)
        results[prefix + "sndr_db"] = worst([die.sndr_db for die in chosen], min)
        results[prefix + "inl_lsb"] = worst([die.inl_lsb for die in chosen], max)
        results[prefix + "dnl_lsb"] = worst([die.dnl_lsb for die in chosen], max)

    for label, offset in (("high", OFFSET_LIMIT), ("low", -OFFSET_LIMIT)):
        shifted = dataclasses.replace(parameters, ota_offset=offset)
        limit = [die_figures(shifted, seed, histogram=False) for seed in seeds]
        results[f"sfdr_offset_{label}_db"] = worst([die["calibrated"].sfdr_db for die in limit], min)
        dies += limit
    results["word_peak_lsb"] = worst([each.word_peak for die in dies for each in die.values()], max)
    return results


def gain_weights(parameters, seed=None):
    """GA and GB that the calibration finds from the model's own test-mode frames."""
    weights = die_weights(draw_die(parameters, seed), parameters)["calibrated"]
    return weights.ga, weights.gb


def read_parameters(path):
    try:
        with open(path, "rb") as source:
            values = tomllib.load(source)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    return Parameters.from_mapping(values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ansca.model",
        description="Model figures of one corner, raw and calibrated, from a TOML file of block parameters.",
    )
    parser.add_argument("parameters", help="TOML file with one value for each field of ansca.model.Parameters")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help=f"mismatch seeds, counted from 0 (default {len(SEEDS)})")
    options = parser.parse_args(argv)

    try:
        parameters = read_parameters(options.parameters)
        results = figures(parameters, tuple(range(options.seeds)))
        results["gain_weight_a"], results["gain_weight_b"] = gain_weights(parameters)
    except ValueError as error:
        print(f"ansca.model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
