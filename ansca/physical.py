import math
from typing import NamedTuple

# smallest input step and residue step that still give a gain to 0.01 %
LEAST_STEP = 0.05


class Reading(NamedTuple):
    """One stretched-phase run: differential input tracked by set A, and the settled residues r1, r2, r3 in volts."""

    vin: float
    r1: float
    r2: float
    r3: float


def steps(low, high):
    low, high = Reading._make(low), Reading._make(high)
    for name, reading in (("low", low), ("high", high)):
        if not all(math.isfinite(value) for value in reading):
            raise ValueError(f"{name} reading {tuple(reading)} is not finite")
    found = Reading._make(b - a for a, b in zip(low, high))
    for name, step in zip(("input", "r1", "r2"), found):
        if abs(step) < LEAST_STEP:
            raise ValueError(f"{name} moves by {step * 1e3:.3f} mV between the runs, too little for a gain")
    return found


def ratio(numerator, denominator, name):
    gain = numerator / denominator
    if gain <= 0:
        raise ValueError(f"{name} = {gain:.4f} is not positive, so a residue is read with its sign swapped")
    return gain


def physical_gains(low, high):
    """Residue gains of sets A and B from two stretched-phase runs with d0, d1 and d2 forced to 0.

    GB is the step in r2 over the step in r1, and GA the step in r3 over the step in r2, so each set's gain
    is taken on a residue that it sampled from the OTA output, as in a conversion. Offsets and pedestals
    cancel, and low and high may come in either order.
    """
    step = steps(low, high)
    return ratio(step.r3, step.r2, "GA"), ratio(step.r2, step.r1, "GB")


def input_gain(low, high):
    """Set A's gain from the tracked input to r1."""
    step = steps(low, high)
    return ratio(step.r1, step.vin, "GA from the input")


def deviation_pct(test, physical):
    """100 |test / physical - 1|, the test-mode gain against the physical one."""
    if not (math.isfinite(test) and math.isfinite(physical)) or physical <= 0 or test <= 0:
        raise ValueError(f"gains must be positive numbers, got {test} and {physical}")
    return 100 * abs(test / physical - 1)
