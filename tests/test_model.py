import copy
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import Filter, FitError, Loop, LoopParams, open_loop, open_loop_gain, settling_time  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "loop_typical.json"
VC = [0.3, 0.4, 0.5, 0.6, 0.7, 0.85]


def linear_params(gain=-300e6, sink=100e-6, source=100e-6, **changes):
    """Straight tuning lines, 1.8 % apart, and a flat pump: answers that can be worked by hand."""
    freq = [[6.4e9 * 1.018 ** (3 - code) + gain * (v - 0.575) for v in VC] for code in range(8)]
    values = dict(corner="tt", vc=list(VC), freq=freq, trim_codes=[1, 63],
                  i_sink=[sink, sink], i_source=[source, source], r1=10e3, c1=100e-12, c2=0.1e-12,
                  overlap=300e-12, div_delay=0.0, vpre=(0.35, 0.575, 0.8), vc_min=0.3, vc_max=0.85,
                  n=32)
    values.update(changes)
    return LoopParams(**values).validate()


@pytest.fixture
def typical():
    return LoopParams.load(TYPICAL)


def filter_charge(loop):
    return loop.p.c1 * loop.vz + loop.p.c2 * loop.vc


# TUNING TABLE

def test_frequency_of_a_straight_line_is_exact():
    p = linear_params(gain=-300e6)
    for vc in (0.3, 0.4321, 0.575, 0.85, 0.1, 1.1):
        assert p.frequency(3, vc) == pytest.approx(6.4e9 - 300e6 * (vc - 0.575), rel=1e-12)
        assert p.kvco(3, vc) == pytest.approx(-300e6, rel=1e-9)


def test_frequency_interpolation_is_monotone_and_keeps_the_gain_negative(typical):
    grid = np.linspace(0.0, 1.2, 1201)
    for code in range(8):
        f = np.array([typical.frequency(code, v) for v in grid])
        gain = np.array([typical.kvco(code, v) for v in grid])
        assert np.all(np.diff(f) < 0)
        assert np.all(gain < 0)
        for v, measured in zip(typical.vc, typical.freq[code]):
            assert typical.frequency(code, v) == pytest.approx(measured, rel=1e-12)

    # slope against a centred difference, and the table's own chords
    for v in (0.31, 0.45, 0.62, 0.84):
        numeric = (typical.frequency(3, v + 1e-6) - typical.frequency(3, v - 1e-6)) / 2e-6
        assert typical.kvco(3, v) == pytest.approx(numeric, rel=1e-5)
    chord = (typical.freq[3][4] - typical.freq[3][3]) / (typical.vc[4] - typical.vc[3])
    assert typical.kvco(3, 0.62) == pytest.approx(chord, rel=0.1)


def test_gain_follows_the_table_not_a_constant(typical):
    low, high = typical.kvco(3, typical.vc_min), typical.kvco(3, typical.vc_max)
    assert low < 1.5 * high < 0


def test_vc_for_inverts_frequency(typical):
    vc = typical.vc_for(3, 6.4e9)
    assert vc == pytest.approx(0.575, abs=1e-6)
    assert typical.frequency(5, typical.vc_for(5, 6.2e9)) == pytest.approx(6.2e9, rel=1e-9)
    with pytest.raises(ValueError):
        typical.vc_for(3, 7.5e9)


def test_pump_current_is_interpolated_in_order():
    p = linear_params(trim_codes=[8, 24], i_sink=[50e-6, 150e-6], i_source=[40e-6, 200e-6])
    assert p.icp(16) == pytest.approx((100e-6, 120e-6))
    assert p.icp(32) == pytest.approx((200e-6, 280e-6))
    assert p.icp(0) == pytest.approx((0.0, 0.0), abs=1e-15)
    assert p.icp(-4) == (0.0, 0.0)


def test_bank_code_out_of_range():
    p = linear_params()
    with pytest.raises(ValueError):
        p.frequency(8, 0.5)
    with pytest.raises(ValueError):
        p.kvco(1.5, 0.5)


def test_typical_case_covers_the_range(typical):
    assert typical.note
    lo, hi = typical.vc_min, typical.vc_max
    assert typical.frequency(3, lo) > 6.4e9 > typical.frequency(3, hi)
    assert any(typical.frequency(c, lo) > 6.144e9 > typical.frequency(c, hi) for c in range(8))
    for code in range(7):
        step = typical.frequency(code, 0.575) - typical.frequency(code + 1, 0.575)
        overlap = typical.frequency(code + 1, lo) - typical.frequency(code, hi)
        assert overlap > 0.2 * step


# PARAMETER CHECKS

def broken(**changes):
    data = json.loads(TYPICAL.read_text())
    data.update(changes)
    return data


def test_save_and_load_round_trip(tmp_path, typical):
    typical.save(tmp_path / "p.json")
    again = LoopParams.load(tmp_path / "p.json")
    assert again == typical
    assert again.note == typical.note


def test_lag_is_optional_and_survives_a_round_trip(tmp_path, typical):
    assert "tune_tau" not in json.loads(TYPICAL.read_text())
    assert (typical.tune_tau, typical.tune_tau_fast, typical.tune_fast_share) == (0.0, 0.0, 0.0)
    assert typical.tuning_lag() == [(1.0, 0.0)]
    lagged = LoopParams.from_dict(broken(tune_tau=5e-9, tune_tau_fast=2e-9, tune_fast_share=0.25))
    assert lagged.tuning_lag() == [(0.25, 2e-9), (0.75, 5e-9)]
    lagged.save(tmp_path / "p.json")
    assert LoopParams.load(tmp_path / "p.json") == lagged
    assert lagged != typical


def test_negative_fast_share_is_a_delayed_start(tmp_path):
    # the slow fit at the slow corner: the step response starts flat and never overshoots
    delayed = LoopParams.from_dict(broken(tune_tau=5e-9, tune_tau_fast=1.5e-9, tune_fast_share=-0.38))
    assert delayed.tuning_lag() == [(-0.38, 1.5e-9), (1.38, 5e-9)]
    t = np.linspace(0, 60e-9, 2001)
    step = 1 - sum(weight * np.exp(-t / tau) for weight, tau in delayed.tuning_lag())
    assert step[0] == pytest.approx(0, abs=1e-12)
    assert np.all(np.diff(step) >= 0) and step[-1] < 1
    delayed.save(tmp_path / "p.json")
    assert LoopParams.load(tmp_path / "p.json") == delayed


def test_fitted_arrays_are_accepted_and_saved_as_lists(tmp_path, typical):
    fitted = LoopParams(**{**typical.to_dict(), "vc": np.array(typical.vc), "freq": np.array(typical.freq),
                           "i_sink": np.array(typical.i_sink), "n": np.int64(32)})
    fitted.validate()
    fitted.save(tmp_path / "p.json")
    assert LoopParams.load(tmp_path / "p.json") == typical


@pytest.mark.parametrize("change, words", [
    (dict(r1=float("nan")), "r1"),
    (dict(c1=float("inf")), "c1"),
    (dict(r1=0.0), "r1"),
    (dict(c2=-0.6e-12), "c2"),
    (dict(overlap=-1e-12), "overlap"),
    (dict(vc=[0.3, 0.85]), "at least 3"),
    (dict(vc=[0.3, 0.3917, 0.4833, 0.575, 0.5, 0.7583, 0.85]), "ascend"),
    (dict(vc=[0.35, 0.3917, 0.4833, 0.575, 0.6667, 0.7583, 0.85]), "span"),
    (dict(i_sink=[6.23e-6, 49.81e-6, 99.62e-6, -149.42e-6, 193.01e-6, 249.04e-6, 298.85e-6, 392.24e-6]),
     "i_sink"),
    (dict(i_source=[0.0, 49.83e-6, 99.66e-6, 149.5e-6, 193.1e-6, 249.16e-6, 298.99e-6, 392.43e-6]),
     "i_source"),
    (dict(i_source=[1e-6, 2e-6]), "i_source"),
    (dict(trim_codes=[1, 8, 16, 16, 31, 40, 48, 63]), "trim_codes"),
    (dict(vpre=[0.35, 0.9, 0.8]), "vpre"),
    (dict(vpre=[0.2, 0.575, 0.8]), "vpre"),
    (dict(n=32.5), "n"),
    (dict(corner=""), "corner"),
    (dict(vc_min=0.9), "vc_max"),
    (dict(note="fine", spare=1), "unknown"),
    (dict(tune_tau=-5e-9), "tune_tau"),
    (dict(tune_tau_fast=float("nan")), "tune_tau_fast"),
    (dict(tune_fast_share=1.5), "tune_fast_share"),
    (dict(tune_fast_share=-0.1), "tune_fast_share"),
    (dict(tune_tau=5e-9, tune_tau_fast=1.5e-9, tune_fast_share=-1.2), "from -1 to 1"),
    (dict(tune_tau=5e-9, tune_tau_fast=1.5e-9, tune_fast_share=1.2), "from -1 to 1"),
    (dict(tune_tau=5e-9, tune_tau_fast=8e-9, tune_fast_share=-0.38), "below tune_tau"),
    (dict(tune_tau=5e-9, tune_tau_fast=1e-9, tune_fast_share=-0.8), "starts by falling"),
])
def test_fit_error_names_the_figure(change, words):
    with pytest.raises(FitError, match=words):
        LoopParams.from_dict(broken(**change))


def test_fit_error_on_nan_in_the_table():
    data = broken()
    data["freq"][2][4] = float("nan")
    with pytest.raises(FitError, match=r"freq\[2\]\[4\]"):
        LoopParams.from_dict(data)


@pytest.mark.parametrize("code, point", [(0, 1), (7, 6)])
def test_fit_error_on_a_gain_of_the_wrong_sign(code, point):
    data = broken()
    data["freq"][code][point] = data["freq"][code][point - 1] + 1e6
    with pytest.raises(FitError, match=f"gain of code {code}"):
        LoopParams.from_dict(data)


def test_fit_error_on_a_missing_row():
    data = broken()
    del data["freq"][7]
    with pytest.raises(FitError, match="freq"):
        LoopParams.from_dict(data)


def test_fit_error_on_a_missing_key(tmp_path):
    data = broken()
    del data["div_delay"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FitError, match="div_delay"):
        LoopParams.load(path)


def test_fit_error_on_garbled_json(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(TYPICAL.read_text()[:-40])
    with pytest.raises(FitError, match="not valid JSON"):
        LoopParams.load(path)
    path.write_text("[1, 2, 3]")
    with pytest.raises(FitError, match="object"):
        LoopParams.load(path)
    with pytest.raises(FitError, match="no_such"):
        LoopParams.load(tmp_path / "no_such.json")


def test_fit_error_on_a_text_figure():
    with pytest.raises(FitError, match="c1"):
        LoopParams.from_dict(broken(c1="13p"))


def test_loop_refuses_bad_parameters(typical):
    bad = copy.deepcopy(typical)
    bad.i_sink[2] = -1e-6
    with pytest.raises(FitError):
        Loop(bad, 200e6)
    with pytest.raises(FitError):
        open_loop(bad, 3, 0.575, 31, 200e6)


# LOOP FILTER

def test_filter_step_against_the_analytic_response():
    r1, c1, c2, current = 12e3, 13e-12, 0.6e-12, 100e-6
    flt = Filter(r1, c1, c2)
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    for t in (0.5e-9, 3e-9, 20e-9):
        vc, vz = flt.step(0.0, 0.0, current, t)
        expected = current * t / total + current * r1 * (c1 / total) ** 2 * (1 - math.exp(-t / tau))
        assert vc == pytest.approx(expected, rel=1e-12)
        assert c1 * vz + c2 * vc == pytest.approx(current * t, rel=1e-12)

    # one step or many give the same state
    vc, vz = 0.0, 0.0
    for _ in range(40):
        vc, vz = flt.step(vc, vz, current, 0.5e-9)
    assert (vc, vz) == pytest.approx(flt.step(0.0, 0.0, current, 20e-9), rel=1e-10)


def test_filter_relaxes_to_the_charge_average():
    flt = Filter(12e3, 13e-12, 0.6e-12)
    tau = flt.tau
    vc, vz = flt.step(0.8, 0.5, 0.0, tau)
    settled = (13e-12 * 0.5 + 0.6e-12 * 0.8) / 13.6e-12
    assert vc - vz == pytest.approx(0.3 * math.exp(-1), rel=1e-12)
    assert vc == pytest.approx(settled + 13e-12 / 13.6e-12 * 0.3 * math.exp(-1), rel=1e-12)


def test_filter_mean_against_a_fine_average():
    flt = Filter(12e3, 13e-12, 0.6e-12)
    dt = 4e-9
    times = np.linspace(0, dt, 20001)
    levels = np.array([flt.step(0.6, 0.55, -150e-6, t)[0] for t in times])
    average = np.sum((levels[1:] + levels[:-1]) / 2) / (times.size - 1)
    assert flt.mean(0.6, 0.55, -150e-6, dt) == pytest.approx(average, rel=1e-7)


# PFD AND PUMP

@pytest.mark.parametrize("sink, source", [(200e-6, 100e-6), (100e-6, 200e-6)])
@pytest.mark.parametrize("offset", [100e-12, -100e-12])
def test_pump_charge_of_one_comparison(sink, source, offset):
    p = linear_params(sink=sink, source=source, div_delay=1e-9)
    loop = Loop(p, 200e6, bank=3, trim=31, vc=0.575, fb_offset=offset)
    before = filter_charge(loop)
    if offset < 0:
        # DN has been on since the early edge
        before -= source * -offset
    cycle = loop.cycle()

    assert cycle.error == pytest.approx(offset, abs=1e-15)
    if offset > 0:
        expected = -sink * (offset + p.overlap) + source * p.overlap
    else:
        expected = source * (-offset + p.overlap) - sink * p.overlap
    assert filter_charge(loop) - before == pytest.approx(expected, rel=1e-9)


def test_late_feedback_lowers_vc_and_early_raises_it(typical):
    vc = typical.vc_for(3, 6.4e9)
    late = Loop(typical, 200e6, bank=3, trim=31, vc=vc, fb_offset=80e-12)
    early = Loop(typical, 200e6, bank=3, trim=31, vc=vc, fb_offset=-80e-12)
    assert late.cycle().vc < vc - 1e-3
    assert early.cycle().vc > vc + 1e-3


@pytest.mark.parametrize("offset, flagged", [(150e-12, False), (-150e-12, False),
                                             (250e-12, True), (-250e-12, True)])
def test_ph_err_window(typical, offset, flagged):
    vc = typical.vc_for(3, 6.4e9)
    loop = Loop(typical, 200e6, bank=3, trim=31, vc=vc, fb_offset=offset)
    assert loop.cycle().ph_err is flagged


def test_disabled_pfd_puts_no_charge_but_edges_go_on(typical):
    loop = Loop(typical, 196e6, bank=3, trim=31, vc=0.6)
    loop.loop_en = False
    for _ in range(20):
        loop.cycle()
    before = filter_charge(loop)
    cycles = 1000
    edges = 0
    for _ in range(cycles):
        c = loop.cycle()
        edges += len(c.fb_edges)
        assert c.error is None and c.ph_err
    assert filter_charge(loop) == pytest.approx(before, rel=1e-12)
    expected = cycles * typical.frequency(3, 0.6) / (typical.n * 196e6)
    assert abs(edges - expected) <= 1


def test_preset_holds_vc_and_the_c1_node(typical):
    typical = dataclasses.replace(typical, preset_tau=(0.0, 0.0, 0.0))
    loop = Loop(typical, 200e6, bank=3, trim=31, vc=0.6, fb_offset=2e-9)
    loop.preset = "hi"
    for _ in range(5):
        c = loop.cycle()
        assert c.vc == typical.vpre[2]
    assert loop.vz == typical.vpre[2]
    loop.preset = "lo"
    assert loop.cycle().vc == typical.vpre[0]
    loop.preset = "low"
    with pytest.raises(ValueError):
        loop.cycle()


def test_edges_at_a_constant_frequency_fall_on_the_period():
    p = linear_params()
    loop = Loop(p, 200e6, bank=3, trim=31, vc=0.575)
    loop.preset = "mid"
    times = []
    for _ in range(40):
        times += loop.cycle().fb_edges
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, p.n / 6.4e9), rel=1e-9)


def test_vc_is_sampled_one_nanosecond_before_the_next_edge():
    p = linear_params(r1=12e3, c1=13e-12, c2=0.6e-12)
    loop = Loop(p, 200e6, bank=3, trim=31, vc=0.575, fb_offset=100e-12)
    sample = loop.cycle().vc
    charge = filter_charge(loop)
    vz = (charge - p.c2 * sample) / p.c1
    assert abs(sample - loop.vc) > 1e-4
    assert Filter(p.r1, p.c1, p.c2).step(sample, vz, 0.0, 1e-9) == pytest.approx((loop.vc, loop.vz), rel=1e-9)


def test_bank_change_keeps_the_tank_phase(typical):
    loop = Loop(typical, 200e6, bank=3, trim=31, vc=0.575)
    loop.preset, loop.loop_en = "mid", False
    edges = []
    for k in range(60):
        loop.bank = 3 if k < 30 else 4
        edges += loop.cycle().fb_edges
    gaps = np.diff(edges)
    before = typical.n / typical.frequency(3, 0.575)
    after = typical.n / typical.frequency(4, 0.575)
    assert gaps[5] == pytest.approx(before, rel=1e-9)
    assert gaps[-1] == pytest.approx(after, rel=1e-9)
    assert np.all((gaps >= before * (1 - 1e-9)) & (gaps <= after * (1 + 1e-9)))


# CLOSED LOOP

def test_loop_locks_from_a_phase_step(typical):
    vc = typical.vc_for(3, 6.4e9)
    loop = Loop(typical, 200e6, bank=3, trim=31, vc=vc, fb_offset=150e-12)
    run = loop.run(400)
    assert run.error[0] == pytest.approx(150e-12, abs=1e-15)
    assert abs(run.error[-1]) < 1e-12
    assert run.vc[-1] == pytest.approx(vc, abs=1e-3)
    assert not run.ph_err[-100:].any()
    assert 0.2e-6 < settling_time(run.t_ref, run.error) < 1e-6


def test_loop_follows_the_sampled_linear_loop(typical):
    """The event model against the impulse response behind open_loop_gain, on a small step."""
    fref, step = 200e6, 20e-12
    period = 1 / fref
    vc = typical.vc_for(3, typical.n * fref)
    current = np.mean(typical.icp(31))
    gain = abs(typical.kvco(3, vc))
    total = typical.c1 + typical.c2
    tau_z = typical.r1 * typical.c1
    tau_p = tau_z * typical.c2 / total
    cycles = 300

    t = np.arange(cycles) * period - typical.div_delay
    t_pos = np.maximum(t, 0)
    h = np.where(t > 0, period * current * gain / (typical.n * total)
                 * (t_pos + tau_z - tau_p + (tau_p - tau_z) * np.exp(-t_pos / tau_p)), 0.0)
    linear = np.zeros(cycles)
    for k in range(cycles):
        linear[k] = step - np.dot(h[k:0:-1], linear[:k])

    run = Loop(typical, fref, bank=3, trim=31, vc=vc, fb_offset=step).run(cycles)
    assert np.max(np.abs(run.error - linear)) < 0.03 * step


def impulse_phase(p, parts, t, dt=2e-12):
    """Feedback phase per unit charge, by direct integration of vc through the lag on a fine grid."""
    total = p.c1 + p.c2
    tau_z = p.r1 * p.c1
    tau_p = tau_z * p.c2 / total
    grid = np.arange(0.0, t.max() + 2 * dt, dt)
    vc = (1 + (tau_z / tau_p - 1) * np.exp(-grid / tau_p)) / total
    tuned = np.zeros_like(grid)
    for weight, tau in parts:
        # exact update for vc linear over each fine step
        decay = math.exp(-dt / tau)
        x, state = np.empty_like(grid), 0.0
        a = 1 - tau / dt * (1 - decay)
        for k in range(grid.size):
            x[k] = state
            if k + 1 < grid.size:
                state = state * decay + vc[k] * (1 - decay - a) + vc[k + 1] * a
        tuned += weight * x
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (tuned[1:] + tuned[:-1]) * dt)])
    return np.interp(t, grid, phase)


@pytest.mark.parametrize("fast, share", [(2.3e-9, 0.2), (None, 0.2), (1.5e-9, -0.38)])
def test_loop_with_a_lag_follows_the_sampled_linear_loop(typical, fast, share):
    """The lagged event model against a linear loop whose impulse response is integrated numerically."""
    # None places the fast part on the filter's own pole; a negative share is a delayed start
    p = copy.deepcopy(typical)
    if fast is None:
        fast = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)
    p.tune_tau, p.tune_tau_fast, p.tune_fast_share = 5e-9, fast, share
    fref, step = 200e6, 20e-12
    period = 1 / fref
    vc = p.vc_for(3, p.n * fref)
    current = np.mean(p.icp(31))
    gain = abs(p.kvco(3, vc))
    cycles = 200

    t = np.arange(cycles) * period - p.div_delay
    h = np.where(t > 0, period * current * gain / p.n * impulse_phase(p, p.tuning_lag(), np.maximum(t, 0)), 0.0)
    linear = np.zeros(cycles)
    for k in range(cycles):
        linear[k] = step - np.dot(h[k:0:-1], linear[:k])

    run = Loop(p, fref, bank=3, trim=31, vc=vc, fb_offset=step).run(cycles)
    assert np.max(np.abs(run.error - linear)) < 0.03 * step

    # the same loop without the lag rings differently by far more than that
    static = Loop(typical, fref, bank=3, trim=31, vc=vc, fb_offset=step).run(cycles)
    assert np.max(np.abs(static.error - linear)) > 0.1 * step


def preset_step(p, cycles=40):
    """Hold mid long enough to settle, then step the preset to hi with the loop open."""
    loop = Loop(p, 200e6, bank=3, trim=31, vc=p.vpre[1])
    loop.preset, loop.loop_en = "mid", False
    for _ in range(20):
        loop.cycle()
    start, phase = loop.time, loop._to_go
    loop.preset = "hi"
    rows = [loop.cycle() for _ in range(cycles)]
    return start, phase, rows


@pytest.mark.parametrize("tau", [5e-9, 20e-9])
def test_tank_follows_a_preset_step_through_the_lag(tau):
    """Straight tuning, so the tank phase after a step of vc is known in closed form."""
    p = linear_params(tune_tau=tau)
    start, phase, rows = preset_step(p)
    edges = [edge for row in rows for edge in row.fb_edges]
    f_old, f_new = p.frequency(3, p.vpre[1]), p.frequency(3, p.vpre[2])

    def cycles_after(t):
        return f_new * t - (f_new - f_old) * tau * (-math.expm1(-t / tau))

    reached = [cycles_after(edge - start) for edge in edges]
    assert reached == pytest.approx(phase + p.n * np.arange(len(edges)), abs=1e-6)


def test_preset_settles_through_the_ladder():
    p = linear_params(preset_tau=(100e-9, 150e-9, 120e-9))
    start, _, rows = preset_step(p)
    low, high = p.vpre[1], p.vpre[2]
    for row in rows:
        left = math.exp(-(row.t_ref + 5e-9 - 1e-9 - start) / 120e-9)
        assert row.vc == pytest.approx(high + (low - high) * left, abs=1e-9)


def test_preset_joins_vc_and_the_c1_node_by_their_charge():
    p = linear_params(preset_tau=(100e-9, 150e-9, 120e-9), c1=3e-12, c2=1e-12)
    loop = Loop(p, 200e6, bank=3, trim=31, vc=0.6)
    loop.vz = 0.4
    loop.preset = "hi"
    loop._apply_settings()
    assert loop.vc == loop.vz == pytest.approx(0.45)


@pytest.mark.parametrize("lag", [0.0, 5e-9])
def test_tank_follows_the_ladder_through_the_lag(lag):
    """Straight tuning, so the tank phase while vc settles to the new preset is known in closed form."""
    b = 120e-9
    p = linear_params(preset_tau=(100e-9, 150e-9, b), tune_tau=lag)
    start, phase, rows = preset_step(p)
    f_old, f_new = p.frequency(3, p.vpre[1]), p.frequency(3, p.vpre[2])

    def cycles_after(t):
        settled = b * b * -math.expm1(-t / b)
        if lag:
            settled -= lag * lag * -math.expm1(-t / lag)
        return f_new * t - (f_new - f_old) * settled / (b - lag)

    edges = [edge for row in rows for edge in row.fb_edges]
    reached = [cycles_after(edge - start) for edge in edges]
    assert reached == pytest.approx(phase + p.n * np.arange(len(edges)), abs=1e-6)


def test_loop_acquires_after_a_preset_release(typical):
    fref = 198e6
    target = typical.vc_for(3, typical.n * fref)
    loop = Loop(typical, fref, bank=3, trim=31)
    loop.preset, loop.loop_en = "mid", False
    for _ in range(100):
        loop.cycle()
    loop.preset, loop.loop_en = None, True
    run = loop.run(1500)
    assert run.ph_err[:5].any()
    assert not run.ph_err[-200:].any()
    assert run.vc[-1] == pytest.approx(target, abs=1e-3)


@pytest.mark.parametrize("fref, rail", [(210e6, 0.0), (190e6, 1.2)])
def test_unreachable_target_parks_vc_at_a_rail(typical, fref, rail):
    # The band cannot reach 32 fref, so the PFD slips cycles and the pump runs into its rail
    loop = Loop(typical, fref, bank=3, trim=31)
    run = loop.run(3000)
    assert np.all(run.vc >= 0.0) and np.all(run.vc <= typical.vdd)
    assert loop.vc == pytest.approx(rail, abs=0.02)
    assert loop.vz == pytest.approx(rail, abs=0.02)
    assert run.ph_err[-500:].mean() > 0.5
    assert all(len(loop.cycle().fb_edges) in (1, 2) for _ in range(20))


def test_bad_settings(typical):
    loop = Loop(typical, 200e6)
    loop.bank = 9
    with pytest.raises(ValueError):
        loop.cycle()
    with pytest.raises(ValueError):
        Loop(typical, -1.0)


# OPEN LOOP

def continuous_margin(fc, p):
    omega = 2 * math.pi * fc
    tau_z = p.r1 * p.c1
    tau_p = tau_z * p.c2 / (p.c1 + p.c2)
    return 90 - math.degrees(math.atan(1 / (omega * tau_z)) + math.atan(omega * tau_p))


def test_open_loop_crossover_by_hand():
    p = linear_params()
    fc, pm = open_loop(p, 3, 0.575, 31, 10e9)
    hand = 100e-6 * 10e3 * 300e6 / (2 * math.pi * 32)
    assert fc == pytest.approx(hand, rel=0.02)
    assert pm == pytest.approx(continuous_margin(hand, p), abs=0.2)


def test_open_loop_delay_costs_margin():
    fc, pm = open_loop(linear_params(), 3, 0.575, 31, 10e9)
    _, pm_late = open_loop(linear_params(div_delay=1e-9), 3, 0.575, 31, 10e9)
    assert pm - pm_late == pytest.approx(360 * fc * 1e-9, rel=0.1)


def test_pump_delay_costs_margin_as_a_loop_delay():
    """The PFD and pump add to the divider's delay: the margin falls by 360 fc delay.

    The filter is the project's and the tuning input lags by 5 ns, so the response to a charge
    outlasts the 5.1 ns reference period. (Where it settles well within a period, the samples hardly
    see a delay shorter than the period, and the sampled margin falls by much less.)
    """
    filter_and_lag = dict(r1=30e3, c1=5e-12, c2=0.3e-12, tune_tau=5e-9, div_delay=0.6e-9)
    fc, pm = open_loop(linear_params(**filter_and_lag), 3, 0.575, 31, 196e6)
    fc_late, pm_late = open_loop(linear_params(pump_delay=0.5e-9, **filter_and_lag), 3, 0.575, 31, 196e6)
    assert 3e6 < fc < 5e6
    assert fc_late == pytest.approx(fc, rel=0.01)
    assert pm - pm_late == pytest.approx(360 * fc * 0.5e-9, rel=0.05)
    whole = dict(filter_and_lag, div_delay=1.1e-9)
    assert open_loop(linear_params(**whole), 3, 0.575, 31, 196e6)[1] == pytest.approx(pm_late, abs=1e-9)


def test_pump_delay_delays_the_event_loop_like_the_divider():
    split = Loop(linear_params(div_delay=0.6e-9, pump_delay=0.5e-9), 196e6, bank=3, trim=31, fb_offset=100e-12).run(60)
    whole = Loop(linear_params(div_delay=1.1e-9), 196e6, bank=3, trim=31, fb_offset=100e-12).run(60)
    assert np.allclose(split.error, whole.error, atol=1e-15)


def test_pump_delay_is_saved_and_refused_when_negative(tmp_path):
    p = linear_params(pump_delay=0.4e-9)
    p.save(tmp_path / "p.json")
    assert LoopParams.load(tmp_path / "p.json").pump_delay == pytest.approx(0.4e-9)
    with pytest.raises(FitError, match="pump_delay"):
        linear_params(pump_delay=-1e-12)


def test_open_loop_sampling_costs_less_than_half_a_period():
    p = linear_params()
    fc, pm_continuous = open_loop(p, 3, 0.575, 31, 10e9)
    _, pm_sampled = open_loop(p, 3, 0.575, 31, 200e6)
    half_period = 360 * fc * 0.5 / 200e6
    assert pm_continuous - half_period < pm_sampled < pm_continuous - 0.2 * half_period


def test_open_loop_uses_the_mean_pump_current():
    fc_flat, _ = open_loop(linear_params(sink=100e-6, source=100e-6), 3, 0.575, 31, 1e9)
    fc_a, _ = open_loop(linear_params(sink=150e-6, source=50e-6), 3, 0.575, 31, 1e9)
    fc_b, _ = open_loop(linear_params(sink=50e-6, source=150e-6), 3, 0.575, 31, 1e9)
    fc_double, _ = open_loop(linear_params(sink=200e-6, source=200e-6), 3, 0.575, 31, 1e9)
    assert fc_a == pytest.approx(fc_flat, rel=1e-9)
    assert fc_b == pytest.approx(fc_flat, rel=1e-9)
    assert fc_double / fc_flat == pytest.approx(2, rel=0.03)


@pytest.mark.parametrize("vc", [0.3, 0.85])
def test_open_loop_uses_the_local_gain(typical, vc):
    straight = copy.deepcopy(typical)
    slope = typical.kvco(3, vc)
    straight.freq[3] = [typical.frequency(3, vc) + slope * (v - vc) for v in typical.vc]
    assert open_loop(typical, 3, vc, 31, 200e6) == pytest.approx(open_loop(straight, 3, vc, 31, 200e6),
                                                                 rel=1e-6)
    secant = copy.deepcopy(typical)
    chord = (typical.freq[3][-1] - typical.freq[3][0]) / (typical.vc[-1] - typical.vc[0])
    secant.freq[3] = [typical.frequency(3, vc) + chord * (v - vc) for v in typical.vc]
    assert open_loop(secant, 3, vc, 31, 200e6)[0] != pytest.approx(open_loop(typical, 3, vc, 31, 200e6)[0],
                                                                   rel=0.1)


def test_open_loop_gain_against_the_alias_sum(typical):
    # A single part with no time constant is the static tuning
    for f in (2e5, 3e6, 40e6):
        expected = lagged_alias_sum(typical, 0.575, 200e6, f, [(1.0, 0.0)])
        assert open_loop_gain(typical, 3, 0.575, 31, 200e6, [f])[0] == pytest.approx(expected, rel=1e-6)


def lagged_alias_sum(p, vc, fref, f, parts):
    current = np.mean(p.icp(31))
    gain = abs(p.kvco(3, vc))
    total = p.c1 + p.c2
    tau_z = p.r1 * p.c1
    tau_p = tau_z * p.c2 / total
    k = np.arange(-200000, 200001)
    s = 2j * np.pi * (f + k * fref)
    lag = sum(weight / (1 + s * tau) for weight, tau in parts)
    return (current * gain * (1 + s * tau_z) * np.exp(-s * p.div_delay) * lag
            / (p.n * total * s ** 2 * (1 + s * tau_p))).sum()


@pytest.mark.parametrize("fast, share", [(2.3e-9, 0.03), (0.0, 0.5), (None, 0.4), (1.5e-9, -0.38)])
def test_lagged_gain_against_the_alias_sum(typical, fast, share):
    # None places the fast part on the filter's own pole, the double-pole case
    p = copy.deepcopy(typical)
    if fast is None:
        fast = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)
    p.tune_tau, p.tune_tau_fast, p.tune_fast_share = 5e-9, fast, share
    for f in (2e5, 3e6, 40e6):
        expected = lagged_alias_sum(p, 0.575, 200e6, f, [(share, fast), (1 - share, 5e-9)])
        assert open_loop_gain(p, 3, 0.575, 31, 200e6, [f])[0] == pytest.approx(expected, rel=1e-6)


def test_zero_lag_gives_the_static_gain_exactly(typical):
    fref = 200e6
    period = 1 / fref
    current = np.mean(typical.icp(31))
    gain = abs(typical.kvco(3, 0.575))
    total = typical.c1 + typical.c2
    tau_z = typical.r1 * typical.c1
    tau_p = typical.r1 * typical.c1 * typical.c2 / total
    f = np.array([2e5, 3e6, 40e6])
    first = math.floor(typical.div_delay / period) + 1
    t0 = first * period - typical.div_delay
    zinv = np.exp(-2j * np.pi * f * period)
    ramp = (t0 + tau_z - tau_p) / (1 - zinv) + period * zinv / (1 - zinv) ** 2
    pole = (tau_p - tau_z) * math.exp(-t0 / tau_p) / (1 - math.exp(-period / tau_p) * zinv)
    static = period * current * gain / (typical.n * total) * zinv ** first * (ramp + pole)

    for share in (0.0, 1.0):
        p = copy.deepcopy(typical)
        p.tune_tau_fast, p.tune_fast_share = 3e-9 * (1 - share), share
        assert np.array_equal(open_loop_gain(p, 3, 0.575, 31, fref, f), static)
    assert np.array_equal(open_loop_gain(typical, 3, 0.575, 31, fref, f), static)


def test_lag_pole_takes_its_phase_at_crossover():
    # A fast reference makes the loop nearly continuous, so the pole's own phase is atan(w tau).
    p = linear_params()
    fc, _ = open_loop(p, 3, 0.575, 31, 10e9)
    tau = 1 / (2 * math.pi * fc)
    lagged = linear_params(tune_tau=tau)
    fc_lag, pm_lag = open_loop(lagged, 3, 0.575, 31, 10e9)
    static = open_loop_gain(p, 3, 0.575, 31, 10e9, [fc_lag])[0]
    pm_static_there = 180 + math.degrees(np.angle(static))
    assert pm_static_there - pm_lag == pytest.approx(math.degrees(math.atan(2 * math.pi * fc_lag * tau)), abs=0.05)
    assert abs(static) * math.cos(math.atan(2 * math.pi * fc_lag * tau)) == pytest.approx(1, rel=1e-3)
    assert fc_lag < fc

    # at fc itself the pole takes exactly 45 degrees and 3 dB
    ratio = (open_loop_gain(lagged, 3, 0.575, 31, 10e9, [fc])[0] / open_loop_gain(p, 3, 0.575, 31, 10e9, [fc])[0])
    assert math.degrees(np.angle(ratio)) == pytest.approx(-45, abs=0.05)
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_open_loop_of_the_typical_case(typical):
    fc, pm = open_loop(typical, 3, typical.vc_for(3, 6.4e9), 31, 200e6)
    hand = np.mean(typical.icp(31)) * typical.r1 * abs(typical.kvco(3, 0.575)) / (2 * math.pi * 32)
    assert fc == pytest.approx(hand, rel=0.1)
    assert 50 < pm < 75


@pytest.mark.parametrize("current", [1e-15, 1.0])
def test_open_loop_without_a_crossing(current):
    p = linear_params(sink=current, source=current)
    fc, pm = open_loop(p, 3, 0.575, 31, 200e6)
    assert math.isnan(fc) and math.isnan(pm)


def test_open_loop_gain_refuses_offsets_past_nyquist(typical):
    with pytest.raises(ValueError):
        open_loop_gain(typical, 3, 0.575, 31, 200e6, [1e6, 150e6])


# SETTLING TIME

def test_settling_time_of_an_exponential():
    t = np.arange(2000) * 5e-9
    tau = 100e-9
    error = 150e-12 * np.exp(-t / tau) + 2e-12
    assert settling_time(t + 1e-6, error) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settling_time_takes_the_last_exit_on_either_side():
    t = np.arange(2000) * 5e-9
    ring = 100e-12 * np.exp(-t / 200e-9) * np.cos(2 * np.pi * t / 400e-9)
    for sign in (1, -1):
        settled = settling_time(t, sign * ring)
        after = t >= settled + 5e-9
        assert np.all(np.abs(ring[after]) <= 2e-12 + 1e-15)
        assert np.abs(ring[t < settled]).max() > 2e-12
        assert 0.6e-6 < settled < 0.8e-6


def test_settling_time_refuses_bad_records():
    t = np.arange(100) * 5e-9
    with pytest.raises(ValueError):
        settling_time(t, np.linspace(1, 0, 99))
    with pytest.raises(ValueError):
        settling_time(t, np.where(t > 1e-7, np.nan, 1.0))
    with pytest.raises(ValueError):
        settling_time(t[:20], np.ones(20))
    with pytest.raises(ValueError, match="never settles"):
        settling_time(t, np.linspace(1, 0, 100))
    with pytest.raises(ValueError, match="no step"):
        settling_time(t, np.zeros(100))


# TRIM RULE OF THE LOGIC

def test_trim_rule_reads_the_package_and_sets_the_code_of_the_secant():
    from model.trim import lock_position, package_list, package_value, pump_code
    ratio = package_list("GAIN_RATIO")
    assert len(ratio) == 18 and ratio[8] == 35
    trim, k = package_value("TRIM_RESET"), package_value("TRIM_K")
    # target in the eighth sixteenth: the code of the secant scaled by that position's ratio
    f_lo, f_hi = 6.30e9, 6.18e9
    target = f_lo - 7.5 / 16 * (f_lo - f_hi)
    assert lock_position(f_lo, f_hi, target) == 8
    expected = round(trim / (8 * k * (f_lo - f_hi) / target * 35 / 32))
    assert pump_code(f_lo, f_hi, target) == min(max(expected, package_value("PUMP_CODE_MIN")),
                                                 package_value("PUMP_CODE_MAX"))
    assert lock_position(f_lo, f_hi, f_lo + 1e6) == 0
    assert lock_position(f_lo, f_hi, f_hi - 1e6) == 17


def test_trim_rule_clamps_to_the_pump_codes():
    from model.trim import package_value, pump_code
    # a flat curve needs more current than the pump has, a steep one less than its least code
    assert pump_code(6.30e9, 6.29e9, 6.295e9) == package_value("PUMP_CODE_MAX")
    assert pump_code(6.30e9, 5.0e9, 5.65e9, trim=40) == package_value("PUMP_CODE_MIN")
