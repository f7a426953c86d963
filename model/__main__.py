import argparse
import importlib.util
import math
import sys

from . import fitted
from .logic import LockError
from .noise import F_HIGH, F_LOW


def megahertz(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a frequency in MHz") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite frequency")
    return value


def parser():
    result = argparse.ArgumentParser(
        prog="python3 -m model",
        description="Loop figures of ENKLO at one corner and reference, from the loop model fitted by a "
                    "loop_model run (model/fitted.json). The logic's calibration picks the bank and pump "
                    "codes, and the lock time runs from reset release to the lock pin.")
    result.add_argument("--corner", choices=fitted.CORNERS, default="tt", help="process corner (default tt)")
    result.add_argument("--fref", type=megahertz, default=200.0, metavar="MHZ",
                        help="reference frequency in MHz, 192 to 200 (default 200)")
    result.add_argument("--plot", metavar="FILE.png", help="write the lock transient to this image (needs matplotlib)")
    result.add_argument("--fitted", metavar="FILE.json", default=fitted.FITTED,
                        help="fitted file written by python3 -m model.export (default model/fitted.json)")
    return result


def table(rows):
    """Labels, values lined up on their decimal points, then units."""
    width = max(len(label) for label, _, _ in rows)
    digits = max(len(value.partition(".")[0]) for _, value, _ in rows)
    values = [value.partition(".")[0].rjust(digits) + "".join(value.partition(".")[1:]) for _, value, _ in rows]
    span = max(len(value) for value in values)
    return "\n".join(f"  {label.ljust(width)}  {value.ljust(span)}  {unit}".rstrip()
                     for (label, _, unit), value in zip(rows, values))


def plot(path, corner, fref, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = figures["run"]
    closed = [state in ("acquire", "locked") for state in run.states]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    top.plot(run.t_us, run.vc_trace, lw=0.8)
    top.set_ylabel("vc (V)")
    top.set_title(f"Lock transient from the model, {corner.name}, {fref / 1e6:.3f} MHz, "
                  f"bank {run.bank}, trim {run.trim}")
    start = 0
    for index in range(1, len(run.states) + 1):
        if index == len(run.states) or run.states[index] != run.states[start]:
            if run.states[start] in ("search", "trim", "close"):
                top.axvspan(run.t_us[start], run.t_us[index - 1], alpha=0.12, lw=0)
                top.text(run.t_us[start], top.get_ylim()[1], run.states[start], va="top", fontsize=8)
            start = index
    errors = [1e12 * e if is_closed else math.nan for e, is_closed in zip(run.error_trace, closed)]
    bottom.plot(run.t_us, errors, lw=0.8)
    bottom.axhline(200, ls=":", lw=0.8)
    bottom.axhline(-200, ls=":", lw=0.8)
    bottom.set_ylim(-1000, 1000)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time from reset release (us)")
    for axis in (top, bottom):
        axis.axvline(run.lock_time_us, color="k", lw=0.8, label=f"lock, {run.lock_time_us:.3f} us")
        axis.grid(alpha=0.3)
    bottom.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    arguments = parser()
    args = arguments.parse_args(argv)

    if args.plot and importlib.util.find_spec("matplotlib") is None:
        print("model: --plot needs matplotlib, which is not installed (pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        provenance, corners = fitted.load(args.fitted)
    except fitted.FittedError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if args.corner not in corners:
        print(f"model: {args.fitted} holds no corner {args.corner}, only {', '.join(corners)}", file=sys.stderr)
        return 1
    corner = corners[args.corner]
    fref = args.fref * 1e6
    if not corner.in_range(fref):
        arguments.error(f"argument --fref: {args.fref:g} MHz lies outside the reference range, "
                        f"{corner.fref_min / 1e6:g} to {corner.fref_max / 1e6:g} MHz")

    try:
        figures = fitted.evaluate(corner, fref)
    except (LockError, RuntimeError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    run, jitter = figures["run"], figures["jitter_s"]
    measured = corner.block_noise(fref).measured_at

    print(f"ENKLO loop model, corner {corner.name}, reference {args.fref:.3f} MHz")
    print(f"fitted by the {provenance['run']}")
    print()
    print(table([("bank code", f"{run.bank}", ""),
                 ("pump trim code", f"{run.trim}", ""),
                 ("vc at lock", f"{run.vc:.4f}", "V"),
                 ("bandwidth", f"{figures['bandwidth_hz'] / 1e6:.3f}", "MHz"),
                 ("phase margin", f"{figures['margin_deg']:.2f}", "deg"),
                 ("lock time", f"{run.lock_time_us:.3f}", "us from reset release"),
                 ("jitter, estimate", f"{jitter['total'] * 1e12:.3f}",
                  f"ps rms, {F_LOW / 1e3:g} kHz to {F_HIGH / 1e6:g} MHz")]))
    print()
    print(f"The jitter is an estimate from block noise simulated at bank {measured['bank']}, trim "
          f"{measured['trim']} and {measured['fref_hz'] / 1e6:g} MHz at this corner.")

    if args.plot:
        try:
            plot(args.plot, corner, fref, figures)
        except (OSError, ValueError) as error:
            print(f"model: cannot write {args.plot}: {error}", file=sys.stderr)
            return 1
        print(f"lock transient written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
