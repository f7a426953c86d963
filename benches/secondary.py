#!/usr/bin/env python3
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, "benches")
import measure  # noqa: E402

CODES = range(8)
POINTS = 6             # vc from 0 V to vdd
STEP = 3e-12
KICK = 0.3e-9
STOP = 5e-9
# The core PMOS pair has no tail and still conducts with ibc = 0, so the hold must beat its
# negative resistance. 25 ohm a side does, and keeps p and n within about 15 mV of the level.
HOLD = 25
LOAD = "20f"
WIRE = "5f"
PMOS = "@n.xcore.xmp3.nsg13_lv_pmos[ids]"
NMOS = "@n.xcore.xmn3.nsg13_lv_nmos[ids]"


def header(k):
    return [
        "* secondary",
        ".include %s" % os.environ["SIGNOFF_HEADER"],
        ".include %s" % os.environ["SIGNOFF_NETLIST"],
        ".param vcv=0.5 b2=0 b1=0 b0=0 ibias=50u vcm=0.6 rhold=1e12",
        "vsup vdd 0 {vdd}",
        "vctl vc 0 {vcv}",
        "ibc vdd ibc {ibias}",
        "ibt vdd ibt 50u",
        "ven en 0 {vdd}",
        "vb2 bank2 0 {b2*vdd}",
        "vb1 bank1 0 {b1*vdd}",
        "vb0 bank0 0 {b0*vdd}",
        "xcore vdd 0 p n sp sn vc ibc ibt bank2 bank1 bank0 en vco_core",
        "xcoil p n sp sn xfmr k=%g" % k,
        "cload1 p 0 %s" % LOAD, "cload2 n 0 %s" % LOAD,
        "cwire1 p 0 %s" % WIRE, "cwire2 n 0 %s" % WIRE,
        "vcm cm 0 {vcm}",
        "rhold1 p cm {rhold}",
        "rhold2 n cm {rhold}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def running_deck(vc_list, path):
    """Normal oscillation at code 3: the common mode of p and n and the secondary's bias."""
    lines = header(0.6)
    lines.insert(lines.index(".options method=trap"), "ikick p n pulse(0 1m 0 10p 10p 50p 1)")
    lines += ["alterparam b1=1", "alterparam b0=1"]
    for j, vc in enumerate(vc_list):
        lines += [
            "alterparam vcv=%.6f" % vc,
            "reset",
            "save v(p) v(n) %s %s" % (PMOS, NMOS),
            "tran %g 5n 0 %g" % (STEP, STEP),
            "let cm = (v(p) + v(n)) / 2",
            "let ip = %s" % PMOS,
            "let in = %s" % NMOS,
            "let vd = v(p) - v(n)",
            "wrdata %s_%d.txt cm ip in vd" % (path, j),
            "destroy all",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def kick_deck(k, vc_list, vcm, path):
    """Core tail off, p and n held at their running common mode, a charge kick on the secondary."""
    lines = header(k)
    lines.insert(lines.index(".options method=trap"),
                 "ikick sp sn pulse(0 2m %g 5p 5p 10p 1)" % KICK)
    lines += ["alterparam ibias=0", "alterparam rhold=%g" % HOLD]
    for code in CODES:
        for j, vc in enumerate(vc_list):
            lines += [
                "alterparam b2=%d" % ((code >> 2) & 1),
                "alterparam b1=%d" % ((code >> 1) & 1),
                "alterparam b0=%d" % (code & 1),
                "alterparam vcv=%.6f" % vc,
                "alterparam vcm=%.6f" % vcm[j],
                "reset",
                "save v(p) v(n) v(sp) v(sn) %s %s" % (PMOS, NMOS),
                "tran %g %g 0 %g" % (STEP, STOP, STEP),
                "let sd = v(sp) - v(sn)",
                "let cm = (v(p) + v(n)) / 2",
                "let ip = %s" % PMOS,
                "let in = %s" % NMOS,
                "wrdata %s_%d_%d.txt sd cm ip in" % (path, code, j),
                "destroy all",
            ]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def time_mean(t, x, t_from, t_to):
    """Average over time; the step is very uneven just after t = 0."""
    inside = (t >= t_from) & (t <= t_to)
    return np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def run(decks, run_dir):
    procs = []
    for name, text in decks:
        with open(name + ".cir", "w") as f:
            f.write(text)
        log = open(name + ".log", "w")
        procs.append((name, subprocess.Popen(["ngspice", "-b", name + ".cir"], cwd=run_dir,
                                             stdout=log, stderr=subprocess.STDOUT)))
    failed = [name for name, proc in procs if proc.wait() != 0]
    if failed:
        raise RuntimeError("ngspice failed, see %s" % ", ".join(n + ".log" for n in failed))


def main():
    t0 = time.process_time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vc_list = np.linspace(0.0, vdd, POINTS)
    run_dir = os.environ["SIGNOFF_DIR"]

    # RUNNING BIAS
    base = os.path.join(run_dir, "running")
    try:
        run([(base, running_deck(vc_list, base))], run_dir)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    vcm = []
    bias_run = []
    for j in range(POINTS):
        d = measure.read_wrdata("%s_%d.txt" % (base, j), ["time", "cm", "ip", "in", "vd"])
        t = d["time"]
        late = t > 3e-9
        if np.ptp(d["vd"][late]) < 0.1:
            print("vc %.3f: the primary does not run; its quiescent level is held" % vc_list[j],
                  file=sys.stderr)
        vcm.append(time_mean(t, d["cm"], 3e-9, 5e-9))
        bias_run.append((abs(time_mean(t, d["ip"], 3e-9, 5e-9)),
                         abs(time_mean(t, d["in"], 3e-9, 5e-9))))

    # KICKS, COUPLED AND ALONE
    decks = []
    for tag, k in (("coupled", 0.6), ("alone", 0.0)):
        name = os.path.join(run_dir, tag)
        decks.append((name, kick_deck(k, vc_list, vcm, name)))
    try:
        run(decks, run_dir)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1

    worst = -1.0
    worst_at = None
    ratio_bias = []
    held = {}
    hold_error = 0.0
    for tag in ("coupled", "alone"):
        for code in CODES:
            for j in range(POINTS):
                d = measure.read_wrdata(os.path.join(run_dir, "%s_%d_%d.txt" % (tag, code, j)),
                                        ["time", "sd", "cm", "ip", "in"])
                t, sd = d["time"], d["sd"]
                # the rf devices' internal charges settle within about 50 ps of t = 0
                hold_error = max(hold_error, abs(time_mean(t, d["cm"], 0.1e-9, KICK) - vcm[j]))
                ip = abs(time_mean(t, d["ip"], 0.1e-9, KICK))
                inn = abs(time_mean(t, d["in"], 0.1e-9, KICK))
                ratio_bias += [ip / bias_run[j][0], inn / bias_run[j][1]]
                if tag == "coupled" and code == 3:
                    held[j] = (ip, inn)
                ring = sd - time_mean(t, sd, 0.1e-9, KICK)
                edges = measure.crossings(t[t > KICK + 20e-12], ring[t > KICK + 20e-12], 0.0, "rise")
                if edges.size >= 3:
                    period = np.mean(np.diff(edges[:3]))
                else:
                    period = 1 / 6.3e9          # no ringing to time: take the tank's period
                if KICK + 20.5 * period > STOP:
                    period = (STOP - KICK) / 20.5
                ratio = measure.envelope_ratio(t, ring, KICK, period)
                if ratio > worst:
                    worst, worst_at = ratio, (tag, code, vc_list[j])

    # BIAS BOTH WAYS, CODE 3
    print("vc (V)  running: transconductor, pair (mA)  held: transconductor, pair (mA)",
          file=sys.stderr)
    for j, vc in enumerate(vc_list):
        print("%5.2f   %6.3f %6.3f   %6.3f %6.3f" % (vc, bias_run[j][0] * 1e3, bias_run[j][1] * 1e3,
                                                   held[j][0] * 1e3, held[j][1] * 1e3), file=sys.stderr)

    print("envelope_ratio_max = %.4f" % worst)
    print("worst at %s, code %d, vc %.2f V" % worst_at, file=sys.stderr)
    print("secondary_bias_ratio_min = %.3f" % min(ratio_bias))
    print("secondary_bias_ratio_max = %.3f" % max(ratio_bias))
    print("hold_error_mv = %.1f" % (hold_error * 1e3))
    child = os.times()
    print("cpu_s = %.1f" % (child.children_user + child.children_system + time.process_time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
