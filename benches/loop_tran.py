#!/usr/bin/env python3
"""Closed loop on transistors: lock from a preset code and control voltage with a phase error."""

import concurrent.futures
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))

import loop_blocks
import measure
import ngrun
from loop_blocks import PRESETS, drive, levels

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import FitError, Loop, LoopParams  # noqa: E402
from model.trim import package_value, pump_code  # noqa: E402

N = 32
CODE_FIRST = 3               # middle of the bank, where every corner has landed so far
WORKERS = int(os.environ.get("ENKLO_JOBS", "3"))  # ngspice processes at once
PHASE_ERROR_SETTLE = 175e-12 # fb behind ref at the release, at the PFD pins
PHASE_ERROR_TRAN = 50e-12
TRAN_CYCLES = 10
CHARGE_TOLERANCE = 0.30
CHARGE_FLOOR = 15e-12        # cycles with smaller errors are not judged
T_SETTLED = 8e-9             # the tank starts at the guard hold's common mode, so its bias has settled
T_CLOSE = 12e-9
T_RELEASE = 1e-9
REF_DELAY = 2e-9
SETTLE_SPAN = (0.5e-6, 2.0e-6) # settling run length: 1.3 times the model's settling time, within these
LOCK_CYCLES = 40
STEP = 3e-12
MODEL_GRID = 12

# The disabled output dividers leave gate nodes with no DC path, which stalls the operating point
# of the whole PLL; 10 GOhm from every node to ground settles it and loads nothing that matters.
OPTIONS = ".options method=trap klu rshunt=1e10"

BIAS = ("xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
        "vpre_lo vpre_mid vpre_hi bias")
UNUSED_BIAS = ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4")


def progress(message):
    print(f"loop_tran: {message}", file=sys.stderr, flush=True)


def bias_loads():
    return [f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1" for name in UNUSED_BIAS]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parallel(jobs):
    """Run (folder, name, deck) jobs as separate ngspice processes; return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(ngrun.run, folder, name, deck) for folder, name, deck in jobs]
        return [future.result() for future in futures]


# OSCILLATOR, BANK CODE AND TRIM
def tuning(corner, points, nodesets, common):
    """Settled tank frequency at (code, vc) points: {(code, vc): frequency}.

    Each point is a run of its own, started with the tank at its settled common mode, as in the
    loop model's table (loop_blocks.point_run).
    """
    index = {vc: k for k, vc in enumerate(sorted({vc for _, vc in points}))}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = pool.map(lambda point: loop_blocks.point_run(corner, point[0], index[point[1]], point[1], nodesets,
                                                             common), points)
        return dict(zip(points, found))


def choose_code(corner, presets, target):
    """Window ends at vpre_lo and vpre_hi of the candidate codes; keep the one with most margin.

    A hold at vpre_mid at CODE_FIRST comes first and gives the common mode that every point starts
    from. The hold with its step to vpre_hi then runs at the chosen code, for the divider delay and
    the tuning lag. The window rule picked code 2 in the tt run, and on loop_model's tables it
    picks 2 at slow and 4 at fast, so the first hold leaves the step off.

    Returns the code, the windows, its frequencies at the three presets, the divider's delays to
    fb_clk and to fb, and the tuning input's step response at that code.
    """
    nodesets = loop_blocks.tuning_nodesets(corner, list(presets))
    lo, mid, hi = presets
    progress(f"code {CODE_FIRST}: oscillator held at vpre_mid for the common mode")
    common = loop_blocks.guard_run(corner, presets, nodesets, CODE_FIRST, step=False)["common"]
    measured = {}
    codes = [code for code in (CODE_FIRST - 1, CODE_FIRST, CODE_FIRST + 1) if 0 <= code <= 7]
    while True:
        progress(f"oscillator at codes {', '.join(map(str, codes))}, window ends (about {2 * len(codes) // WORKERS + 2} minutes)")
        measured.update(tuning(corner, [(code, vc) for vc in (lo, hi) for code in codes], nodesets, common))
        windows = {code: (measured[code, lo], measured[code, hi]) for code in {code for code, _ in measured}}
        code, margin = measure.best_window(windows, target)
        if margin >= 0:
            break
        # extend the search past the code whose window lies nearest the target
        known = sorted(windows)
        rising = np.sign(sum(windows[known[-1]]) - sum(windows[known[0]]))
        step = int(rising) if target > max(max(w) for w in windows.values()) else -int(rising)
        codes = [(known[-1] if step > 0 else known[0]) + step]
        if not 0 <= codes[0] <= 7:
            raise ngrun.SimulationError(f"no bank code window holds {target / 1e9:.4f} GHz")

    progress(f"code {code}: oscillator held at vpre_mid, then a step to vpre_hi: divider delay and tuning lag")
    guard = loop_blocks.guard_run(corner, presets, nodesets, code)
    freqs = [measured[code, lo], guard["held"], measured[code, hi]]
    # the last stage is fbbuf, which the settling run has as transistors
    return code, windows, freqs, sum(guard["stages"][:-1]), guard["div_delay"], guard["shape"], guard["common"]


def fit_lock(points, freqs, target, degree):
    centre, coefficients = measure.tuning_fit(points, freqs, degree)
    grid = np.linspace(min(points), max(points), 2001)
    curve = np.polynomial.polynomial.polyval(grid - centre, coefficients)
    if not curve.min() <= target <= curve.max():
        raise measure.MeasureError(f"the fitted tuning curve does not reach {target / 1e9:.4f} GHz")
    vc_lock = float(np.interp(target, curve[::-1], grid[::-1]))
    slope = np.polynomial.polynomial.polyval(vc_lock - centre, np.polynomial.polynomial.polyder(coefficients))
    return vc_lock, float(slope), centre, coefficients


# SETTLING RUN: TRANSISTOR BUFFERS, PFD, PUMP AND FILTER, FITTED OSCILLATOR AND DIVIDER
def settle_deck(corner, trim, preset, fit, fref, t_stop):
    """Release from the preset at T_RELEASE with fb behind ref by PHASE_ERROR_SETTLE.

    Node cycles holds the divider's phase against the ideal 32nd of the target, in cycles, so it
    stays small and the simulator's tolerance on it is a fraction of a femtosecond.
    """
    period = 1 / fref
    # The oscillator follows vc through the tuning input's lag, fitted at this code: each part is a
    # first-order state that loads nothing, started at the preset like vc
    fast, slow, share = fit["lag"]
    lagged, lag_lines, lag_ics = [], [], []
    for name, weight, tau in (("lagf", share, fast), ("lags", 1 - share, slow)):
        if weight == 0:
            continue
        if tau == 0:
            lagged.append(f"{weight:.6f} * v(vc)")
            continue
        lag_lines += [f"b{name} 0 {name} i = (v(vc) - v({name})) / {tau:.6e}", f"c{name} {name} 0 1"]
        lag_ics.append(f"v({name})={fit['vc_start']:.5f}")
        lagged.append(f"{weight:.6f} * v({name})")
    x = f"({' + '.join(lagged)} - {fit['centre']:.6f})"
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
             *lag_lines,
             *bias_loads()]
    for control, level in levels(corner, 0, 0, trim, preset).items():
        if control.startswith("trim") or control == "en":
            lines.append(drive(control, level, corner))
        elif control == "loop_en" or control == f"pre_{preset}":
            lines.append(drive(control, level, corner, T_RELEASE))
        elif control.startswith("pre_"):
            lines.append(drive(control, level, corner))
    lines += [".ic " + " ".join(["v(cycles)=0", *lag_ics]),
              ".options method=trap klu trtol=1",
              *ngrun.CONTROL,
              "save v(ref) v(fb) v(vc)",
              f"tran 10p {t_stop:.6g} 0 100p",
              "wrdata settle.txt v(ref) v(fb) v(vc)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settle_result(corner, fref):
    wave = measure.read_wrdata(str(corner["dir"] / "settle.txt"), ["ref", "fb", "vc"])
    half = corner["vdd"] / 2
    t_ref, t_fb = edges(wave, "ref", half), edges(wave, "fb", half)
    t_ref = t_ref[t_ref > T_RELEASE]
    t_vc = t_ref - 1e-9
    vc = np.interp(t_vc, wave["time"], wave["vc"])
    locked, details = measure.lock_criterion(t_ref, t_fb, t_vc, vc, corner["vc_min"], corner["vc_max"])
    error = measure.phase_errors(t_ref, t_fb)
    final = details["mean_offset"]
    settled = measure.settling_time(t_ref, error, final, 0.02 * abs(error[0] - final))

    with open(corner["dir"] / "lock.csv", "w") as table:
        table.write("t_ref_s,phase_error_ps,vc_v\n")
        for when, offset, level in zip(t_ref, error, vc):
            table.write(f"{when:.6e},{offset * 1e12:.3f},{level:.5f}\n")
    return {"locked": locked, "details": details, "error": error, "t_ref": t_ref,
            "time": settled - t_ref[0], "vc_start": float(wave["vc"][0])}


# TEN REFERENCE CYCLES ON TRANSISTORS ALONE
def loop_deck(corner, code, trim, vc_lock, common, fref, ref_delay, t_stop, name, close=True):
    period = 1 / fref
    if close:
        saved, t_start = "v(xpll.ref) v(xpll.fb) v(xpll.vc) v(xpll.xlpf.vz) v(xpll.p) v(xpll.n) i(vdd)", T_CLOSE - 2e-9
    else:
        saved = "v(xpll.ref) v(xpll.fb) v(xpll.p) v(xpll.n)"
        t_start = T_SETTLED - 1e-9
    lines = [ngrun.head(corner, "* ENKLO closed loop on transistors"),
             f".include {corner['root'] / 'spice' / 'pll.spice'}",
             "vdd vdd 0 {vdd}",
             "xpll vdd 0 ref_in en bank2 bank1 bank0 trim5 trim4 trim3 trim2 trim1 trim0 loop_en pre_lo pre_mid",
             "+ pre_hi en1 en2 en4 div2_en div4_en clk_out_p clk_out_n fb_clk ph_err enklo",
             "cspinep clk_out_p 0 {c_spine}", "cspinen clk_out_n 0 {c_spine}",
             f"vref ref_s 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50"]
    for control, level in levels(corner, code, 0, trim).items():
        lines.append(drive(control, level, corner, T_CLOSE if control == "loop_en" and close else None))
    lines += [f".ic v(xpll.vc)={vc_lock:.5f} v(xpll.xlpf.vz)={vc_lock:.5f} v(xpll.p)={common + 0.02:.4f} v(xpll.n)={common - 0.02:.4f}",
              OPTIONS,
              *ngrun.CONTROL,
              f"save {saved}",
              f"tran {STEP:.3g} {t_stop:.6g} {t_start:.6g} {STEP:.3g}",
              f"wrdata {name}.txt {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def open_run(corner, fref):
    """First feedback edge after T_CLOSE, the reference path's delay and the tank frequency."""
    wave = measure.read_wrdata(str(corner["dir"] / "open.txt"), ["xpll.ref", "xpll.fb", "xpll.p", "xpll.n"])
    half = corner["vdd"] / 2
    fb_open = edges(wave, "xpll.fb", half)
    fb_open = fb_open[fb_open > T_CLOSE + 0.5e-9]
    ref_path = edges(wave, "xpll.ref", half)
    if fb_open.size == 0 or ref_path.size == 0:
        raise ngrun.SimulationError("no feedback or reference edge at the PFD: the oscillator, divider or a buffer is stuck")
    # a plain mean over the last 10 ns: the settled fit over so short a window was refused at slow
    tank = measure.crossings(wave["time"], wave["xpll.p"] - wave["xpll.n"], 0.0, "rise")
    tank = tank[tank >= T_SETTLED]
    if tank.size < 3:
        raise ngrun.SimulationError("the tank of the whole PLL does not oscillate")
    freq = (tank.size - 1) / (tank[-1] - tank[0])
    # the open run's reference source rises at time zero, so its first edge at the pin is the path delay
    return {"fb_first": fb_open[0], "ref_path": ref_path[0] % (1 / fref), "freq": freq}


def transistor_result(corner, name, fb_first, blocks, sink, source):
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
    charge = measure.filter_charges(vz, vc, blocks["c1"], blocks["c2"])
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
def loop_params(corner, blocks, fit, code):
    """Model parameters from this run's own block figures.

    Only the chosen code was measured across the window, so every other code's row repeats its
    tuning. The comparison never leaves that code.
    """
    grid = np.linspace(corner["vc_min"], corner["vc_max"], MODEL_GRID)
    row = np.polynomial.polynomial.polyval(grid - fit["centre"], fit["coefficients"]).tolist()
    pumps = blocks["pumps"]
    codes = sorted(pumps)
    params = LoopParams(
        corner=corner["corner"], vc=grid.tolist(), freq=[row] * 8, trim_codes=codes,
        i_sink=[pumps[c][0] for c in codes], i_source=[pumps[c][1] for c in codes],
        r1=blocks["r1"], c1=blocks["c1"], c2=blocks["c2"], overlap=blocks["overlap"], div_delay=blocks["div_delay"],
        pump_delay=blocks["pump_delay"], tune_tau_fast=fit["lag"][0], tune_tau=fit["lag"][1], tune_fast_share=fit["lag"][2],
        vpre=tuple(blocks["presets"][name] for name in PRESETS),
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

    # filter, presets and overlap
    progress(f"corner {corner['corner']}: loop filter, presets and PFD overlap")
    (r1, c1, c2), vpre = loop_blocks.filter_and_presets(corner)
    blocks = {"r1": r1, "c1": c1, "c2": c2, "presets": dict(zip(PRESETS, vpre)), "overlap": loop_blocks.overlap(corner),
              "pump_delay": loop_blocks.pump_delay(corner)}
    presets = blocks["presets"]

    # bank code, pump and trim
    code, windows, freqs, behavioural_delay, blocks["div_delay"], tuning_lag, common = choose_code(corner, vpre, target)
    cpu = {"blocks_and_tuning": children_cpu()}
    vc_guess, _, _, _ = fit_lock(list(vpre), freqs, target, 2)
    progress(f"code {code}: pump over the trim codes, whole PLL open at {vc_guess:.4f} V (about 5 minutes)")
    trim_codes, sinks, sources = loop_blocks.pump(corner, vc_guess)
    blocks["pumps"] = {trim: (sink, source) for trim, sink, source in zip(trim_codes, sinks, sources)}
    secant = (freqs[-1] - freqs[0]) / (presets["hi"] - presets["lo"])
    trim = pump_code(freqs[0], freqs[-1], target)
    if trim not in blocks["pumps"]:
        raise measure.MeasureError(f"trim sets pump code {trim}, which the pump sweep did not measure")
    sink, source = blocks["pumps"][trim]
    ngrun.run(corner["dir"], "open", loop_deck(corner, code, trim, vc_guess, common, fref, 0, T_CLOSE + 6e-9, "open",
                                                      close=False))
    opened = open_run(corner, fref)
    cpu["pump_and_open"] = children_cpu() - cpu["blocks_and_tuning"]

    # Least-squares quadratic over the four points: the cubic through them rose near vpre_hi at slow.
    # The feedback edge moves with the frequency change from the estimate.
    vc_lock, gain, centre, coefficients = fit_lock(list(vpre) + [vc_guess], list(freqs) + [opened["freq"]], target, 2)
    fb_first = opened["fb_first"] * opened["freq"] / target
    preset = min(PRESETS, key=lambda name: abs(presets[name] - vc_lock))
    f_preset = float(np.polynomial.polynomial.polyval(presets[preset] - centre, coefficients))
    fit = {"centre": centre, "coefficients": coefficients, "delay": behavioural_delay,
           "offset_preset": (f_preset - target) / N, "lag": tuning_lag, "vc_start": presets[preset]}
    params = loop_params(corner, blocks, fit, code)
    params.save(corner["dir"] / "params.json")

    # The settling run is sized by the model, from the planned first error
    t_sizing, _ = model_settling(params, code, trim, presets[preset], fref, PHASE_ERROR_SETTLE, int(SETTLE_SPAN[1] * fref))
    t_settle = min(max(1.3 * t_sizing, SETTLE_SPAN[0]), SETTLE_SPAN[1]) + LOCK_CYCLES / fref

    # settling run beside the two transistor runs
    progress(f"settling run of {t_settle * 1e6:.2f} us from vpre_{preset} beside ten transistor cycles late and early "
             f"at code {code}, trim {trim}, vc {vc_lock:.4f} V (about 15 minutes)")
    t_stop = fb_first + (TRAN_CYCLES + 0.6) / fref
    jobs = [(corner["dir"], "settle", settle_deck(corner, trim, preset, fit, fref, t_settle))]
    for name, lag in (("late", PHASE_ERROR_TRAN), ("early", -PHASE_ERROR_TRAN)):
        ref_delay = (fb_first - lag - opened["ref_path"]) % (1 / fref)
        jobs.append((corner["dir"], name, loop_deck(corner, code, trim, vc_lock, common, fref, ref_delay, t_stop, name)))
    parallel(jobs)
    cpu["settle_late_early"] = children_cpu() - sum(cpu.values())

    tran = {name: transistor_result(corner, name, fb_first, blocks, sink, source) for name in ("late", "early")}
    settle = settle_result(corner, fref)
    t_model, model_run = model_settling(params, code, trim, presets[preset], fref, settle["error"][0], settle["t_ref"].size)
    tran_peak = measure.peak_excursion(settle["error"], settle["details"]["mean_offset"])
    model_peak = measure.peak_excursion(model_run.error, float(np.mean(model_run.error[-30:])))

    count_ok = all(run["count_ok"] for run in tran.values())
    sign_ok = all(run["sign_ok"] for run in tran.values())
    print(f"locked = {int(settle['locked'] and count_ok and sign_ok)}")
    print(f"power_mw = {tran['late']['power'] * 1e3:.3f}")
    print(f"code = {code}")
    for candidate, (high, low) in sorted(windows.items()):
        print(f"window_c{candidate}_mhz_lo_end = {high / 1e6:.1f}")
        print(f"window_c{candidate}_mhz_hi_end = {low / 1e6:.1f}")
    print(f"trim = {trim}")
    print(f"trim_reset = {package_value('TRIM_RESET')}")
    print(f"kvco_secant_mhz_per_v = {secant / 1e6:.1f}")
    print(f"vc_lock = {vc_lock:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"open_freq_mhz = {opened['freq'] / 1e6:.2f}")
    print(f"tank_common_v = {common:.4f}")
    print(f"div_delay_ps = {blocks['div_delay'] * 1e12:.1f}")
    print(f"pump_delay_ps = {blocks['pump_delay'] * 1e12:.1f}")
    print(f"tuning_tau_fast_ns = {tuning_lag[0] * 1e9:.2f}")
    print(f"tuning_tau_slow_ns = {tuning_lag[1] * 1e9:.2f}")
    print(f"tuning_fast_share = {tuning_lag[2]:.3f}")
    print(f"icp_sink_ua = {sink * 1e6:.2f}")
    print(f"icp_source_ua = {source * 1e6:.2f}")
    print(f"r1_kohm = {r1 / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    for name in PRESETS:
        print(f"vpre_{name} = {presets[name]:.4f}")
    print(f"settle_preset_v = {presets[preset]:.4f}")
    print(f"settle_vc_start = {settle['vc_start']:.4f}")
    print(f"settle_locked = {int(settle['locked'])}")
    print(f"settle_first_error_ps = {settle['error'][0] * 1e12:.1f}")
    print(f"settle_time_us = {settle['time'] * 1e6:.4f}")
    print(f"settle_run_us = {t_settle * 1e6:.3f}")
    print(f"settle_offset_ps = {settle['details']['mean_offset'] * 1e12:.2f}")
    print(f"settle_spread_ps = {settle['details']['spread'] * 1e12:.3f}")
    print(f"settle_drift_mv = {settle['details']['drift'] * 1e3:.4f}")
    print(f"overlap_ps = {blocks['overlap'] * 1e12:.1f}")
    print(f"model_settle_time_us = {t_model * 1e6:.4f}")
    print(f"settle_err_pct = {100 * abs(t_model - settle['time']) / settle['time']:.2f}")
    print(f"settle_peak_error_ps = {tran_peak * 1e12:.2f}")
    print(f"model_peak_error_ps = {model_peak * 1e12:.2f}")
    print(f"peak_err_pct = {100 * abs(model_peak - tran_peak) / tran_peak:.2f}")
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
    for phase, seconds in cpu.items():
        print(f"cpu_{phase}_s = {seconds:.0f}")
    print(f"cpu_s = {children_cpu():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationError, measure.MeasureError, FitError) as error:
        print(f"loop_tran: {error}", file=sys.stderr)
        sys.exit(1)
