"""The logic's trim rule, with its constants read from the logic's package, so no copy is kept.

Trim counts the chosen bank code at vpre_lo and vpre_hi, places the target in sixteenths of the
span between the two counted frequencies, and sets the pump code to
32 * TRIM * n_lo * n_hi / (spread * T^2 * ratio), rounded and clamped, where T = 8 * TRIM_K is the
count of the target, spread = n_hi - n_lo and ratio is GAIN_RATIO at that position (rtl/trim.sv).
Here the counts are exact, without the window's quantisation.
"""

import math
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "enklo_pkg.sv"


def package_value(name):
    """An integer localparam of the logic's package."""
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", PACKAGE.read_text())
    if not found:
        raise ValueError(f"{PACKAGE} has no integer localparam {name}")
    return int(found.group(1))


def package_list(name):
    """A packed localparam of the package, written as a list of sized decimals, last entry first."""
    found = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\{{([^}}]*)\}}\s*;",
                      PACKAGE.read_text())
    if not found:
        raise ValueError(f"{PACKAGE} has no packed localparam {name}")
    return [int(value) for value in re.findall(r"\d+'d(\d+)", found.group(1))][::-1]


def lock_position(f_low_end, f_high_end, target):
    """Where the target lies in the span: 0 above vpre_lo's frequency, 1 to 16 for its sixteenths
    from there, 17 below vpre_hi's. f_low_end is the frequency at vpre_lo, the higher one.
    """
    x = (f_low_end - target) / (f_low_end - f_high_end)
    return 0 if x < 0 else min(math.floor(16 * x) + 1, 17)


def pump_code(f_low_end, f_high_end, target, trim=None, k=None):
    """The pump code that trim sets for a code running at f_low_end and f_high_end at the two presets."""
    trim = package_value("TRIM_RESET") if trim is None else trim
    k = package_value("TRIM_K") if k is None else k
    ratio = package_list("GAIN_RATIO")[lock_position(f_low_end, f_high_end, target)] / 32
    spread = 8 * k * (f_low_end - f_high_end) / target
    code = round(trim / (spread * ratio))
    return min(max(code, package_value("PUMP_CODE_MIN")), package_value("PUMP_CODE_MAX"))
