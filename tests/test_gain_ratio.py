import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import gain_ratio  # noqa: E402
from model import LoopParams  # noqa: E402
from model.trim import PACKAGE  # noqa: E402

VC = [0.3, 0.35, 0.575, 0.8, 0.85]
FREF = (192e6, 200e6)


def curved(bend, measured=None):
    """Tuning rows whose gain grows along the window by (1 + bend) from end to end."""
    freq = []
    for code in range(8):
        top = 6.6e9 - 0.1e9 * code
        freq.append([top - 250e6 * ((v - 0.3) + bend * (v - 0.3) ** 2 / 1.1) for v in VC])
    return LoopParams(corner="tt", vc=VC, freq=freq, trim_codes=[1, 63], i_sink=[1e-4, 1e-4],
                      i_source=[1e-4, 1e-4], r1=30e3, c1=7.8e-12, c2=0.29e-12, overlap=3e-10, div_delay=6e-10,
                      vpre=(0.35, 0.575, 0.8), vc_min=0.3, vc_max=0.85, measured=measured).validate()


def test_a_straight_curve_gives_32_everywhere():
    entries, _ = gain_ratio.table([curved(0.0)], *FREF)
    assert entries == [32] * 18


def test_a_steepening_curve_rises_with_the_position():
    entries, spans = gain_ratio.table([curved(0.6)], *FREF)
    assert entries[0] < entries[8] < entries[17]
    assert all(b >= a for a, b in zip(entries, entries[1:]))
    for entry, span in zip(entries, spans):
        low, high, _ = span[0]
        assert entry == round(32 * math.sqrt(low * high))


def test_only_measured_codes_count():
    # the law's codes would be the same here, so a changed measured list changes nothing
    assert gain_ratio.table([curved(0.6, measured=[2, 3])], *FREF)[0] == gain_ratio.table([curved(0.6)], *FREF)[0]


def test_only_corners_that_can_lock_at_a_position_count_there():
    steep, flat = curved(0.6), curved(0.0)
    entries, spans = gain_ratio.table([steep, flat], *FREF)
    reach = [gain_ratio.reached(p, *FREF) for p in (steep, flat)]
    assert reach[0] and reach[1]
    for position, (entry, span) in enumerate(zip(entries, spans)):
        counted = [position in found for found in reach]
        assert [used for _, _, used in span] == (counted if any(counted) else [True, True])
        ratios = [bound for low, high, used in span if used for bound in (low, high)]
        assert entry == round(32 * math.sqrt(min(ratios) * max(ratios)))


def test_the_package_block_round_trips_through_the_trim_reader(tmp_path, monkeypatch):
    import model.trim as trim
    entries = list(range(18, 36))
    text = gain_ratio.package_text(PACKAGE.read_text(), entries, ["tt", "slow", "fast"])
    copy = tmp_path / "enklo_pkg.sv"
    copy.write_text(text)
    monkeypatch.setattr(trim, "PACKAGE", copy)
    assert trim.package_list("GAIN_RATIO") == entries
    assert trim.package_value("TRIM_RESET") > 0


def test_an_entry_too_wide_for_the_package_is_refused():
    with pytest.raises(ValueError):
        gain_ratio.package_text(PACKAGE.read_text(), [64] * 18, ["tt"])
