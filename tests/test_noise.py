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


def spectra(f, gain, vco=0.0, pump=0.0, edges=0.0):
    ones = np.ones_like(f)
    return noise.output_spectra(f, gain, F_OUT, KVCO, R1, C1, C2, 27.0, vco * ones, pump * ones,
                                edges * ones)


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

def test_sine_isf_gives_textbook_figure():
    phase = 2 * math.pi * np.arange(64) / 64
    q_max = 1e-12
    white, flicker = noise.isf_coefficients(np.sin(phase) / q_max, 1e-22, 1e-15)
    # Gamma_rms^2 = 1/2, so L = 0.5 * 1e-22 / (2 * 1e-24 * (2 pi 1 MHz)^2) = -121.98 dBc/Hz
    l_1mhz = noise.dbc(noise.oscillator_psd(1e6, white, flicker))
    assert l_1mhz == pytest.approx(-121.984, abs=0.01)
    assert flicker == pytest.approx(0.0, abs=1e-9 * white)


def test_isf_dc_part_sets_flicker_upconversion():
    phase = 2 * math.pi * np.arange(64) / 64
    h = (0.3 + np.sin(phase)) / 1e-12
    white, flicker = noise.isf_coefficients(h, 0.0, 1e-15)
    assert white == 0.0
    assert flicker == pytest.approx((0.3e12) ** 2 * 1e-15, rel=1e-9)


def test_cyclostationary_weight_follows_the_sensitive_phase():
    phase = 2 * math.pi * np.arange(64) / 64
    h = np.sin(phase)
    loud_at_peak, _ = noise.isf_coefficients(h, np.sin(phase) ** 2, 0.0)
    loud_at_zero, _ = noise.isf_coefficients(h, np.cos(phase) ** 2, 0.0)
    assert loud_at_peak == pytest.approx(3 / 8, rel=1e-9)
    assert loud_at_zero == pytest.approx(1 / 8, rel=1e-9)


def test_isf_refuses_short_or_negative_input():
    with pytest.raises(noise.NoiseError):
        noise.isf_coefficients([1.0, 2.0], 1e-22, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.isf_coefficients(np.ones(8), -1e-22, 0.0)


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
    f, out, figures = noise.loop_jitter(params, 3, 0.5, 20, fref, 27.0, (1e-3, 0.0),
                                        lambda f: np.full_like(f, 1e-22), 0.3e-12,
                                        open_loop_gain=stub)
    parts = [figures[name] for name in ("oscillator", "pump", "edges", "resistor")]
    assert figures["total"] == pytest.approx(math.sqrt(sum(x * x for x in parts)), rel=1e-6)
    assert 0 < figures["edges"] <= 0.3e-12 * 1.3
