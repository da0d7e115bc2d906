import argparse
import math
import re
import sys
from pathlib import Path

from .calibrate import KEEP, PASSES, damped, normalize
from .reconstruct import Weights

# sequencer words: signed 24-bit, 20 fraction bits, in the order of Weights
WORD_BITS = 24
FRACTION_BITS = 20
HEX_DIGITS = WORD_BITS // 4
CONTROL_BITS = 16
MAX_REPEATS = 64
FRAME_SLOTS = 12
HEX_WORD = re.compile(rf"[0-9a-fA-F]{{{HEX_DIGITS}}}")

# reciprocals 1/ga, 1/gb and 1/N: unsigned 28-bit fractions
INVERSE_BITS = 28


# screening windows on the final weights. Capacitor matching moves a gain by about 0.03 % (one sigma) and
# the corners of the transistor runs span 0.01 %, while a missing or extra capacitor unit moves a gain by
# 5 % or more, so the windows sit at about ten sigma of the matching.
SCREEN = {
    "dda_up": (0.918, 0.937),
    "dda_dn": (-0.937, -0.918),
    "ddb_up": (0.918, 0.937),
    "ddb_dn": (-0.937, -0.918),
    "ga": (1.865, 1.880),
    "gb": (1.865, 1.880),
}


class WordError(ValueError):
    pass


def to_word(value):
    if not math.isfinite(value):
        raise WordError(f"cannot load {value} into a sequencer word")
    count = round(value * (1 << FRACTION_BITS))
    if not -(1 << WORD_BITS - 1) <= count < 1 << WORD_BITS - 1:
        raise WordError(f"{value} is outside the sequencer word range of +-{1 << WORD_BITS - 1 - FRACTION_BITS}")
    return count & ((1 << WORD_BITS) - 1)


def from_word(word):
    if not 0 <= word < 1 << WORD_BITS:
        raise WordError(f"{word} is not a {WORD_BITS}-bit word")
    if word >= 1 << WORD_BITS - 1:
        word -= 1 << WORD_BITS
    return word / (1 << FRACTION_BITS)


def quantized(weights):
    """The weights as the sequencer holds them once loaded."""
    return Weights._make(from_word(to_word(value)) for value in weights)


def to_inverse(value):
    """A reciprocal as loaded. 1/N of 1 is loaded as the largest fraction, 2^-28 short of 1."""
    if not (math.isfinite(value) and 0 < value <= 1):
        raise WordError(f"cannot load {value} as a reciprocal, which must lie above 0 and at most 1")
    return min(round(value * (1 << INVERSE_BITS)), (1 << INVERSE_BITS) - 1)


def inverse_words(weights, repeats):
    """1/ga, 1/gb and 1/N as loaded, from the gains the sequencer holds."""
    held = quantized(weights)
    if not 1 <= repeats <= MAX_REPEATS:
        raise WordError(f"repeat count {repeats} is outside 1 to {MAX_REPEATS}")
    for name in ("ga", "gb"):
        if not getattr(held, name) > 1:
            raise WordError(f"{name} = {getattr(held, name)} must lie above 1, because the sequencer takes its reciprocal")
    return [to_inverse(1 / held.ga), to_inverse(1 / held.gb), to_inverse(1 / repeats)]


def control_word(repeats, first_frame=0, test_mode=False):
    if not 1 <= repeats <= MAX_REPEATS:
        raise WordError(f"repeat count {repeats} is outside 1 to {MAX_REPEATS}")
    if not 0 <= first_frame < FRAME_SLOTS:
        raise WordError(f"first frame {first_frame} is outside 0 to {FRAME_SLOTS - 1}")
    return (int(test_mode) << 15) | (first_frame << 8) | (repeats - 1)


def msb_first(word, width):
    return [(word >> index) & 1 for index in reversed(range(width))]


def load_bits(weights, repeats, first_frame=0, test_mode=False):
    """Bits for sdi in shift order, each word msb first: the four steps, 1/ga, 1/gb, 1/N, the control word."""
    bits = []
    for value in weights[:4]:
        bits += msb_first(to_word(value), WORD_BITS)
    for word in inverse_words(weights, repeats):
        bits += msb_first(word, INVERSE_BITS)
    bits += msb_first(control_word(repeats, first_frame, test_mode), CONTROL_BITS)
    return bits


def load_words(weights, repeats):
    """The four steps and 1/ga, 1/gb, 1/N as hexadecimal words, in load order."""
    steps = [f"{to_word(value):0{HEX_DIGITS}x}" for value in weights[:4]]
    return steps + [f"{word:0{INVERSE_BITS // 4}x}" for word in inverse_words(weights, repeats)]


def parse_words(text, source="words"):
    """Estimates of each pass, one line of six hexadecimal words as they leave sdo."""
    passes = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split("#")[0].split()
        if not tokens:
            continue
        if len(tokens) != len(Weights._fields) or not all(HEX_WORD.fullmatch(token) for token in tokens):
            raise WordError(f"{source}, line {number}: expected six {HEX_DIGITS}-digit hexadecimal words, got '{line.strip()}'")
        passes.append(Weights._make(from_word(int(token, 16)) for token in tokens))
    if not passes:
        raise WordError(f"{source}: no words")
    return passes


def next_weights(found, weights, keep=KEEP):
    """Weights for the next pass: a damped step toward the estimates, then the gain normalization."""
    return Weights._make(float(value) for value in normalize(damped(found, weights, keep)))


def screen(weights):
    """Names of the weights outside their screening windows, in the order of Weights."""
    misses = []
    for name, value in zip(Weights._fields, weights):
        low, high = SCREEN[name]
        if not (math.isfinite(value) and low <= value <= high):
            misses.append(name)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m ansca.tester",
        description="Coefficients from the sequencer's shifted-out words, and the weights to load for the next pass.",
    )
    parser.add_argument("words", help="file with one line of six hexadecimal words per pass")
    parser.add_argument("--repeats", type=int, default=MAX_REPEATS, help="repeat count N of the next pass")
    arguments = parser.parse_args(argv)

    try:
        control_word(arguments.repeats)
        passes = parse_words(Path(arguments.words).read_text(), arguments.words)
    except (OSError, WordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    weights = Weights.nominal()
    for index, found in enumerate(passes):
        weights = next_weights(found, weights)
        for name, value in zip(Weights._fields, found):
            print(f"pass {index} {name} = {value:.9f}")
    for name, value in zip(Weights._fields, weights):
        print(f"next {name} = {value:.9f}")
    if len(passes) != PASSES:
        print(f"note: {len(passes)} passes read, the procedure runs {PASSES}")

    # gains at or below 1 have no reciprocal to load, and miss their windows anyway
    try:
        print(f"load = {' '.join(load_words(weights, arguments.repeats))}")
    except WordError as error:
        print(f"note: nothing to load, {error}")

    # a die is screened on the weights it would be loaded with
    misses = screen(weights)
    print(f"screen = {'fail ' + ' '.join(misses) if misses else 'pass'}")
    return 2 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
