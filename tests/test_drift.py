import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from drift import LOCK_CYCLES, code_drift, lock_figures  # noqa: E402
from model import LoopParams, Run  # noqa: E402
from ngrun import SimulationError  # noqa: E402
from recovery import offset_pump, tuning_expression  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loop_typical.json"

PUMP = """* cells
.subckt cp vdd vss up upb dn dnb vc ib trim5 trim4 trim3 trim2 trim1 trim0 en
XMRA2 RA_fold_p1 replica RA_tail_n vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMRA3 RA_fold_p2 sense RA_tail_n vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMRA6 RA_fold_n2 sense RA_tail_p vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
.ends cp
"""


def run_of(flags):
    flags = np.asarray(flags, dtype=bool)
    size = flags.size
    return Run(t_ref=np.arange(size) * 5e-9, error=np.zeros(size), vc=np.zeros(size), ph_err=flags)


# LOCK DETECTOR
def test_lock_after_clean_run():
    flags = [True] * 10 + [False] * (LOCK_CYCLES + 20)
    when, held = lock_figures(run_of(flags), 5e-9)
    assert when == pytest.approx((10 + LOCK_CYCLES) * 5e-9)
    assert held


def test_no_lock_without_clean_run():
    flags = ([False] * (LOCK_CYCLES - 1) + [True]) * 3
    assert lock_figures(run_of(flags), 5e-9) == (None, False)


def test_lock_lost_on_error_burst():
    flags = [False] * LOCK_CYCLES + [True] * 5 + [False] * 30
    _, held = lock_figures(run_of(flags), 5e-9)
    assert not held


# CODE DRIFT
def test_code_drift_of_equal_fits_is_zero():
    params = LoopParams.load(CASE)
    rows = code_drift(params, params, -40, 125)
    assert len(rows) == 8
    assert all(row["drift_pct"] == 0 for row in rows)


# OFFSET PUMP
def test_offset_moves_both_sense_gates(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP)
    lines = offset_pump(netlist, -0.01)
    assert lines[0].startswith(".subckt cp_offset ")
    assert lines[-1].startswith(".ends")
    assert "voffset sense_offset sense -0.01" in lines
    moved = [line for line in lines if line.startswith(("XMRA3", "XMRA6"))]
    assert all(line.split()[2] == "sense_offset" for line in moved)
    assert any(line.split()[2] == "replica" for line in lines if line.startswith("XMRA2"))


def test_offset_pump_stops_on_changed_amplifier(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PUMP.replace("XMRA6 RA_fold_n2 sense", "XMRA6 RA_fold_n2 sense_b"))
    with pytest.raises(SimulationError):
        offset_pump(netlist, 0.01)


# FITTED OSCILLATOR
def test_tuning_follows_the_curve_and_its_end_slopes():
    params = LoopParams.load(CASE)
    _, frequency, error = tuning_expression(params, 3)
    curve = params.curve(3)
    assert error < 2e-4
    for vc in np.linspace(params.vc[0], params.vc[-1], 7):
        assert frequency(vc) == pytest.approx(curve(vc), rel=2e-4)
    assert frequency(0.0) == pytest.approx(curve(params.vc[0]) - curve.derivative(params.vc[0]) * params.vc[0], rel=2e-4)
    assert frequency(1.2) < frequency(params.vc[-1])


def test_tuning_expression_matches_its_function():
    params = LoopParams.load(CASE)
    expression, frequency, _ = tuning_expression(params, 5, node="vc")
    for vc in (0.0, 0.2, 0.3, 0.5, 0.85, 1.0, 1.2):
        assert eval(expression, {"min": min, "max": max, "vc": vc}) == pytest.approx(frequency(vc), rel=1e-8)
