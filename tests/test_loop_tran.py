import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_tran  # noqa: E402

CORNER = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
FIT = {"centre": 0.575, "coefficients": [6.4e9, -280e6, 20e6], "delay": 6e-10, "offset_preset": 1e6,
       "vc_start": 0.576}


def deck(lag):
    return loop_tran.settle_deck(CORNER, 16, "mid", dict(FIT, lag=lag), 196e6, 1e-6)


def test_the_fitted_oscillator_follows_vc_through_both_parts_of_the_lag():
    text = deck((2e-9, 4.5e-9, -0.2))
    assert "blagf 0 lagf i = (v(vc) - v(lagf)) / 2.000000e-09" in text
    assert "blags 0 lags i = (v(vc) - v(lags)) / 4.500000e-09" in text
    assert "(-0.200000 * v(lagf) + 1.200000 * v(lags) - 0.575000)" in text
    assert ".ic v(cycles)=0 v(lagf)=0.57600 v(lags)=0.57600" in text


def test_a_static_tuning_input_reads_vc_itself():
    text = deck((0.0, 0.0, 0.0))
    assert "lagf" not in text and "lags" not in text.replace("flags", "")
    assert "(1.000000 * v(vc) - 0.575000)" in text
