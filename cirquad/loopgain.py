import math

import numpy as np

from cirquad.measure import MeasurementError


def _complex(values, what):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{what}: need a 1-D sweep of at least 2 points")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: contains NaN or inf")
    return array


def combine(tv, ti):
    """Loop gain from a voltage and a current injection at one break point.

    Middlebrook's general feedback theorem: T = (Tv Ti - 1) / (Tv + Ti + 2).
    Tv is -v(return)/v(forward) with the series source driving; Ti is
    i(return)/i(forward) with the shunt source driving. Both loadings of the
    break point are then kept, so the gate of the cut device needs no replica.
    """
    tv = _complex(tv, "Tv")
    ti = _complex(ti, "Ti")
    if tv.shape != ti.shape:
        raise MeasurementError(f"Tv has {tv.size} points, Ti {ti.size}")
    denominator = tv + ti + 2.0
    if np.any(np.abs(denominator) == 0):
        raise MeasurementError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1.0) / denominator


def phase_margin(f, loop):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain.

    loop is positive at low frequency for negative feedback. The last
    downward crossing of 0 dB is taken, interpolated in log frequency. The
    phase is not unwrapped from DC, because a resonance below the crossover
    (the core's, seen through R1) can add a whole turn; the margin is the
    phase at the crossover folded into -180 to 180 degrees about -180.
    """
    f = np.asarray(f, dtype=float)
    loop = _complex(loop, "loop gain")
    if f.shape != loop.shape:
        raise MeasurementError(f"{f.size} frequencies against {loop.size} loop gain points")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies must be positive and increasing")
    if np.any(np.abs(loop) == 0):
        raise MeasurementError("loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.angle(loop))
    if abs(phase[0]) >= 90:
        raise MeasurementError(f"loop gain phase {phase[0]:.3g} deg at {f[0]:g} Hz: not a negative-feedback loop")
    if magnitude[0] <= 0:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} dB at {f[0]:g} Hz, no crossover above it")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasurementError(f"loop gain stays above 0 dB up to {f[-1]:g} Hz")

    index = falls[-1]
    x0, x1 = math.log10(f[index]), math.log10(f[index + 1])
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    unity = 10 ** (x0 + share * (x1 - x0))
    step = (phase[index + 1] - phase[index] + 180.0) % 360.0 - 180.0
    phase_at = phase[index] + share * step
    return unity, (phase_at + 360.0) % 360.0 - 180.0
