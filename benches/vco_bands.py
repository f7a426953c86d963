#!/usr/bin/env python3
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, "benches")
import measure  # noqa: E402

CODES = range(8)
POINTS = 7
STOP = 7.5e-9
SETTLE = 3.5e-9        # frequency within 0.1 % of its 12 ns value by then
STEP = 3e-12           # about 50 steps a cycle
LOAD = "20f"           # divider and buffer input per side, until those cells are used
WIRE = "5f"


def deck(codes, vc_list, path):
    """One ngspice process loops over its codes and control voltages with alterparam."""
    lines = [
        "* vco_bands",
        ".include %s" % os.environ["SIGNOFF_HEADER"],
        ".include %s" % os.environ["SIGNOFF_NETLIST"],
        ".include %s" % os.path.abspath("spice/vco.spice"),
        ".param vcv=0.5 b2=0 b1=0 b0=0",
        "vsup vdd 0 {vdd}",
        "vctl vc 0 {vcv}",
        "ibc vdd ibc 50u",
        "ibt vdd ibt 50u",
        "ven en 0 {vdd}",
        "vb2 bank2 0 {b2*vdd}",
        "vb1 bank1 0 {b1*vdd}",
        "vb0 bank0 0 {b0*vdd}",
        "xvco vdd 0 p n vc ibc ibt bank2 bank1 bank0 en vco k=0.6",
        "cload1 p 0 %s" % LOAD, "cload2 n 0 %s" % LOAD,
        "cwire1 p 0 %s" % WIRE, "cwire2 n 0 %s" % WIRE,
        # START KICK
        "ikick p n pulse(0 1m 0 10p 10p 50p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for code in codes:
        for j, vc in enumerate(vc_list):
            lines += [
                "alterparam b2=%d" % ((code >> 2) & 1),
                "alterparam b1=%d" % ((code >> 1) & 1),
                "alterparam b0=%d" % (code & 1),
                "alterparam vcv=%.6f" % vc,
                "reset",
                "tran %g %g 0 %g" % (STEP, STOP, STEP),
                "let vd = v(p) - v(n)",
                "let isup = -i(vsup)",
                "wrdata %s_%d_%d.txt vd isup" % (path, code, j),
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    t0 = time.process_time()
    vc_min = float(os.environ["SIGNOFF_VC_MIN"])
    vc_max = float(os.environ["SIGNOFF_VC_MAX"])
    vc_list = np.linspace(vc_min, vc_max, POINTS)
    run_dir = os.environ["SIGNOFF_DIR"]
    base = os.path.join(run_dir, "bands")

    # TWO PROCESSES, FOUR CODES EACH
    procs = []
    for half, codes in enumerate((range(0, 4), range(4, 8))):
        name = "%s%d" % (base, half)
        with open(name + ".cir", "w") as f:
            f.write(deck(codes, vc_list, base))
        log = open(name + ".log", "w")
        procs.append((name, subprocess.Popen(["ngspice", "-b", name + ".cir"], cwd=run_dir,
                                             stdout=log, stderr=subprocess.STDOUT)))
    failed = [name for name, proc in procs if proc.wait() != 0]
    child = os.times()
    if failed:
        print("ngspice failed, see %s" % ", ".join(n + ".log" for n in failed), file=sys.stderr)
        return 1

    # FREQUENCY TABLE
    freq = np.zeros((8, POINTS))
    supply = np.zeros((8, POINTS))
    swing = np.zeros((8, POINTS))
    for code in CODES:
        for j in range(POINTS):
            data = measure.read_wrdata("%s_%d_%d.txt" % (base, code, j), ["time", "vd", "isup"])
            t, vd = data["time"], data["vd"]
            swing[code, j] = np.ptp(vd[t > SETTLE])
            if swing[code, j] < 0.1:
                print("code %d vc %.3f: no oscillation (%.3f V pp)" % (code, vc_list[j],
                                                                     swing[code, j]), file=sys.stderr)
                return 1
            freq[code, j] = measure.frequency(t, vd, 0.0, SETTLE, STOP)
            late = t > SETTLE
            supply[code, j] = np.trapezoid(data["isup"][late], t[late]) / (t[late][-1] - t[late][0])

    with open(os.path.join(run_dir, "bands.csv"), "w") as f:
        f.write("code," + ",".join("vc_%.4f" % v for v in vc_list) + "\n")
        for code in CODES:
            f.write("%d," % code + ",".join("%.6e" % x for x in freq[code]) + "\n")

    # FIGURES
    f_low = freq[:, -1].min()
    f_high = freq[:, 0].max()
    centres = 0.5 * (freq[:, 0] + freq[:, -1])
    overlap = []
    for code in range(7):
        step = abs(centres[code] - centres[code + 1])
        overlap.append((freq[code + 1, 0] - freq[code, -1]) / step * 100)
    secant = (freq[:, -1] - freq[:, 0]) / (vc_max - vc_min)
    local = np.diff(freq, axis=1) / np.diff(vc_list)
    ratio = local / secant[:, None]
    mid = POINTS // 2
    kvco_mid = 0.5 * (freq[3, mid + 1] - freq[3, mid - 1] + freq[4, mid + 1] - freq[4, mid - 1]) \
        / (vc_list[mid + 1] - vc_list[mid - 1])

    print("f_low_mhz = %.1f" % (f_low / 1e6))
    print("f_high_mhz = %.1f" % (f_high / 1e6))
    print("overlap_min_pct = %.1f" % min(overlap))
    print("gain_over_secant_max = %.3f" % ratio.max())
    print("gain_over_secant_min = %.3f" % ratio.min())
    print("kvco_mid_mhz_per_v = %.1f" % (kvco_mid / 1e6))
    print("kvco_min_mhz_per_v = %.1f" % (np.abs(local).min() / 1e6))
    print("kvco_max_mhz_per_v = %.1f" % (np.abs(local).max() / 1e6))
    print("swing_min_mvppd = %.0f" % (swing.min() * 1e3))
    print("i_vco_ma = %.3f" % (supply[3:5, mid].mean() * 1e3))
    print("cpu_s = %.1f" % (child.children_user + child.children_system + time.process_time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
