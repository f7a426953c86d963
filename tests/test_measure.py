import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (MeasureError, crossings, cycle_counts, duty_error_pct, envelope_ratio, frequency,  # noqa: E402
                     lock_criterion, phase_errors, phase_lead_deg, read_wrdata, runt_count, settling_time, spur_dbc,
                     swing_ppd, upper_mode_db, wrong_corrections)

CASES = ROOT / "tests" / "cases"
FREF = 196e6
TREF = 1 / FREF


def square(edges, t, rise=20e-12):
    """Differential 0/1 square from alternating rise and fall times, with linear edges."""
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        ramp = np.clip((t - edge) / rise + 0.5, 0, 1)
        level = level + ramp if k % 2 == 0 else level - ramp
    return level - 0.5


def clock_edges(duties, period=1e-9, start=0.2e-9):
    edges = []
    for k, duty in enumerate(duties):
        edges += [start + k * period, start + (k + duty) * period]
    edges.append(start + len(duties) * period)
    return edges


# WAVEFORM FILES

def test_read_wrdata_columns():
    data = read_wrdata(CASES / "wrdata_good.txt", ["ref", "vc"])
    assert np.allclose(data["time"], [0, 1e-10, 2e-10])
    assert np.allclose(data["ref"], [0, 0.6, 1.2])
    assert np.allclose(data["vc"], [0.575, 0.576, 0.574])


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_header_only.txt", "wrdata_ragged.txt",
                                  "wrdata_text.txt", "wrdata_nan.txt", "no_such_file.txt"])
def test_read_wrdata_bad_file(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["ref", "vc"])


def test_read_wrdata_missing_name():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_good.txt", ["ref", "fb"])


# EDGES AND FREQUENCY

def test_crossings_rise_and_fall():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    level = 0.6 + 0.25
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    assert np.allclose(rise, np.arange(4) * 1e-9 + 1e-9 / 12, atol=1e-13)
    assert np.allclose(fall, np.arange(4) * 1e-9 + 5e-9 / 12, atol=1e-13)


def test_crossings_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(t, np.zeros(10), 0.5)
    with pytest.raises(MeasureError):
        crossings(t, np.zeros(11), 0.5, edge="up")
    with pytest.raises(MeasureError):
        crossings(t, np.full(11, np.nan), 0.5)


def test_frequency():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 3.2e9 * t)
    assert frequency(t, v, 0.6, 1e-9, 9e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_frequency_too_few_crossings():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 0.15e9 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6, 0, 10e-9)
    with pytest.raises(MeasureError):
        frequency(t[:1], v[:1], 0.6, 0, 10e-9)


@pytest.mark.parametrize("lead", [12.0, -7.5])
def test_phase_lead(lead):
    f = 6.3e9
    t = np.linspace(0, 3e-9, 6001)
    primary = 0.4 * np.cos(2 * np.pi * f * t) + 0.05 * np.cos(6 * np.pi * f * t)
    secondary = 0.8 * np.cos(2 * np.pi * f * t + np.radians(lead)) + 0.3
    assert phase_lead_deg(t, primary, secondary, f, 0.5e-9, 2.9e-9) == pytest.approx(lead, abs=0.05)
    assert phase_lead_deg(t, secondary, primary, f, 0.5e-9, 2.9e-9) == pytest.approx(-lead, abs=0.05)


def test_phase_lead_bad_input():
    t = np.linspace(0, 3e-9, 6001)
    v = np.cos(2 * np.pi * 6.3e9 * t)
    with pytest.raises(MeasureError):
        phase_lead_deg(t, v, v, 6.3e9, 0.5e-9, 0.6e-9)
    with pytest.raises(MeasureError):
        phase_lead_deg(t, v, v, 6.3e9, 2e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        phase_lead_deg(t, v, np.zeros_like(t), 6.3e9, 0.5e-9, 2.9e-9)
    with pytest.raises(MeasureError):
        phase_lead_deg(t, v, v[:-1], 6.3e9, 0.5e-9, 2.9e-9)


# KICK RESPONSE AND SETTLING

@pytest.mark.parametrize("tau", [2e-9, -4e-9])
def test_envelope_ratio(tau):
    period = 1 / 6.4e9
    t = np.linspace(0, 40 * period, 40 * 400 + 1)
    t_kick = 5 * period
    v = np.where(t >= t_kick, np.exp(-(t - t_kick) / tau) * np.sin(2 * np.pi * (t - t_kick) / period), 0)
    expected = math.exp(-18 * period / tau)
    assert envelope_ratio(t, v, t_kick, period) == pytest.approx(expected, rel=0.02)


def test_envelope_ratio_outside_data():
    period = 1 / 6.4e9
    t = np.linspace(0, 10 * period, 4001)
    v = np.sin(2 * np.pi * t / period)
    with pytest.raises(MeasureError):
        envelope_ratio(t, v, 0, period)
    with pytest.raises(MeasureError):
        envelope_ratio(t, np.zeros_like(t), 0, period, early_cycles=2, late_cycles=5)


def test_ring_timed_after_its_fast_content():
    # a 17 GHz tone that dies in 100 ps over a slowly growing 6.2 GHz ring
    t = np.linspace(0, 3.9e-9, 39001)
    v = (0.05 * np.exp(t / 3e-9) * np.sin(2 * np.pi * 6.2e9 * t)
         + 0.5 * np.exp(-t / 0.1e-9) * np.sin(2 * np.pi * 17e9 * t))
    early = crossings(t, v, 0.0, "rise")[:3]
    assert np.mean(np.diff(early)) < 1 / 9e9
    assert frequency(t, v, 0.0, 0.75e-9, t[-1]) == pytest.approx(6.2e9, rel=1e-3)


@pytest.mark.parametrize("final", [1.0, -1.0])
def test_settling_time(final):
    tau = 100e-9
    t = np.linspace(0, 1e-6, 100001)
    x = final * (1 - np.exp(-t / tau))
    assert settling_time(t, x, final, 0.02) == pytest.approx(tau * math.log(50), rel=1e-4)


def test_settling_time_never_settles():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settling_time(t, 0.5 * np.cos(2 * np.pi * 1e7 * t), 0, 0.1)
    with pytest.raises(MeasureError):
        settling_time(t, np.ones(1000), 1, 0.1)


# OSCILLATION MODES

MAIN_BAND = (4.5e9, 8.0e9)
UPPER_BAND = (9.5e9, 16.0e9)


def running_tank(upper, f_upper=11.4e9, second=0.01, stop=20e-9):
    """0.5 V at 5.8 GHz with 2nd and 3rd harmonics and an upper tone, on an uneven 1 to 3 ps step."""
    steps = np.random.default_rng(7).uniform(1e-12, 3e-12, int(stop / 1.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < stop], stop)
    v = (0.6 + 0.5 * np.cos(2 * np.pi * 5.8e9 * t + 0.3) + second * np.cos(2 * np.pi * 11.6e9 * t + 1.0)
         + 0.003 * np.cos(2 * np.pi * 17.4e9 * t) + upper * np.cos(2 * np.pi * f_upper * t + 2.0))
    return t, v


@pytest.mark.parametrize("upper, f_upper", [(0.005, 11.4e9), (1.0, 11.4e9), (0.001, 11.48e9),
                                            (0.05, 12.2e9)])
def test_upper_mode_db_known_tones(upper, f_upper):
    t, v = running_tank(upper, f_upper)
    level, found = upper_mode_db(t, v, 12e-9, 20e-9, MAIN_BAND, UPPER_BAND)
    assert level == pytest.approx(20 * math.log10(upper / 0.5), abs=0.2)
    assert found["f_main"] == pytest.approx(5.8e9, abs=1e6)
    assert found["f_upper"] == pytest.approx(f_upper, abs=5e6)
    assert found["main_amplitude"] == pytest.approx(0.5, rel=0.01)
    assert found["second_db"] == pytest.approx(20 * math.log10(0.01 / 0.5), abs=0.3)


def test_upper_mode_db_second_harmonic_kept_apart():
    # a bin search would take the second harmonic, 20 dB above the upper tone and 120 MHz off
    t, v = running_tank(0.001, 11.48e9, second=0.01)
    level, found = upper_mode_db(t, v, 12e-9, 20e-9, MAIN_BAND, UPPER_BAND)
    assert level == pytest.approx(-54.0, abs=0.3)
    assert abs(found["f_upper"] - 11.6e9) > 100e6


def test_upper_mode_db_clean_tone_reads_low():
    t, v = running_tank(0.0)
    level, _ = upper_mode_db(t, v, 12e-9, 20e-9, MAIN_BAND, UPPER_BAND)
    assert level < -80


def test_upper_mode_db_drifting_main_tone():
    # a main tone still settling, 8 MHz lower and 2 % smaller by the end of the window
    t, _ = running_tank(0.0)
    main = 0.5 * (1 - 0.05 * t / 20e-9) * np.cos(2 * np.pi * (6.4e9 * t - 0.5e15 * t ** 2))
    level, _ = upper_mode_db(t, main, 12e-9, 20e-9, MAIN_BAND, UPPER_BAND)
    assert level < -85
    upper = 0.5 * 10 ** (-70 / 20) * np.cos(2 * np.pi * 12e9 * t)
    level, found = upper_mode_db(t, main + upper, 12e-9, 20e-9, MAIN_BAND, UPPER_BAND)
    assert level == pytest.approx(-70, abs=0.5)
    assert found["f_upper"] == pytest.approx(12e9, abs=5e6)


def test_upper_mode_db_bad_input():
    t, v = running_tank(0.005)
    noisy = np.random.default_rng(3).normal(0.0, 0.05, t.size)
    garbled = v.copy()
    garbled[t.size // 2] = np.nan
    for trace, t_from, t_to in [(garbled, 12e-9, 20e-9), (v, 19e-9, 20e-9), (v, 12e-9, 21e-9),
                                (np.full(t.size, 0.6), 12e-9, 20e-9), (noisy, 12e-9, 20e-9)]:
        with pytest.raises(MeasureError):
            upper_mode_db(t, trace, t_from, t_to, MAIN_BAND, UPPER_BAND)
    with pytest.raises(MeasureError):
        upper_mode_db(t, v, 12e-9, 20e-9, MAIN_BAND, (7e9, 13e9))
    with pytest.raises(MeasureError):
        upper_mode_db(t, 0.01 * v, 12e-9, 20e-9, MAIN_BAND, UPPER_BAND, min_amplitude=0.1)
    with pytest.raises(MeasureError):
        upper_mode_db(t[::20], v[::20], 12e-9, 19.9e-9, MAIN_BAND, UPPER_BAND)


# LOCK

def locked_loop(offset=20e-12, spread=0.0, drift=0.0, vc_mean=0.575, ripple=10e-3, cycles=60):
    """Ref and fb edges with a given offset and spread, and vc with a pump kick after every edge."""
    ref = 2e-9 + np.arange(cycles) * TREF
    wobble = spread * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    fb = ref + offset + wobble

    t = np.linspace(0, ref[-1] + TREF, 200 * (cycles + 2))
    first = ref[max(cycles - 30, 0)]
    vc = vc_mean + drift * (t - first) / (ref[-1] - first)
    since = t - ref[np.clip(np.searchsorted(ref, t, side="right") - 1, 0, None)]
    vc = vc + np.where(t >= ref[0], ripple * np.exp(-since / 0.3e-9), 0)

    t_vc = ref - 1e-9
    return ref, fb, t_vc, np.interp(t_vc, t, vc), vc


def test_lock_rippled_but_steady_passes():
    ref, fb, t_vc, samples, waveform = locked_loop()
    assert waveform.max() - waveform.min() > 9e-3
    locked, details = lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)
    assert locked
    assert details["mean_offset"] == pytest.approx(20e-12, abs=1e-15)
    assert details["drift"] < 1e-5
    assert details["cycles"] == 30


@pytest.mark.parametrize("drift, expected", [(3e-3, False), (-3e-3, False), (1e-3, True)])
def test_lock_drift(drift, expected):
    ref, fb, t_vc, samples, _ = locked_loop(drift=drift)
    locked, details = lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)
    assert locked is expected
    assert details["drift"] == pytest.approx(abs(drift), rel=0.05)


@pytest.mark.parametrize("offset, expected", [(70e-12, False), (-70e-12, False), (50e-12, True),
                                              (-50e-12, True)])
def test_lock_offset(offset, expected):
    ref, fb, t_vc, samples, _ = locked_loop(offset=offset)
    locked, details = lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)
    assert locked is expected
    assert details["mean_offset"] == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("spread, expected", [(8e-12, False), (3e-12, True)])
def test_lock_spread(spread, expected):
    ref, fb, t_vc, samples, _ = locked_loop(spread=spread)
    locked, details = lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)
    assert locked is expected
    assert details["spread"] == pytest.approx(spread, rel=0.01)


@pytest.mark.parametrize("shift, expected", [(8e-12, False), (-8e-12, False), (4e-12, True), (-4e-12, True)])
def test_lock_one_sided_spread(shift, expected):
    # a few fb edges displaced to one side only, late or early
    ref, fb, t_vc, samples, _ = locked_loop()
    fb = fb.copy()
    fb[-10:-7] += shift
    locked, details = lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)
    assert locked is expected
    assert details["spread"] == pytest.approx(abs(shift) * 0.9, rel=0.01)
    assert details["mean_offset"] == pytest.approx(20e-12 + shift * 0.1, abs=1e-15)


@pytest.mark.parametrize("vc_mean", [0.29, 0.86])
def test_lock_outside_window(vc_mean):
    ref, fb, t_vc, samples, _ = locked_loop(vc_mean=vc_mean)
    assert not lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)[0]


def test_lock_short_or_missing_input():
    ref, fb, t_vc, samples, _ = locked_loop(cycles=20)
    with pytest.raises(MeasureError):
        lock_criterion(ref, fb, t_vc, samples, 0.30, 0.85)
    ref, fb, t_vc, samples, _ = locked_loop()
    with pytest.raises(MeasureError):
        lock_criterion(ref, [], t_vc, samples, 0.30, 0.85)
    with pytest.raises(MeasureError):
        lock_criterion(ref, fb, t_vc[:-40], samples[:-40], 0.30, 0.85)
    with pytest.raises(MeasureError):
        lock_criterion(ref, fb, t_vc, samples[:-1], 0.30, 0.85)


# SPUR

@pytest.mark.parametrize("kvco", [-510e6, 510e6])
def test_spur_dbc(kvco):
    t = np.linspace(0, 40 * TREF, 40 * 300 + 1)
    vc = 0.575 + 1e-3 * np.cos(2 * np.pi * FREF * t + 0.7) + 3e-3 * np.sin(4 * np.pi * FREF * t)
    beta = 510e6 * 1e-3 / FREF
    assert spur_dbc(t, vc, FREF, kvco) == pytest.approx(20 * math.log10(beta / 2), abs=0.02)


def test_spur_dbc_bad_input():
    t = np.linspace(0, 0.5 * TREF, 101)
    with pytest.raises(MeasureError):
        spur_dbc(t, np.zeros_like(t), FREF, -510e6)
    with pytest.raises(MeasureError):
        spur_dbc(t, np.zeros(5), FREF, -510e6)


# DIFFERENTIAL CLOCKS

@pytest.mark.parametrize("duties, expected", [([0.5, 0.45, 0.5, 0.53], 5.0), ([0.53, 0.5, 0.45, 0.5], 5.0),
                                              ([0.47, 0.56, 0.5], 6.0), ([0.5, 0.56, 0.47], 6.0)])
def test_duty_error(duties, expected):
    t = np.linspace(0, 6e-9, 60001)
    wave = 0.2 * square(clock_edges(duties), t)
    assert duty_error_pct(t, 0.9 + wave, 0.9 - wave) == pytest.approx(expected, abs=0.01)


def test_duty_error_no_whole_cycle():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        duty_error_pct(t, np.ones_like(t), np.zeros_like(t))
    with pytest.raises(MeasureError):
        duty_error_pct(t, np.ones_like(t), np.zeros(10))


def cycles_of(amplitudes, period=1 / 6.4e9, phase=0.3, points=400):
    """Differential sine whose peak-to-peak swing is 2 * amplitudes[k] in the k-th cycle from a rising crossing."""
    t = np.linspace(0, (len(amplitudes) + 1) * period, points * (len(amplitudes) + 1) + 1)
    cycle = np.clip(np.floor(t / period + phase / (2 * np.pi)).astype(int) - 1, 0, len(amplitudes) - 1)
    half = np.asarray(amplitudes)[cycle] / 2 * np.sin(2 * np.pi * t / period + phase)
    return t, 0.9 + half, 0.9 - half


@pytest.mark.parametrize("amplitudes", [[0.2] * 5 + [0.5] * 2, [0.5] * 2 + [0.2] * 5])
def test_swing_ppd(amplitudes):
    assert swing_ppd(*cycles_of(amplitudes)) == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("amplitudes", [[0.5] + [0.1] + [0.5] * 6, [0.5] * 6 + [0.1] + [0.5]])
def test_swing_ppd_collapsed_cycle(amplitudes):
    # one cycle in eight collapsed, early and late; a median would read 1.0
    assert swing_ppd(*cycles_of(amplitudes)) == pytest.approx(0.2, rel=1e-3)


def test_swing_ppd_bad_input():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        swing_ppd(t, np.full_like(t, 0.9), np.full_like(t, 0.8))
    with pytest.raises(MeasureError):
        swing_ppd(t, ["a"] * 1001, np.zeros_like(t))


def test_runt_count():
    edges = clock_edges([0.5] * 4)
    clean = list(edges)
    last = edges[-1]
    edges += [last + 0.05e-9, last + 0.35e-9]                  # 50 ps high runt
    edges += [last + 0.65e-9, last + 0.71e-9, last + 1.2e-9]  # 60 ps low runt
    t = np.linspace(0, 7e-9, 70001)
    runts = 0.2 * square(edges, t)
    plain = 0.2 * square(clean, t)
    assert runt_count(t, 0.9 + runts, 0.9 - runts, 0.2e-9) == 2
    assert runt_count(t, 0.9 - runts, 0.9 + runts, 0.2e-9) == 2
    assert runt_count(t, 0.9 + runts, 0.9 - runts, 0.04e-9) == 0
    assert runt_count(t, 0.9 + plain, 0.9 - plain, 0.2e-9) == 0


def test_runt_count_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        runt_count(t, np.zeros(11), np.zeros(12), 1e-10)
    with pytest.raises(MeasureError):
        runt_count(t[::-1], np.zeros(11), np.zeros(11), 1e-10)


def test_phase_errors_sign_and_size():
    ref = np.arange(10) * 5e-9
    late = ref + np.linspace(200e-12, 20e-12, 10)
    errors = phase_errors(ref, late)
    assert errors[0] == pytest.approx(200e-12, abs=1e-15)
    assert errors[-1] == pytest.approx(20e-12, abs=1e-15)
    assert phase_errors(ref, ref - 30e-12) == pytest.approx(np.full(10, -30e-12), abs=1e-15)


def test_phase_errors_pairs_the_nearest_edge():
    ref = np.array([5e-9, 10e-9])
    fb = np.array([0.1e-9, 4.9e-9, 9.8e-9, 14.7e-9])
    assert phase_errors(ref, fb) == pytest.approx([-0.1e-9, -0.2e-9], abs=1e-15)


def test_phase_errors_bad_input():
    with pytest.raises(MeasureError):
        phase_errors([1e-9], [2e-9])
    with pytest.raises(MeasureError):
        phase_errors(["x"], [1e-9, 2e-9])


def test_cycle_counts():
    fast = np.arange(400) * (1 / 6.4e9) + 1e-12
    slow = np.arange(1, 12) * 5e-9
    assert cycle_counts(fast, slow) == [32] * 10
    assert cycle_counts(fast[::2], slow) == [16] * 10
    missing = np.delete(fast, 100)
    counts = cycle_counts(missing, slow)
    assert sorted(counts)[:1] == [31] and counts.count(32) == 9


def test_cycle_counts_bad_input():
    with pytest.raises(MeasureError):
        cycle_counts(np.arange(10) * 1e-10, [1e-9])
    with pytest.raises(MeasureError):
        cycle_counts(np.arange(10) * 1e-10, [0.5e-9, 2e-9])


def test_wrong_corrections():
    late = np.array([50e-12, 40e-12, 30e-12, 20e-12])
    falling = np.array([0.72, 0.71, 0.70, 0.69])
    assert wrong_corrections(late, falling, 10e-12) == 0
    assert wrong_corrections(late, falling[::-1], 10e-12) == 3
    assert wrong_corrections(-late, falling[::-1], 10e-12) == 0
    assert wrong_corrections(-late, falling, 10e-12) == 3
    small = np.array([5e-12, -5e-12, 5e-12, 0.0])
    assert wrong_corrections(small, falling[::-1], 10e-12) == 0


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_wrong_corrections_zero_step(error):
    # C1 that does not move on a judged error is a wrong correction, either sign
    errors = np.full(5, error)
    steps = np.array([0.70, 0.70, 0.70 - np.sign(error) * 1e-3, 0.70 - np.sign(error) * 2e-3, 0.70 - np.sign(error) * 2e-3])
    assert wrong_corrections(errors, steps, 10e-12) == 2
    assert wrong_corrections(errors, np.full(5, 0.70), 10e-12) == 4


def test_wrong_corrections_bad_input():
    with pytest.raises(MeasureError):
        wrong_corrections([1e-12], [0.5], 1e-12)
    with pytest.raises(MeasureError):
        wrong_corrections([1e-12, 2e-12], [0.5], 1e-12)
    with pytest.raises(MeasureError):
        wrong_corrections([1e-12, float("nan")], [0.5, 0.6], 1e-12)


# CLOSED-LOOP CHECKS

from measure import best_window, charge_ratios, filter_charges, tuning_fit  # noqa: E402


def test_filter_charges_both_capacitors():
    charge = filter_charges([0.5, 0.499, 0.4985], [0.5, 0.498, 0.4990], 13e-12, 0.6e-12)
    assert charge == pytest.approx([13e-12 * -1e-3 + 0.6e-12 * -2e-3, 13e-12 * -0.5e-3 + 0.6e-12 * 1e-3])


@pytest.mark.parametrize("vz, vc, c1", [([0.5], [0.5], 13e-12), ([0.5, 0.4], [0.5], 13e-12),
                                        ([0.5, np.nan], [0.5, 0.5], 13e-12), ([0.5, 0.4], [0.5, 0.4], 0.0)])
def test_filter_charges_bad_input(vz, vc, c1):
    with pytest.raises(MeasureError):
        filter_charges(vz, vc, c1, 0.6e-12)


def test_charge_ratios_sign_and_current():
    # late fb sinks 200 uA, early fb sources 100 uA
    error = np.array([50e-12, -50e-12, 5e-12])
    charge = np.array([-200e-6 * 50e-12, 100e-6 * 50e-12, 1e-15])
    ratios = charge_ratios(error, charge, 200e-6, 100e-6, 10e-12)
    assert ratios[:2] == pytest.approx([1.0, 1.0])
    assert np.isnan(ratios[2])
    swapped = charge_ratios(error, charge, 100e-6, 200e-6, 10e-12)
    assert swapped[:2] == pytest.approx([2.0, 0.5])
    assert charge_ratios(error, -charge, 200e-6, 100e-6, 10e-12)[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("error, charge, sink", [([], [], 1e-4), ([1e-11], [1e-15, 2e-15], 1e-4),
                                                 ([np.nan], [1e-15], 1e-4), ([1e-11], [1e-15], 0.0)])
def test_charge_ratios_bad_input(error, charge, sink):
    with pytest.raises(MeasureError):
        charge_ratios(error, charge, sink, 1e-4, 0.0)


def test_tuning_fit_recovers_cubic():
    vc = np.linspace(0.3, 0.85, 6)
    freq = 6.4e9 - 300e6 * (vc - 0.5) - 100e6 * (vc - 0.5) ** 2 + 50e6 * (vc - 0.5) ** 3
    centre, coefficients = tuning_fit(vc, freq)
    value = np.polynomial.polynomial.polyval(0.6 - centre, coefficients)
    assert value == pytest.approx(6.4e9 - 30e6 - 1e6 + 0.05e6, rel=1e-9)


@pytest.mark.parametrize("vc, freq", [([0.3, 0.4, 0.5], [6.5e9, 6.4e9, 6.3e9]),
                                      ([0.3, 0.4, 0.5, 0.6], [6.2e9, 6.3e9, 6.4e9, 6.5e9]),
                                      ([0.3, 0.4, 0.5, np.nan], [6.5e9, 6.4e9, 6.3e9, 6.2e9])])
def test_tuning_fit_refuses(vc, freq):
    with pytest.raises(MeasureError):
        tuning_fit(vc, freq)


def test_best_window_margin_both_orders():
    wide_off = {2: (6.45e9, 6.20e9), 3: (6.32e9, 6.26e9)}
    assert best_window(wide_off, 6.30e9) == (2, pytest.approx(0.4))
    assert best_window(dict(reversed(list(wide_off.items()))), 6.30e9)[0] == 2
    assert best_window({4: (6.2e9, 6.1e9)}, 6.3e9)[1] < 0
    with pytest.raises(MeasureError):
        best_window({3: (6.2e9, 6.3e9)}, 6.25e9)
    with pytest.raises(MeasureError):
        best_window({}, 6.3e9)


# PEAK PHASE ERROR

def test_peak_excursion_takes_the_farthest_sample_from_final():
    from measure import peak_excursion
    assert peak_excursion([184e-12, 220e-12, 150e-12, -3e-12, 1e-12], 0.0) == pytest.approx(220e-12)
    assert peak_excursion([-175e-12, -40e-12, 25e-12], 5e-12) == pytest.approx(180e-12)
    with pytest.raises(MeasureError):
        peak_excursion([1e-12], 0.0)
