#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import loop_blocks  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from model import FitError  # noqa: E402


def fit(corner):
    """loop_blocks.fit with every bank code measured at every control point.

    The drift runs print every band, so no row comes from the tank's law here.
    """
    params, extras = loop_blocks.fit(corner, every_code=True)
    params.note = f"Fitted by benches/drift_fit.py from ngspice runs at corner {corner['corner']}, every code measured."
    return params, extras


def main():
    corner = ngrun.environment()
    try:
        params, extras = fit(corner)
    except FitError as error:
        print(f"drift_fit: the fit is refused: {error}", file=sys.stderr)
        return 1
    params.save(corner["dir"] / "params.json")

    gains = [abs(params.kvco(code, vc)) for code in loop_blocks.CODES for vc in params.vc]
    for code in loop_blocks.CODES:
        low, high = params.frequency(code, params.vc_max), params.frequency(code, params.vc_min)
        print(f"band{code}_low_mhz = {low / 1e6:.1f}")
        print(f"band{code}_high_mhz = {high / 1e6:.1f}")
        print(f"band{code}_mid_mhz = {params.frequency(code, params.vpre[1]) / 1e6:.1f}")
    print(f"kvco_min_mhz_per_v = {min(gains) / 1e6:.1f}")
    print(f"kvco_max_mhz_per_v = {max(gains) / 1e6:.1f}")
    print(f"icp_code31_ua = {min(params.icp(31)) * 1e6:.1f}")
    print(f"r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"c1_pf = {params.c1 * 1e12:.3f}")
    print(f"c2_pf = {params.c2 * 1e12:.4f}")
    for name, value in zip(("lo", "mid", "hi"), params.vpre):
        print(f"vpre_{name} = {value:.4f}")
    print(f"overlap_ps = {params.overlap * 1e12:.1f}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.1f}")
    print(f"tuning_tau_fast_ns = {params.tune_tau_fast * 1e9:.2f}")
    print(f"tuning_tau_slow_ns = {params.tune_tau * 1e9:.2f}")
    print(f"tuning_fast_share = {params.tune_fast_share:.3f}")
    print(f"pump_delay_ps = {params.pump_delay * 1e12:.1f}")
    print(f"guard_error_pct = {100 * extras['guard_error']:.4f}")
    print(f"cpu_s = {loop_model.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"drift_fit: {error}", file=sys.stderr)
        sys.exit(1)
