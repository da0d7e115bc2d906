import math

import pytest

from ansca.physical import Reading, deviation_pct, input_gain, physical_gains

GA, GB, GA_INPUT = 1.8593, 1.8641, 1.8747


def reading(vin, offset_a=0.0031, offset_b=-0.0024):
    r1 = GA_INPUT * vin + offset_a
    r2 = GB * r1 + offset_b
    return Reading(vin, r1, r2, GA * r2 + offset_a)


def test_known_gains():
    ga, gb = physical_gains(reading(-0.13), reading(0.13))
    assert ga == pytest.approx(GA, rel=1e-12)
    assert gb == pytest.approx(GB, rel=1e-12)
    assert input_gain(reading(-0.13), reading(0.13)) == pytest.approx(GA_INPUT, rel=1e-12)


def test_order_of_runs_does_not_matter():
    assert physical_gains(reading(0.13), reading(-0.13)) == pytest.approx((GA, GB), rel=1e-12)


def test_halved_residue_is_seen():
    low, high = reading(-0.13), reading(0.13)
    ga, gb = physical_gains(low, high._replace(r2=high.r2 / 2))
    assert abs(ga / GA - 1) > 0.2 and abs(gb / GB - 1) > 0.2


def test_swapped_residue_sign_fails():
    low, high = reading(-0.13), reading(0.13)
    for field in ("r1", "r2", "r3"):
        with pytest.raises(ValueError, match="sign"):
            physical_gains(low._replace(**{field: -getattr(low, field)}),
                           high._replace(**{field: -getattr(high, field)}))


def test_deviation_both_ways():
    assert deviation_pct(GA * 1.003, GA) == pytest.approx(0.3, rel=1e-9)
    assert deviation_pct(GA * 0.997, GA) == pytest.approx(0.3, rel=1e-9)
    assert deviation_pct(2 * GA, GA) == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("bad", [
    (Reading(0.13, 0.24, 0.45, 0.85), Reading(0.13, 0.24, 0.45, 0.85)),
    (Reading(-0.13, 0.24, -0.45, -0.85), Reading(0.13, 0.24, 0.45, 0.85)),
    (Reading(-0.13, math.nan, -0.45, -0.85), Reading(0.13, 0.24, 0.45, 0.85)),
    (Reading(-0.13, -0.24, -0.45, -0.85), (0.13, 0.24, 0.45)),
])
def test_bad_readings_fail(bad):
    with pytest.raises((ValueError, TypeError)):
        physical_gains(*bad)


@pytest.mark.parametrize("test, physical", [(1.87, 0.0), (-1.87, 1.87), (math.inf, 1.87)])
def test_bad_gains_fail(test, physical):
    with pytest.raises(ValueError):
        deviation_pct(test, physical)
