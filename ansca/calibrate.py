import numpy as np

from .reconstruct import VREF, Weights, residue
from .records import FRAMES, RESIDUE_DECISIONS, RecordError

PASSES = 10
KEEP = 0.25


def frame_residues(frames, weights):
    """Residue of each frame after its forced codes (r1, r2 or r3), in volts."""
    missing = [name for name in FRAMES if name not in frames]
    if missing:
        raise RecordError(f"calibration needs frame {', '.join(missing)}")
    residues = {}
    for name, forced in FRAMES.items():
        start = len(forced)
        residues[name] = residue(frames[name][: start + RESIDUE_DECISIONS], weights, start)
    return residues


def estimate(frames, weights):
    r = frame_residues(frames, weights)

    # dac steps
    dda_up = r["za"] - r["a_up"]
    dda_dn = r["za"] - r["a_dn"]
    ddb_up = r["zb"] - r["b_up"]
    ddb_dn = r["zb"] - r["b_dn"]

    # residue gains
    gb = np.mean([
        ratio(r["gb_up"] - r["b_dn"], r["a_up"] - r["za"], "a_up", "za"),
        ratio(r["gb_dn"] - r["b_up"], r["a_dn"] - r["za"], "a_dn", "za"),
    ])
    ga = np.mean([
        ratio(r["ga_up"] - r["zba_dn"], r["b_up"] - r["zb"], "b_up", "zb"),
        ratio(r["ga_dn"] - r["zba_up"], r["b_dn"] - r["zb"], "b_dn", "zb"),
    ])
    return Weights(dda_up, dda_dn, ddb_up, ddb_dn, float(ga), float(gb))


def ratio(numerator, denominator, first, second):
    if abs(denominator) < 1e-3:
        raise RecordError(f"frames {first} and {second} give the same residue, so no gain can be measured")
    return numerator / denominator


def normalize(weights):
    """Scale GA by k, GB by 1/k and set A's steps by k so that (GA - 1)/(GB - 1) equals the ratio of DAC spans."""
    w = weights
    span_a = w.dda_up - w.dda_dn
    span_b = w.ddb_up - w.ddb_dn
    k = (span_a * w.gb + span_b) / (w.ga * span_b + span_a)
    return Weights(k * w.dda_up, k * w.dda_dn, w.ddb_up, w.ddb_dn, k * w.ga, w.gb / k)


def damped(found, weights, keep=KEEP):
    """A step of keep toward the old weights and 1 - keep toward the pass's estimates."""
    return Weights._make(keep * np.array(weights) + (1 - keep) * np.array(found))


def calibrate(frames, vref=VREF, passes=PASSES, keep=KEEP, normalized=True):
    """Weights from one recorded set of the twelve test-mode frames, iterated from nominal.

    The frames hold no absolute voltage, so the four steps keep a common scale set by the nominal start.
    That is an overall gain error of the converter, which endpoint correction removes.
    """
    weights = Weights.nominal(vref)
    for _ in range(passes):
        found = estimate(frames, weights)

        # the undamped iteration has a mode at -1.04 and never settles
        weights = damped(found, weights, keep)

        if normalized:
            weights = normalize(weights)
    return Weights._make(float(value) for value in weights)
