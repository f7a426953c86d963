import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loop_blocks import (TRIM_CODES, divider_delay_from, fit_filter, pump_table, settled_frequency,  # noqa: E402
                         settled_tuning, shaped_frequency, stage_delay)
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


@pytest.mark.parametrize("step", [60e6, -60e6])
def test_held_shape_extrapolates_a_short_window(step):
    crossings = drifting_crossings(6.3e9, step, 5e-9, 4e-9)
    settled = shaped_frequency(crossings, 0.5e-9, 4e-9, (1e-9, 5e-9, 0.0))
    assert settled == pytest.approx(6.3e9, rel=1e-5)
    assert abs(shaped_frequency(crossings, 0.5e-9, 4e-9, (1e-9, 10e-9, 0.0)) - 6.3e9) > 5e6


def test_stepped_run_takes_the_shape_from_its_last_window():
    first = drifting_crossings(6.4e9, 10e6, 3e-9, 8e-9)
    later = drifting_crossings(6.3e9, 50e6, 5e-9, 30e-9) + 8e-9
    crossings = np.concatenate([first, later[later > first[-1] + 1e-10]])
    freq, (_, slow, _) = settled_tuning(crossings, [(1e-9, 8e-9), (9e-9, 13e-9), (9e-9, 30e-9)])
    assert freq[1] == pytest.approx(6.3e9, rel=2e-5)
    assert slow == pytest.approx(5e-9, rel=0.25)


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
