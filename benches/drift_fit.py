#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import loop_blocks  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from model import FitError, LoopParams  # noqa: E402


def fit(corner):
    """loop_blocks.fit with a start-up point at vpre_mid ahead of the control points, then dropped.

    loop_blocks takes vc_min from the start-up window, which its free fit extrapolates by up to
    0.1 %. At -40 C that left code 6 rising from 0.30 to 0.35 V and the fit was refused, so here
    every control point is reached by a step and fitted with the step response's shape.
    """
    (r1, c1, c2), presets = loop_blocks.filter_and_presets(corner)
    vc_points = loop_blocks.control_points(corner, presets)
    stepped = [presets[1]] + vc_points
    nodesets = loop_blocks.tuning_nodesets(corner, stepped)

    with ThreadPoolExecutor(max_workers=loop_blocks.JOBS) as pool:
        order = [loop_blocks.SHAPE_CODE] + [code for code in loop_blocks.CODES if code != loop_blocks.SHAPE_CODE]
        submitted = {code: pool.submit(loop_blocks.tuning_run, corner, code, stepped, nodesets) for code in order}
        pumped = pool.submit(loop_blocks.pump, corner)
        width = pool.submit(loop_blocks.overlap, corner)
        runs = [submitted[code].result() for code in loop_blocks.CODES]
        codes, sink, source = pumped.result()
        width = width.result()
    t_cross, windows, _ = runs[loop_blocks.SHAPE_CODE]
    _, shape = loop_blocks.settled_frequency(t_cross, *windows[-1])
    freq = [loop_blocks.settled_tuning(t_cross, windows[:len(stepped)], shape)[0][1:] for t_cross, windows, _ in runs]
    startup = [loop_blocks.settled_tuning(t_cross, windows[:1], shape)[0][0] for t_cross, windows, _ in runs]
    delays = [delay for _, _, delay in runs]

    fast, slow, share = shape
    params = LoopParams(corner=corner["corner"], vc=vc_points, freq=freq, trim_codes=codes, i_sink=sink,
                        i_source=source, r1=r1, c1=c1, c2=c2, overlap=width, div_delay=max(delays),
                        vpre=presets, vc_min=corner["vc_min"], vc_max=corner["vc_max"], n=loop_blocks.N,
                        vdd=corner["vdd"], tune_tau=slow, tune_tau_fast=fast, tune_fast_share=share,
                        note=f"Fitted by benches/drift_fit.py from schematic runs at corner {corner['corner']}, "
                             "every control point reached by a step from vpre_mid.")
    params.validate()
    return params, {"div_delays": delays, "startup": startup}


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
        print(f"band{code}_startup_mid_mhz = {extras['startup'][code] / 1e6:.1f}")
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
    print(f"div_delay_min_ps = {min(extras['div_delays']) * 1e12:.1f}")
    print(f"cpu_s = {loop_model.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"drift_fit: {error}", file=sys.stderr)
        sys.exit(1)
