"""Phase noise and integrated jitter of the loop from block noise (estimates)."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
F_LOW = 10e3               # integration band of the jitter row
F_HIGH = 40e6


class NoiseError(Exception):
    pass


# SPECTRA

def offsets(f_low=F_LOW, f_high=F_HIGH, points=481):
    """Logarithmic grid of offset frequencies, both ends included."""
    return np.logspace(math.log10(f_low), math.log10(f_high), points)


def _spectrum(f, s, label):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 2 or s.shape != f.shape:
        raise NoiseError(f"{label}: frequency and spectrum must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError(f"{label}: NaN or infinity in the spectrum")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{label}: frequencies must be positive and ascending")
    if np.any(s < 0):
        raise NoiseError(f"{label}: negative spectral density")
    return f, s


def integrate(f, s, label="spectrum"):
    """Area under a one-sided density, exact for a power law between grid points."""
    f, s = _spectrum(f, s, label)
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter(f, s_phi, f_out, label="spectrum"):
    """rms time jitter (s) of a carrier at f_out from its one-sided phase density (rad^2/Hz)."""
    if not f_out > 0:
        raise NoiseError(f"{label}: carrier frequency must be positive")
    return math.sqrt(integrate(f, s_phi, label)) / (2 * math.pi * f_out)


def dbc(s_phi):
    """Single-sideband L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


# OSCILLATOR BY ITS IMPULSE SENSITIVITY

def oscillator_psd(f, h, harmonic_density, low_white, low_flicker):
    """One-sided phase density (rad^2/Hz) of the free-running oscillator by its impulse sensitivity.

    h is the phase shift per unit charge (rad/C) at equally spaced phases of one cycle.
    harmonic_density[k] is the white current density (A^2/Hz) near harmonic k + 1 of the carrier
    at those phases, low_white and low_flicker the density near dc as a floor (A^2/Hz) and a 1/f
    coefficient (A^2). Each band is weighted by its own Fourier component of h times the rms
    noise current, so a source that is loud where h is small counts little, and slow noise
    converts only through the cycle mean.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    rows = np.atleast_2d(np.asarray(harmonic_density, dtype=float))
    low_white = np.broadcast_to(np.asarray(low_white, dtype=float), h.shape)
    low_flicker = np.broadcast_to(np.asarray(low_flicker, dtype=float), h.shape)
    if h.ndim != 1 or h.size < 8 or rows.shape[1] != h.size:
        raise NoiseError("sensitivity and densities need the same eight or more phases")
    for name, a in (("sensitivity", h), ("harmonic density", rows), ("low-frequency density", low_white),
                    ("flicker coefficient", low_flicker), ("offset", f)):
        if not np.all(np.isfinite(a)):
            raise NoiseError(f"{name}: NaN or infinity")
    if np.any(rows < 0) or np.any(low_white < 0) or np.any(low_flicker < 0) or np.any(f <= 0):
        raise NoiseError("negative noise density or offset")

    phase = 2 * math.pi * np.arange(h.size) / h.size
    upconverted = 0.0
    for harmonic, density in enumerate(rows, start=1):
        component = np.mean(h * np.sqrt(density) * np.exp(-1j * harmonic * phase))
        upconverted += 2 * abs(component) ** 2
    slow = np.array([np.mean(h * np.sqrt(low_white + low_flicker / x)) ** 2 for x in np.atleast_1d(f)])
    return (upconverted + slow.reshape(f.shape)) / (2 * math.pi * f) ** 2


def on_cycle(values, count):
    """Values at equally spaced phases, resampled periodically to count phases."""
    values = np.asarray(values, dtype=float)
    grid = np.arange(count) / count
    known = np.arange(values.shape[-1]) / values.shape[-1]
    return np.interp(grid, known, values, period=1.0) if values.ndim == 1 else \
        np.array([np.interp(grid, known, row, period=1.0) for row in values])


# LOOP TRANSFERS

def filter_impedance(f, r1, c1, c2):
    """R1 in series with C1, C2 across both, seen from the pump."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    branch = r1 + 1 / (s * c1)
    return branch / (1 + s * c2 * branch)


def resistor_to_vc(f, r1, c1, c2):
    """vc per volt of noise in series with R1, with the pump idle."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))


def output_spectra(f, gain, f_out, kvco, r1, c1, c2, temp_c, vco, pump, edges, tuning):
    """Output phase density (rad^2/Hz) of each source, given the open-loop gain at f.

    vco is the free-running oscillator's phase density, pump the pump's current density into the
    filter (A^2/Hz, already scaled by the time it is on), edges the sum of the time-jitter
    densities (s^2/Hz) of the edges at the PFD pins, tuning the tuning path's own noise referred
    to vc (V^2/Hz). kvco is in Hz/V.
    """
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise NoiseError("open-loop gain must be finite and match the frequency grid")
    for name, value in (("kvco", kvco), ("r1", r1), ("c1", c1), ("c2", c2), ("f_out", f_out)):
        if not math.isfinite(value) or value == 0 or (name != "kvco" and value < 0):
            raise NoiseError(f"{name} = {value} is not usable")
    error = 1 / (1 + gain)
    tracking = gain / (1 + gain)
    to_phase = 2 * math.pi * abs(kvco) / (2 * math.pi * f)

    resistor_density = 4 * BOLTZMANN * (temp_c + 273.15) * r1
    return {
        "oscillator": np.abs(error) ** 2 * vco,
        "pump": np.abs(filter_impedance(f, r1, c1, c2) * to_phase * error) ** 2 * pump,
        "edges": np.abs(2 * math.pi * f_out * tracking) ** 2 * edges,
        "resistor": np.abs(resistor_to_vc(f, r1, c1, c2) * to_phase * error) ** 2 * resistor_density,
        "tuning": np.abs(to_phase * error) ** 2 * tuning,
    }


def edge_density(sigma, fref):
    """One-sided density (s^2/Hz) of white jitter of rms sigma on edges at fref."""
    return 2 * sigma ** 2 / fref


def loop_jitter(params, code, vc, trim, fref, temp_c, vco, pump, edge_sigma, tuning, f=None,
                open_loop_gain=None):
    """Output phase density by source and jitter (s rms) at the loop's operating point.

    vco is a function of f giving the free-running oscillator's phase density, pump one giving the
    pump's scaled current density, edge_sigma the root sum of squares of the edge jitter (s) and
    tuning a function giving the tuning path's noise referred to vc.
    """
    if open_loop_gain is None:
        from model import open_loop_gain

    f = offsets() if f is None else np.asarray(f, dtype=float)
    gain = open_loop_gain(params, code, vc, trim, fref, f)
    f_out = params.n * fref
    spectra = output_spectra(f, gain, f_out, params.kvco(code, vc), params.r1, params.c1, params.c2,
                             temp_c, vco(f), pump(f),
                             edge_density(edge_sigma, fref) * np.ones_like(f), tuning(f))
    figures = {name: jitter(f, s, f_out, name) for name, s in spectra.items()}
    figures["total"] = jitter(f, sum(spectra.values()), f_out, "total")
    return f, spectra, figures

