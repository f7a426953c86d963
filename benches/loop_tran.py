#!/usr/bin/env python3
"""Closed loop on transistors: lock from a preset code and control voltage with a phase error."""

import concurrent.futures
import math
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))

import measure
import ngrun

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import FitError, Loop, LoopParams  # noqa: E402

# Trim rule: the code whose measured Icp times the secant gain is nearest 2 pi N fc / R1, over every
# code the pump decodes. The pump is being redesigned, so its code range is kept here only.
TRIM_RULE = {"crossover_hz": 4e6, "codes": range(1, 64)}

N = 32
CODE_FIRST = 3               # middle of the bank, where every corner has landed so far
WORKERS = 3                  # ngspice processes at once
PHASE_ERROR_SETTLE = 175e-12 # fb behind ref at the release, at the PFD pins
PHASE_ERROR_TRAN = 50e-12
TRAN_CYCLES = 10
CHARGE_TOLERANCE = 0.30
CHARGE_FLOOR = 15e-12        # smaller errors carry the pump's injection and mismatch more than Icp e
T_SETTLED = 20e-9            # the tank's frequency drifts by 0.3 % while its bias settles
T_POINT_SETTLE = 3e-9
POINT_CYCLES = 32
T_CLOSE = 24e-9
T_RELEASE = 1e-9
REF_DELAY = 2e-9
T_SETTLE = 1.5e-6
LOCK_SPAN = 15e-3            # control points either side of the interpolated lock voltage
STEP = 3e-12
MODEL_GRID = 12

# The devices are noiseless, so a short current kick across the tank starts the oscillator
KICK = "ikick {p} {n} pulse(0 1m 0 10p 10p 50p 1)"

# The disabled output dividers leave gate nodes with no DC path, which stalls the operating point
# of the whole PLL; 10 GOhm from every node to ground settles it and loads nothing that matters.
OPTIONS = ".options method=trap klu rshunt=1e10"

BIAS = ("xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
        "vpre_lo vpre_mid vpre_hi bias")
UNUSED_BIAS = ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4")
TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
PRESETS = ("lo", "mid", "hi")


def progress(message):
    print(f"loop_tran: {message}", file=sys.stderr, flush=True)


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def levels(code, loop_en, trim, preset=None):
    """Static logic levels for every control port of the PLL, in /1 mode."""
    high = dict(zip(("bank2", "bank1", "bank0"), bits(code, 3)))
    high.update(zip(TRIM_BITS, bits(trim, 6)))
    high.update(en=1, loop_en=loop_en, en1=1, en2=0, en4=0, div2_en=0, div4_en=0)
    high.update({f"pre_{name}": int(name == preset) for name in PRESETS})
    return high


def drive(name, level, corner, toggle_at=None):
    """A logic level through 1 kOhm, toggled at toggle_at if given."""
    vdd = corner["vdd"]
    if toggle_at is None:
        source = f"{vdd * level:.4g}"
    else:
        source = f"pwl(0 {vdd * level:.4g} {toggle_at:.6g} {vdd * level:.4g} {toggle_at + 100e-12:.6g} {vdd * (1 - level):.4g})"
    return f"v{name} {name}_s 0 {source}\nr{name} {name}_s {name} 1k"


def bias_loads():
    return [f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1" for name in UNUSED_BIAS]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parallel(jobs):
    """Run (name, deck) pairs as separate ngspice processes; return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(ngrun.run, folder, name, deck) for folder, name, deck in jobs]
        return [future.result() for future in futures]


# PRESETS AND FILTER
def blocks_deck(corner):
    """Bias ladder presets at the operating point, and the filter's admittance at vc, presets off."""
    lines = [ngrun.head(corner, "* presets and loop filter at the corner"),
             "vdd vdd 0 {vdd}", BIAS,
             "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf",
             "iac 0 vc dc 0 ac 1",
             # DC feed of vc that is open at every frequency used
             "lfeed vc vpre_mid 1e6",
             *bias_loads(), "cpump_load ib_cp 0 10f"]
    for name, level in levels(0, 0, 0).items():
        if name in ("en", "pre_lo", "pre_mid", "pre_hi"):
            lines.append(drive(name, level, corner))
    lines += [OPTIONS, ".control", "set num_threads=1", "set numdgt=10", "op",
              "print v(vpre_lo) v(vpre_mid) v(vpre_hi)"]
    for label, freq in (("low", 1e4), ("high", 1e8)):
        lines += [f"ac lin 1 {freq:g} {freq:g}",
                  f"let y_{label}_re = real(1/v(vc))", f"let y_{label}_im = imag(1/v(vc))",
                  f"print y_{label}_re y_{label}_im"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def filter_values(y_low, y_high, f_low, f_high):
    """R1, C1 and C2 from the admittance at vc at a frequency well below and well above the zero."""
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    c2 = y_high.imag / w_high
    for _ in range(50):
        r1 = (1 / (y_high - 1j * w_high * c2)).real
        c1 = -1 / (w_low * (1 / (y_low - 1j * w_low * c2)).imag)
        c2 = (y_high - 1 / (r1 + 1 / (1j * w_high * c1))).imag / w_high
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise measure.MeasureError(f"filter fit gave R1 {r1:g}, C1 {c1:g}, C2 {c2:g}")
    return r1, c1, c2


def presets_and_filter(corner):
    log = ngrun.run(corner["dir"], "blocks", blocks_deck(corner))
    found = ngrun.values(log, ["v(vpre_lo)", "v(vpre_mid)", "v(vpre_hi)",
                               "y_low_re", "y_low_im", "y_high_re", "y_high_im"])
    presets = {name: found[f"v(vpre_{name})"] for name in PRESETS}
    r1, c1, c2 = filter_values(complex(found["y_low_re"], found["y_low_im"]),
                               complex(found["y_high_re"], found["y_high_im"]), 1e4, 1e8)
    return presets, {"r1": r1, "c1": c1, "c2": c2}


# OSCILLATOR AT ITS REAL LOADS
def vco_deck(corner, code, points, chain=False):
    """One start-up, then vc stepped through the points with a settling gap before each window."""
    window = T_POINT_SETTLE + (POINT_CYCLES + 2) / 6e9
    wave = [f"0 {points[0]:.5f}"]
    for index, vc in enumerate(points[1:], start=1):
        edge = T_SETTLED + index * window - T_POINT_SETTLE
        wave.append(f"{edge:.6g} {points[index - 1]:.5f} {edge + 100e-12:.6g} {vc:.5f}")
    t_stop = T_SETTLED + len(points) * window - T_POINT_SETTLE + 50e-12
    saved = "v(p) v(n) v(fb_clk)"
    if chain:
        saved += " v(xfbdiv.c2p) v(xfbdiv.c2n) v(xfbdiv.ck1) v(xfbdiv.ck4)"
    lines = [ngrun.head(corner, "* oscillator with its loads at one code, vc stepped"),
             f".include {corner['root'] / 'spice' / 'vco.spice'}",
             f".include {corner['root'] / 'spice' / 'fbdiv.spice'}",
             f".include {corner['root'] / 'spice' / 'outpath.spice'}",
             "vdd vdd 0 {vdd}", BIAS,
             "xvco vdd 0 p n vc ibc ibt bank2 bank1 bank0 en vco",
             "xfbdiv vdd 0 p n fb_clk ib_fbdiv en fbdiv",
             "xout vdd 0 p n en1 en2 en4 div2_en div4_en clk_out_p clk_out_n ib_cmlbuf ib_odiv2 ib_odiv4 ib_mux ib_outbuf outpath",
             "xfbbuf vdd 0 fb_clk fb refbuf",
             "cspinep clk_out_p 0 {c_spine}", "cspinen clk_out_n 0 {c_spine}",
             "cpump_load ib_cp 0 10f",
             f"vvc vc_s 0 pwl({' '.join(wave)})", "rvc vc_s vc 1k"]
    for name, level in levels(code, 0, 0).items():
        if name not in TRIM_BITS + ("loop_en", "pre_lo", "pre_mid", "pre_hi"):
            lines.append(drive(name, level, corner))
    lines += [KICK.format(p="p", n="n"),
              # trtol 20 moves the tank frequency by about 0.03 % and saves about 15 % of the time
              ".options method=trap klu trtol=20",
              *ngrun.CONTROL,
              f"save {saved}",
              f"tran 2p {t_stop:.6g} {T_SETTLED - 1e-9:.6g} 2p",
              f"wrdata {{name}}.txt {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), window


def vco_points(corner, name, points, window):
    """Tank frequency in each window, and the divider chain's delay if it was saved."""
    chain = name.endswith("_lock")
    names = ["p", "n", "fb_clk"] + (["xfbdiv.c2p", "xfbdiv.c2n", "xfbdiv.ck1", "xfbdiv.ck4"] if chain else [])
    wave = measure.read_wrdata(str(corner["dir"] / f"{name}.txt"), names)
    tank = wave["p"] - wave["n"]
    freqs = []
    for index in range(len(points)):
        start = T_SETTLED + index * window
        freqs.append(measure.frequency(wave["time"], tank, 0.0, start, start + window - T_POINT_SETTLE))
    if not chain:
        return freqs, None

    # tank -> CML /2 -> CML to CMOS -> three TSPC stages -> fb_clk, each output edge from the
    # latest input edge that can have caused it
    time_axis, half = wave["time"], corner["vdd"] / 2
    tank_edges = np.sort(np.concatenate([measure.crossings(time_axis, tank, 0.0, edge) for edge in ("rise", "fall")]))
    c2 = wave["xfbdiv.c2p"] - wave["xfbdiv.c2n"]
    c2_edges = np.sort(np.concatenate([measure.crossings(time_axis, c2, 0.0, edge) for edge in ("rise", "fall")]))
    ck1 = measure.crossings(time_axis, wave["xfbdiv.ck1"], half, "rise")
    ck4 = measure.crossings(time_axis, wave["xfbdiv.ck4"], half, "rise")
    fb = measure.crossings(time_axis, wave["fb_clk"], half, "rise")
    delay = (measure.stage_delay(tank_edges, c2_edges) + measure.stage_delay(c2_edges, ck1)
             + measure.stage_delay(ck1, fb))
    return freqs, delay


def run_vco(corner, jobs):
    """jobs: {name: (code, points)}; returns {name: (freqs, delay)}."""
    decks = {name: vco_deck(corner, code, points, chain=name.endswith("_lock")) for name, (code, points) in jobs.items()}
    parallel([(corner["dir"], name, deck.replace("{name}", name)) for name, (deck, _) in decks.items()])
    return {name: vco_points(corner, name, jobs[name][1], decks[name][1]) for name in jobs}


def choose_code(corner, presets, target):
    """Window ends at vpre_lo and vpre_hi of the candidate codes; keep the one with most margin."""
    ends = [presets["lo"], presets["mid"], presets["hi"]]
    measured = {}
    codes = [code for code in (CODE_FIRST - 1, CODE_FIRST, CODE_FIRST + 1) if 0 <= code <= 7]
    while True:
        progress(f"oscillator at codes {', '.join(map(str, codes))}, three presets each (about 3 minutes)")
        runs = run_vco(corner, {f"vco_c{code}": (code, ends) for code in codes})
        for code in codes:
            measured[code] = runs[f"vco_c{code}"][0]
        windows = {code: (freqs[0], freqs[-1]) for code, freqs in measured.items()}
        code, margin = measure.best_window(windows, target)
        if margin >= 0:
            return code, measured
        # extend the search past the code whose window lies nearest the target
        rising = np.sign(np.mean(measured[max(measured)]) - np.mean(measured[min(measured)]))
        step = int(rising) if target > max(max(w) for w in windows.values()) else -int(rising)
        nearest = max(measured) if step > 0 else min(measured)
        codes = [nearest + step]
        if not 0 <= codes[0] <= 7 or codes[0] in measured:
            raise ngrun.SimulationError(f"no bank code window holds {target / 1e9:.4f} GHz")


def fit_lock(points, freqs, target):
    centre, coefficients = measure.tuning_fit(points, freqs)
    grid = np.linspace(min(points), max(points), 2001)
    curve = np.polynomial.polynomial.polyval(grid - centre, coefficients)
    if not curve.min() <= target <= curve.max():
        raise measure.MeasureError(f"the fitted tuning curve does not reach {target / 1e9:.4f} GHz")
    vc_lock = float(np.interp(target, curve[::-1], grid[::-1]))
    slope = np.polynomial.polynomial.polyval(vc_lock - centre, np.polynomial.polynomial.polyder(coefficients))
    return vc_lock, float(slope), centre, coefficients


# PUMP CURRENT OVER THE TRIM CODES
def pump_deck(corner, vc, up):
    lines = [ngrun.head(corner, "* pump current over the trim codes"),
             "vdd vdd 0 {vdd}", BIAS,
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp",
             f"vvc vc 0 {vc:.5f}", *bias_loads()]
    for name, level in levels(0, 1, 0).items():
        if name in TRIM_BITS or name == "en":
            lines.append(drive(name, level, corner))
    for name, level in (("up", up), ("upb", 1 - up), ("dn", 1 - up), ("dnb", up)):
        lines.append(drive(name, level, corner))
    lines += [".control", "set num_threads=1", "set numdgt=8"]
    for code in TRIM_RULE["codes"]:
        for bit, level in zip(TRIM_BITS, bits(code, 6)):
            lines.append(f"alter v{bit} = {corner['vdd'] * level:.4g}")
        lines += ["op", f"let i_{code} = abs(i(vvc))", f"print i_{code}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_logs(corner, vc):
    return [(corner["dir"], "pump_sink", pump_deck(corner, vc, 1)), (corner["dir"], "pump_source", pump_deck(corner, vc, 0))]


def pump_table(logs):
    names = [f"i_{code}" for code in TRIM_RULE["codes"]]
    sink, source = (ngrun.values(log, names) for log in logs)
    return {code: (sink[f"i_{code}"], source[f"i_{code}"]) for code in TRIM_RULE["codes"]}


def trim_code(table, secant, r1):
    product = 2 * math.pi * N * TRIM_RULE["crossover_hz"] / r1
    return min(table, key=lambda code: abs(sum(table[code]) / 2 * abs(secant) - product)), product


# SETTLING RUN: TRANSISTOR BUFFERS, PFD, PUMP AND FILTER, FITTED OSCILLATOR AND DIVIDER
def settle_deck(corner, trim, preset, fit, fref, t_stop):
    """Release from the preset at T_RELEASE with fb behind ref by PHASE_ERROR_SETTLE.

    Node cycles holds the divider's phase against the ideal 32nd of the target, in cycles, so it
    stays small and the simulator's tolerance on it is a fraction of a femtosecond.
    """
    period = 1 / fref
    x = f"(v(vc) - {fit['centre']:.6f})"
    terms = [f"{value:.9e}" for value in fit["coefficients"]]
    tuning = terms[-1]
    for term in reversed(terms[:-1]):
        tuning = f"({term} + {x} * {tuning})"
    offset = f"({tuning} - {N * fref:.9e}) / {N}"

    # fb rises where the phase is whole: PHASE_ERROR_SETTLE after the middle of the first ref edge,
    # with the preset's frequency error integrated since time zero and the divider's delay
    t_first = REF_DELAY + 50e-12 + PHASE_ERROR_SETTLE
    lead = -(fref + fit["offset_preset"]) * (t_first - fit["delay"])
    phase = f"time * {fref:.9e} + v(cycles) - {fit['delay']:.4e} * ({fref:.9e} + {offset}) + {lead:.9f}"
    lines = [ngrun.head(corner, "* ENKLO settling run with a fitted oscillator and divider"),
             "vdd vdd 0 {vdd}", BIAS,
             "xrefbuf vdd 0 ref_in ref refbuf",
             "xfbbuf vdd 0 fb_clk fb refbuf",
             "xpfd vdd 0 ref fb up upb dn dnb ph_err loop_en pfd",
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp",
             "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf",
             f"vref ref_s 0 pulse(0 {{vdd}} {REF_DELAY:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50",
             "ccycles cycles 0 1",
             f"bcycles 0 cycles i = {offset}",
             f"bfb fb_s 0 v = {corner['vdd'] / 2:.4f} * (1 + tanh(15 * sin(2 * pi * ({phase}))))",
             "rfb fb_s fb_clk 50",
             "cfb fb_clk 0 10f",
             *bias_loads()]
    for control, level in levels(0, 0, trim, preset).items():
        if control.startswith("trim") or control == "en":
            lines.append(drive(control, level, corner))
        elif control == "loop_en" or control == f"pre_{preset}":
            lines.append(drive(control, level, corner, T_RELEASE))
        elif control.startswith("pre_"):
            lines.append(drive(control, level, corner))
    lines += [".ic v(cycles)=0",
              ".options method=trap klu trtol=1",
              *ngrun.CONTROL,
              "save v(ref) v(fb) v(vc) v(up) v(dn)",
              f"tran 10p {t_stop:.6g} 0 100p",
              "wrdata settle.txt v(ref) v(fb) v(vc) v(up) v(dn)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_result(corner, fref):
    wave = measure.read_wrdata(str(corner["dir"] / "settle.txt"), ["ref", "fb", "vc", "up", "dn"])
    half = corner["vdd"] / 2
    t_ref, t_fb = edges(wave, "ref", half), edges(wave, "fb", half)
    t_ref = t_ref[t_ref > T_RELEASE]
    t_vc = t_ref - 1e-9
    vc = np.interp(t_vc, wave["time"], wave["vc"])
    locked, details = measure.lock_criterion(t_ref, t_fb, t_vc, vc, corner["vc_min"], corner["vc_max"])
    error = measure.phase_errors(t_ref, t_fb)
    final = details["mean_offset"]
    settled = measure.settling_time(t_ref, error, final, 0.02 * abs(error[0] - final))

    # UP and DN overlap over the locked cycles
    tail = wave["time"] > t_ref[-details["cycles"] - 1]
    overlap = float(np.median(measure.both_high_widths(wave["time"][tail], wave["up"][tail], wave["dn"][tail], half)))

    with open(corner["dir"] / "lock.csv", "w") as table:
        table.write("t_ref_s,phase_error_ps,vc_v\n")
        for when, offset, level in zip(t_ref, error, vc):
            table.write(f"{when:.6e},{offset * 1e12:.3f},{level:.5f}\n")
    return {"locked": locked, "details": details, "error": error, "t_ref": t_ref,
            "time": settled - t_ref[0], "vc_start": float(wave["vc"][0]), "overlap": overlap}


# TEN REFERENCE CYCLES ON TRANSISTORS ALONE
def loop_deck(corner, code, trim, vc_lock, fref, ref_delay, t_stop, name, close=True):
    period = 1 / fref
    saved = "v(xpll.ref) v(xpll.fb) v(xpll.vc) v(xpll.xlpf.vz) v(xpll.p) v(xpll.n) i(vdd)" if close else "v(xpll.ref) v(xpll.fb)"
    lines = [ngrun.head(corner, "* ENKLO closed loop on transistors"),
             f".include {corner['root'] / 'spice' / 'pll.spice'}",
             "vdd vdd 0 {vdd}",
             "xpll vdd 0 ref_in en bank2 bank1 bank0 trim5 trim4 trim3 trim2 trim1 trim0 loop_en pre_lo pre_mid",
             "+ pre_hi en1 en2 en4 div2_en div4_en clk_out_p clk_out_n fb_clk ph_err enklo",
             "cspinep clk_out_p 0 {c_spine}", "cspinen clk_out_n 0 {c_spine}",
             f"vref ref_s 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50"]
    for control, level in levels(code, 0, trim).items():
        lines.append(drive(control, level, corner, T_CLOSE if control == "loop_en" and close else None))
    lines += [f".ic v(xpll.vc)={vc_lock:.5f} v(xpll.xlpf.vz)={vc_lock:.5f} v(xpll.p)={corner['vdd'] / 2 + 0.02:.3f} v(xpll.n)={corner['vdd'] / 2 - 0.02:.3f}",
              OPTIONS,
              *ngrun.CONTROL,
              f"save {saved}",
              f"tran {STEP:.3g} {t_stop:.6g} {T_CLOSE - 2e-9:.6g} {STEP:.3g}",
              f"wrdata {name}.txt {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def open_timing(corner, fref):
    wave = measure.read_wrdata(str(corner["dir"] / "open.txt"), ["xpll.ref", "xpll.fb"])
    half = corner["vdd"] / 2
    fb_open = edges(wave, "xpll.fb", half)
    fb_open = fb_open[fb_open > T_CLOSE + 0.5e-9]
    ref_path = edges(wave, "xpll.ref", half)
    if fb_open.size == 0 or ref_path.size == 0:
        raise ngrun.SimulationError("no feedback or reference edge at the PFD: the oscillator, divider or a buffer is stuck")
    return fb_open[0], ref_path[0]


def transistor_result(corner, name, fb_first, filt, sink, source):
    half = corner["vdd"] / 2
    wave = measure.read_wrdata(str(corner["dir"] / f"{name}.txt"),
                               ["xpll.ref", "xpll.fb", "xpll.vc", "xpll.xlpf.vz", "xpll.p", "xpll.n", "i(vdd)"])
    t_fb = edges(wave, "xpll.fb", half)
    t_ref = edges(wave, "xpll.ref", half)
    t_ref = t_ref[t_ref > fb_first - 0.5e-9][:TRAN_CYCLES + 1]
    if t_ref.size < TRAN_CYCLES + 1:
        raise measure.MeasureError(f"{name}: only {t_ref.size} reference edges after the loop closed")
    error = measure.phase_errors(t_ref, t_fb)

    tank = wave["xpll.p"] - wave["xpll.n"]
    t_tank = measure.crossings(wave["time"], tank, 0.0, "rise")
    t_fb = t_fb[t_fb > fb_first - 0.5e-9][:TRAN_CYCLES + 1]
    counts = measure.cycle_counts(t_tank, t_fb)

    # charge of each cycle from samples 1 ns ahead of the reference edges, with the pump idle
    t_idle = t_ref - 1e-9
    vz = np.interp(t_idle, wave["time"], wave["xpll.xlpf.vz"])
    vc = np.interp(t_idle, wave["time"], wave["xpll.vc"])
    charge = measure.filter_charges(vz, vc, filt["c1"], filt["c2"])
    ratios = measure.charge_ratios(error[:-1], charge, sink, source, CHARGE_FLOOR)
    judged = ratios[np.isfinite(ratios)]
    charge_ok = judged.size >= TRAN_CYCLES // 2 and bool(np.all(np.abs(judged - 1) <= CHARGE_TOLERANCE))
    sign_ok = charge_ok and abs(error[-1]) < abs(error[0])
    count_ok = len(counts) == TRAN_CYCLES and all(count == N for count in counts)

    window = wave["time"] >= t_ref[1]
    times = wave["time"][window]
    current = -np.trapezoid(wave["i(vdd)"][window], times) / (times[-1] - times[0])
    return {"counts": counts, "count_ok": count_ok, "sign_ok": sign_ok, "ratios": judged,
            "error_first": error[0], "error_last": error[-1], "power": current * corner["vdd"]}


# LOOP MODEL ON THE SAME STEP
def loop_params(corner, presets, filt, pumps, fit, code, overlap):
    """Model parameters from this run's own block figures.

    Only the chosen code was measured across the window, so every other code's row repeats its
    tuning. The comparison never leaves that code.
    """
    grid = np.linspace(corner["vc_min"], corner["vc_max"], MODEL_GRID)
    row = np.polynomial.polynomial.polyval(grid - fit["centre"], fit["coefficients"]).tolist()
    codes = sorted(pumps)
    params = LoopParams(
        corner=corner["corner"], vc=grid.tolist(), freq=[row] * 8, trim_codes=codes,
        i_sink=[pumps[c][0] for c in codes], i_source=[pumps[c][1] for c in codes],
        r1=filt["r1"], c1=filt["c1"], c2=filt["c2"], overlap=overlap, div_delay=fit["delay"],
        vpre=(presets["lo"], presets["mid"], presets["hi"]),
        vc_min=corner["vc_min"], vc_max=corner["vc_max"], n=N, vdd=corner["vdd"],
        note=f"loop_tran: code {code} measured, its row repeated for the other codes")
    params.validate()
    return params


def model_settling(params, code, trim, vc_start, fref, first_error, cycles):
    """The model's phase error from the same release, vc and first error, and its settling time."""
    loop = Loop(params, fref, bank=code, trim=trim, vc=vc_start, fb_offset=first_error)
    run = loop.run(cycles)
    if not np.all(np.isfinite(run.error)):
        raise measure.MeasureError("the model missed a comparison after the release")
    final = float(np.mean(run.error[-30:]))
    settled = measure.settling_time(run.t_ref, run.error, final, 0.02 * abs(run.error[0] - final))
    return settled - run.t_ref[0], run


def main():
    started = time.monotonic()
    corner = ngrun.environment()
    fref = (corner["fref_min"] + corner["fref_max"]) / 2
    target = N * fref

    # presets, filter, bank code
    progress(f"corner {corner['corner']}: presets and loop filter")
    presets, filt = presets_and_filter(corner)
    code, windows = choose_code(corner, presets, target)
    ends = [presets["lo"], presets["mid"], presets["hi"]]
    vc_guess = float(np.interp(target, windows[code][::-1], ends[::-1]))

    # tuning around the lock point and the pump, side by side
    progress(f"code {code}: oscillator around {vc_guess:.3f} V and at the window ends, pump over "
             f"{len(TRIM_RULE['codes'])} trim codes (about 4 minutes)")
    lock_points = [corner["vc_min"], vc_guess - LOCK_SPAN, vc_guess, vc_guess + LOCK_SPAN, corner["vc_max"]]
    lock_deck, lock_window = vco_deck(corner, code, lock_points, chain=True)
    logs = parallel([(corner["dir"], "vco_lock", lock_deck.replace("{name}", "vco_lock"))] + pump_logs(corner, vc_guess))
    lock_freqs, div_delay = vco_points(corner, "vco_lock", lock_points, lock_window)
    pumps = pump_table(logs[1:])

    points = ends + lock_points
    freqs = list(windows[code]) + lock_freqs
    vc_lock, gain, centre, coefficients = fit_lock(points, freqs, target)
    secant = (windows[code][-1] - windows[code][0]) / (presets["hi"] - presets["lo"])
    trim, product = trim_code(pumps, secant, filt["r1"])
    sink, source = pumps[trim]
    preset = min(PRESETS, key=lambda name: abs(presets[name] - vc_lock))
    f_preset = float(np.polynomial.polynomial.polyval(presets[preset] - centre, coefficients))
    fit = {"centre": centre, "coefficients": coefficients, "delay": div_delay,
           "offset_preset": (f_preset - target) / N}

    # open-loop placement, then the settling run beside the two transistor runs
    progress(f"settling run from vpre_{preset} (about 15 minutes) beside the transistor runs at code {code}, "
             f"trim {trim}, vc {vc_lock:.4f} V")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        settling = side.submit(ngrun.run, corner["dir"], "settle", settle_deck(corner, trim, preset, fit, fref, T_SETTLE))
        ngrun.run(corner["dir"], "open", loop_deck(corner, code, trim, vc_lock, fref, 0, T_CLOSE + 6e-9, "open", close=False))
        fb_first, ref_path = open_timing(corner, fref)
        t_stop = fb_first + (TRAN_CYCLES + 0.6) / fref
        tran_cpu = children_cpu()
        runs = {}
        for name, lag in (("late", PHASE_ERROR_TRAN), ("early", -PHASE_ERROR_TRAN)):
            ref_delay = (fb_first - lag - ref_path) % (1 / fref)
            runs[name] = loop_deck(corner, code, trim, vc_lock, fref, ref_delay, t_stop, name)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for future in [pool.submit(ngrun.run, corner["dir"], name, deck) for name, deck in runs.items()]:
                future.result()
        tran_cpu = children_cpu() - tran_cpu
        progress("transistor runs done, waiting for the settling run")
        settling.result()

    tran = {name: transistor_result(corner, name, fb_first, filt, sink, source) for name in runs}
    settle = settle_result(corner, fref)
    params = loop_params(corner, presets, filt, pumps, fit, code, settle["overlap"])
    params.save(corner["dir"] / "params.json")
    t_model, _ = model_settling(params, code, trim, presets[preset], fref, settle["error"][0], settle["t_ref"].size)

    count_ok = all(run["count_ok"] for run in tran.values())
    sign_ok = all(run["sign_ok"] for run in tran.values())
    print(f"locked = {int(settle['locked'] and count_ok and sign_ok)}")
    print(f"power_mw = {tran['late']['power'] * 1e3:.3f}")
    print(f"code = {code}")
    for candidate, freqs_at in sorted(windows.items()):
        print(f"window_c{candidate}_mhz_lo_end = {freqs_at[0] / 1e6:.1f}")
        print(f"window_c{candidate}_mhz_hi_end = {freqs_at[-1] / 1e6:.1f}")
    print(f"trim = {trim}")
    print(f"trim_product = {product:.4e}")
    print(f"kvco_secant_mhz_per_v = {secant / 1e6:.1f}")
    print(f"vc_lock = {vc_lock:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"div_delay_ps = {div_delay * 1e12:.1f}")
    print(f"icp_sink_ua = {sink * 1e6:.2f}")
    print(f"icp_source_ua = {source * 1e6:.2f}")
    print(f"r1_kohm = {filt['r1'] / 1e3:.3f}")
    print(f"c1_pf = {filt['c1'] * 1e12:.3f}")
    print(f"c2_pf = {filt['c2'] * 1e12:.4f}")
    for name in PRESETS:
        print(f"vpre_{name} = {presets[name]:.4f}")
    print(f"settle_preset_v = {presets[preset]:.4f}")
    print(f"settle_vc_start = {settle['vc_start']:.4f}")
    print(f"settle_locked = {int(settle['locked'])}")
    print(f"settle_first_error_ps = {settle['error'][0] * 1e12:.1f}")
    print(f"settle_time_us = {settle['time'] * 1e6:.4f}")
    print(f"settle_offset_ps = {settle['details']['mean_offset'] * 1e12:.2f}")
    print(f"settle_spread_ps = {settle['details']['spread'] * 1e12:.3f}")
    print(f"settle_drift_mv = {settle['details']['drift'] * 1e3:.4f}")
    print(f"overlap_ps = {settle['overlap'] * 1e12:.1f}")
    print(f"model_settle_time_us = {t_model * 1e6:.4f}")
    print(f"settle_err_pct = {100 * abs(t_model - settle['time']) / settle['time']:.2f}")
    print(f"tran_count_ok = {int(count_ok)}")
    print(f"tran_sign_ok = {int(sign_ok)}")
    for name, run in tran.items():
        print(f"tran_{name}_count_min = {min(run['counts'], default=0)}")
        print(f"tran_{name}_count_max = {max(run['counts'], default=0)}")
        print(f"tran_{name}_cycles_judged = {run['ratios'].size}")
        if run["ratios"].size:
            print(f"tran_{name}_charge_ratio_min = {run['ratios'].min():.3f}")
            print(f"tran_{name}_charge_ratio_max = {run['ratios'].max():.3f}")
        print(f"tran_{name}_error_first_ps = {run['error_first'] * 1e12:.1f}")
        print(f"tran_{name}_error_last_ps = {run['error_last'] * 1e12:.1f}")
    print(f"tran_cpu_s = {tran_cpu:.0f}")
    print(f"cpu_s = {children_cpu():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationError, measure.MeasureError, FitError) as error:
        print(f"loop_tran: {error}", file=sys.stderr)
        sys.exit(1)
