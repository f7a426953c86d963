#!/usr/bin/env python3
import os
import sys
import time

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, "benches")
import measure  # noqa: E402
import ngrun  # noqa: E402
from secondary import CASES, HOLD, KICK, RING_FROM, STEP, STOP, time_mean, vc_points  # noqa: E402
from vco_bands import OPTIONS, header, logic, nodesets, run, set_point  # noqa: E402

# The bias cell is not part of this block, so ibt comes from an ideal source at its nominal value.
# ibc is tied to vss and p and n are held at vdd, which turns both halves of the core off, as in
# the secondary bench of the whole oscillator.
IBT = 50e-6


def circuit():
    lines = header("* vco_core alone, core off, kicked on the secondary")
    lines += [
        ".global sub!",
        "vsub sub! 0 0",
        ".param vcv=0.6 b2=0 b1=1 b0=1 kc=0.6 rhold=%g" % HOLD,
        "vsup vdd 0 {vdd}",
        "vctl vc 0 {vcv}",
        "xcore vdd 0 p n sp sn vc 0 ibt bank2 bank1 bank0 en vco_core",
        "xcoil p n sp sn 0 xfmr k={kc}",
        "rhold1 p vdd {rhold}",
        "rhold2 n vdd {rhold}",
        "iibt vdd ibt %g" % IBT,
        "ikick sp sn pulse(0 2m %g 5p 5p 10p 1)" % KICK,
    ]
    lines += logic("en", "vdd")
    for bit in (2, 1, 0):
        lines += logic("bank%d" % bit, "b%d*vdd" % bit)
    lines.append(OPTIONS)
    return lines


def kick_deck(lines, points, vc_list, run_dir):
    lines = lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    coupling = 0.6
    for tag, k, code, j in points:
        # only a change of the coil's coupling needs the circuit reloaded
        if k != coupling:
            lines += ["alterparam kc=%g" % k, "reset"]
            coupling = k
        lines += set_point(code, vc_list[j], vdd) + [
            "save v(p) v(n) v(sp) v(sn)",
            "tran %g %g 0 %g" % (STEP, STOP, STEP),
            "let sd = v(sp) - v(sn)",
            "let cm = (v(p) + v(n)) / 2",
            "wrdata %s_%d_%d.txt sd cm" % (os.path.join(run_dir, tag), code, j),
            "destroy all",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def main():
    t0 = time.process_time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vc_list = vc_points(vdd)
    run_dir = os.environ["SIGNOFF_DIR"]

    # KICKS, COUPLED AND ALONE
    try:
        lines = circuit()
        lines += nodesets(lines, os.path.join(run_dir, "held_op"))
        points = [case + (j,) for case in CASES for j in range(len(vc_list))]
        half = len(points) // 2
        run([(os.path.join(run_dir, "kick%d" % i), kick_deck(lines, part, vc_list, run_dir))
             for i, part in enumerate((points[:half], points[half:]))], run_dir)
    except ngrun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    worst = {"coupled": (-1.0, None), "alone": (-1.0, None)}
    hold_error = 0.0
    for tag, k, code in CASES:
        for j, vc in enumerate(vc_list):
            try:
                d = measure.read_wrdata(os.path.join(run_dir, "%s_%d_%d.txt" % (tag, code, j)), ["time", "sd", "cm"])
            except measure.MeasureError as error:
                print(error, file=sys.stderr)
                return 1
            t, sd = d["time"], d["sd"]
            hold_error = max(hold_error, abs(time_mean(t, d["cm"], 0.1e-9, KICK) - vdd))
            ring = sd - time_mean(t, sd, 0.1e-9, KICK)
            try:
                period = 1 / measure.frequency(t, ring, 0.0, KICK + RING_FROM, STOP)
            except measure.MeasureError:
                period = 1 / 6.3e9          # no ringing to time: take the tank's period
            if KICK + 20.5 * period > STOP:
                period = (STOP - KICK - STEP) / 20.5
            ratio = measure.envelope_ratio(t, ring, KICK, period)
            print("%s code %d vc %.2f V: envelope ratio %.4f" % (tag, code, vc, ratio), file=sys.stderr)
            if not np.isfinite(ratio):
                print("%s code %d vc %.2f V: no envelope ratio" % (tag, code, vc), file=sys.stderr)
                return 1
            if ratio > worst[tag][0]:
                worst[tag] = (ratio, (tag, code, vc))

    for tag in ("coupled", "alone"):
        print("envelope_ratio_%s = %.4f" % (tag, worst[tag][0]))
        print("worst %s at code %d, vc %.2f V" % worst[tag][1], file=sys.stderr)
    print("envelope_ratio_max = %.4f" % max(ratio for ratio, _ in worst.values()))
    print("hold_error_mv = %.1f" % (hold_error * 1e3))
    child = os.times()
    print("cpu_s = %.1f" % (child.children_user + child.children_system + time.process_time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
