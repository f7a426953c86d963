#!/usr/bin/env python3
"""Kick runs of the secondary bench and start-up runs of vco_bands on an edited vco_core.

Usage: sec_scan.py CORNER VARIANT KIND POINTS...
KIND is kick (POINT = code:vc, coupled), alone (k = 0) or osc (POINT = code:vc, normal oscillation).
vc is a number or one of min, max, vdd. VARIANT names an entry of VARIANTS below.
Run from the worktree after a vco_bands run at tt, whose cells.spice is the base netlist.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, "benches")

CORNERS = {
    "tt": ("tt", "typ", "typ", "tt", 27, 1.2),
    "slow": ("ss", "wcs", "wcs", "ss", 125, 1.14),
    "fast": ("ff", "bcs", "bcs", "ff", -40, 1.26),
}
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
BASE = os.environ.get("SEC_BASE", "build/dev/sec/cells_base.spice")

# Each variant is a list of (pattern, replacement) on the vco_core subcircuit, and extra lines
# put before its .ends
VARIANTS = {
    "base": ([], []),
}


def load_variants():
    path = os.path.join(os.path.dirname(__file__), "sec_variants.py")
    if os.path.isfile(path):
        scope = {}
        exec(open(path).read(), scope)
        VARIANTS.update(scope["VARIANTS"])


def header(corner, path):
    mos, res, cap, dio, temp, vdd = CORNERS[corner]
    lines = [
        "* %s" % corner,
        ".lib %s/cornerMOSlv.lib mos_%s" % (MODELS, mos),
        ".lib %s/cornerMOShv.lib mos_%s" % (MODELS, mos),
        ".lib %s/cornerRES.lib res_%s" % (MODELS, res),
        ".lib %s/cornerCAP.lib cap_%s" % (MODELS, cap),
        ".lib %s/cornerHBT.lib hbt_%s" % (MODELS, res),
        ".lib %s/cornerDIO.lib dio_%s" % (MODELS, dio),
        ".include %s/sg13g2_bondpad.lib" % MODELS,
        ".option seed=1",
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
        ".param fref_min=192000000.0",
        ".param fref_max=200000000.0",
        ".param vc_min=0.3",
        ".param vc_max=0.85",
        ".param c_spine=1.5e-13",
        '.include "%s"' % os.path.abspath("spice/xfmr.spice"),
    ]
    open(path, "w").write("\n".join(lines) + "\n")
    return vdd


def netlist(variant, path):
    text = open(BASE).read()
    start = text.index(".subckt vco_core")
    end = text.index(".ends vco_core")
    core = text[start:end]
    edits, extra = VARIANTS[variant]
    for pattern, replacement in edits:
        core, count = re.subn(pattern, replacement, core, flags=re.M)
        if count == 0:
            raise SystemExit("variant %s: no match for %r" % (variant, pattern))
    core += "\n".join(extra) + ("\n" if extra else "")
    open(path, "w").write(text[:start] + core + text[end:])


def oscillate(run_dir, name, code, vc):
    """One point of the band bench's deck in normal oscillation, up to vco_bands.STOP."""
    import measure
    import ngrun
    import vco_bands

    lines = vco_bands.circuit(vc, code)
    lines += vco_bands.nodesets(lines, os.path.join(run_dir, "op_%d" % code))
    ngrun.run(run_dir, "%s_%d" % (name, code), vco_bands.deck(lines, [code], [vc], os.path.join(run_dir, name)))
    return measure.read_wrdata(os.path.join(run_dir, "%s_%d_0.txt" % (name, code)), ["time", "vd", "sd", "iosc"])


def main():
    corner, variant, kind = sys.argv[1:4]
    load_variants()
    run_dir = os.path.abspath("build/dev/sec/%s_%s_%s%s" % (variant, corner, kind, os.environ.get("SEC_TAG", "")))
    os.makedirs(run_dir, exist_ok=True)
    # the kit's model plug-ins are loaded by the .spiceinit that signoff writes
    shutil.copy("build/signoff/enklo.sim.vco_bands/spice/.spiceinit", run_dir)
    vdd = header(corner, os.path.join(run_dir, "header.spice"))
    netlist(variant, os.path.join(run_dir, "cells.spice"))
    os.environ.update({
        "SIGNOFF_HEADER": os.path.join(run_dir, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(run_dir, "cells.spice"),
        "SIGNOFF_DIR": run_dir, "SIGNOFF_VDD": str(vdd), "SIGNOFF_VC_MIN": "0.3",
        "SIGNOFF_VC_MAX": "0.85",
    })
    import measure
    import ngrun
    import secondary
    import vco_bands

    names = {"min": 0.3, "max": 0.85, "vdd": vdd}
    points = []
    for item in sys.argv[4:]:
        code, vc = item.split(":")
        points.append((int(code), names[vc] if vc in names else float(vc)))
    vcs = sorted(set(vc for _, vc in points))

    if kind == "bands":
        # the band bench's own script on the edited netlist, for a first look only
        sys.exit(vco_bands.main())
    if kind in ("kick", "alone"):
        tag, k = ("alone", 0.0) if kind == "alone" else ("coupled", 0.6)
        lines = secondary.circuit(True, 0.6, vdd)
        lines += vco_bands.nodesets(lines, os.path.join(run_dir, "held_op"))
        deck = secondary.kick_deck(lines, [(tag, k, code, vcs.index(vc)) for code, vc in points],
                                   vcs, [vdd] * len(vcs), run_dir)
        ngrun.run(run_dir, "kick", deck)
        for code, vc in points:
            d = measure.read_wrdata(os.path.join(run_dir, "%s_%d_%d.txt" % (tag, code, vcs.index(vc))),
                                    ["time", "sd", "cm", "ip", "in"])
            t, sd = d["time"], d["sd"]
            ring = sd - secondary.time_mean(t, sd, 0.1e-9, secondary.KICK)
            try:
                period = 1 / measure.frequency(t, ring, 0.0, secondary.KICK + secondary.RING_FROM, secondary.STOP)
            except measure.MeasureError:
                period = 1 / 6.3e9
            period = min(period, (secondary.STOP - secondary.KICK - secondary.STEP) / 20.5)
            ratio = measure.envelope_ratio(t, ring, secondary.KICK, period)
            ip = abs(secondary.time_mean(t, d["ip"], 0.1e-9, secondary.KICK))
            # the mode left over the last nanosecond, whatever period the first edges gave
            grid = np.arange(secondary.STOP - 1e-9, secondary.STOP, 1e-12)
            late = np.interp(grid, t, ring)
            spectrum = np.abs(np.fft.rfft((late - late.mean()) * np.hanning(grid.size), n=1 << 16))
            freqs = np.fft.rfftfreq(1 << 16, 1e-12)
            above = freqs > 2e9
            mode = freqs[above][np.argmax(spectrum[above])]
            print("%s %s %s code %d vc %.2f: ratio %.3f period %.1f ps  late mode %.2f GHz  late pp %.3f V"
                  "  held ip %.3f mA" % (variant, corner, kind, code, vc, ratio, period * 1e12, mode / 1e9,
                                        np.ptp(late), ip * 1e3), flush=True)
    elif kind == "long":
        # a longer start-up at each point, with the swing and the supply current by 0.5 ns window
        vco_bands.STOP = float(os.environ.get("SEC_STOP", "6e-9"))
        for code, vc in points:
            d = oscillate(run_dir, "long", code, vc)
            t, vd = d["time"], d["vd"]
            edges = np.arange(0.5e-9, vco_bands.STOP + 1e-12, 0.5e-9)
            swings = ["%.3f" % np.ptp(vd[(t >= a) & (t < b)]) for a, b in zip(edges[:-1], edges[1:])]
            late = t > vco_bands.STOP - 1e-9
            current = np.trapezoid(d["iosc"][late], t[late]) / (t[late][-1] - t[late][0])
            gain = np.ptp(d["sd"][late]) / np.ptp(vd[late])
            freq = measure.frequency(t, vd, 0.0, vco_bands.STOP - 2e-9, vco_bands.STOP)
            print("%s %s long code %d vc %.2f: swing by 0.5 ns %s  f %.1f MHz  A %.2f  i %.2f mA"
                  % (variant, corner, code, vc, " ".join(swings), freq / 1e6, gain, current * 1e3),
                  flush=True)
    else:
        for code, vc in points:
            d = oscillate(run_dir, "osc", code, vc)
            t, vd = d["time"], d["vd"]
            late = t > vco_bands.SETTLE
            first = np.ptp(vd[late & (t < vco_bands.SETTLE + 0.2e-9)])
            last = np.ptp(vd[t > vco_bands.STOP - 0.2e-9])
            freq = measure.frequency(t, vd, 0.0, vco_bands.SETTLE, vco_bands.STOP)
            print("%s %s %s code %d vc %.2f: swing first %.3f last %.3f (settle %.3f) f %.1f MHz"
                  % (variant, corner, kind, code, vc, first, last, first / max(last, 1e-9) - 1,
                     freq / 1e6), flush=True)


if __name__ == "__main__":
    main()
