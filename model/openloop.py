import math

import numpy as np


def _phase_terms(tau_z, tau_p, lag):
    """Impulse response from pump charge to feedback phase as t + sum of (kind, tau, amplitude).

    Kind "c" is a constant, "e" is exp(-t / tau) and "te" is t exp(-t / tau). Each part of the
    tuning lag adds its own pole to the filter's, and a part with tau zero is no lag at all.
    """
    a, b = tau_z, tau_p
    terms = []
    for weight, c in lag:
        if c == 0:
            terms += [("c", 0.0, weight * (a - b)), ("e", b, weight * (b - a))]
        elif abs(c - b) > 1e-9 * b:
            terms += [("c", 0.0, weight * (a - b - c)), ("e", b, weight * b * (b - a) / (b - c)),
                      ("e", c, weight * c * (c - a) / (c - b))]
        else:
            # double pole where a lag part falls on the filter's own pole
            terms += [("c", 0.0, weight * (a - 2 * b)), ("e", b, weight * (2 * b - a)),
                      ("te", b, weight * (b - a) / b)]
    return terms


def _sampled_gain(p, code, vc, trim, fref, f_hz):
    """Loop gain of the sampled loop, from one sample of timing error to the next feedback edges.

    A charge Icp*e put on the filter at a reference edge shifts later feedback edges by
    T*|K|/N times the integral of the oscillator's frequency deviation, which follows vc through
    the tuning lag. Sampling that response at the reference edges, delayed by the loop's delay
    (divider, then PFD and pump), gives a
    ramp, a step and decaying exponentials, whose z-transforms are summed below and evaluated on
    the unit circle.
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
    delay = p.loop_delay()
    first = math.floor(delay / period) + 1
    t0 = first * period - delay

    zinv = np.exp(-2j * np.pi * np.asarray(f_hz, dtype=float) * period)
    constant = t0
    poles = 0.0
    for kind, tau, amplitude in _phase_terms(tau_z, tau_p, p.tuning_lag()):
        if kind == "c":
            constant = constant + amplitude
            continue
        x = math.exp(-period / tau) * zinv
        start = math.exp(-t0 / tau)
        if kind == "e":
            poles = poles + amplitude * start / (1 - x)
        else:
            poles = poles + amplitude * start * (t0 / (1 - x) + period * x / (1 - x) ** 2)
    ramp = constant / (1 - zinv) + period * zinv / (1 - zinv) ** 2
    return scale * zinv ** first * (ramp + poles)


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
