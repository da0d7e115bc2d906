import math
from pathlib import Path

import numpy as np
import pytest

from ansca.spectrum import (
    SpectrumError, histogram_linearity, main, parse_samples, read_samples, sfdr_db, sndr_db,
    transition_linearity, worst,
)

KNOWN = Path(__file__).parent / "cases" / "tone_known.txt"
SAMPLES = 8192
CYCLES = 4091


def tone(spurs=(), samples=SAMPLES, cycles=CYCLES, amplitude=1.0, offset=0.0):
    """A coherent tone with harmonics given as (order, level in dBc) pairs."""
    theta = 2 * np.pi * cycles * np.arange(samples) / samples
    signal = amplitude * np.sin(theta + 0.3) + offset
    for order, level in spurs:
        signal += amplitude * 10 ** (level / 20) * np.sin(order * theta + 0.7 * order)
    return signal


def test_known_harmonic():
    assert sfdr_db(tone([(3, -70.0)]), CYCLES) == pytest.approx(70.0, abs=0.1)
    assert sfdr_db(tone([(2, -63.5)]), CYCLES) == pytest.approx(63.5, abs=0.1)


def test_known_record_file():
    samples = read_samples(KNOWN)
    assert samples.size == 256
    assert sfdr_db(samples, 101) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(samples, 101) == pytest.approx(-10 * math.log10(1e-4 + 1e-5), abs=0.01)


def test_harmonic_quantized_to_ten_bits():
    words = np.round(511 * tone([(3, -60.0)]))
    assert sfdr_db(words, CYCLES) == pytest.approx(60.0, abs=0.2)


def test_level_doubled_moves_sfdr_by_six_db():
    single = sfdr_db(tone([(5, -72.0)]), CYCLES)
    double = sfdr_db(tone([(5, -72.0 + 20 * math.log10(2))]), CYCLES)
    assert single - double == pytest.approx(6.02, abs=0.01)


def test_sfdr_is_positive_and_ignores_dc_and_scale():
    assert sfdr_db(tone([(3, -70.0)], offset=0.4, amplitude=300.0), CYCLES) == pytest.approx(70.0, abs=0.01)
    assert sfdr_db(-tone([(3, -70.0)]), CYCLES) == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("spurs", [[(2, -75.0), (5, -72.0)], [(2, -72.0), (5, -75.0)]])
def test_largest_spur_in_either_order(spurs):
    assert sfdr_db(tone(spurs), CYCLES) == pytest.approx(72.0, abs=0.05)


def test_nonharmonic_spur_counts():
    samples = tone([(3, -80.0)]) + 10 ** (-66 / 20) * np.sin(2 * np.pi * 1001 * np.arange(SAMPLES) / SAMPLES)
    assert sfdr_db(samples, CYCLES) == pytest.approx(66.0, abs=0.05)


def test_spur_at_nyquist():
    # a component at fs/2 of amplitude 1e-3 holds 1e-6 of power against 0.5 in the unit tone
    samples = tone() + 1e-3 * np.cos(np.pi * np.arange(SAMPLES))
    assert sfdr_db(samples, CYCLES) == pytest.approx(10 * math.log10(0.5e6), abs=0.01)


def test_sndr_of_known_noise():
    rng = np.random.default_rng(5)
    sigma = 1e-3
    samples = tone(samples=65536, cycles=32749) + sigma * rng.standard_normal(65536)
    assert sndr_db(samples, 32749) == pytest.approx(10 * math.log10(0.5 / sigma**2), abs=0.1)


def test_sndr_sums_harmonics():
    assert sndr_db(tone([(2, -60.0), (3, -60.0)]), CYCLES) == pytest.approx(60 - 10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("samples, cycles, message", [
    ([], CYCLES, "empty"),
    (None, CYCLES, "one sequence"),
    (["a", "b"], CYCLES, "not numbers"),
    (np.ones((64, 2)), 3, "one sequence"),
    (np.r_[tone(), np.nan], CYCLES, "not finite"),
    (tone()[:32], 5, "at least 64"),
    (tone(), 4096, "between 0 and half"),
    (tone(), 0, "between 0 and half"),
    (tone(), 4091.0, "whole number"),
    (tone(cycles=2048), 2048, "coprime"),
    (np.zeros(SAMPLES), CYCLES, "no tone"),
    (tone(), 4093, "largest tone is in bin 4091"),
])
def test_bad_record_fails(samples, cycles, message):
    with pytest.raises(SpectrumError, match=message):
        sfdr_db(samples, cycles)


def test_noncoherent_record_fails():
    samples = np.sin(2 * np.pi * 4091.05 * np.arange(SAMPLES) / SAMPLES)
    with pytest.raises(SpectrumError, match="not coherent"):
        sfdr_db(samples, CYCLES)
    with pytest.raises(SpectrumError, match="not coherent"):
        sndr_db(samples, CYCLES)


def test_sample_file_errors(tmp_path):
    with pytest.raises(SpectrumError, match="cannot read"):
        read_samples(tmp_path / "absent.txt")
    with pytest.raises(SpectrumError, match="no samples"):
        parse_samples("# only a comment\n\n")
    text = KNOWN.read_text().replace("0.414072770", "0.41407x770", 1)
    with pytest.raises(SpectrumError, match=r"line 5: '0.41407x770' is not a number"):
        parse_samples(text)
    with pytest.raises(SpectrumError, match="line 1: 'inf' is not finite"):
        parse_samples("inf\n")


def test_command(capsys, tmp_path):
    assert main([str(KNOWN), "--cycles", "101"]) == 0
    assert "sfdr_db = 40.0000" in capsys.readouterr().out
    assert main([str(tmp_path / "absent.txt"), "--cycles", "101"]) == 1


# linearity: a 64-code quantizer driven past both ends by a coherent sine

CODES = 64
HISTOGRAM_SAMPLES = 65536
HISTOGRAM_CYCLES = 4099


def staircase(widen=()):
    """Transition levels into codes 1 to 63 in LSB; widen holds (code, LSB) pairs, each moving every higher
    transition."""
    levels = np.arange(1, CODES) - CODES / 2
    for code, amount in widen:
        levels[code:] += amount
    return levels


def quantize(levels, amplitude=CODES / 2 + 3):
    phase = 2 * np.pi * HISTOGRAM_CYCLES * np.arange(HISTOGRAM_SAMPLES) / HISTOGRAM_SAMPLES
    signal = amplitude * np.sin(phase + 0.1) + 0.4
    return np.searchsorted(levels, signal, side="right")


def test_ideal_staircase():
    linearity = histogram_linearity(quantize(staircase()), 1, CODES - 2)
    assert linearity.inl_lsb < 0.01
    assert linearity.dnl_lsb < 0.01


def test_one_code_widened_and_the_next_narrowed():
    linearity = histogram_linearity(quantize(staircase([(20, 0.5), (21, -0.5)])), 1, CODES - 2)
    dnl = dict(zip(range(1, CODES - 1), linearity.dnl))
    inl = dict(zip(range(1, CODES), linearity.inl))
    assert dnl[20] == pytest.approx(0.5, abs=0.01)
    assert dnl[21] == pytest.approx(-0.5, abs=0.01)
    assert inl[21] == pytest.approx(0.5, abs=0.01)
    assert max(abs(inl[code]) for code in inl if code != 21) < 0.01
    assert linearity.dnl_lsb == pytest.approx(0.5, abs=0.01)


def test_one_code_widened_with_endpoint_correction():
    # the 62 evaluated codes span 62.7 LSB, so each is 1/62.7 of the span
    linearity = histogram_linearity(quantize(staircase([(30, 0.7)])), 1, CODES - 2)
    width = 62.7 / 62
    assert linearity.dnl[29] == pytest.approx(1.7 / width - 1, abs=0.01)
    assert linearity.dnl[0] == pytest.approx(1 / width - 1, abs=0.01)
    assert linearity.inl[30] == pytest.approx(0.7 * 32 / 62.7, abs=0.01)


@pytest.mark.parametrize("widen", [[(15, 0.4), (16, -0.4), (40, -0.9), (41, 0.9)],
                                   [(15, -0.9), (16, 0.9), (40, 0.4), (41, -0.4)]])
def test_largest_deviation_in_either_order(widen):
    linearity = histogram_linearity(quantize(staircase(widen)), 1, CODES - 2)
    assert linearity.inl_lsb == pytest.approx(0.9, abs=0.01)
    assert linearity.dnl_lsb == pytest.approx(0.9, abs=0.01)


def test_transition_levels_directly():
    linearity = transition_linearity([0.0, 1.0, 2.5, 3.0, 4.0], first=7)
    assert linearity.first == 7
    assert linearity.dnl == pytest.approx([0.0, 0.5, -0.5, 0.0])
    assert linearity.inl == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.0])


def test_missing_code_gives_dnl_of_minus_one():
    levels = staircase()
    levels[25] = levels[24]
    linearity = histogram_linearity(quantize(levels), 1, CODES - 2)
    assert linearity.dnl[25 - 1] == pytest.approx(-1.0, abs=0.01)
    assert linearity.dnl[26 - 1] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("codes, first, last, message", [
    (quantize(staircase(), amplitude=20), 1, CODES - 2, "does not overrange the low end"),
    (quantize(staircase()) - 5, 1, CODES - 2, "does not overrange the high end"),
    (quantize(staircase()) + 0.5, 1, CODES - 2, "not whole codes"),
    ([], 1, 5, "empty"),
    (quantize(staircase()), 5, 5, "fewer than two codes"),
    (quantize(staircase()), 1.5, 9, "whole codes"),
])
def test_bad_histogram_fails(codes, first, last, message):
    with pytest.raises(SpectrumError, match=message):
        histogram_linearity(codes, first, last)


def test_falling_levels_fail():
    with pytest.raises(SpectrumError, match="must not fall"):
        transition_linearity([0.0, 2.0, 1.0, 3.0])


@pytest.mark.parametrize("values", [[71.2, 69.8, 80.0], [80.0, 69.8, 71.2]])
def test_worst_in_either_order(values):
    assert worst(values, min) == 69.8
    assert worst(values, max) == 80.0


def test_worst_needs_figures():
    with pytest.raises(SpectrumError, match="empty"):
        worst([], min)
    with pytest.raises(SpectrumError, match="not finite"):
        worst([70.0, float("nan")], min)
    with pytest.raises(SpectrumError, match="pick"):
        worst([70.0], sorted)
