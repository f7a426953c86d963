#!/usr/bin/env python3
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, "benches")
import measure  # noqa: E402
import ngrun  # noqa: E402

CODES = range(8)
POINTS = 7
STEP = 3e-12           # about 50 steps a cycle
SETTLE = 0.55e-9
STOP = 1.35e-9
# The tuning and tail bias keep drifting for about 15 ns after start-up. Started at the settled
# common mode, this window still reads up to 0.65 % high on the extracted core, so it gives only the
# curves' shape, and the band rows come from every code's two ends run as loop_model's points.

CELL_FILES = ("vco.spice", "fbdiv.spice", "outpath.spice")
# The kick starts the tank near its full swing at the slow corner, which otherwise takes over 2 ns
KICK = "ikick p n pulse(0 6m 0 10p 10p 50p 1)"
# The default trtol cuts the step to 1.6 ps on the divider's rail-to-rail edges at the fast
# corner. At 20 the tank frequency moves by 0.03 % and a point takes about 15 % less time.
OPTIONS = ".options method=trap klu trtol=20 rshunt=1e12"


def logic(name, level):
    """A static control level through 1 kOhm, as from a standard cell."""
    return ["v%s %s_drive 0 {%s}" % (name, name, level), "r%s %s_drive %s 1k" % (name, name, name)]


def tank_loads(divider_enable="en"):
    """Bias cell, feedback divider and output path in /1, as in the PLL."""
    lines = [".include %s" % os.path.abspath(os.path.join("spice", name)) for name in CELL_FILES]
    lines += [
        # kit resistors drawn with their default body land on sub!
        ".global sub!",
        "vsub sub! 0 0",
        "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4",
        "+ vpre_lo vpre_mid vpre_hi bias",
        "xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1.5u ng=8 m=1",
        "xfbdiv vdd 0 p n fb_clk ib_fbdiv %s fbdiv" % divider_enable,
        "xfbbuf vdd 0 fb_clk fb refbuf",
        "cfb fb 0 5f",
        "xout vdd 0 p n en1 en2 en4 div2_en div4_en spine_p spine_n ib_cmlbuf",
        "+ ib_odiv2 ib_odiv4 ib_mux ib_outbuf outpath",
        "cspine_p spine_p 0 {c_spine}",
        "cspine_n spine_n 0 {c_spine}",
    ]
    lines += logic("en", "vdd")
    for name, level in (("en1", "vdd"), ("en2", "0"), ("en4", "0"), ("div2_en", "0"),
                        ("div4_en", "0")):
        lines += logic(name, level)
    for bit in (2, 1, 0):
        lines += logic("bank%d" % bit, "b%d*vdd" % bit)
    return lines


def header(title):
    return [
        title,
        ".include %s" % os.environ["SIGNOFF_HEADER"],
        ".include %s" % os.environ["SIGNOFF_NETLIST"],
    ]


def nodesets(lines, path):
    """Operating point of the first case, returned as .nodeset lines for every case.

    The TSPC chain and the output latches have no unique DC state, and without a good start the
    operating point takes about as long as the transient. Newton gets 500 iterations before
    ngspice's stepping: after 100, the whole tuning deck at fast on the extracted core went into
    source stepping for over 20 minutes, where 500 converge in 5 s. Where that fails too, the
    point is tried once more with the defaults.
    """
    control = [".control", "set num_threads=1", "op", "print all > %s.op" % path, "quit", ".endc", ".end"]
    try:
        ngrun.run(os.path.dirname(path), os.path.basename(path),
                  "\n".join(lines + [".options itl1=500"] + control) + "\n")
    except ngrun.SimulationError:
        ngrun.run(os.path.dirname(path), os.path.basename(path), "\n".join(lines + control) + "\n")
    if not os.path.isfile(path + ".op"):
        raise ngrun.SimulationError("operating point wrote no %s.op" % path)
    result = []
    with open(path + ".op") as f:
        for row in f:
            parts = row.split()
            if len(parts) != 3 or parts[1] != "=" or "#" in parts[0]:
                continue
            name = parts[0]
            last = name.split(".")[-1]
            # device-internal nodes have no matrix entry that KLU can clamp
            if name.startswith("n.") or last == "dt" or last.isdigit() or name == "sub!":
                continue
            result.append(".nodeset v(%s)=%s" % (name, parts[2]))
    return result


def run(decks, run_dir):
    """At most two ngspice processes, one per deck."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ngrun.run, run_dir, os.path.basename(name), text) for name, text in decks]
        for job in jobs:
            job.result()


def circuit(vc, code):
    lines = header("* vco_bands")
    lines += tank_loads()
    lines += [
        ".param vcv=%.6f b2=%d b1=%d b0=%d" % (vc, (code >> 2) & 1, (code >> 1) & 1, code & 1),
        "vsup vdd 0 {vdd}",
        "vosc vdd_osc 0 {vdd}",
        "vctl vc 0 {vcv}",
        "xvco vdd_osc 0 p n vc ibc ibt bank2 bank1 bank0 en vco k=0.6",
        KICK,
        OPTIONS,
    ]
    return lines


def set_point(code, vc, vdd):
    """Bank levels and vc changed in place.

    alter on the sources needs no reset, which would reload the whole circuit (about 0.6 s a
    point), and every tran still starts from its own operating point.
    """
    lines = ["alter vbank%d dc=%.6g" % (bit, vdd * ((code >> bit) & 1)) for bit in (2, 1, 0)]
    return lines + ["alter vctl dc=%.6f" % vc]


def deck(lines, codes, vc_list, path):
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        for j, vc in enumerate(vc_list):
            lines += set_point(code, vc, vdd) + [
                "save v(p) v(n) v(xvco.sp) v(xvco.sn) i(vosc)",
                "tran %g %g 0 %g" % (STEP, STOP, STEP),
                "let vd = v(p) - v(n)",
                "let sd = v(xvco.sp) - v(xvco.sn)",
                "let iosc = -i(vosc)",
                "wrdata %s_%d_%d.txt vd sd iosc" % (path, code, j),
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_ends(corner, nodesets, common):
    """Settled frequency (Hz) of every code at vc_min and vc_max, as loop_model's table points."""
    import loop_blocks

    points = [(code, index, vc) for code in CODES for index, vc in ((0, corner["vc_min"]), (1, corner["vc_max"]))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda point: loop_blocks.point_run(corner, *point, nodesets, common), points))
    return np.array(found).reshape(len(CODES), 2)


def main():
    import loop_blocks

    t0 = time.process_time()
    corner = ngrun.environment()
    vc_min, vc_max = corner["vc_min"], corner["vc_max"]
    vc_list = np.linspace(vc_min, vc_max, POINTS)
    run_dir = os.environ["SIGNOFF_DIR"]
    base = os.path.join(run_dir, "bands")

    # SETTLED COMMON MODE
    # One hold from the operating point at code 3 and mid-window, as loop_model's guard
    try:
        held_nodesets = loop_blocks.tuning_nodesets(corner, [vc_min])
        guard = loop_blocks.guard_run(corner, (vc_min, vc_list[POINTS // 2], vc_max), held_nodesets, step=False)
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print("guard hold: %s" % error, file=sys.stderr)
        return 1
    common = guard["common"]

    # OPERATING POINT
    lines = circuit(vc_list[POINTS // 2], 3)
    try:
        lines += nodesets(lines, base + "_op")
    except ngrun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    lines.append(".ic v(p)=%.4f v(n)=%.4f" % (common, common))

    # SHORT SWEEP AND SETTLED ENDS
    decks = [("%s%d" % (base, half), deck(lines, codes, vc_list, base))
             for half, codes in enumerate((range(0, 4), range(4, 8)))]
    try:
        run(decks, run_dir)
        ends = settled_ends(corner, held_nodesets, common)
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1
    child = os.times()

    # FREQUENCY TABLE
    freq = np.zeros((8, POINTS))
    current = np.zeros((8, POINTS))
    swing = np.zeros((8, POINTS))
    gain = np.zeros((8, POINTS))
    lead = np.zeros((8, POINTS))
    for code in CODES:
        for j in range(POINTS):
            data = measure.read_wrdata("%s_%d_%d.txt" % (base, code, j), ["time", "vd", "sd", "iosc"])
            t, vd = data["time"], data["vd"]
            late = t > SETTLE
            swing[code, j] = np.ptp(vd[late])
            if swing[code, j] < 0.1:
                print("code %d vc %.3f: no oscillation (%.3f V pp)" % (code, vc_list[j],
                                                                     swing[code, j]), file=sys.stderr)
                return 1
            first = np.ptp(vd[late & (t < SETTLE + 0.2e-9)])
            last = np.ptp(vd[t > STOP - 0.2e-9])
            if abs(first / last - 1) > 0.1:
                print("code %d vc %.3f: swing not settled at %.1f ns (%.3f against %.3f V pp)"
                      % (code, vc_list[j], SETTLE * 1e9, first, last), file=sys.stderr)
                return 1
            freq[code, j] = measure.frequency(t, vd, 0.0, SETTLE, STOP)
            # gain A of the tunable inductor, secondary over primary swing
            gain[code, j] = measure.swing_ppd(t[late], data["sd"][late], 0 * t[late]) \
                / measure.swing_ppd(t[late], vd[late], 0 * t[late])
            # phase of the secondary against the primary, lagging when negative
            lead[code, j] = measure.phase_lead_deg(t, vd, data["sd"], freq[code, j], SETTLE, STOP)
            span = t[late][-1] - t[late][0]
            current[code, j] = np.trapezoid(data["iosc"][late], t[late]) / span

    with open(os.path.join(run_dir, "bands.csv"), "w") as f:
        f.write("code," + ",".join("vc_%.4f" % v for v in vc_list) + "\n")
        for code in CODES:
            f.write("%d," % code + ",".join("%.6e" % x for x in freq[code]) + "\n")

    with open(os.path.join(run_dir, "bands_settled.csv"), "w") as f:
        f.write("code,vc_%.4f,vc_%.4f\n" % (vc_min, vc_max))
        for code in CODES:
            f.write("%d,%.6e,%.6e\n" % (code, ends[code, 0], ends[code, 1]))

    # FIGURES
    f_low = ends[:, 1].min()
    f_high = ends[:, 0].max()
    centres = 0.5 * (ends[:, 0] + ends[:, 1])
    overlap = []
    for code in range(7):
        step = abs(centres[code] - centres[code + 1])
        overlap.append((ends[code + 1, 0] - ends[code, 1]) / step * 100)
    short_over_settled = np.stack([freq[:, 0], freq[:, -1]], axis=1) / ends - 1
    secant = (freq[:, -1] - freq[:, 0]) / (vc_max - vc_min)
    local = np.diff(freq, axis=1) / np.diff(vc_list)
    ratio = local / secant[:, None]
    mid = POINTS // 2
    kvco_mid = 0.5 * (freq[3, mid + 1] - freq[3, mid - 1] + freq[4, mid + 1] - freq[4, mid - 1]) \
        / (vc_list[mid + 1] - vc_list[mid - 1])

    print("f_low_mhz = %.1f" % (f_low / 1e6))
    print("f_high_mhz = %.1f" % (f_high / 1e6))
    print("overlap_min_pct = %.1f" % min(overlap))
    print("short_over_settled_min_pct = %.2f" % (100 * short_over_settled.min()))
    print("short_over_settled_max_pct = %.2f" % (100 * short_over_settled.max()))
    print("tank_common_v = %.4f" % common)
    print("gain_over_secant_max = %.3f" % ratio.max())
    print("gain_over_secant_min = %.3f" % ratio.min())
    print("kvco_mid_mhz_per_v = %.1f" % (kvco_mid / 1e6))
    print("kvco_min_mhz_per_v = %.1f" % (np.abs(local).min() / 1e6))
    print("kvco_max_mhz_per_v = %.1f" % (np.abs(local).max() / 1e6))
    print("gain_a_vc_min_min = %.3f" % gain[:, 0].min())
    print("gain_a_vc_min_max = %.3f" % gain[:, 0].max())
    print("gain_a_vc_max_min = %.3f" % gain[:, -1].min())
    print("gain_a_vc_max_max = %.3f" % gain[:, -1].max())
    print("theta_vc_min_min_deg = %.1f" % lead[:, 0].min())
    print("theta_vc_min_max_deg = %.1f" % lead[:, 0].max())
    print("theta_vc_max_min_deg = %.1f" % lead[:, -1].min())
    print("theta_vc_max_max_deg = %.1f" % lead[:, -1].max())
    print("swing_min_mvppd = %.0f" % (swing.min() * 1e3))
    print("i_vco_ma = %.3f" % (current[3:5, mid].mean() * 1e3))
    print("cpu_s = %.1f" % (child.children_user + child.children_system + time.process_time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
