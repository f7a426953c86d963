import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic"), str(ROOT / "benches")]

import logic_sim  # noqa: E402
from harness import OutputOrder, expected_code, expected_pump_code, reachable  # noqa: E402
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
    assert expected_pump_code(p, code, 196e6, 985) == round(985 / spread)
    assert expected_pump_code(p, code, 196e6, 2 * 985) == 63
    assert expected_pump_code(p, code, 196e6, 100) == 8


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
