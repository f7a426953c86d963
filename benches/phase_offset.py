#!/usr/bin/env python3
"""Static phase error of refbuf, fbbuf, pfd, cp and lpf with vc held in the control window."""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, "benches")
import measure  # noqa: E402
import ngrun  # noqa: E402

CODE = 21                   # pump trim, about 130 uA
EDGE = 100e-12              # source edge, 0 to 100 %
SOURCE_OHMS = 50
SETTLE_CYCLES = 2           # the pump's amplifiers settle within one cycle with vc held
SKEWS = (-25e-12, 25e-12)
STEP = 10e-12
MAX_STEP = 40e-12
PUMP_LOAD = "15f"           # oscillator tuning input and wire on vc besides the filter


# CHAIN

def has_subckt(paths, name):
    pattern = re.compile(r"(?im)^\s*\.subckt\s+%s\b" % re.escape(name))
    return any(pattern.search(open(p, errors="replace").read()) for p in paths if os.path.isfile(p))


def library_lines(corner):
    """The kit's standard cells, unless signoff already hands them over."""
    if has_subckt([corner["header"], corner["netlist"]], "sg13g2_dfrbp_1"):
        return []
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [".include %s" % kit]


def bias_lines(corner):
    """Bias cell when it exists, else a 50 uA pump current and the presets from sources."""
    if has_subckt([corner["netlist"]], "bias"):
        return [
            "xbias vdd 0 en ibc ibt ib ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
            "vpre_lo vpre_mid vpre_hi bias",
            # unused currents end in a source near a mirror's gate voltage
            "vibsink sinkv 0 0.6",
        ] + ["vib%d %s sinkv 0" % (i, name) for i, name in enumerate(
            ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"))]
    print("note: no bias cell in the netlist, the pump takes 50 uA from a current source", file=sys.stderr)
    return [
        "iib vdd ib 50u",
        "vplo vpre_lo 0 {0.35*vdd/1.2}",
        "vpmid vpre_mid 0 {0.575*vdd/1.2}",
        "vphi vpre_hi 0 {0.80*vdd/1.2}",
    ]


def pwl(edges, vdd, period):
    """Full-swing clock rising at each time in edges, high for half a period."""
    points = ["0 0"]
    for t in edges:
        points += ["%.6e 0" % t, "%.6e %.6g" % (t + EDGE, vdd),
                   "%.6e %.6g" % (t + period / 2, vdd), "%.6e 0" % (t + period / 2 + EDGE)]
    return "pwl(" + " ".join(points) + ")"


def chain(corner, ref_edges, fb_edges, period):
    """Buffers, PFD, pump and filter; the caller adds what drives or holds vc."""
    vdd = corner["vdd"]
    bits = ["%d" % ((CODE >> k) & 1) for k in range(5, -1, -1)]
    lines = library_lines(corner) + [
        "vsup vdd 0 {vdd}",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        "vpre pre_off 0 0",

        # reference and feedback edges through equal source impedance
        "vref ref_src 0 " + pwl(ref_edges, vdd, period),
        "rref ref_src ref_in %d" % SOURCE_OHMS,
        "vfb fb_src 0 " + pwl(fb_edges, vdd, period),
        "rfb fb_src fb_in %d" % SOURCE_OHMS,
        "xrefbuf vdd 0 ref_in ref refbuf",
        "xfbbuf vdd 0 fb_in fb refbuf",

        "xpfd vdd 0 ref fb up upb dn dnb ph_err en pfd",
        "cpherr ph_err 0 5f",
    ]
    for k, bit in zip(range(5, -1, -1), bits):
        lines += ["vtrim%d trim%d_drive 0 {%s*vdd}" % (k, k, bit), "rtrim%d trim%d_drive trim%d 1k" % (k, k, k)]
    lines += [
        "xcp vdd 0 up upb dn dnb vc ib trim5 trim4 trim3 trim2 trim1 trim0 en cp",
        "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_off pre_off pre_off lpf",
        "cvco vc 0 " + PUMP_LOAD,
    ] + bias_lines(corner)
    return lines


# SEARCH

def edges(period, skews, settle):
    """Reference edges, and feedback edges offset by each skew in turn after settling."""
    offsets = [0.0] * settle + list(skews)
    ref = [2e-9 + k * period for k in range(len(offsets))]
    fb = [t + s for t, s in zip(ref, offsets)]
    return ref, fb, offsets


def deck(corner, vc_points, period):
    ref, fb, offsets = edges(period, SKEWS, SETTLE_CYCLES)
    stop = ref[-1] + period
    lines = [ngrun.head(corner, "* phase_offset")] + chain(corner, ref, fb, period) + [
        ".param vcv=%.6f" % vc_points[0],
        "vhold vc 0 {vcv}",
        # net charge is 1 % of either pulse's charge, and reltol 1e-3 leaves steps of several ps in it
        ".options method=trap reltol=1e-4",
    ] + ngrun.sweep("vcv", vc_points, "tran %g %g 0 %g" % (STEP, stop, MAX_STEP),
                    ["let ihold = i(vhold)"], "ihold v(up) v(dn)", "offset")
    return "\n".join(lines) + "\n", ref, offsets


def cycle_figures(data, ref, period, vdd):
    """Net charge into vc and the UP and DN overlap, cycle by cycle."""
    t = data["time"]
    # i(vhold) is the pump current into vc, since it enters the source at vc
    charge = []
    overlap = []
    for t_edge in ref:
        inside = (t >= t_edge - 0.3 * period) & (t <= t_edge + 0.7 * period)
        if np.count_nonzero(inside) < 10:
            raise measure.MeasureError("too few samples in the cycle at %.3g s" % t_edge)
        tt = t[inside]
        charge.append(np.trapezoid(data["ihold"][inside], tt))
        both = np.minimum(data["up"][inside], data["dn"][inside])
        rises = measure.crossings(tt, both, vdd / 2, "rise")
        falls = measure.crossings(tt, both, vdd / 2, "fall")
        if rises.size != 1 or falls.size != 1:
            raise measure.MeasureError("no single UP and DN overlap in the cycle at %.3g s" % t_edge)
        overlap.append(falls[0] - rises[0])
    return np.array(charge), np.array(overlap)


def zero_skew(offsets, charge):
    """Skew of zero net charge from a line through the last settled cycle and the skewed ones.

    The charge is linear in skew while both pulses overlap, so the line's root stands in for a
    bisection, and its residual shows when that stops holding."""
    x = np.array(offsets[SETTLE_CYCLES - 1:])
    q = charge[SETTLE_CYCLES - 1:]
    slope, intercept = np.polyfit(x, q, 1)
    if slope >= 0:
        raise measure.MeasureError("net charge does not fall as the feedback edge lags (%.3g C/s)" % slope)
    residual = np.max(np.abs(q - (slope * x + intercept))) / abs(slope)
    return -intercept / slope, -slope, residual


def main():
    start = time.process_time()
    corner = ngrun.environment()
    period = 1.0 / corner["fref_max"]
    vc_points = [corner["vc_min"], 0.5 * (corner["vc_min"] + corner["vc_max"]), corner["vc_max"]]

    text, ref, offsets = deck(corner, vc_points, period)
    try:
        ngrun.run(corner["dir"], "phase_offset", text)
    except ngrun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    # skew is the feedback edge's lag behind the reference at the buffer inputs
    errors, overlaps, currents = [], [], []
    try:
        for j, vc in enumerate(vc_points):
            data = measure.read_wrdata(os.path.join(corner["dir"], "offset_%d.txt" % j),
                                       ["ihold", "up", "dn"])
            charge, overlap = cycle_figures(data, ref, period, corner["vdd"])
            skew, current, residual = zero_skew(offsets, charge)
            print("vc %.3f V: charge per cycle %s fC, zero at %.2f ps, line residual %.2f ps" % (
                vc, " ".join("%.2f" % (c * 1e15) for c in charge), skew * 1e12, residual * 1e12),
                file=sys.stderr)
            if residual > 2e-12:
                raise measure.MeasureError("charge is not linear in skew at vc = %.3f V" % vc)
            errors.append(skew)
            overlaps.append(overlap[SETTLE_CYCLES - 1])
            currents.append(current)
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    # FIGURES
    print("error_ps = %.2f" % (max(abs(e) for e in errors) * 1e12))
    for name, e in zip(("vc_min", "vc_mid", "vc_max"), errors):
        print("error_%s_ps = %.2f" % (name, e * 1e12))
    print("overlap_ps = %.1f" % (max(overlaps) * 1e12))
    print("pump_ua = %.1f" % (np.mean(currents) * 1e6))
    print("cpu_s = %.1f" % (time.process_time() - start + sum(os.times()[2:4])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
