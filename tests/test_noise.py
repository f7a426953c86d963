import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402

F_OUT = 6.4e9
N = 32
ICP = 200e-6
KVCO = -300e6
R1, C1, C2 = 12e3, 13e-12, 0.6e-12


def charge_pump_gain(f):
    """Continuous-time open-loop gain of a type-2 loop built from the same filter."""
    s = 2j * math.pi * f
    return ICP * noise.filter_impedance(f, R1, C1, C2) * abs(KVCO) / (N * s)


def spectra(f, gain, vco=0.0, pump=0.0, edges=0.0, tuning=0.0):
    ones = np.ones_like(f)
    return noise.output_spectra(f, gain, F_OUT, KVCO, R1, C1, C2, 27.0, vco * ones, pump * ones,
                                edges * ones, tuning * ones)


# INTEGRATION

def test_flat_floor_integrates_to_hand_figure():
    f = noise.offsets()
    # 1e-14 rad^2/Hz over 10 kHz to 40 MHz is 6.32e-4 rad, 15.73 fs at 6.4 GHz
    assert noise.jitter(f, np.full_like(f, 1e-14), F_OUT) == pytest.approx(15.726e-15, rel=1e-3)


def test_power_law_is_exact():
    f = noise.offsets(points=7)
    a = 3e-3
    assert noise.integrate(f, a / f ** 2) == pytest.approx(a * (1 / 10e3 - 1 / 40e6), rel=1e-9)
    assert noise.integrate(f, a / f) == pytest.approx(a * math.log(4000), rel=1e-9)


def test_dbc_is_half_the_phase_density():
    assert noise.dbc(2e-11) == pytest.approx(-110.0, abs=1e-9)


@pytest.mark.parametrize("f, s", [
    ([1e4, 1e5, 1e6], [1e-12, float("nan"), 1e-12]),
    ([1e6, 1e5, 1e4], [1e-12, 1e-12, 1e-12]),
    ([1e4, 1e5, 1e6], [1e-12, -1e-12, 1e-12]),
    ([1e4, 1e5, 1e6], [1e-12, 1e-12]),
    ([1e4], [1e-12]),
])
def test_bad_spectrum_is_refused(f, s):
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, s)


def test_non_numeric_spectrum_is_refused():
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.integrate(["a", "b"], [1, 2])


# OSCILLATOR

PHASE = 2 * math.pi * np.arange(64) / 64


def test_sine_isf_gives_textbook_figure():
    q_max = 1e-12
    flat = np.full((4, 64), 1e-22)
    s_phi = noise.oscillator_psd(1e6, np.sin(PHASE) / q_max, flat, 1e-22, 1e-15)
    # Gamma_rms^2 = 1/2, so L = 0.5 * 1e-22 / (2 * 1e-24 * (2 pi 1 MHz)^2) = -121.98 dBc/Hz, and a
    # sine has no dc part to convert the flicker
    assert noise.dbc(s_phi) == pytest.approx(-121.984, abs=0.01)


def test_isf_dc_part_sets_flicker_upconversion():
    h = (0.3 + np.sin(PHASE)) / 1e-12
    s_phi = noise.oscillator_psd(np.array([1e4, 1e6]), h, np.zeros((3, 64)), 0.0, 1e-15)
    expected = (0.3e12) ** 2 * 1e-15 / np.array([1e4, 1e6]) / (2 * math.pi * np.array([1e4, 1e6])) ** 2
    assert s_phi == pytest.approx(expected, rel=1e-9)


def test_cyclostationary_weight_follows_the_sensitive_phase():
    # with every harmonic present the weight is the cycle mean of h^2 times the density
    h = np.sin(PHASE)
    omega = 2 * math.pi * 1e6

    def weight(density):
        rows = np.tile(density, (31, 1))
        return noise.oscillator_psd(1e6, h, rows, density, 0.0) * omega ** 2

    assert weight(np.sin(PHASE) ** 2) == pytest.approx(3 / 8, rel=1e-3)
    assert weight(np.cos(PHASE) ** 2) == pytest.approx(1 / 8, rel=1e-3)


def test_isf_refuses_short_or_negative_input():
    with pytest.raises(noise.NoiseError):
        noise.oscillator_psd(1e6, [1.0, 2.0], [[1e-22, 1e-22]], 0.0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_psd(1e6, np.ones(8), -np.ones((1, 8)), 0.0, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_psd(1e6, np.ones(8), np.ones((1, 7)), 0.0, 0.0)


# LOOP TRANSFERS

def test_oscillator_is_high_passed():
    f = np.array([10e3, 400e6])
    out = spectra(f, charge_pump_gain(f), vco=1.0)["oscillator"]
    assert out[0] < 1e-4
    assert out[1] == pytest.approx(1.0, rel=0.01)


def test_edges_are_low_passed_and_scaled_to_the_output():
    f = np.array([10e3, 4e9])
    out = spectra(f, charge_pump_gain(f), edges=1e-30)["edges"]
    assert out[0] == pytest.approx((2 * math.pi * F_OUT) ** 2 * 1e-30, rel=0.01)
    assert out[1] < 1e-3 * out[0]


def test_pump_inside_the_band_is_divided_by_its_gain():
    f = np.array([10e3])
    out = spectra(f, charge_pump_gain(f), pump=1e-22)["pump"]
    assert out[0] == pytest.approx((2 * math.pi * N / ICP) ** 2 * 1e-22, rel=0.01)


def test_resistor_open_loop_hand_figure():
    f = np.array([1e3])
    out = spectra(f, np.zeros(1, dtype=complex))["resistor"]
    # 4kTR of 12 kOhm at 27 C through C1/(C1+C2) and 2 pi |K| / (2 pi f)
    expected = 4 * 1.380649e-23 * 300.15 * R1 * (C1 / (C1 + C2)) ** 2 * (abs(KVCO) / 1e3) ** 2
    assert out[0] == pytest.approx(expected, rel=1e-3)


def test_tuning_open_loop_is_frequency_noise_through_the_gain():
    f = np.array([1e5])
    out = spectra(f, np.zeros(1, dtype=complex), tuning=1e-14)["tuning"]
    # 100 nV/rtHz at vc is |K| * 1e-7 Hz/rtHz of frequency noise, (K * 1e-7 / f)^2 of phase
    assert out[0] == pytest.approx((abs(KVCO) * 1e-7 / 1e5) ** 2, rel=1e-9)


def test_tuning_inside_the_band_is_held_down_by_the_loop():
    f = np.array([10e3])
    held = spectra(f, charge_pump_gain(f), tuning=1e-14)["tuning"]
    free = spectra(f, np.zeros(1, dtype=complex), tuning=1e-14)["tuning"]
    assert held[0] == pytest.approx(free[0] / abs(1 + charge_pump_gain(f)[0]) ** 2, rel=1e-9)
    assert held[0] < 1e-3 * free[0]


def test_tuning_density_refers_the_gates_back_by_the_low_frequency_gain():
    f = np.array([1e3, 1e6, 1e8])
    output = np.array([1e-6, 4e-8, 2e-9])
    referred = np.array([5e-6, 2e-7, 2e-7])      # gain 0.2, then falling with the path's lag
    density, gain = noise_blocks.tuning_density(f, output, referred)
    assert gain == pytest.approx(0.2)
    assert density(np.array([1e6]))[0] == pytest.approx((4e-8 / 0.2) ** 2, rel=1e-9)
    with pytest.raises(noise_blocks.NoiseBenchError):
        noise_blocks.tuning_density(f, output, output * 1e4)


def test_edge_density_integrates_back_to_sigma():
    fref = 200e6
    f = np.array([1.0, fref / 2])
    density = noise.edge_density(1e-12, fref)
    assert math.sqrt(noise.integrate(f, np.full(2, density))) == pytest.approx(1e-12, rel=1e-6)


def test_gain_of_wrong_length_is_refused():
    f = np.array([1e4, 1e5])
    with pytest.raises(noise.NoiseError):
        spectra(f, np.ones(3, dtype=complex))


def test_loop_jitter_sums_the_sources():
    params = SimpleNamespace(n=N, r1=R1, c1=C1, c2=C2, kvco=lambda code, vc: KVCO)
    fref = F_OUT / N
    stub = lambda p, code, vc, trim, fref, f: charge_pump_gain(f)  # noqa: E731
    f, out, figures = noise.loop_jitter(params, 3, 0.5, 20, fref, 27.0, lambda f: 1e-3 / f ** 2,
                                        lambda f: np.full_like(f, 1e-22), 0.3e-12,
                                        lambda f: np.full_like(f, 1e-14), open_loop_gain=stub)
    parts = [figures[name] for name in ("oscillator", "pump", "edges", "resistor", "tuning")]
    assert figures["total"] == pytest.approx(math.sqrt(sum(x * x for x in parts)), rel=1e-6)
    assert 0 < figures["edges"] <= 0.3e-12 * 1.3


# BENCH MEASUREMENTS

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_blocks  # noqa: E402

F_TANK = 6.3e9


def kicked_wave(kick_times, steps, drift=6e14, stop=None):
    """Sine at F_TANK with a frequency ramp (Hz/s) and a phase step (rad) at each kick time."""
    stop = stop or kick_times[-1] + 1.2e-9
    t = np.arange(0, stop, 2e-12)
    theta = 2 * math.pi * (F_TANK * t + 0.5 * drift * t ** 2)
    for at, step in zip(kick_times, steps):
        theta += np.where(t > at, step, 0.0)
    return t, np.sin(theta)


def test_kick_shift_reads_a_delay_under_drift():
    t_kick = 5.013e-9
    t, v = kicked_wave([t_kick], [-0.05])
    times, index, falling = noise_blocks.crossing_index(t, v)
    shift, period, _ = noise_blocks.kick_shift(times, index, falling, t_kick)
    assert shift == pytest.approx(0.05 / (2 * math.pi * F_TANK), rel=0.02)
    assert period == pytest.approx(1 / F_TANK, rel=1e-3)


def test_kick_shift_survives_a_crossing_added_by_the_kick():
    t_kick = 5.013e-9
    t, v = kicked_wave([t_kick], [0.05])
    # a blip just after the first rising crossing past the kick adds a fall and a rise there
    first = np.flatnonzero((t > t_kick) & (v > 0) & (np.roll(v, 1) <= 0))[0]
    v[first + 1:first + 3] = -0.01
    times, index, falling = noise_blocks.crossing_index(t, v)
    shift, _, _ = noise_blocks.kick_shift(times, index, falling, t_kick)
    assert shift == pytest.approx(-0.05 / (2 * math.pi * F_TANK), rel=0.02)


def cosine_steps(times, charges, peak, gain=1.0, drift=6e14):
    """Phase steps of a cosine sensitivity, each read at the phase left by the steps before it."""
    gain = np.broadcast_to(gain, charges.shape)
    steps = []
    for at, charge, factor in zip(times, charges, gain):
        phase = F_TANK * at + 0.5 * drift * at ** 2 + sum(steps) / (2 * math.pi)
        steps.append(factor * peak * charge * math.cos(2 * math.pi * phase))
    return steps


def test_sensitivity_recovers_a_cosine_isf():
    times, charges = noise_blocks.kick_plan(F_TANK)
    peak = 2e12
    t, v = kicked_wave(times, cosine_steps(times, charges, peak))
    found = noise_blocks.sensitivity({"time": t, "vd": v}, times, charges)
    grid = np.arange(64) / 64
    assert found["fit"](grid) == pytest.approx(peak * np.cos(2 * math.pi * grid), abs=0.02 * peak)
    assert found["nonlinearity"] < 0.02
    assert found["floor"] < 0.02


def test_replanned_kicks_fill_the_cycle_after_a_bunched_run():
    # kicks spaced from a frequency 0.4 % off, as when the bias drifts after the short run
    times, charges = noise_blocks.kick_plan(F_TANK * 0.996)
    main = charges == noise_blocks.KICK_CHARGE
    peak = 2e12
    t, v = kicked_wave(times, cosine_steps(times, charges, peak))
    phases, periods = noise_blocks.kick_phases({"time": t, "vd": v}, times)
    assert noise_blocks.coverage_gap(phases[main]) > 3 / noise_blocks.KICKS
    with pytest.raises(noise_blocks.NoiseBenchError, match="without a point"):
        noise_blocks.sensitivity({"time": t, "vd": v}, times, charges)

    moved = noise_blocks.replan(times, phases, periods)
    t, v = kicked_wave(moved, cosine_steps(moved, charges, peak))
    again, _ = noise_blocks.kick_phases({"time": t, "vd": v}, moved)
    assert noise_blocks.coverage_gap(again[main]) < 1.5 / noise_blocks.KICKS
    found = noise_blocks.sensitivity({"time": t, "vd": v}, moved, charges)
    grid = np.arange(64) / 64
    assert found["fit"](grid) == pytest.approx(peak * np.cos(2 * math.pi * grid), abs=0.02 * peak)


def test_sensitivity_flags_a_compressed_large_kick():
    times, charges = noise_blocks.kick_plan(F_TANK)
    gain = np.where(charges > noise_blocks.KICK_CHARGE, 0.7, 1.0)
    t, v = kicked_wave(times, cosine_steps(times, charges, 2e12, gain))
    found = noise_blocks.sensitivity({"time": t, "vd": v}, times, charges)
    assert found["nonlinearity"] > noise_blocks.LINEARITY_LIMIT


def test_spectrum_parts_split_floor_flicker_and_harmonics():
    f = np.logspace(3, 10.5, 61)
    density = 1e-22 + 1e-16 / f + 1e-23 * (f > 1e9)
    near, floor, flicker = noise_blocks.spectrum_parts(f, density, 6.4e9, 4)
    assert floor == pytest.approx(1e-22, rel=0.02)
    assert flicker == pytest.approx(1e-16, rel=0.02)
    assert near[0] == pytest.approx(1.1e-22, rel=0.01)
    with pytest.raises(noise_blocks.NoiseBenchError):
        noise_blocks.spectrum_parts(f[f < 1e10], density[f < 1e10], 6.4e9, 4)
    with pytest.raises(noise_blocks.NoiseBenchError):
        noise_blocks.spectrum_parts(f, -density, 6.4e9, 4)


def test_pump_density_scales_white_and_flicker_apart():
    f = np.logspace(2, 9, 36)
    scaled, white, flicker = noise_blocks.pump_density(f, 1e-22 + 1e-17 / f, 0.1)
    assert white == pytest.approx(1e-22, rel=0.02)
    assert flicker == pytest.approx(1e-17, rel=0.02)
    assert scaled(1e5) == pytest.approx(1e-23 + 1e-19 / 1e5, rel=0.02)


def test_slope_of_a_ramp():
    t = np.linspace(0, 200e-12, 201)
    v = np.clip((t - 50e-12) * 12e9, 0, 1.2)
    assert noise_blocks.slope(t, v, 0.6) == pytest.approx(12e9, rel=1e-3)
    with pytest.raises(noise_blocks.NoiseBenchError):
        noise_blocks.slope(t, v, 1.5)


def test_coil_ports_follow_the_model(tmp_path):
    (tmp_path / "spice").mkdir()
    model_file = tmp_path / "spice" / "xfmr.spice"
    model_file.write_text(".subckt xfmr p n sp sn vss k=0.6\n.ends xfmr\n")
    corner = {"root": tmp_path, "header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    assert "xcoil pc n spc sn 0 xfmr k=0.6" in noise_blocks.tank(corner, 3, 0.5, held_vc=True)
    model_file.write_text(".subckt xfmr a b c d\n.ends xfmr\n")
    with pytest.raises(noise_blocks.NoiseBenchError):
        noise_blocks.tank(corner, 3, 0.5, held_vc=True)


def test_on_cycle_wraps_around():
    values = np.array([0.0, 1.0, 2.0, 1.0])
    assert noise_blocks.on_cycle(values, 8) == pytest.approx([0, 0.5, 1, 1.5, 2, 1.5, 1, 0.5])


# PLOT

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot  # noqa: E402


def test_plot_writes_a_png_and_refuses_a_short_table(tmp_path):
    columns = ["f_hz", "free_running", "oscillator", "pump", "edges", "resistor", "tuning", "total"]
    rows = [",".join(columns)] + [f"{f:g}," + ",".join(["-120"] * 7) for f in (1e4, 1e6, 4e7)]
    table = tmp_path / "table.csv"
    table.write_text("\n".join(rows) + "\n")
    image = tmp_path / "out.png"
    plot.phase_noise(table, image, "test table")
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    table.write_text("f_hz,total\n1e4,-120\n1e6,-120\n")
    with pytest.raises(SystemExit):
        plot.phase_noise(table, image, "test table")
