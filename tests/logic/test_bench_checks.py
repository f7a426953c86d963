import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic"), str(ROOT / "benches")]

import logic_sim  # noqa: E402
from harness import (GAIN_RATIO, PUMP_CODE_MAX, PUMP_CODE_MIN, OutputOrder, expected_code,  # noqa: E402
                     expected_pump_code, lock_position, reachable)
from model import LoopParams  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "loop_typical.json"

# (en1, en2, en4, div2_en, div4_en)
DIV1, PARKED1, PARKED2, DIV2, PARKED4, DIV4 = ((1, 0, 0, 0, 0), (0, 0, 0, 0, 0),
                                               (0, 0, 0, 1, 0), (0, 1, 0, 1, 0),
                                               (0, 0, 0, 1, 1), (0, 0, 1, 1, 1))


def replay(sequence):
    order = OutputOrder()
    for t, values in enumerate(sequence):
        order.sample(t * 5000, values)
    return order


# PARK ORDER
def test_legal_mode_changes_pass():
    order = replay([PARKED1, DIV1, PARKED1, PARKED2, DIV2, PARKED2, PARKED4, DIV4, PARKED4,
                    PARKED1, DIV1])
    assert order.violations == []
    assert order.selections == [1, 2, 4, 1]


@pytest.mark.parametrize("sequence", [
    [DIV1, (1, 0, 0, 1, 0)],                 # divider switched while selected
    [DIV1, (0, 1, 0, 0, 0)],                 # select changed without park
    [PARKED2, (1, 1, 0, 1, 0)],              # two inputs at once
    [PARKED1, (0, 1, 0, 0, 0)],              # /2 selected with its divider off
])
def test_park_order_faults_are_caught(sequence):
    assert replay(sequence).violations


# REFERENCE FIGURES FOR THE CASES
def test_expected_pump_code_known_answer():
    p = LoopParams.load(TYPICAL)
    code = 4
    spread = 1280 * (p.frequency(code, 0.35) - p.frequency(code, 0.80)) / (32 * 196e6)
    assert spread == pytest.approx(24.5, abs=0.5)
    assert lock_position(p, code, 196e6) == 11
    assert expected_pump_code(p, code, 196e6, 398) == round(398 * 32 / (spread * GAIN_RATIO[11])) == 17
    assert expected_pump_code(p, code, 196e6, 4 * 398) == PUMP_CODE_MAX
    assert expected_pump_code(p, code, 196e6, 100) == PUMP_CODE_MIN


def test_gain_ratio_table():
    assert len(GAIN_RATIO) == 18
    assert GAIN_RATIO[8] == 35
    assert all(ratio < 64 for ratio in GAIN_RATIO)


def test_gain_ratio_entries_at_least_half():
    assert all(16 <= ratio for ratio in GAIN_RATIO)


def test_lock_position_ends():
    p = LoopParams.load(TYPICAL)
    code = 4
    top, bottom = (p.frequency(code, vc) / p.n for vc in (p.vpre[0], p.vpre[2]))
    assert lock_position(p, code, top * 1.001) == 0
    assert lock_position(p, code, top * 0.9999) == 1
    assert lock_position(p, code, bottom * 1.0001) == 16
    assert lock_position(p, code, bottom) == 17


def test_expected_code_follows_the_reference():
    p = LoopParams.load(TYPICAL)
    low, _ = expected_code(p, 192e6)
    high, _ = expected_code(p, 200e6)
    assert low > high
    assert reachable(p, low, 192e6) and reachable(p, high, 200e6)
    assert not any(reachable(p, code, 180e6) for code in range(8))


def test_every_case_is_listed():
    names = logic_sim.case_names()
    assert len(names) == len(set(names)) >= 6
    assert {"fail_low_reference", "mode_changes", "register_writes"} <= set(names)


def test_missing_params_fail():
    with pytest.raises(Exception):
        LoopParams.load(ROOT / "tests" / "cases" / "no_such_case.json")
