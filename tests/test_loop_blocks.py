import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loop_blocks import (PUMP_LEAD, READY, ready_time, settling_tau, TRIM_CODES, current_delay, divider_delay_from, fit_filter,  # noqa: E402
                         law_mid, picked_codes, pump_table, scaled_row, search_reads, settled_frequency,
                         stage_delay)
from measure import MeasureError  # noqa: E402
from model.params import lag_rises  # noqa: E402

R1, C1, C2 = 12e3, 13e-12, 0.8e-12


def admittance(f, r1=R1, c1=C1, c2=C2):
    w = 2 * np.pi * f
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)


def drifting_crossings(f_end, step, tau, stop):
    """Rising crossings of a tank whose frequency settles as f_end + step exp(-t / tau)."""
    def phase(t):
        return f_end * t + step * tau * (1 - np.exp(-t / tau))

    t = np.arange(1, int(phase(stop))) / (f_end + step)
    for _ in range(30):
        t = t - (phase(t) - np.arange(1, t.size + 1)) / (f_end + step * np.exp(-t / tau))
    return t


def square(edges, t, high):
    """Logic level that toggles at each edge, starting low, with 10 ps linear edges."""
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        ramp = np.clip((t - edge) / 10e-12 + 0.5, 0, 1) * high
        level = level + ramp if k % 2 == 0 else level - ramp
    return level


# LOOP FILTER

def test_filter_fit_recovers_values():
    f = np.geomspace(1e4, 2e8, 22)
    r1, c1, c2 = fit_filter(f, admittance(f))
    assert r1 == pytest.approx(R1, rel=1e-3)
    assert c1 == pytest.approx(C1, rel=1e-3)
    assert c2 == pytest.approx(C2, rel=1e-3)


def test_filter_fit_tells_the_capacitors_apart():
    f = np.geomspace(1e4, 2e8, 22)
    r1, c1, c2 = fit_filter(f, admittance(f, r1=6e3, c1=2 * C1, c2=C2 / 2))
    assert (r1, c1, c2) == pytest.approx((6e3, 2 * C1, C2 / 2), rel=1e-3)


def test_filter_fit_refuses_a_resistor():
    f = np.geomspace(1e4, 2e8, 22)
    with pytest.raises(MeasureError):
        fit_filter(f, np.full(f.size, 1 / R1, dtype=complex))


def test_filter_fit_refuses_garbled_input():
    f = np.geomspace(1e4, 2e8, 22)
    y = admittance(f)
    y[3] = np.nan
    with pytest.raises(MeasureError):
        fit_filter(f, y)
    with pytest.raises(MeasureError):
        fit_filter(f[:3], admittance(f[:3]))


# SETTLED FREQUENCY

@pytest.mark.parametrize("step", [60e6, -60e6])
def test_settled_frequency_extrapolates_both_ways(step):
    crossings = drifting_crossings(6.3e9, step, 5e-9, 7e-9)
    settled, (_, tau, _) = settled_frequency(crossings, 1e-9, 7e-9)
    assert settled == pytest.approx(6.3e9, rel=2e-5)
    assert tau == pytest.approx(5e-9, rel=0.25)


def test_settled_frequency_refuses_a_drift_that_does_not_settle():
    crossings = drifting_crossings(6.3e9, 60e6, 500e-9, 7e-9)
    with pytest.raises(MeasureError):
        settled_frequency(crossings, 1e-9, 7e-9)


def test_settled_frequency_keeps_a_delayed_start_rising():
    # critically damped: f_end - 60 MHz (1 + t/tau) exp(-t/tau), a step that starts late
    tau, f_end, stop = 2.5e-9, 6.3e9, 20e-9
    t = np.linspace(0, stop, 400001)
    freq = f_end - 60e6 * (1 + t / tau) * np.exp(-t / tau)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))))
    crossings = np.interp(np.arange(1, int(phase[-1])), phase, t)
    settled, (fast, slow, share) = settled_frequency(crossings, 1e-9, stop)
    assert -1 <= share <= 1 and lag_rises(share, fast, slow)
    # two exponentials cannot follow this shape exactly
    assert settled == pytest.approx(f_end, rel=1e-4)


def test_lag_rises():
    assert lag_rises(0.3, 1e-9, 5e-9)
    assert lag_rises(-0.2, 1e-9, 5e-9)
    assert not lag_rises(-0.2, 0.3e-9, 5e-9)
    assert not lag_rises(-0.2, 6e-9, 5e-9)


def test_settled_frequency_needs_cycles():
    with pytest.raises(MeasureError):
        settled_frequency(np.arange(5) * 156e-12, 0, 1e-9)


# DIVIDER DELAY

def test_stage_delay_takes_the_edge_before():
    t_in = np.arange(10) * 1e-9
    assert stage_delay(t_in, t_in[2:] + 0.3e-9) == pytest.approx(0.3e-9)
    assert stage_delay(t_in, t_in[2:] + 0.8e-9) == pytest.approx(0.8e-9)
    with pytest.raises(MeasureError):
        stage_delay(t_in, [-1e-9, 0.5e-9])


def test_divider_delay_sums_the_stages():
    period, vdd = 156e-12, 1.2
    t = np.arange(0, 12e-9, 1e-12)
    delays = [30e-12, 60e-12, 70e-12, 75e-12, 80e-12, 85e-12, 100e-12]
    wave = {"time": t, "tank": np.sin(2 * np.pi * t / period)}

    # c2 toggles on tank crossings, cml2cmos and fbbuf follow both edges, the TSPC stages toggle
    # on their input's rising edge
    edges = np.arange(1, 76) * period + delays[0]
    wave["c2"] = square(edges, t, 2.0) - 1.0
    edges = edges + delays[1]
    wave["ck1"] = square(edges, t, vdd)
    for name, delay in zip(("ck2", "ck3", "ck4", "fb_clk"), delays[2:6]):
        edges = edges[::2] + delay
        wave[name] = square(edges, t, vdd)
    wave["fb"] = square(edges + delays[6], t, vdd)

    total, parts = divider_delay_from(wave, vdd, 0.5e-9)
    assert parts == pytest.approx(delays, abs=1e-12)
    assert total == pytest.approx(sum(delays), abs=3e-12)


def test_divider_delay_sees_a_slow_stage():
    period, vdd = 156e-12, 1.2
    t = np.arange(0, 12e-9, 1e-12)
    wave = {"time": t, "tank": np.sin(2 * np.pi * t / period)}
    edges = np.arange(1, 76) * period + 30e-12
    wave["c2"] = square(edges, t, 2.0) - 1.0
    edges = edges + 60e-12
    wave["ck1"] = square(edges, t, vdd)
    for name, delay in zip(("ck2", "ck3", "ck4", "fb_clk"), (70e-12, 75e-12, 80e-12, 500e-12)):
        edges = edges[::2] + delay
        wave[name] = square(edges, t, vdd)
    wave["fb"] = square(edges + 100e-12, t, vdd)
    total, _ = divider_delay_from(wave, vdd, 0.5e-9)
    assert total == pytest.approx(915e-12, abs=3e-12)


# PUMP TABLE

def pump_sweep(sink_sign=1.0, codes=TRIM_CODES):
    codes = np.array(list(codes), dtype=float)
    return {"time": codes, "sink": sink_sign * 6.25e-6 * codes, "source": 6.3e-6 * codes}


def test_pump_table_reads_both_sides():
    codes, sink, source = pump_table(pump_sweep())
    assert codes == list(TRIM_CODES)
    assert sink[9] == pytest.approx(62.5e-6)
    assert source[9] == pytest.approx(63e-6)


def test_pump_table_refuses_a_swapped_sign_or_a_short_sweep():
    with pytest.raises(MeasureError):
        pump_table(pump_sweep(sink_sign=-1.0))
    with pytest.raises(MeasureError):
        pump_table(pump_sweep(codes=range(1, 40)))


# PFD AND PUMP DELAY

def pump_step(t, edge, delay, plateau, kick=0.0):
    """fb rising at edge (10 ps ramp), and a current that rises through its half-value at edge + delay.

    A kick of the opposite sign just before the rise and an overshoot after it, as the pump's
    switches give.
    """
    fb = np.clip((t - edge) / 10e-12 + 0.5, 0, 1) * 1.2
    rise = 0.5 * (1 + np.tanh((t - edge - delay) / 20e-12))
    dip = -kick * np.exp(-(((t - edge - delay + 80e-12) / 20e-12) ** 2))
    late = t - edge - delay - 60e-12
    overshoot = 0.6 * np.exp(-np.clip(late, 0, None) / 80e-12) * 0.5 * (1 + np.tanh(late / 10e-12))
    return fb, plateau * (rise + overshoot) + plateau * dip


@pytest.mark.parametrize("plateau", [60e-6, -160e-6])
def test_current_delay_reads_the_half_value_of_either_sign(plateau):
    t = np.arange(0, 6e-9, 2e-12)
    fb, current = pump_step(t, 2e-9, 0.45e-9, plateau, kick=0.4)
    assert current_delay(t, current, fb, 2e-9, 0.6) == pytest.approx(0.45e-9, abs=5e-12)


def test_current_delay_refuses_a_pump_that_stays_off():
    t = np.arange(0, 6e-9, 2e-12)
    fb, _ = pump_step(t, 2e-9, 0.45e-9, 60e-6)
    with pytest.raises(MeasureError, match="did not switch on"):
        current_delay(t, np.zeros_like(t), fb, 2e-9, 0.6)


def test_current_delay_refuses_a_step_later_than_its_window():
    t = np.arange(0, 6e-9, 2e-12)
    fb, current = pump_step(t, 2e-9, 0.8 * PUMP_LEAD, 60e-6)
    with pytest.raises(MeasureError):
        current_delay(t, current, fb, 2e-9, 0.6)


# CODES THAT THE BAND SEARCH READS

# vpre_mid frequencies of a bank like the tt corner's, 32 times 204.8 to 184.5 MHz
MID = {code: 32e6 * f for code, f in enumerate((204.8, 201.6, 198.4, 195.4, 192.5, 189.8, 187.0, 184.5))}


def sar(mid, target):
    """The logic's search at vpre_mid, one bit at a time from code 4: the result c."""
    code = 0
    for bit in (4, 2, 1):
        if mid[code | bit] >= target:
            code |= bit
    return code


def test_search_reads_asks_one_level_at_a_time():
    unknown, results = search_reads({}, 32 * 192e6, 32 * 200e6)
    assert unknown == {4} and not results
    unknown, _ = search_reads({4: MID[4]}, 32 * 192e6, 32 * 200e6)
    assert unknown == {2, 6}


def test_search_reads_covers_every_target_of_the_range():
    unknown, results = search_reads(MID, 32 * 192e6, 32 * 200e6)
    assert not unknown
    every = {sar(MID, target) for target in np.linspace(32 * 192e6, 32 * 200e6, 2001)}
    assert every <= results
    assert picked_codes(results) == [1, 2, 3, 4, 5]


def test_search_reads_follows_both_branches_near_a_comparison():
    # a target 0.3 % under code 4's vpre_mid frequency can go either way at a 32-cycle count
    target = MID[4] * 0.997
    _, narrow = search_reads(MID, target, target, margin=0.0)
    _, wide = search_reads(MID, target, target)
    assert narrow == {4}
    assert {3, 4} <= wide


def test_picked_codes_stay_in_the_bank():
    assert picked_codes({6, 7}) == [6, 7]
    assert picked_codes({0}) == [0, 1]


def test_law_mid_extends_the_measured_codes_by_the_tanks_law():
    c0, cu, inductance = 400e-15, 20e-15, [1.50e-9, 1.52e-9, 1.55e-9]
    exact = {code: [1 / (2 * math.pi * math.sqrt(l * (c0 + code * cu))) for l in inductance] for code in range(8)}
    mid = law_mid({code: exact[code] for code in (2, 3, 4)}, 1)
    assert mid == pytest.approx([exact[code][1] for code in range(8)], rel=1e-9)


def test_scaled_row_takes_the_nearest_measured_shape():
    rows = {2: [6.5e9, 6.4e9, 6.2e9], 3: [6.4e9, 6.3e9, 6.15e9]}
    row = scaled_row(rows, 0, 1, 6.6e9)
    assert row[1] == pytest.approx(6.6e9)
    assert row == pytest.approx([f * 6.6 / 6.4 for f in rows[2]])
    assert scaled_row(rows, 7, 1, 6.0e9) == pytest.approx([f * 6.0 / 6.3 for f in rows[3]])


def test_law_mid_needs_two_codes():
    with pytest.raises(MeasureError):
        law_mid({3: [6.4e9, 6.2e9]}, 0)


# PRESET SETTLING

def preset_wave(tau=220e-9, start=0.35, end=0.8, t0=2e-6):
    time = np.arange(0, 4e-6, 1e-9)
    vc = np.where(time < t0, start, end + (start - end) * np.exp(-(time - t0) / tau))
    return time, vc


def test_settling_tau_recovers_the_time_constant():
    time, vc = preset_wave()
    assert settling_tau(time, vc, 2e-6, 4e-6) == pytest.approx(220e-9, rel=5e-3)


def test_settling_tau_refuses_a_step_that_did_not_happen():
    time, vc = preset_wave(start=0.8)
    with pytest.raises(MeasureError):
        settling_tau(time, vc, 2e-6, 4e-6)


def test_ready_time_is_the_last_exit_from_the_band():
    time, vc = preset_wave(tau=200e-9, start=0.0, end=0.576, t0=10e-9)
    expected = 10e-9 + 200e-9 * math.log(0.576 / READY)
    assert ready_time(time, vc, 10e-9) == pytest.approx(expected - 10e-9, abs=2e-9)


def test_ready_time_refuses_a_run_that_never_settles():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        ready_time(time, 0.1 * np.sin(2 * np.pi * 5e6 * time), 0.0)
