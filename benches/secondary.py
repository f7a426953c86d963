#!/usr/bin/env python3
import os
import sys
import time

# One BLAS thread, because the mode fits are small and more threads only spin on a shared machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, "benches")
import measure  # noqa: E402
import ngrun  # noqa: E402
from vco_bands import KICK as KICK_RUNNING, SETTLE as RUN_FROM, STOP as RUN_STOP  # noqa: E402
from vco_bands import OPTIONS, header, nodesets, run, set_point, tank_loads  # noqa: E402

STEP = 3e-12
KICK = 0.25e-9
STOP = 3.9e-9          # 20 cycles of 178 ps after the kick
RING_FROM = 0.5e-9     # the ring is timed once the kick's fast modes have died away
# The core PMOS pair has no tail and still conducts with ibc = 0. Holding p and n at vdd turns it
# off, and 5 kOhm a side holds only that level, with 10 kOhm across a primary whose own loss is
# about 400 ohm.
HOLD = 5000

# With k = 0 the windings are independent, so the bank code plays no part there
CASES = tuple(("coupled", 0.6, code) for code in range(8)) + (("alone", 0.0, 0),)

# Running core, kicked on the secondary
MODE_CODES = (0, 7)
MODE_VC = (2, 3)       # vc_max and vdd in vc_points
MODE_STOP = 20e-9
MODE_WINDOW = 8e-9
MODE_KICK = "ikick_secondary sp sn pulse(0 2m %g 5p 5p 10p 1)" % KICK
MAIN_BAND = (4.5e9, 8.0e9)
# A fixed band, not one taken from the held kick, because at fast the held kick rings in the
# lower mode. The top stays below the third harmonic of the lowest main tone (17.2 GHz).
UPPER_BAND = (9.5e9, 16.0e9)
MODE_SWING = 0.1       # least main-tone amplitude of v(p) - v(n), V


def vc_points(vdd):
    return [0.0, float(os.environ["SIGNOFF_VC_MIN"]), float(os.environ["SIGNOFF_VC_MAX"]), vdd]


def circuit(held, vc, vcm):
    lines = header("* secondary")
    # With the core held, the feedback divider free-runs and its latches put a tone near 7.7 GHz
    # on the primary, which the transconductors carry to the secondary as a floor that neither
    # grows nor decays. It is held off there, so the kick's own ring is what is timed.
    lines += tank_loads("0" if held else "en")
    lines += [
        ".param vcv=%.6f b2=0 b1=1 b0=1 kc=0.6 vcm=%.6f rhold=%g"
        % (vc, vcm, HOLD if held else 1e12),
        "vsup vdd 0 {vdd}",
        "vctl vc 0 {vcv}",
        "xcoil p n sp sn 0 xfmr k={kc}",
        "vcm cm 0 {vcm}",
        "rhold1 p cm {rhold}",
        "rhold2 n cm {rhold}",
    ]
    if held:
        # The bias cell cannot switch ibc off alone, so the core's ibc pin is tied to vss here and
        # the bias cell's ibc output goes into a copy of the core's ibc diode.
        lines += [
            "xcore vdd 0 p n sp sn vc 0 ibt bank2 bank1 bank0 en vco_core",
            "xibc_diode ibc ibc 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1",
            "ikick sp sn pulse(0 2m %g 5p 5p 10p 1)" % KICK,
        ]
    else:
        lines += [
            "xcore vdd 0 p n sp sn vc ibc ibt bank2 bank1 bank0 en vco_core",
            KICK_RUNNING,
        ]
    lines.append(OPTIONS)
    return lines


def control(lines):
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def running_deck(lines, vc_list, path):
    """Normal oscillation at code 3: the common mode of p and n and the secondary's bias."""
    lines = control(lines)
    for j, vc in enumerate(vc_list):
        lines += [
            "alter vctl dc=%.6f" % vc,
            "save v(p) v(n) v(sp) v(sn)",
            "tran %g %g 0 %g" % (STEP, RUN_STOP, STEP),
            "let cm = (v(p) + v(n)) / 2",
            "let scm = (v(sp) + v(sn)) / 2",
            "let vd = v(p) - v(n)",
            "wrdata %s_%d.txt cm scm vd" % (path, j),
            "destroy all",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def kick_deck(lines, points, vc_list, vcm, run_dir):
    """Core off, p and n held at vdd, a charge kick on the secondary."""
    lines = control(lines)
    vdd = float(os.environ["SIGNOFF_VDD"])
    coupling = 0.6
    for tag, k, code, j in points:
        # the coupling is a parameter of the coil's subcircuit, so only a change of k reloads
        if k != coupling:
            lines += ["alterparam kc=%g" % k, "reset"]
            coupling = k
        lines += set_point(code, vc_list[j], vdd) + [
            "alter vcm dc=%.6f" % vcm[j],
            "save v(p) v(n) v(sp) v(sn)",
            "tran %g %g 0 %g" % (STEP, STOP, STEP),
            "let sd = v(sp) - v(sn)",
            "let cm = (v(p) + v(n)) / 2",
            "let scm = (v(sp) + v(sn)) / 2",
            "wrdata %s_%d_%d.txt sd cm scm" % (os.path.join(run_dir, tag), code, j),
            "destroy all",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def mode_deck(lines, points, vc_list, path):
    """Core running at codes 0 and 7, a charge kick on the secondary, the last 8 ns written."""
    lines = control(lines)
    vdd = float(os.environ["SIGNOFF_VDD"])
    for code, j in points:
        lines += set_point(code, vc_list[j], vdd) + [
            "save v(p) v(n)",
            "tran %g %g %g %g" % (STEP, MODE_STOP, MODE_STOP - MODE_WINDOW - 0.1e-9, STEP),
            "let vd = v(p) - v(n)",
            "wrdata %s_%d_%d.txt vd" % (path, code, j),
            "destroy all",
        ]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def time_mean(t, x, t_from, t_to):
    """Average over time; the step is very uneven just after t = 0."""
    inside = (t >= t_from) & (t <= t_to)
    return np.trapezoid(x[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def main():
    t0 = time.process_time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vc_list = vc_points(vdd)
    points_count = len(vc_list)
    run_dir = os.environ["SIGNOFF_DIR"]

    # RUNNING BIAS
    base = os.path.join(run_dir, "running")
    try:
        lines = circuit(False, 0.6, vdd / 2)
        running_sets = nodesets(lines, base + "_op")
        lines += running_sets
        held_lines = circuit(True, 0.6, vdd)
        run([(base, running_deck(lines, vc_list, base))], run_dir)
    except ngrun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    bias_run = []
    for j in range(points_count):
        d = measure.read_wrdata("%s_%d.txt" % (base, j), ["time", "cm", "scm", "vd"])
        t = d["time"]
        late = t > RUN_FROM
        if np.ptp(d["vd"][late]) < 0.1:
            print("vc %.3f: the primary does not run, so the common-mode ratio compares quiescent levels"
                  % vc_list[j], file=sys.stderr)
        bias_run.append(time_mean(t, d["scm"], RUN_FROM, RUN_STOP))

    # KICKS, COUPLED AND ALONE
    try:
        held_lines += nodesets(held_lines, os.path.join(run_dir, "held_op"))
        points = [case + (j,) for case in CASES for j in range(points_count)]
        half = len(points) // 2
        hold = [vdd] * points_count
        decks = [(os.path.join(run_dir, "kick%d" % i), kick_deck(held_lines, part, vc_list, hold,
                                                                  run_dir))
                 for i, part in enumerate((points[:half], points[half:]))]

        # RUNNING, KICKED ON THE SECONDARY
        mode_lines = circuit(False, 0.6, vdd / 2) + [MODE_KICK] + running_sets
        mode_base = os.path.join(run_dir, "mode")
        decks += [(mode_base + str(code), mode_deck(mode_lines, [(code, j) for j in MODE_VC],
                                                    vc_list, mode_base))
                  for code in MODE_CODES]
        run(decks, run_dir)
    except ngrun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    worst = {"coupled": (-1.0, None), "alone": (-1.0, None)}
    cm_ratio = []
    held = {}
    hold_error = 0.0
    for tag, k, code in CASES:
        for j in range(points_count):
            d = measure.read_wrdata(os.path.join(run_dir, "%s_%d_%d.txt" % (tag, code, j)),
                                    ["time", "sd", "cm", "scm"])
            t, sd = d["time"], d["sd"]
            # the rf devices' internal charges settle within about 50 ps of t = 0
            hold_error = max(hold_error, abs(time_mean(t, d["cm"], 0.1e-9, KICK) - vdd))
            level = time_mean(t, d["scm"], 0.1e-9, KICK)
            cm_ratio.append(level / bias_run[j])
            if tag == "coupled" and code == 0:
                held[j] = level
            ring = sd - time_mean(t, sd, 0.1e-9, KICK)
            try:
                period = 1 / measure.frequency(t, ring, 0.0, KICK + RING_FROM, STOP)
            except measure.MeasureError:
                period = 1 / 6.3e9          # no ringing to time: take the tank's period
            if KICK + 20.5 * period > STOP:
                print("%s code %d vc %.2f: a %.0f ps period does not fit 20 cycles, timed at"
                      " %.0f ps" % (tag, code, vc_list[j], period * 1e12,
                                    (STOP - KICK - STEP) / 20.5 * 1e12), file=sys.stderr)
                period = (STOP - KICK - STEP) / 20.5
            ratio = measure.envelope_ratio(t, ring, KICK, period)
            print("%s code %d vc %.2f V: envelope ratio %.4f" % (tag, code, vc_list[j], ratio), file=sys.stderr)
            if ratio > worst[tag][0]:
                worst[tag] = (ratio, (tag, code, vc_list[j]))

    # UPPER MODE, CORE RUNNING
    # A case that cannot be measured (a core too weak to hold its swing) leaves upper_mode_db
    # unprinted, so its row fails, while the held-kick figures above still stand.
    upper_worst = None
    unmeasured = 0
    for code in MODE_CODES:
        for j in MODE_VC:
            try:
                d = measure.read_wrdata("%s_%d_%d.txt" % (mode_base, code, j), ["time", "vd"])
            except measure.MeasureError as error:
                print(error, file=sys.stderr)
                return 1
            try:
                level, found = measure.upper_mode_db(d["time"], d["vd"], MODE_STOP - MODE_WINDOW,
                                                     MODE_STOP, MAIN_BAND, UPPER_BAND,
                                                     min_amplitude=MODE_SWING)
            except measure.MeasureError as error:
                print("running code %d vc %.2f V: %s" % (code, vc_list[j], error), file=sys.stderr)
                unmeasured += 1
                continue
            print("running code %d vc %.2f V: main %.1f MHz at %.0f mVppd, upper band %.1f dB at"
                  " %.1f MHz, second harmonic %.1f dB"
                  % (code, vc_list[j], found["f_main"] / 1e6, found["main_amplitude"] * 2e3, level,
                     found["f_upper"] / 1e6, found["second_db"]), file=sys.stderr)
            if upper_worst is None or level > upper_worst[0]:
                upper_worst = (level, code, vc_list[j])

    # BIAS, RUNNING AT CODE 3 AND HELD AT CODE 0
    print("vc (V)  secondary common mode, running and held (mV)", file=sys.stderr)
    for j, vc in enumerate(vc_list):
        print("%5.2f   %6.1f %6.1f" % (vc, bias_run[j] * 1e3, held[j] * 1e3), file=sys.stderr)

    for tag in ("coupled", "alone"):
        print("envelope_ratio_%s = %.4f" % (tag, worst[tag][0]))
        print("worst %s at code %d, vc %.2f V" % worst[tag][1], file=sys.stderr)
    print("envelope_ratio_max = %.4f" % max(ratio for ratio, _ in worst.values()))
    print("secondary_cm_ratio_min = %.3f" % min(cm_ratio))
    print("secondary_cm_ratio_max = %.3f" % max(cm_ratio))
    print("hold_error_mv = %.1f" % (hold_error * 1e3))
    if unmeasured:
        print("upper_mode_db not printed: %d of %d running cases could not be measured"
              % (unmeasured, len(MODE_CODES) * len(MODE_VC)), file=sys.stderr)
    else:
        print("upper_mode_db = %.1f" % upper_worst[0])
        print("worst upper mode at code %d, vc %.2f V" % upper_worst[1:], file=sys.stderr)
    child = os.times()
    print("cpu_s = %.1f" % (child.children_user + child.children_system + time.process_time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
