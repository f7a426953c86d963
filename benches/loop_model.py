#!/usr/bin/env python3
import dataclasses
import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import loop_blocks  # noqa: E402
import noise_blocks  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from model import FitError, open_loop  # noqa: E402
from model.trim import package_value  # noqa: E402

REFERENCES = 9
NOISE_FOLDERS = ("noise_fref_min", "noise_fref_max")  # in the corner's folder, bottom and top end


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def references(params, fref_min, fref_max):
    """Both ends of the range, every band boundary inside it, and evenly spaced points to make nine.

    A boundary is where the band search's margins of two neighbouring codes tie: halfway between
    the lower code at vpre_hi and the higher code at vpre_lo.
    """
    low, _, high = params.vpre
    chosen = [fref_min, fref_max]
    for code in range(7):
        boundary = 0.5 * (params.frequency(code, high) + params.frequency(code + 1, low)) / params.n
        if fref_min < boundary < fref_max:
            chosen.append(boundary)
    chosen = sorted(chosen)[:REFERENCES]
    while len(chosen) < REFERENCES:
        gaps = np.diff(chosen)
        widest = int(np.argmax(gaps))
        chosen.insert(widest + 1, chosen[widest] + gaps[widest] / 2)
    return chosen


def static_tuning(params):
    """The same parameters with the tuning input taken as static, for the record."""
    return dataclasses.replace(params, tune_tau=0.0, tune_tau_fast=0.0, tune_fast_share=0.0)


def lock(params_path, fref, workdir):
    import rtl_loop
    try:
        return rtl_loop.run_lock(params_path, fref, workdir)
    except rtl_loop.SimulationError as error:
        return {"error": str(error)}


def summary(rows):
    """The rows' figures from (fref, result, bandwidth, margin) of every reference."""
    return {"lock_time_us": max(result["lock_time_us"] for _, result, _, _ in rows),
            "bw_min_mhz": min(bandwidth for _, _, bandwidth, _ in rows) / 1e6,
            "bw_max_mhz": max(bandwidth for _, _, bandwidth, _ in rows) / 1e6,
            "pm_min_deg": min(margin for _, _, _, margin in rows)}


def noise(corner, params, rows):
    """Jitter at the worse end of the range, with its sources, and phase noise at the top end.

    Each end's decks write the same file names, so each end runs in a folder of its own, and the
    run keeps both ends' block noise.
    """
    estimates = []
    for name, (fref, result, _, _) in zip(NOISE_FOLDERS, (rows[0], rows[-1])):
        end = dict(corner, dir=corner["dir"] / name)
        end["dir"].mkdir(exist_ok=True)
        estimates.append(noise_blocks.estimate(end, params, result["bank"], result["vc"], result["trim"], fref))
    return max(estimates, key=lambda estimate: estimate["jitter_ps"]), estimates


def main():
    corner = ngrun.environment()

    # FIT
    try:
        params, extras = loop_blocks.fit(corner)
    except FitError as error:
        print(f"loop_model: the fit is refused: {error}", file=sys.stderr)
        return 1
    params_path = corner["dir"] / "params.json"
    params.save(params_path)

    # LOCK RUNS
    refs = references(params, corner["fref_min"], corner["fref_max"])
    with ProcessPoolExecutor(max_workers=loop_blocks.JOBS) as pool:
        runs = [pool.submit(lock, str(params_path), fref, str(corner["dir"] / f"lock_{index}"))
                for index, fref in enumerate(refs)]
        results = [run.result() for run in runs]

    failed, broken, rows, static = [], [], [], []
    for fref, result in zip(refs, results):
        if "error" in result:
            broken.append(f"{fref / 1e6:.3f} MHz: {result['error']}")
            continue
        if extras["source"][result["bank"]] != "measured":
            broken.append(f"{fref / 1e6:.3f} MHz: the search chose code {result['bank']}, whose row is "
                          f"not measured ({extras['source'][result['bank']]})")
            continue
        if not result["locked"] or result["cal_fail"]:
            failed.append(f"{fref / 1e6:.3f} MHz (locked {int(result['locked'])}, cal_fail {int(result['cal_fail'])})")
            continue
        bandwidth, margin = open_loop(params, result["bank"], result["vc"], result["trim"], fref)
        if not (math.isfinite(bandwidth) and math.isfinite(margin)):
            failed.append(f"{fref / 1e6:.3f} MHz (no crossover below fref / 2)")
            continue
        rows.append((fref, result, bandwidth, margin))
        static.append(open_loop(static_tuning(params), result["bank"], result["vc"], result["trim"], fref))

    # RECORD
    for index, (fref, result, bandwidth, margin) in enumerate(rows):
        print(f"ref{index}_mhz = {fref / 1e6:.4f}")
        print(f"ref{index}_bank = {result['bank']}")
        print(f"ref{index}_trim = {result['trim']}")
        print(f"ref{index}_vc = {result['vc']:.4f}")
        print(f"ref{index}_lock_us = {result['lock_time_us']:.3f}")
        print(f"ref{index}_bw_mhz = {bandwidth / 1e6:.3f}")
        print(f"ref{index}_pm_deg = {margin:.2f}")
    gains = [abs(params.kvco(code, vc)) for code in loop_blocks.CODES for vc in params.vc
             if extras["source"][code] == "measured"]
    print(f"kvco_min_mhz_per_v = {min(gains) / 1e6:.1f}")
    print(f"kvco_max_mhz_per_v = {max(gains) / 1e6:.1f}")
    print(f"icp_max_ua = {min(params.i_sink[-1], params.i_source[-1]) * 1e6:.1f}")
    print(f"r1_kohm = {params.r1 / 1e3:.3f}")
    print(f"c1_pf = {params.c1 * 1e12:.3f}")
    print(f"c2_pf = {params.c2 * 1e12:.4f}")
    print(f"overlap_ps = {params.overlap * 1e12:.1f}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.1f}")
    print(f"pump_delay_ps = {params.pump_delay * 1e12:.1f}")
    print(f"codes_measured = {extras['source'].count('measured')}")
    print(f"code_first_measured = {extras['source'].index('measured')}")
    print(f"code_last_measured = {len(extras['source']) - 1 - extras['source'][::-1].index('measured')}")
    print(f"guard_code = {loop_blocks.GUARD_CODE}")
    print(f"guard_mhz = {extras['guard']['held'] / 1e6:.3f}")
    print(f"guard_error_pct = {100 * extras['guard_error']:.4f}")
    print(f"tank_common_v = {extras['guard']['common']:.4f}")
    for name, tau in zip(loop_blocks.PRESETS, params.preset_tau):
        print(f"preset_tau_{name}_ns = {tau * 1e9:.1f}")
    window = (package_value("BIAS_CYCLES") + package_value("PRESET_CYCLES")) / corner["fref_max"]
    print(f"preset_ready_us = {extras['preset_ready'] * 1e6:.3f}")
    print(f"first_window_us = {window * 1e6:.3f}")
    print(f"preset_ready_margin_us = {(window - extras['preset_ready']) * 1e6:.3f}")
    print(f"tuning_tau_fast_ns = {params.tune_tau_fast * 1e9:.2f}")
    print(f"tuning_tau_slow_ns = {params.tune_tau * 1e9:.2f}")
    print(f"tuning_fast_share = {params.tune_fast_share:.3f}")
    if static:
        print(f"bw_min_static_tuning_mhz = {min(bandwidth for bandwidth, _ in static) / 1e6:.3f}")
        print(f"bw_max_static_tuning_mhz = {max(bandwidth for bandwidth, _ in static) / 1e6:.3f}")
        print(f"pm_min_static_tuning_deg = {min(margin for _, margin in static):.2f}")

    # ROWS
    if failed or broken:
        print("loop_model: no lock time, bandwidth or phase margin, since these references failed: "
              + "; ".join(failed + broken), file=sys.stderr)
    else:
        for name, value in summary(rows).items():
            print(f"{name} = {value:.3f}")
        try:
            worst, (low, top) = noise(corner, params, rows)
        except (noise_blocks.NoiseBenchError, ngrun.SimulationError, measure.MeasureError) as error:
            print(f"loop_model: no jitter or phase noise estimate: {error}", file=sys.stderr)
            broken.append("noise")
        else:
            print(f"jitter_fref_min_ps = {low['jitter_ps']:.3f}")
            print(f"jitter_fref_max_ps = {top['jitter_ps']:.3f}")
            for name in noise_blocks.SOURCES:
                print(f"jitter_{name}_ps = {worst[f'jitter_{name}_ps']:.3f}")
            print(f"tuning_gain = {worst['tuning_gain']:.4f}")
            print(f"tuning_1mhz_nv = {worst['tuning_1mhz_nv']:.1f}")
            print(f"jitter_ps = {worst['jitter_ps']:.3f}")
            print(f"pn_1mhz_dbc = {top['pn_1mhz_dbc']:.1f}")

    print(f"cpu_s = {cpu_seconds():.0f}")
    return 1 if broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"loop_model: {error}", file=sys.stderr)
        sys.exit(1)
