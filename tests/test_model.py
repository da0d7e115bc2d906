import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

import ansca.model
from ansca.calibrate import calibrate
from ansca.model import (
    HISTOGRAM_AMPLITUDE, ModelError, Parameters, amplify, calibration_frames, convert, convert_record, die_figures,
    draw_die, figures, gain_weights, histogram_amplitude, linear_weights, main, ota_transfer_from_gains,
    read_parameters, reconstruct_codes, sampling_noise, set_coefficients, settle, tone, words,
)
from ansca.measure import dc_error_lsb
from ansca.reconstruct import LSB, VREF, Weights, reconstruct

# an OTA of 1e9 gain, no mismatch, offset, noise or settling error
IDEAL = Parameters(
    vref=VREF, cap_matching=0.0, summing_capacitance=0.0, ota_transfer=((-2.0, -2e-9), (2.0, 2e-9)),
    swing=VREF, time_constant=1e-12, slew_rate=1e15, comparator_sigma=0.0, ota_offset=0.0, ota_noise=0.0,
    temperature=-273.15,
)

# block figures near the first circuit at tt
TYPICAL = Parameters(
    vref=VREF, cap_matching=0.01, summing_capacitance=248e-15, ota_transfer=ota_transfer_from_gains(78, 66, VREF),
    swing=VREF, time_constant=6e-9, slew_rate=110e6, comparator_sigma=0.013, ota_offset=0.002, ota_noise=150e-6,
    temperature=27,
)

# linear in every part, so the weights are known in closed form
LINEAR = dataclasses.replace(
    TYPICAL, cap_matching=0.05, ota_transfer=((-2.0, -2e-3), (2.0, 2e-3)), time_constant=9e-9, slew_rate=1e12,
    ota_offset=0.004, ota_noise=0.0,
)

GAIN_TOLERANCE = 2e-4
CASE = Path(__file__).parent / "cases" / "model_typical.toml"


@pytest.fixture
def short_histogram(monkeypatch):
    monkeypatch.setattr(ansca.model, "HISTOGRAM_SAMPLES", 16384)
    monkeypatch.setattr(ansca.model, "HISTOGRAM_CYCLES", 8191)


def test_ideal_converter_within_quantization():
    die = draw_die(IDEAL, None)
    volts = np.linspace(-1.0, 1.0, 2001)
    values = reconstruct_codes(convert(die, IDEAL, volts), Weights.nominal())

    # 13 decisions leave a residue of at most vref over the product of 13 gains
    assert np.max(np.abs(values - volts)) <= VREF / (15 / 8) ** 13
    assert np.max(np.abs(values - volts)) > 0.2 * VREF / (15 / 8) ** 13


def test_ideal_converter_figures():
    found = die_figures(IDEAL, None)
    for name in ("raw", "calibrated"):
        assert found[name].sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.2)
        assert found[name].sfdr_db > 78
        assert found[name].inl_lsb < 0.17
        assert found[name].dnl_lsb < 0.33


def test_vectorized_reconstruction_matches_reconstruct():
    rng = np.random.default_rng(4)
    codes = rng.integers(-1, 2, size=(20, 13))
    weights = Weights(0.95, -0.91, 0.93, -0.92, 1.88, 1.86)
    expected = [reconstruct([int(code) for code in row], weights) for row in codes]
    assert reconstruct_codes(codes, weights) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("name", ["gain_factor_a", "gain_factor_b"])
def test_gain_error_of_one_set_calibrated_out(name):
    found = die_figures(dataclasses.replace(IDEAL, **{name: 1.01}), None)
    assert found["raw"].inl_lsb > 1.0
    assert found["raw"].sfdr_db < 62
    assert found["calibrated"].inl_lsb < 0.17
    assert found["calibrated"].sfdr_db > 78


def test_dc_inputs_with_raw_and_calibrated_weights():
    volts = [-0.99, -0.71, -0.43, -0.15, 0.13, 0.41, 0.69, 0.97]
    values = convert_record(dataclasses.replace(IDEAL, gain_factor_b=0.99), volts)
    assert dc_error_lsb(volts, values["raw"] / LSB) > 0.5
    assert dc_error_lsb(volts, values["calibrated"] / LSB) < 0.16


def test_frames_reproduce_linear_weights():
    for seed in (3, 8):
        die = draw_die(LINEAR, seed)
        true = linear_weights(die, LINEAR)
        found = calibrate(calibration_frames(die, LINEAR))
        assert abs(true.ga / true.gb - 1) > 5 * GAIN_TOLERANCE

        assert found.ga == pytest.approx(true.ga, rel=GAIN_TOLERANCE)
        assert found.gb == pytest.approx(true.gb, rel=GAIN_TOLERANCE)
        ratios = np.array(found[:4]) / np.array(true[:4])
        assert ratios / ratios.mean() == pytest.approx(np.ones(4), abs=GAIN_TOLERANCE)


def test_gain_weights_of_the_nominal_die():
    ga, gb = gain_weights(LINEAR)
    true = linear_weights(draw_die(LINEAR, None), LINEAR)
    assert (ga, gb) == pytest.approx((true.ga, true.gb), rel=GAIN_TOLERANCE)
    assert true.ga == pytest.approx(15 / 8 / (1 + 2.4 * 1e-3), rel=1e-3)


def test_memory_lowers_later_gains_and_calibrates():
    shifted = dataclasses.replace(LINEAR, memory_a=0.004, memory_b=0.002)
    die = draw_die(shifted, 3)
    found = calibrate(calibration_frames(die, shifted))
    true = linear_weights(die, shifted)
    before = linear_weights(die, LINEAR)
    assert before.ga - true.ga == pytest.approx(0.004, rel=0.01)

    # zero-input frames fix only the product of the gains when the sets differ in memory
    assert found.ga * found.gb == pytest.approx(true.ga * true.gb, rel=GAIN_TOLERANCE)
    quiet = dataclasses.replace(shifted, ota_noise=0.0, temperature=-273.15)
    assert die_figures(quiet, 3)["calibrated"].inl_lsb < 0.2


def test_memory_spares_the_first_amplification():
    plain = dataclasses.replace(IDEAL, summing_capacitance=100e-15)
    remembering = dataclasses.replace(plain, memory_a=0.004)
    die = draw_die(plain, None)
    residue = np.array([0.5, -0.3])
    codes = np.array([1, 0], dtype=np.int8)
    previous = np.array([0.2, 0.1])
    first = amplify(die, plain, 0, residue, codes, previous, True, None)
    assert amplify(die, remembering, 0, residue, codes, previous, True, None) == pytest.approx(first, abs=1e-12)
    later = amplify(die, remembering, 0, residue, codes, previous, False, None)
    assert later - first == pytest.approx(-0.004 * previous, abs=1e-9)


def test_offset_carried_by_feedback_factor():
    die = draw_die(TYPICAL, None)
    feedback = set_coefficients(die, TYPICAL, 0).feedback
    assert feedback == pytest.approx((15 + 248 / 59) / 8, rel=1e-9)
    shifted = dataclasses.replace(TYPICAL, ota_offset=0.006)
    zero = np.zeros(1)
    residue = amplify(die, shifted, 0, zero, np.zeros(1, dtype=np.int8), zero, True, None)
    assert residue[0] == pytest.approx(feedback * 0.006 / (1 + feedback * 10 ** (-78 / 20)), rel=1e-4)


def test_each_set_takes_its_own_summing_capacitance():
    die = draw_die(TYPICAL, None)
    assert set_coefficients(die, TYPICAL, 1).feedback == pytest.approx((15 + 248 / 59) / 8, rel=1e-9)
    wider = dataclasses.replace(TYPICAL, summing_capacitance_b=307e-15)
    assert set_coefficients(die, wider, 0).feedback == pytest.approx((15 + 248 / 59) / 8, rel=1e-9)
    assert set_coefficients(die, wider, 1).feedback == pytest.approx((15 + 307 / 59) / 8, rel=1e-9)
    narrower = dataclasses.replace(TYPICAL, summing_capacitance=307e-15, summing_capacitance_b=248e-15)
    assert set_coefficients(die, narrower, 0).feedback == pytest.approx((15 + 307 / 59) / 8, rel=1e-9)
    assert set_coefficients(die, narrower, 1).feedback == pytest.approx((15 + 248 / 59) / 8, rel=1e-9)

    # one more unit on set b's summing node costs it 1/8 of a unit of feedback, through the OTA's 1e-3
    plain = dataclasses.replace(LINEAR, cap_matching=0.0)
    heavier = dataclasses.replace(plain, summing_capacitance_b=plain.summing_capacitance + 59e-15)
    before, after = linear_weights(draw_die(plain, None), plain), linear_weights(draw_die(heavier, None), heavier)
    assert after.ga == before.ga
    assert 1 - after.gb / before.gb == pytest.approx(1e-3 / 8, rel=0.02)


def test_static_residue_with_nonlinear_ota():
    bent = dataclasses.replace(TYPICAL, ota_transfer=ota_transfer_from_gains(70, 50, VREF), ota_offset=0.003,
                               time_constant=1e-12, slew_rate=1e15)
    die = draw_die(bent, 6)
    coefficients = set_coefficients(die, bent, 1)
    residue = np.linspace(-0.9, 0.9, 7)
    codes = np.array([-1, -1, 0, 0, 0, 1, 1], dtype=np.int8)
    output = amplify(die, bent, 1, residue, codes, residue, False, None)

    # r_next = G r - D d + (Cs + Cf + Cp)/Cf (vos - e(r_next)), with e the OTA input that holds r_next
    table = np.array(bent.ota_transfer)
    needed = np.interp(output, table[:, 0], table[:, 1])
    expected = coefficients.gain * residue - coefficients.step * codes + coefficients.feedback * (0.003 - needed)
    assert output == pytest.approx(expected, abs=1e-9)
    assert np.max(np.abs(coefficients.feedback * needed)) > 1e-3


def test_offset_limit_of_the_frames():
    # with (Cs + Cf + Cp)/Cf = 2.4, frame zba_dn reaches r3 = 0.9275 + 18.85 vos, past the point
    # (0.9275 - 2.4 vos)/0.875 from which repeated +1 decisions diverge once vos exceeds 6.13 mV
    plain = dataclasses.replace(IDEAL, summing_capacitance=(2.4 * 8 - 15) * 59e-15)
    errors = {}
    for offset in (0.0061, 0.0062, -0.0061, -0.0062):
        shifted = dataclasses.replace(plain, ota_offset=offset)
        found = calibrate(calibration_frames(draw_die(shifted, None), shifted))
        errors[offset] = np.max(np.abs(np.array(found) / np.array(Weights.nominal()) - 1))
    assert errors[0.0061] < GAIN_TOLERANCE and errors[-0.0061] < GAIN_TOLERANCE
    assert errors[0.0062] > 10 * GAIN_TOLERANCE and errors[-0.0062] > 10 * GAIN_TOLERANCE


def test_settling_known_answers():
    linear = dataclasses.replace(IDEAL, time_constant=10e-9, slew_rate=1e12)
    assert settle(np.array([0.2]), np.array([0.3]), linear)[0] == pytest.approx(0.3 - 0.1 * math.exp(-7.5))
    assert settle(np.array([0.2]), np.array([0.1]), linear)[0] == pytest.approx(0.1 + 0.1 * math.exp(-7.5))

    # 1 V at 20 V/us slews for 40 ns, which leaves 0.2 V to settle linearly for 35 ns
    slewing = dataclasses.replace(IDEAL, time_constant=10e-9, slew_rate=20e6)
    assert settle(np.array([0.0]), np.array([1.0]), slewing)[0] == pytest.approx(1 - 0.2 * math.exp(-3.5))
    assert settle(np.array([0.0]), np.array([-1.0]), slewing)[0] == pytest.approx(-1 + 0.2 * math.exp(-3.5))

    stalled = dataclasses.replace(IDEAL, time_constant=10e-9, slew_rate=10e6)
    assert settle(np.array([0.0]), np.array([1.0]), stalled)[0] == pytest.approx(0.75)


def test_histogram_sine_follows_a_shrunk_range():
    # 5 % left unsettled from reset: the first gain is 0.95 G, every later one 0.95 G + 0.05, so weights
    # that fit the later amplifications convert full scale to 0.95 G/(0.95 G + 0.05) of itself
    slow = dataclasses.replace(IDEAL, time_constant=75e-9 / math.log(20))
    die = draw_die(slow, None)
    span = 0.95 * 15 / 8 / (0.95 * 15 / 8 + 0.05)
    assert histogram_amplitude(die, slow, {"linear": linear_weights(die, slow)}) == pytest.approx(
        HISTOGRAM_AMPLITUDE / span, rel=1e-4)
    assert histogram_amplitude(draw_die(IDEAL, None), IDEAL, {"raw": Weights.nominal()}) == pytest.approx(
        HISTOGRAM_AMPLITUDE, rel=1e-4)

    # both end codes open, where a sine of HISTOGRAM_AMPLITUDE stops short of the low one
    found = die_figures(slow, None)
    assert found["calibrated"].inl_lsb < 0.5
    assert found["calibrated"].word_peak > 512


def test_histogram_sine_with_reversed_weights_fails():
    reversed_steps = Weights(-0.9275, 0.9275, -0.9275, 0.9275, 15 / 8, 15 / 8)
    with pytest.raises(ModelError, match="span"):
        histogram_amplitude(draw_die(IDEAL, None), IDEAL, {"raw": Weights.nominal(), "bad": reversed_steps})


def test_ota_table_from_gains():
    table = np.array(ota_transfer_from_gains(70, 55, 1.0, points=2001))
    slope = np.gradient(table[:, 1], table[:, 0])
    assert 1 / slope[1000] == pytest.approx(10 ** (70 / 20), rel=1e-3)
    assert 1 / slope[0] == pytest.approx(10 ** (55 / 20), rel=1e-2)
    assert 1 / slope[-1] == pytest.approx(10 ** (55 / 20), rel=1e-2)
    assert table[-1, 1] > 0


def test_kt_over_c_of_one_set():
    # 15 units of 59 fF a side at 300 K
    die = draw_die(TYPICAL, None)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / (15 * 59e-15))
    assert sampling_noise(die, TYPICAL, 0) == pytest.approx(expected, rel=1e-9)
    assert sampling_noise(die, TYPICAL, 0) == pytest.approx(97e-6, rel=0.01)


def test_ota_noise_referred_to_the_input():
    # each amplification adds (15/8) sigma at its output, which the gains before it divide
    sigma = 2e-3
    noisy = dataclasses.replace(IDEAL, ota_noise=sigma)
    referred = (15 / 8 * sigma) ** 2 * sum((15 / 8) ** (-2 * k) for k in range(1, 13))
    expected = 10 * math.log10(0.5 / (referred + LSB**2 / 12))
    assert die_figures(noisy, None, histogram=False)["raw"].sndr_db == pytest.approx(expected, abs=0.3)


def test_draws_are_fixed_and_differ_by_seed():
    first = draw_die(TYPICAL, 2)
    assert np.array_equal(first.cs, draw_die(TYPICAL, 2).cs)
    assert not np.array_equal(first.cs, draw_die(TYPICAL, 3).cs)

    # cap_cmim of 6.2 x 6.2 um matches to 1 %/6.2, and 8 units sum their errors
    spread = np.std([draw_die(TYPICAL, seed).cf for seed in range(400)]) / 8
    assert spread == pytest.approx(0.01 / 6.2 / math.sqrt(8), rel=0.1)


def test_words_stop_past_the_range():
    assert list(words(np.array([1023.49, -1024.5]) * LSB, "test")) == [1023, -1024]
    with pytest.raises(ModelError, match="past the 11-bit range"):
        words(np.array([0.0, 1023.5 * LSB]), "test")
    with pytest.raises(ModelError, match="past the 11-bit range"):
        words(np.array([-1024.51 * LSB]), "test")
    with pytest.raises(ModelError, match="not finite"):
        words(np.array([0.0, math.nan]), "test")


def test_worst_of_seeds_in_either_order(short_histogram):
    forward = figures(TYPICAL, seeds=(1, 4))
    backward = figures(TYPICAL, seeds=(4, 1))
    assert forward == backward
    dies = [die_figures(TYPICAL, seed) for seed in (1, 4)]
    assert dies[0]["raw"].sfdr_db != dies[1]["raw"].sfdr_db
    assert forward["raw_sfdr_db"] == min(die["raw"].sfdr_db for die in dies)
    assert forward["inl_lsb"] == max(die["calibrated"].inl_lsb for die in dies)
    assert forward["sfdr_db"] > forward["raw_sfdr_db"]
    assert set(forward) >= {"sfdr_offset_high_db", "sfdr_offset_low_db", "word_peak_lsb"}


@pytest.mark.parametrize("change, message", [
    ({"vref": float("nan")}, "vref must be a finite number"),
    ({"vref": "1.06"}, "vref must be a finite number"),
    ({"time_constant": -1e-9}, "time_constant must be positive"),
    ({"slew_rate": 0.0}, "slew_rate must be positive"),
    ({"cap_matching": -0.01}, "cap_matching must not be negative"),
    ({"summing_capacitance_b": -1e-15}, "summing_capacitance_b must not be negative"),
    ({"summing_capacitance_b": "250f"}, "summing_capacitance_b must be a finite number"),
    ({"ota_noise": True}, "ota_noise must be a finite number"),
    ({"temperature": -300.0}, "below absolute zero"),
    ({"memory_b": 0.8}, "memory_b"),
    ({"ota_transfer": ((1.0, 1e-3), (-1.0, -1e-3))}, "rise strictly"),
    ({"ota_transfer": ((-0.5, -1e-3), (0.5, 1e-3))}, "less than the swing"),
    ({"ota_transfer": ((-2.0, 1e-3), (2.0, -1e-3))}, "rise with the output"),
    ({"ota_transfer": ((-2.0, "x"), (2.0, 1e-3))}, "pairs of numbers"),
    ({"ota_transfer": ((-2.0, 1e-3, 0.0),)}, "at least two"),
    ({"ota_transfer": ((-2.0, float("inf")), (2.0, 1e-3))}, "not finite"),
])
def test_garbled_parameters_fail(change, message):
    with pytest.raises(ModelError, match=message):
        dataclasses.replace(TYPICAL, **change)


def test_parameters_from_mapping():
    values = dataclasses.asdict(TYPICAL)
    assert Parameters.from_mapping(values) == TYPICAL
    with pytest.raises(ModelError, match="unknown model parameter slew"):
        Parameters.from_mapping({**values, "slew": 1.0})
    del values["swing"]
    with pytest.raises(ModelError, match="swing"):
        Parameters.from_mapping(values)


def test_tone_is_full_scale():
    samples = tone(8192, 4091, 1.0)
    assert samples.max() == pytest.approx(1.0, abs=1e-6)
    assert samples.min() == pytest.approx(-1.0, abs=1e-6)


def test_parameter_file_and_command(capsys, short_histogram, tmp_path):
    assert read_parameters(CASE).ota_transfer[0] == (-1.06, -2.660502e-04)
    assert main([str(CASE), "--seeds", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_db"]) > 68
    assert 1.86 < float(printed["gain_weight_a"]) < 15 / 8

    garbled = tmp_path / "garbled.toml"
    garbled.write_text(CASE.read_text().replace("slew_rate = 110e6", "slew_rate = 110e6 V/us"))
    with pytest.raises(ModelError, match="garbled.toml"):
        read_parameters(garbled)
    missing = tmp_path / "missing.toml"
    missing.write_text(CASE.read_text().replace("time_constant = 6e-9\n", ""))
    with pytest.raises(ModelError, match="time_constant"):
        read_parameters(missing)
    with pytest.raises(ModelError, match="cannot read"):
        read_parameters(tmp_path / "absent.toml")
    assert main([str(missing)]) == 1
    assert main([str(CASE), "--seeds", "0"]) == 1
