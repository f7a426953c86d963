#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, os.path.dirname(os.path.dirname(HERE)))

import rtl_loop  # noqa: E402
from model import LoopParams, open_loop  # noqa: E402


def lock(params, fref, workdir):
    try:
        return rtl_loop.run_lock(params, fref, workdir)
    except rtl_loop.SimulationError as error:
        return {"error": str(error)}


def main():
    parser = argparse.ArgumentParser(description="RTL lock runs around the loop model over references, "
                                                 "with the model's bandwidth and margin at each lock.")
    parser.add_argument("params")
    parser.add_argument("workdir")
    parser.add_argument("--refs", default="", help="MHz, comma separated")
    parser.add_argument("--points", type=int, default=17)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    p = LoopParams.load(args.params)
    refs = ([float(f) * 1e6 for f in args.refs.split(",")] if args.refs
            else list(np.linspace(192e6, 200e6, args.points)))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        runs = [pool.submit(lock, args.params, fref, os.path.join(args.workdir, f"lock_{k}"))
                for k, fref in enumerate(refs)]
        results = [run.result() for run in runs]

    bandwidths, margins, times, failed = [], [], [], 0
    for fref, result in zip(refs, results):
        if "error" in result or not result["locked"] or result["cal_fail"]:
            failed += 1
            print(f"{fref / 1e6:8.4f} failed {result}")
            continue
        bandwidth, margin = open_loop(p, result["bank"], result["vc"], result["trim"], fref)
        bandwidths.append(bandwidth)
        margins.append(margin)
        times.append(result["lock_time_us"])
        print(f"{fref / 1e6:8.4f} bank {result['bank']} trim {result['trim']:2d} vc {result['vc']:.4f} "
              f"lock {result['lock_time_us']:.3f} us bw {bandwidth / 1e6:.3f} MHz pm {margin:.2f}")
    if bandwidths:
        print(f"summary: bw {min(bandwidths) / 1e6:.3f} to {max(bandwidths) / 1e6:.3f} MHz, "
              f"pm min {min(margins):.2f} deg, lock max {max(times):.3f} us, failed {failed}")


if __name__ == "__main__":
    main()
