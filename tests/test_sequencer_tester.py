import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ansca.calibrate import PASSES, calibrate, estimate
from ansca.reconstruct import Weights
from ansca.stage import Stage
from ansca.tester import (
    WordError, control_word, from_word, inverse_words, load_bits, load_words, main, next_weights, parse_words, quantized,
    screen, to_inverse, to_word,
)

ROOT = Path(__file__).resolve().parents[1]
NOMINAL_WORDS = "0ed70a f128f6 0ed70a f128f6 1e0000 1e0000"


def test_known_words():
    assert to_word(15 / 8) == 0x1E0000
    assert to_word(1.0) == 0x100000
    assert to_word(-1.0) == 0xF00000
    assert to_word(-0.5) == 0xF80000
    assert to_word(2 ** -20) == 1
    assert to_word(-(2 ** -20)) == 0xFFFFFF
    assert from_word(0x1E0000) == 15 / 8
    assert from_word(0xF00000) == -1.0
    assert from_word(0x7FFFFF) == pytest.approx(8.0, abs=1e-6)
    assert from_word(0x800000) == -8.0


def test_nominal_weights_as_loaded():
    assert " ".join(f"{to_word(value):06x}" for value in Weights.nominal()) == NOMINAL_WORDS
    assert parse_words(NOMINAL_WORDS)[0] == pytest.approx(Weights.nominal(), abs=2 ** -21)


def test_round_trip_keeps_sign_and_scale():
    for value in (0.9275, -0.9275, 1.8712, 0.003, -7.99):
        assert from_word(to_word(value)) == pytest.approx(value, abs=2 ** -21)
    assert from_word(to_word(0.9275)) != pytest.approx(2 * 0.9275, rel=0.1)
    assert from_word(to_word(-0.9275)) < 0


def test_words_out_of_range_fail():
    for value in (8.0, -8.1, float("nan"), float("inf")):
        with pytest.raises(WordError):
            to_word(value)
    for word in (-1, 1 << 24):
        with pytest.raises(WordError):
            from_word(word)


def test_known_reciprocals():
    assert to_inverse(0.5) == 0x8000000
    assert to_inverse(1 / 3) == 0x5555555
    assert to_inverse(1 / 64) == 0x400000
    # 1 itself does not fit, so it is loaded 2^-28 short
    assert to_inverse(1.0) == 0xFFFFFFF
    for value in (0.0, -0.25, 1.5, float("nan")):
        with pytest.raises(WordError):
            to_inverse(value)


def test_inverse_words_follow_the_loaded_gains():
    weights = Weights(0.9275, -0.9275, 0.9275, -0.9275, 1.875, 1.75)
    assert inverse_words(weights, 64) == [0x8888889, 0x9249249, 0x400000]
    assert inverse_words(weights._replace(ga=1.75, gb=1.875), 3) == [0x9249249, 0x8888889, 0x5555555]
    for gain in (1.0, 0.5, float("nan")):
        with pytest.raises(WordError):
            inverse_words(weights._replace(gb=gain), 64)
    for repeats in (0, 65):
        with pytest.raises(WordError):
            inverse_words(weights, repeats)


def test_control_word():
    assert control_word(1) == 0x0000
    assert control_word(64) == 0x003F
    assert control_word(5, first_frame=9, test_mode=True) == 0x8904
    for repeats, first in ((0, 0), (65, 0), (1, 12), (1, -1)):
        with pytest.raises(WordError):
            control_word(repeats, first_frame=first)


def test_load_bits_order():
    weights = Weights(1.0, -1.0, 0.5, -0.5, 1.875, 1.75)
    bits = load_bits(weights, repeats=3)
    assert len(bits) == 4 * 24 + 3 * 28 + 16
    steps = [int("".join(map(str, bits[24 * index:24 * index + 24])), 2) for index in range(4)]
    assert steps == [0x100000, 0xF00000, 0x080000, 0xF80000]
    inverses = [int("".join(map(str, bits[96 + 28 * index:124 + 28 * index])), 2) for index in range(3)]
    assert inverses == [0x8888889, 0x9249249, 0x5555555]
    assert bits[-16:] == [0] * 14 + [1, 0]


def test_load_words_order():
    weights = Weights(1.0, -1.0, 0.5, -0.5, 1.875, 1.75)
    assert load_words(weights, 3) == ["100000", "f00000", "080000", "f80000", "8888889", "9249249", "5555555"]
    assert load_words(weights._replace(ga=1.75, gb=1.875), 64)[4:] == ["9249249", "8888889", "0400000"]


def test_parse_words_order_and_passes():
    text = "# two passes\n" + NOMINAL_WORDS + "\n100000 f00000 080000 f80000 1e0000 1c0000\n"
    passes = parse_words(text)
    assert len(passes) == 2
    assert passes[1] == Weights(1.0, -1.0, 0.5, -0.5, 1.875, 1.75)


@pytest.mark.parametrize("text", [
    "",
    "# nothing\n",
    "0ed70a f128f6 0ed70a f128f6 1e0000",
    "0ed70a f128f6 0ed70a f128f6 1e0000 1e0000 1e0000",
    "0ed70a f128f6 0ed70a f128f6 1e0000 1e000g",
    "0ed70a f128f6 0ed70a f128f6 1e0000 01e0000",
    "0ed70a3d f128f5c3 0ed70a3d f128f5c3 1e000000 1e000000",
    "0ed70a,f128f6,0ed70a,f128f6,1e0000,1e0000",
])
def test_garbled_words_fail(text):
    with pytest.raises(WordError):
        parse_words(text)


def test_tester_passes_reproduce_calibrate():
    weights_true = Weights(0.9312, -0.9198, 0.9251, -0.9302, 1.8691, 1.8702)
    frames = Stage(weights_true, offset_a=0.002, offset_b=-0.001).record().frames
    weights = Weights.nominal()
    for _ in range(PASSES):
        weights = next_weights(estimate(frames, weights), weights)
    assert np.array(weights) == pytest.approx(np.array(calibrate(frames)), abs=1e-12)


def test_quantized_weights_stay_within_half_a_step():
    weights = Weights(0.9312, -0.9198, 0.9251, -0.9302, 1.8691, 1.8702)
    assert np.abs(np.array(quantized(weights)) - np.array(weights)).max() <= 2 ** -21


def test_command_prints_coefficients(tmp_path, capsys):
    words = tmp_path / "words.txt"
    words.write_text(NOMINAL_WORDS + "\n")
    assert main([str(words)]) == 0
    printed = capsys.readouterr().out
    assert "pass 0 ga = 1.875000000" in printed
    assert "pass 0 dda_dn = -0.927499771" in printed
    assert "next gb = " in printed
    assert "load = " in printed and printed.split("load = ")[1].split()[6] == "0400000"
    assert "screen = pass" in printed
    assert main([str(words), "--repeats", "3"]) == 0
    assert capsys.readouterr().out.split("load = ")[1].split()[6] == "5555555"
    assert main([str(words), "--repeats", "65"]) == 1


def test_screen_windows():
    good = Weights(0.92654, -0.92667, 0.92655, -0.92663, 1.87402, 1.87401)
    assert screen(good) == []

    # a missing cf unit in set b, and a missing cs unit in set a, each on its own
    assert screen(good._replace(gb=2.0)) == ["gb"]
    assert screen(good._replace(ga=1.75)) == ["ga"]

    # a step twice too large, a step with its sign swapped, and one that is not a number
    assert screen(good._replace(ddb_up=2 * 0.92655)) == ["ddb_up"]
    assert screen(good._replace(dda_dn=0.92667)) == ["dda_dn"]
    assert screen(good._replace(ga=float("nan"))) == ["ga"]

    # both gains out, reported in the order of the weights whichever is further out
    assert screen(good._replace(ga=1.86, gb=1.70)) == ["ga", "gb"]
    assert screen(good._replace(ga=1.70, gb=1.86)) == ["ga", "gb"]


def test_command_rejects_a_die_that_misses_a_window(tmp_path, capsys):
    words = tmp_path / "words.txt"
    # ga of 1.75 in every pass, as with a cs unit missing from set a
    words.write_text("\n".join(["0ed70a f128f6 0ed70a f128f6 1c0000 1e0000"] * PASSES) + "\n")
    assert main([str(words)]) == 2
    # the normalization shares the loss between the gains and set a's steps, so several windows miss
    verdict = capsys.readouterr().out.splitlines()[-1]
    assert verdict.startswith("screen = fail") and " ga" in verdict and " gb" in verdict

    # a gain below 1 leaves nothing to load, and the die is still screened
    words.write_text("0ed70a f128f6 0ed70a f128f6 080000 080000\n")
    assert main([str(words)]) == 2
    printed = capsys.readouterr().out
    assert "load = " not in printed and "nothing to load" in printed


def test_command_fails_on_garbled_file(tmp_path, capsys):
    words = tmp_path / "words.txt"
    words.write_text("not a word\n")
    assert main([str(words)]) == 1
    assert main([str(tmp_path / "missing.txt")]) == 1


def test_committed_cases_match_their_generator(tmp_path):
    generator = ROOT / "tests" / "cases" / "sequencer_cases.py"
    subprocess.run([sys.executable, str(generator), "--out", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.glob("sequencer_*.txt"))
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "tests" / "cases" / name).read_text(), name
