import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# INPUT CHECKS

def _series(t, *signals):
    try:
        time = np.asarray(t, dtype=float)
        values = [np.asarray(s, dtype=float) for s in signals]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"non-numeric waveform: {error}") from None
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    for v in values:
        if v.shape != time.shape:
            raise MeasureError(f"waveform has {v.size} samples against {time.size} time points")
    for a in [time, *values]:
        if not np.all(np.isfinite(a)):
            raise MeasureError("waveform contains NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return (time, *values)


def _edges(e, label):
    try:
        a = np.asarray(e, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"non-numeric {label}") from None
    if a.ndim != 1 or not np.all(np.isfinite(a)):
        raise MeasureError(f"{label} must be a finite one-dimensional list")
    return np.sort(a)


def _window(t, v, t_from, t_to):
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasureError(f"window {t_from:.4g}..{t_to:.4g} s lies outside the data "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    return times, np.interp(times, t, v)


# WAVEFORM FILES

def read_wrdata(path, names):
    # A name missing from the header is also tried as v(name). The first column always comes
    # back as "time" too.
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")

    header = lines[0]
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields against {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: non-numeric field") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinity in the data")

    columns = {}
    for name in names:
        for candidate in (name, f"v({name})"):
            if candidate in header:
                columns[name] = data[:, header.index(candidate)]
                break
        else:
            raise MeasureError(f"{path}: no column {name!r} (header: {' '.join(header)})")
    columns.setdefault("time", data[:, 0])
    return columns


# EDGES AND FREQUENCY

def crossings(t, v, level, edge="rise"):
    t, v = _series(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_from, t_to):
    times = crossings(t, v, level, "rise")
    times = times[(times >= t_from) & (times <= t_to)]
    if times.size < 3:
        raise MeasureError(f"{times.size} rising crossings of {level} V in the window, need 3")
    return (times.size - 1) / (times[-1] - times[0])


def phase_lead_deg(t, reference, signal, f, t_from, t_to):
    """Phase of signal's fundamental against reference's at f, positive when signal leads."""
    t, reference, signal = _series(t, reference, signal)
    if not (np.isfinite(f) and f > 0):
        raise MeasureError("frequency must be positive")
    periods = math.floor((t_to - t_from) * f)
    if periods < 1:
        raise MeasureError(f"window {t_from:.4g}..{t_to:.4g} s holds no whole period at {f:.4g} Hz")
    times = np.linspace(t_from, t_from + periods / f, 64 * periods + 1)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"window {t_from:.4g}..{t_to:.4g} s lies outside the data")
    carrier = np.exp(-2j * np.pi * f * times)
    ref = np.trapezoid(np.interp(times, t, reference) * carrier, times)
    sig = np.trapezoid(np.interp(times, t, signal) * carrier, times)
    if abs(ref) == 0 or abs(sig) == 0:
        raise MeasureError("no fundamental to compare")
    return float(np.degrees(np.angle(sig / ref)))


# KICK RESPONSE AND SETTLING

def envelope_ratio(t, v, t_kick, period, early_cycles=2, late_cycles=20):
    t, v = _series(t, v)
    if period <= 0:
        raise MeasureError("period must be positive")

    def peak_to_peak(cycles):
        centre = t_kick + cycles * period
        _, window = _window(t, v, centre - period / 2, centre + period / 2)
        return window.max() - window.min()

    early = peak_to_peak(early_cycles)
    late = peak_to_peak(late_cycles)
    if early <= 0:
        raise MeasureError("no swing in the early window")
    return late / early


def settling_time(t, x, final, band):
    t, x = _series(t, x)
    if band <= 0:
        raise MeasureError("band must be positive")
    error = np.abs(x - final) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(t[0])
    i = outside[-1]
    if i == t.size - 1:
        raise MeasureError(f"never settles within {band:g} of {final:g}")

    # last exit from the band, interpolated
    e0, e1 = error[i], error[i + 1]
    return float(t[i] + e0 * (t[i + 1] - t[i]) / (e0 - e1))


def peak_excursion(x, final):
    """Largest distance of x from its final value: the peak phase error of a settling run."""
    x = np.asarray(x, dtype=float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("a peak needs at least two finite samples")
    return float(np.max(np.abs(x - final)))


# OSCILLATION MODES

def _tones(times, values, frequencies, drift=0):
    """Least-squares offset plus a cosine and sine at each frequency: amplitudes and residual power.

    drift > 0 also fits the first tone times powers of time up to that order, so that its amplitude
    and phase may move slowly; its amplitude is then the one at times = 0.
    """
    columns = [np.ones_like(times)]
    for f in frequencies:
        phase = 2 * math.pi * f * times
        columns += [np.cos(phase), np.sin(phase)]
    scale = times / np.max(np.abs(times))
    phase = 2 * math.pi * frequencies[0] * times
    for power in range(1, drift + 1):
        columns += [scale ** power * np.cos(phase), scale ** power * np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    last = 2 * len(frequencies) + 1
    return (np.hypot(coefficients[1:last:2], coefficients[2:last:2]),
            float(np.mean(residual ** 2)))


def _refine(cost, centre, half_width, iterations=40):
    """Golden-section minimum of cost within centre +- half_width."""
    ratio = (math.sqrt(5) - 1) / 2
    low, high = centre - half_width, centre + half_width
    a = high - ratio * (high - low)
    b = low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(iterations):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    return a if cost_a < cost_b else b


def upper_mode_db(t, v, t_from, t_to, main_band, upper_band, harmonics=3, min_amplitude=0.0,
                  min_cycles=10):
    """Level of the strongest component in upper_band against the main tone, in dB.

    The main tone is the strongest one in main_band, even when the upper one is larger. It is
    fitted together with its harmonics and one upper tone by least squares, which keeps apart an
    upper tone a bin or so from the second harmonic. Within half a bin of a harmonic the two cannot
    be told apart, so no candidate is taken there and the second harmonic's level is returned on
    its own.
    """
    t, v = _series(t, v)
    main_low, main_high = main_band
    upper_low, upper_high = upper_band
    if not 0 < main_low < main_high < upper_low < upper_high:
        raise MeasureError("the main band must lie below the upper band, both above 0 Hz")
    if harmonics < 2:
        raise MeasureError("the fit needs at least the second harmonic")

    # window and sampling
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise MeasureError(f"window {t_from:.4g}..{t_to:.4g} s lies outside the data "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    duration = t_to - t_from
    if duration * main_low < min_cycles:
        raise MeasureError(f"a {duration:.3g} s window holds fewer than {min_cycles} cycles at "
                           f"{main_low:.4g} Hz")
    count = np.count_nonzero((t >= t_from) & (t <= t_to))
    highest = max(harmonics * main_high, upper_high)
    if count < 2.5 * highest * duration:
        raise MeasureError(f"{count} samples in the window are too few for {highest:.4g} Hz")

    # even resampling
    times = np.linspace(t_from, t_to, count)
    values = np.interp(times, t, v)
    times = times - (t_from + t_to) / 2
    values = values - values.mean()

    # main tone, first on a Hann-windowed spectrum a quarter bin apart
    taper = np.hanning(count)
    step = 1 / (4 * duration)
    grid = np.arange(main_low, main_high + step / 2, step)
    kernel = np.exp(-2j * math.pi * np.outer(grid, times))
    level = 2 * np.abs(kernel @ (taper * values)) / taper.sum()
    peak = int(np.argmax(level))
    away = np.abs(grid - grid[peak]) > 2 / duration
    if not np.any(away) or not level[peak] > 10 * np.median(level[away]):
        raise MeasureError("no tone stands out in the main band")
    if level[peak] < min_amplitude:
        raise MeasureError(f"main tone of {level[peak]:.3g} V is under {min_amplitude:.3g} V")
    main = _refine(lambda f: _tones(times, values, [f])[1], grid[peak], step)

    # upper tone, fitted with the harmonics
    guard = 1 / (2 * duration)

    # The main tone's amplitude and phase may move slowly in this fit, because otherwise the
    # leakage of a still settling oscillator sets a floor near -75 dB at the bottom of the band.
    def joint(f_main, f_upper):
        return _tones(times, values, [k * f_main for k in range(1, harmonics + 1)] + [f_upper],
                      drift=2)

    def clear(f_main, f_upper):
        return all(abs(f_upper - k * f_main) >= guard for k in range(2, harmonics + 1))

    def upper_cost(f):
        inside = upper_low <= f <= upper_high and clear(main, f)
        return joint(main, f)[1] if inside else math.inf

    candidates = np.arange(upper_low, upper_high + step / 2, step)
    costs = [upper_cost(f) for f in candidates]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise MeasureError("every candidate in the upper band lies on a harmonic")
    upper = _refine(upper_cost, candidates[best], step)
    for _ in range(2):
        main = _refine(lambda f: joint(f, upper)[1] if clear(f, upper) else math.inf, main, step / 4)
        upper = _refine(upper_cost, upper, step / 4)

    amplitudes, _ = joint(main, upper)
    if amplitudes[0] < min_amplitude:
        raise MeasureError(f"main tone of {amplitudes[0]:.3g} V is under {min_amplitude:.3g} V")
    details = {
        "f_main": float(main),
        "f_upper": float(upper),
        "main_amplitude": float(amplitudes[0]),
        "upper_amplitude": float(amplitudes[-1]),
        "second_db": 20 * math.log10(max(amplitudes[1], 1e-300) / amplitudes[0]),
    }
    return 20 * math.log10(max(amplitudes[-1], 1e-300) / amplitudes[0]), details


# LOCK

def lock_criterion(t_ref, t_fb, t_vc, vc, vc_min, vc_max, cycles=30, spread=5e-12,
                   offset=60e-12, drift=2e-3):
    ref = _edges(t_ref, "ref edges")
    fb = _edges(t_fb, "fb edges")
    t_vc, vc = _series(t_vc, vc)
    if cycles < 2:
        raise MeasureError("cycles must be at least 2")
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} ref edges, need {cycles + 1}")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb edges, need 2")

    # phase offset at the PFD pins
    window = ref[-cycles:]
    nearest = np.clip(np.searchsorted(fb, window), 1, fb.size - 1)
    before, after = fb[nearest - 1], fb[nearest]
    paired = np.where(np.abs(window - before) <= np.abs(after - window), before, after)
    offsets = paired - window
    mean_offset = float(offsets.mean())
    offset_spread = float(np.max(np.abs(offsets - mean_offset)))

    # vc drift, sampled while the pump is idle
    start = ref[-cycles - 1]
    chosen = (t_vc > start) & (t_vc <= window[-1])
    samples = vc[chosen]
    if samples.size < cycles:
        raise MeasureError(f"{samples.size} vc samples in the last {cycles} cycles, need {cycles}")
    vc_drift = float(samples.max() - samples.min())

    details = {
        "mean_offset": mean_offset,
        "spread": offset_spread,
        "drift": vc_drift,
        "cycles": cycles,
        "vc_low": float(samples.min()),
        "vc_high": float(samples.max()),
    }
    locked = (offset_spread <= spread and abs(mean_offset) <= offset and vc_drift < drift
              and samples.min() >= vc_min and samples.max() <= vc_max)
    return bool(locked), details


def phase_errors(t_ref, t_fb):
    """fb minus ref at every reference edge, from the nearest feedback edge."""
    ref = _edges(t_ref, "ref edges")
    fb = _edges(t_fb, "fb edges")
    if ref.size < 1 or fb.size < 2:
        raise MeasureError(f"{ref.size} ref and {fb.size} fb edges, need 1 and 2")
    nearest = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before, after = fb[nearest - 1], fb[nearest]
    paired = np.where(np.abs(ref - before) <= np.abs(after - ref), before, after)
    return paired - ref


def cycle_counts(t_fast, t_slow):
    """Edges of the fast clock inside each period of the slow one."""
    fast = _edges(t_fast, "fast edges")
    slow = _edges(t_slow, "slow edges")
    if slow.size < 2:
        raise MeasureError(f"{slow.size} slow edges, need 2")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast clock does not span the slow one's edges")
    return [int(np.count_nonzero((fast > first) & (fast <= second))) for first, second in zip(slow[:-1], slow[1:])]


def wrong_corrections(error, vc, floor):
    """Cycles whose control step has the wrong sign for an oscillator of negative gain.

    error[k] is fb minus ref at reference edge k and vc[k] the idle control voltage just before it.
    A late fb (error > 0) must lower vc by the next sample. Errors within floor are not judged.
    """
    try:
        error = np.asarray(error, dtype=float)
        vc = np.asarray(vc, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("non-numeric phase errors or control samples") from None
    if error.ndim != 1 or error.shape != vc.shape or error.size < 2:
        raise MeasureError("phase errors and control samples must be equal lists of two or more")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(vc))):
        raise MeasureError("NaN or infinity in the phase errors or control samples")
    step = np.diff(vc)
    judged = np.abs(error[:-1]) > floor
    return int(np.count_nonzero(judged & (error[:-1] * step >= 0)))


# SPUR

def spur_dbc(t, vc, fref, kvco):
    t, vc = _series(t, vc)
    if fref <= 0:
        raise MeasureError("fref must be positive")
    period = 1.0 / fref
    whole = math.floor((t[-1] - t[0]) / period + 1e-9)
    if whole < 1:
        raise MeasureError("less than one reference period of data")

    # last whole periods, resampled evenly
    points = 256 * whole
    start = t[-1] - whole * period
    times = start + np.arange(points) * (whole * period / points)
    values = np.interp(times, t, vc)
    phasor = 2.0 / points * np.sum(values * np.exp(-2j * math.pi * fref * (times - start)))
    amplitude = abs(phasor)

    beta = abs(kvco) * amplitude / fref
    if beta == 0:
        return float("-inf")
    return 20 * math.log10(beta / 2)


# DIFFERENTIAL CLOCKS

def _cycles(t, vp, vn):
    t, vp, vn = _series(t, vp, vn)
    difference = vp - vn
    rises = crossings(t, difference, 0.0, "rise")
    falls = crossings(t, difference, 0.0, "fall")
    if rises.size < 2:
        raise MeasureError("no whole cycle in the differential signal")
    return t, difference, rises, falls


def duty_error_pct(t, vp, vn):
    _, _, rises, falls = _cycles(t, vp, vn)
    worst = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size == 0:
            raise MeasureError(f"no falling crossing between {start:.4g} and {end:.4g} s")
        duty = (inside[0] - start) / (end - start)
        worst = max(worst, abs(duty - 0.5) * 100)
    return worst


def swing_ppd(t, vp, vn):
    # smallest cycle, so a collapsed cycle shows in a minimum row
    t, difference, rises, _ = _cycles(t, vp, vn)
    swings = []
    for start, end in zip(rises[:-1], rises[1:]):
        _, window = _window(t, difference, start, end)
        swings.append(window.max() - window.min())
    return float(min(swings))


def runt_count(t, vp, vn, min_width):
    t, vp, vn = _series(t, vp, vn)
    difference = vp - vn
    rises = crossings(t, difference, 0.0, "rise")
    falls = crossings(t, difference, 0.0, "fall")
    edges = np.sort(np.concatenate((rises, falls)))
    widths = np.diff(edges)
    return int(np.count_nonzero(widths < min_width))


# CLOSED-LOOP CHECKS

def _finite_pair(a, b, what, least):
    """Two equal 1-D float arrays of at least `least` finite samples, or a MeasureError."""
    try:
        a = np.asarray(a, dtype=float)
        b = np.asarray(b, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"non-numeric {what}") from None
    if a.ndim != 1 or a.shape != b.shape or a.size < least:
        raise MeasureError(f"{what} must be equal lists of {least} or more")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError(f"NaN or infinity in the {what}")
    return a, b


def filter_charges(vz, vc, c1, c2):
    """Net charge into the filter between successive idle samples of C1's node and vc."""
    vz, vc = _finite_pair(vz, vc, "C1 and vc samples", 2)
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("C1 and C2 must be positive")
    return c1 * np.diff(vz) + c2 * np.diff(vc)


def charge_ratios(error, charge, i_sink, i_source, floor):
    """Each judged cycle's filter charge over the pump's ideal charge for its phase error.

    A late fb (error > 0) turns UP on, which sinks i_sink from vc, so the ideal charge is
    -i_sink * error; an early one sources i_source. Cycles with |error| <= floor come back as NaN.
    """
    error, charge = _finite_pair(error, charge, "phase errors and charges", 1)
    if not (i_sink > 0 and i_source > 0):
        raise MeasureError("pump currents must be positive")
    if floor < 0:
        raise MeasureError("the error floor must not be negative")
    ideal = -np.where(error > 0, i_sink, i_source) * error
    judged = np.abs(error) > floor
    return np.where(judged, charge / np.where(judged, ideal, 1.0), np.nan)


def tuning_fit(vc, freq, degree=3):
    """Least-squares polynomial f(vc), lowest power first; refuses too few points or a rising gain."""
    try:
        vc = np.asarray(vc, dtype=float)
        freq = np.asarray(freq, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("non-numeric tuning points") from None
    if vc.ndim != 1 or vc.shape != freq.shape or not (np.all(np.isfinite(vc)) and np.all(np.isfinite(freq))):
        raise MeasureError("tuning points must be equal finite lists")
    if np.unique(vc).size < degree + 1:
        raise MeasureError(f"{np.unique(vc).size} distinct control voltages, need {degree + 1}")
    centre = float(np.mean(vc))
    coefficients = np.polynomial.polynomial.polyfit(vc - centre, freq, degree)
    grid = np.linspace(vc.min(), vc.max(), 101) - centre
    slope = np.polynomial.polynomial.polyval(grid, np.polynomial.polynomial.polyder(coefficients))
    if np.any(slope >= 0):
        raise MeasureError("the fitted tuning curve does not fall over the whole range")
    return centre, coefficients


def best_window(windows, target):
    """The code whose window (frequency at vpre_lo, at vpre_hi) holds target with the most margin.

    The margin is the smaller distance to either end over the window's own width. Returns the code
    and its margin, negative when no window holds the target.
    """
    if not windows:
        raise MeasureError("no code windows to choose from")
    margins = {}
    for code, (high, low) in windows.items():
        if not (np.isfinite(high) and np.isfinite(low)) or high <= low:
            raise MeasureError(f"code {code}: window ends {high:g} and {low:g} Hz out of order")
        margins[code] = min(high - target, target - low) / (high - low)
    code = max(margins, key=margins.get)
    return code, margins[code]
