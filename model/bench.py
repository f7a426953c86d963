import argparse
import pathlib
import time

from . import Loop, LoopParams

CASE = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases" / "loop_typical.json"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Wall time of the closed-loop model over reference cycles.")
    parser.add_argument("params", nargs="?", default=str(CASE), help="LoopParams JSON file")
    parser.add_argument("--cycles", type=int, default=4000)
    parser.add_argument("--fref", type=float, default=200e6)
    parser.add_argument("--bank", type=int, default=3)
    parser.add_argument("--trim", type=int, default=31)
    args = parser.parse_args()

    p = LoopParams.load(args.params)
    vc = p.vc_for(args.bank, p.n * args.fref)
    loop = Loop(p, args.fref, bank=args.bank, trim=args.trim, vc=vc, fb_offset=150e-12)
    start = time.perf_counter()
    run = loop.run(args.cycles)
    elapsed = time.perf_counter() - start

    print(f"cycles = {args.cycles}")
    print(f"wall_s = {elapsed:.3f}")
    print(f"us_per_cycle = {1e6 * elapsed / args.cycles:.1f}")
    print(f"final_error_ps = {1e12 * run.error[-1]:.3f}")


if __name__ == "__main__":
    main()
