#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import rtl_loop  # noqa: E402
from model import FitError, Loop, LoopParams, open_loop  # noqa: E402

# The logic's lock detector: 64 clean comparisons in a row, lost at more than 4 errors in 16
LOCK_CYCLES = 64
ERROR_SPAN = 16
ERROR_LIMIT = 4
RUN_CYCLES = 4000        # 20 us, beyond the longest lock time of the model at tt
FREFS = (192e6, 200e6)


def lock_figures(run, period):
    """First time of LOCK_CYCLES clean comparisons in a row, and whether lock is held to the end."""
    clean = 0
    locked_at = None
    for index, error in enumerate(run.ph_err):
        clean = 0 if error else clean + 1
        if clean == LOCK_CYCLES:
            locked_at = index
            break
    if locked_at is None:
        return None, False
    after = run.ph_err[locked_at:]
    errors = np.convolve(after.astype(int), np.ones(ERROR_SPAN, dtype=int), mode="valid")
    held = not np.any(errors > ERROR_LIMIT)
    return (locked_at + 1) * period, held


def crossed(calibrated, judged, fref, workdir):
    """The code and trim that the logic finds on one fit, run on the other from the lock's vc."""
    result = rtl_loop.run_lock(calibrated["path"], fref, workdir)
    row = {"calibrated": calibrated["name"], "judged": judged["name"],
           "fref_mhz": fref / 1e6, "cal_locked": bool(result["locked"]), "cal_fail": bool(result["cal_fail"]),
           "bank": result["bank"], "trim": result["trim"], "vc_cal": result["vc"]}
    if not row["cal_locked"] or row["cal_fail"]:
        return row

    params = judged["params"]
    bank, trim = result["bank"], result["trim"]
    loop = Loop(params, fref, bank=bank, trim=trim, vc=result["vc"])
    run = loop.run(RUN_CYCLES)
    lock_time, held = lock_figures(run, 1 / fref)
    vc_end = float(np.mean(run.vc[-LOCK_CYCLES:]))
    row.update(lock_time_us=None if lock_time is None else lock_time * 1e6, held=held, vc_end=vc_end,
               error_end_ps=float(np.nanmean(run.error[-LOCK_CYCLES:])) * 1e12)

    # Static lock point of the same code on the other fit, anywhere between the rails
    try:
        row["vc_static"] = params.vc_for(bank, params.n * fref)
    except ValueError:
        row["vc_static"] = None
    in_window = params.vc_min <= vc_end <= params.vc_max
    row["in_window"] = in_window
    row["window_margin_v"] = min(vc_end - params.vc_min, params.vc_max - vc_end)
    bandwidth, margin = open_loop(params, bank, vc_end, trim, fref)
    row["bw_mhz"] = bandwidth / 1e6 if math.isfinite(bandwidth) else None
    row["pm_deg"] = margin if math.isfinite(margin) else None
    row["met"] = bool(lock_time is not None and held and in_window)
    return row


def code_drift(cold, hot, temp_cold, temp_hot):
    """Each code's frequency at vpre_mid on both fits, and its drift."""
    rows = []
    for code in range(8):
        low = cold.frequency(code, cold.vpre[1])
        high = hot.frequency(code, cold.vpre[1])
        change = (high - low) / low
        rows.append({"code": code, "f_cold_mhz": low / 1e6, "f_hot_mhz": high / 1e6, "drift_pct": 100 * change,
                     "ppm_per_k": 1e6 * change / (temp_hot - temp_cold)})
    return rows


def main():
    parser = argparse.ArgumentParser(description="Loop at each temperature end with the code and trim found at the other.")
    parser.add_argument("cold", help="LoopParams fitted at the cold corner")
    parser.add_argument("hot", help="LoopParams fitted at the hot corner")
    parser.add_argument("--temps", nargs=2, type=float, default=(-40.0, 125.0))
    parser.add_argument("--names", nargs=2, default=("cold", "hot"), help="labels of the two fits")
    parser.add_argument("--out", default="build/drift")
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    low, high = args.names
    fits = {name: {"name": name, "path": path, "params": LoopParams.load(path)} for name, path in ((low, args.cold), (high, args.hot))}
    cold, hot = fits[low]["params"], fits[high]["params"]

    # CODE DRIFT
    for row in code_drift(cold, hot, *args.temps):
        print(f"code{row['code']}_vpre_mid_mhz = {row['f_cold_mhz']:.1f} {low}, {row['f_hot_mhz']:.1f} {high}, "
              f"{row['drift_pct']:+.3f} %, {row['ppm_per_k']:+.1f} ppm/K")

    # CROSSED RUNS
    rows = []
    for calibrated, judged in ((low, high), (high, low), (low, low), (high, high)):
        for fref in FREFS:
            name = f"{calibrated}_to_{judged}_{fref / 1e6:.0f}"
            try:
                row = crossed(fits[calibrated], fits[judged], fref, out / name)
            except rtl_loop.SimulationError as error:
                row = {"calibrated": calibrated, "judged": judged, "fref_mhz": fref / 1e6, "error": str(error)}
            rows.append(row)
            print(name + ": " + ", ".join(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}"
                                          for key, value in row.items()))
    (out / "drift.json").write_text(json.dumps(rows, indent=1) + "\n")

    crossed_rows = [row for row in rows if row["calibrated"] != row["judged"]]
    met = all(row.get("met") for row in crossed_rows)
    print(f"drift_met = {int(met)}")
    return 0 if met else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
