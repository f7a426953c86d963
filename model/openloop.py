import math

import numpy as np


def _sampled_gain(p, code, vc, trim, fref, f_hz):
    """Loop gain of the sampled loop, from one sample of timing error to the next feedback edges.

    A charge Icp*e put on the filter at a reference edge shifts later feedback edges by
    T*|K|/N times the integral of vc. Sampling that response at the reference edges, delayed
    by div_delay, gives a ramp, a step and one decaying exponential, whose z-transforms are
    summed below and evaluated on the unit circle.
    """
    sink, source = p.icp(trim)
    current = 0.5 * (sink + source)
    gain = abs(p.kvco(code, vc))
    period = 1.0 / fref
    total = p.c1 + p.c2
    tau_z = p.r1 * p.c1
    tau_p = p.r1 * p.c1 * p.c2 / total
    scale = period * current * gain / (p.n * total)

    # first sample after the divider delay
    first = math.floor(p.div_delay / period) + 1
    t0 = first * period - p.div_delay

    zinv = np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) * period)
    ramp = (t0 + tau_z - tau_p) / (1 - zinv) + period * zinv / (1 - zinv) ** 2
    pole = (tau_p - tau_z) * math.exp(-t0 / tau_p) / (1 - math.exp(-period / tau_p) * zinv)
    return scale * zinv ** first * (ramp + pole)


def open_loop_gain(p, code, vc, trim, fref, f_hz):
    """Complex open-loop gain L at offsets f_hz (the closed loop is L / (1 + L))."""
    p.validate()
    f_hz = np.asarray(f_hz, dtype=float)
    if np.any(f_hz <= 0) or np.any(f_hz >= fref / 2) or not np.all(np.isfinite(f_hz)):
        raise ValueError("offsets must lie between 0 and fref / 2")
    return _sampled_gain(p, code, vc, trim, fref, f_hz)


def open_loop(p, code, vc, trim, fref):
    """Unity-gain crossover (Hz) and phase margin (deg) of the sampled loop.

    Returns NaN for both where |L| does not cross 1 below fref / 2.
    """
    p.validate()
    nyquist = 0.5 * fref
    grid = np.geomspace(nyquist * 1e-6, nyquist * (1 - 1e-9), 4000)
    magnitude = np.abs(_sampled_gain(p, code, vc, trim, fref, grid))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        return math.nan, math.nan

    # bisection on the first crossing
    lo, hi = grid[below[0] - 1], grid[below[0]]
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if abs(_sampled_gain(p, code, vc, trim, fref, mid)) > 1:
            lo = mid
        else:
            hi = mid
    crossover = math.sqrt(lo * hi)
    margin = 180.0 + math.degrees(np.angle(_sampled_gain(p, code, vc, trim, fref, crossover)))
    return crossover, margin
