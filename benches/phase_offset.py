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

TRIM_CODES = (10, 31)       # least and greatest code that trim can choose
EDGE = 100e-12              # source edge, 0 to 100 %
SOURCE_OHMS = 50
LEAD = 1e-9                 # quiet time before the first edge
SETTLE_CYCLES = 1
SKEWS = (-25e-12, 25e-12)
STEP = 10e-12
MAX_STEP = 100e-12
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
        ] + unused_bias(("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"))
    print("note: no bias cell in the netlist, the pump takes 50 uA from a current source", file=sys.stderr)
    return [
        "iib vdd ib 50u",
        "vplo vpre_lo 0 {0.35*vdd/1.2}",
        "vpmid vpre_mid 0 {0.575*vdd/1.2}",
        "vphi vpre_hi 0 {0.80*vdd/1.2}",
    ]


def unused_bias(names):
    """Each unused bias output into an NMOS diode like the receiving blocks' own."""
    return ["xload_%s %s %s 0 0 sg13_lv_nmos w=8u l=1.5u ng=8 m=1" % (name, name, name) for name in names]


def trim_bits(code):
    return ["%d" % ((code >> k) & 1) for k in range(5, -1, -1)]


def pwl(edges, vdd, period):
    """Full-swing clock rising at each time in edges, high for half a period."""
    points = ["0 0"]
    for t in edges:
        points += ["%.6e 0" % t, "%.6e %.6g" % (t + EDGE, vdd),
                   "%.6e %.6g" % (t + period / 2, vdd), "%.6e 0" % (t + period / 2 + EDGE)]
    return "pwl(" + " ".join(points) + ")"


def chain(corner, ref_edges, fb_edges, period, code):
    """Buffers, PFD, pump and filter; the caller adds what drives or holds vc.

    The trim bits are the params t5 to t0, so that a sweep can change the code."""
    vdd = corner["vdd"]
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
    lines.append(".param " + " ".join("t%d=%s" % (k, bit) for k, bit in zip(range(5, -1, -1), trim_bits(code))))
    for k in range(5, -1, -1):
        lines += ["vtrim%d trim%d_drive 0 {t%d*vdd}" % (k, k, k), "rtrim%d trim%d_drive trim%d 1k" % (k, k, k)]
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
    ref = [LEAD + k * period for k in range(len(offsets))]
    fb = [t + s for t, s in zip(ref, offsets)]
    return ref, fb, offsets


def circuit(corner, vc, period):
    ref, fb, offsets = edges(period, SKEWS, SETTLE_CYCLES)
    lines = [ngrun.head(corner, "* phase_offset")] + chain(corner, ref, fb, period, TRIM_CODES[0]) + [
        ".param vcv=%.6f" % vc,
        "vhold vc 0 {vcv}",
        # net charge is 1 % of either pulse's charge, and reltol 1e-3 leaves steps of several ps in it
        ".options method=trap reltol=1e-4",
    ]
    return lines, ref, offsets


def start_lines(corner, vc, period):
    """The first case's operating point as nodesets for every case.

    Without them each operating point takes about 700 iterations, a sixth of the bench.
    """
    from vco_bands import nodesets

    lines, _, _ = circuit(corner, vc, period)
    return nodesets(lines, os.path.join(corner["dir"], "phase_offset_op"))


def deck(corner, vc_points, period, start=()):
    """Every trim code at every vc point, one file each.

    The trim bits and vc are set with alter, which needs no reset to reload the circuit.
    """
    lines, ref, offsets = circuit(corner, vc_points[0], period)
    stop = ref[-1] + period
    lines += list(start) + ngrun.CONTROL
    for code in TRIM_CODES:
        for j, vc in enumerate(vc_points):
            lines += ["alter vtrim%d dc=%.6g" % (k, corner["vdd"] * int(bit))
                      for k, bit in zip(range(5, -1, -1), trim_bits(code))]
            lines += [
                "alter vhold dc=%.6f" % vc,
                "tran %g %g 0 %g" % (STEP, stop, MAX_STEP),
                "let ihold = i(vhold)",
                "wrdata offset_%d_%d.txt ihold v(up) v(dn)" % (code, j),
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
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

    try:
        text, ref, offsets = deck(corner, vc_points, period, start_lines(corner, vc_points[0], period))
        ngrun.run(corner["dir"], "phase_offset", text)
    except ngrun.SimulationError as error:
        print(error, file=sys.stderr)
        return 1

    # skew is the feedback edge's lag behind the reference at the buffer inputs
    errors, overlaps, currents = {}, [], {}
    try:
        for code in TRIM_CODES:
            for j, vc in enumerate(vc_points):
                data = measure.read_wrdata(os.path.join(corner["dir"], "offset_%d_%d.txt" % (code, j)),
                                           ["ihold", "up", "dn"])
                charge, overlap = cycle_figures(data, ref, period, corner["vdd"])
                skew, current, residual = zero_skew(offsets, charge)
                print("code %d, vc %.3f V: charge per cycle %s fC, zero at %.2f ps, line residual %.2f ps" % (
                    code, vc, " ".join("%.2f" % (c * 1e15) for c in charge), skew * 1e12, residual * 1e12),
                    file=sys.stderr)
                if residual > 2e-12:
                    raise measure.MeasureError("charge is not linear in skew at code %d, vc = %.3f V" % (code, vc))
                errors[code, j] = skew
                overlaps.append(overlap[SETTLE_CYCLES - 1])
                currents.setdefault(code, []).append(current)
    except measure.MeasureError as error:
        print(error, file=sys.stderr)
        return 1

    # FIGURES
    def worst(values):
        return max(values, key=abs)

    print("error_ps = %.2f" % (abs(worst(errors.values())) * 1e12))
    for j, name in enumerate(("vc_min", "vc_mid", "vc_max")):
        print("error_%s_ps = %.2f" % (name, worst([errors[code, j] for code in TRIM_CODES]) * 1e12))
    for code, name in zip(TRIM_CODES, ("low", "high")):
        print("trim_%s = %d" % (name, code))
        print("error_trim_%s_ps = %.2f" % (name, worst([errors[code, j] for j in range(len(vc_points))]) * 1e12))
        print("pump_%s_ua = %.1f" % (name, np.mean(currents[code]) * 1e6))
    print("overlap_ps = %.1f" % (max(overlaps) * 1e12))
    print("cpu_s = %.1f" % (time.process_time() - start + sum(os.times()[2:4])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
