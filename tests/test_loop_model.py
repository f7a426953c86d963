import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from loop_model import references, summary  # noqa: E402


class Bands:
    """Eight bands 1.8 % apart with code 0 the fastest, as a stand-in for the fitted model."""
    n = 32
    vpre = (0.35, 0.575, 0.8)

    def frequency(self, code, vc):
        return 6.75e9 / 1.018 ** code - 300e6 * (vc - 0.575)


def row(fref, lock_us, bandwidth, margin):
    return (fref, {"lock_time_us": lock_us}, bandwidth, margin)


def test_references_cover_the_range_and_the_boundaries():
    bands = Bands()
    refs = references(bands, 192e6, 200e6)
    assert len(refs) == 9
    assert refs == sorted(refs)
    assert refs[0] == 192e6 and refs[-1] == 200e6
    boundaries = [0.5 * (bands.frequency(c, 0.8) + bands.frequency(c + 1, 0.35)) / 32 for c in range(7)]
    inside = [b for b in boundaries if 192e6 < b < 200e6]
    assert len(inside) >= 2
    for boundary in inside:
        assert min(abs(r - boundary) for r in refs) < 1.0


def test_summary_picks_the_worst_in_either_order():
    first = row(192e6, 12.0, 3.2e6, 61.0)
    second = row(200e6, 15.5, 4.6e6, 57.5)
    for rows in ([first, second], [second, first]):
        figures = summary(rows)
        assert figures["lock_time_us"] == pytest.approx(15.5)
        assert figures["bw_min_mhz"] == pytest.approx(3.2)
        assert figures["bw_max_mhz"] == pytest.approx(4.6)
        assert figures["pm_min_deg"] == pytest.approx(57.5)


def test_summary_needs_rows():
    with pytest.raises(ValueError):
        summary([])


def test_static_tuning_drops_only_the_lag():
    from loop_model import static_tuning
    from model import LoopParams, open_loop

    params = LoopParams.load(ROOT / "tests" / "cases" / "logic_high_gain.json")
    lagged = static_tuning(params)
    lagged.tune_tau, lagged.tune_tau_fast, lagged.tune_fast_share = 5e-9, 2e-9, 0.1
    static = static_tuning(lagged)
    assert static == params
    assert lagged.tune_tau == 5e-9
    assert open_loop(static, 4, 0.6173, 31, 196e6) == open_loop(params, 4, 0.6173, 31, 196e6)
    assert open_loop(lagged, 4, 0.6173, 31, 196e6)[1] < open_loop(params, 4, 0.6173, 31, 196e6)[1] - 3
