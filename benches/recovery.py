#!/usr/bin/env python3
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import loop_blocks  # noqa: E402
import loop_tran  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import rtl_loop  # noqa: E402
from model import FitError, Loop, LoopParams  # noqa: E402

N = 32
JOBS = int(os.environ.get("ENKLO_JOBS", "2"))
# 3 sigma of the replica amplifier's NMOS input pair (10u/0.5u, 3.9 mV um a device) is 7.4 mV and of
# its PMOS pair (20u/0.5u, 2.2 mV um) 2.9 mV, so 10 mV also covers part of the folded load's share.
OFFSET = 10e-3
RUN_SPAN = (1.0e-6, 3.0e-6)   # recovery run: 1.6 times the model's recovery, within these
LOCK_CYCLES = 40
PH_ERR_WINDOW = 200e-12


def progress(message):
    print(f"recovery: {message}", file=sys.stderr, flush=True)


# PUMP WITH AN OFFSET IN THE REPLICA LOOP
def offset_pump(netlist, offset):
    """The cp cell as subcircuit cp_offset, with a source in series with the replica amplifier's sense input.

    The source sits between node sense and the gates of both sense-side input devices, so the
    amplifier settles the replica node at the sensed vc plus the offset.
    """
    text = Path(netlist).read_text()
    found = re.search(r"(?ms)^\.subckt cp (.*?)^\.ends", text)
    if not found:
        raise ngrun.SimulationError(f"{netlist}: no .subckt cp")
    body = found.group(0).replace(".subckt cp ", ".subckt cp_offset ", 1)
    moved = 0
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0] in ("XMRA3", "XMRA6"):
            if fields[2] != "sense":
                raise ngrun.SimulationError(f"{fields[0]} has gate {fields[2]}, not sense: the replica amplifier has changed")
            fields[2] = "sense_offset"
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved != 2:
        raise ngrun.SimulationError(f"{moved} of the replica amplifier's two sense-side input devices found")
    lines.insert(-1, f"voffset sense_offset sense {offset:.6g}")
    return lines


# FITTED OSCILLATOR BETWEEN THE RAILS
def tuning_expression(params, code, node="v(vc)", degree=6):
    """Tank frequency (Hz) as an expression of vc: a polynomial fitted to the code's curve inside the
    window, extended by the curve's end slopes to the rails.
    """
    curve = params.curve(code)
    low, high = params.vc[0], params.vc[-1]
    grid = np.linspace(low, high, 60)
    centre = 0.5 * (low + high)
    coefficients = np.polynomial.polynomial.polyfit(grid - centre, [curve(vc) for vc in grid], degree)
    error = np.max(np.abs(np.polynomial.polynomial.polyval(grid - centre, coefficients) / [curve(vc) for vc in grid] - 1))
    if error > 2e-4:
        raise measure.MeasureError(f"the polynomial misses code {code}'s curve by {error:.2%}")
    slope_low, slope_high = curve.derivative(low), curve.derivative(high)
    x = f"(min(max({node}, {low:.6f}), {high:.6f}) - {centre:.6f})"
    value = f"{coefficients[-1]:.9e}"
    for term in reversed(coefficients[:-1]):
        value = f"({term:.9e} + {x} * {value})"
    value += f" + {slope_low:.6e} * min({node} - {low:.6f}, 0) + {slope_high:.6e} * max({node} - {high:.6f}, 0)"

    def frequency(vc):
        clamped = min(max(vc, low), high)
        return (float(np.polynomial.polynomial.polyval(clamped - centre, coefficients))
                + slope_low * min(vc - low, 0) + slope_high * max(vc - high, 0))
    return value, frequency, error


def recovery_deck(corner, params, code, trim, fref, vc_start, offset, t_stop):
    """loop_tran's settling run released from vc and vz at a rail, with the offset pump."""
    period = 1 / fref
    tuning, frequency, _ = tuning_expression(params, code)
    offset_hz = f"(({tuning}) - {N * fref:.9e}) / {N}"
    delay = params.div_delay

    # fb's first edge lands PHASE_ERROR_SETTLE after the first ref edge at the start's frequency
    t_first = loop_tran.REF_DELAY + 50e-12 + loop_tran.PHASE_ERROR_SETTLE
    start_offset = (frequency(vc_start) - N * fref) / N
    lead = -(fref + start_offset) * (t_first - delay)
    phase = f"time * {fref:.9e} + v(cycles) - {delay:.4e} * ({fref:.9e} + {offset_hz}) + {lead:.9f}"
    lines = [ngrun.head(corner, "* ENKLO recovery from a rail with an offset in the pump's replica loop"),
             *offset_pump(corner["netlist"], offset),
             "vdd vdd 0 {vdd}", loop_tran.BIAS,
             "xrefbuf vdd 0 ref_in ref refbuf",
             "xfbbuf vdd 0 fb_clk fb refbuf",
             "xpfd vdd 0 ref fb up upb dn dnb ph_err loop_en pfd",
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp_offset",
             "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf",
             f"vref ref_s 0 pulse(0 {{vdd}} {loop_tran.REF_DELAY:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50",
             "ccycles cycles 0 1",
             f"bcycles 0 cycles i = {offset_hz}",
             f"bfb fb_s 0 v = {corner['vdd'] / 2:.4f} * (1 + tanh(15 * sin(2 * pi * ({phase}))))",
             "rfb fb_s fb_clk 50",
             "cfb fb_clk 0 10f",
             *loop_tran.bias_loads()]
    for control, level in loop_blocks.levels(corner, 0, 0, trim).items():
        if control.startswith("trim") or control == "en" or control.startswith("pre_"):
            lines.append(loop_blocks.drive(control, level, corner))
        elif control == "loop_en":
            lines.append(loop_blocks.drive(control, level, corner, loop_tran.T_RELEASE))
    lines += [f".ic v(cycles)=0 v(vc)={vc_start:.4f} v(xlpf.vz)={vc_start:.4f}",
              ".options method=trap klu trtol=1",
              *ngrun.CONTROL,
              "save v(ref) v(fb) v(vc) v(xcp.sense) v(xcp.source_gate)",
              f"tran 10p {t_stop:.6g} 0 100p",
              "wrdata recovery.txt v(ref) v(fb) v(vc) v(xcp.sense) v(xcp.source_gate)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def recovery_result(folder, corner, fref):
    wave = measure.read_wrdata(str(folder / "recovery.txt"), ["ref", "fb", "vc", "xcp.sense", "xcp.source_gate"])
    half = corner["vdd"] / 2
    t_ref = loop_tran.edges(wave, "ref", half)
    t_fb = loop_tran.edges(wave, "fb", half)
    t_ref = t_ref[t_ref > loop_tran.T_RELEASE]
    t_vc = t_ref - 1e-9
    vc = np.interp(t_vc, wave["time"], wave["vc"])
    locked, details = measure.lock_criterion(t_ref, t_fb, t_vc, vc, corner["vc_min"], corner["vc_max"])
    error = measure.phase_errors(t_ref, t_fb)

    # recovered from the first reference edge after which every comparison stays in the PFD's window
    outside = np.nonzero(np.abs(error) > PH_ERR_WINDOW)[0]
    if outside.size == 0:
        recovered = t_ref[0]
    elif outside[-1] < error.size - LOCK_CYCLES:
        recovered = t_ref[outside[-1] + 1]
    else:
        recovered = None
    inside = np.nonzero((vc >= corner["vc_min"]) & (vc <= corner["vc_max"]))[0]
    with open(folder / "recovery.csv", "w") as table:
        table.write("t_ref_s,phase_error_ps,vc_v\n")
        for when, offset, level in zip(t_ref, error, vc):
            table.write(f"{when:.6e},{offset * 1e12:.3f},{level:.5f}\n")
    return {"locked": locked, "details": details,
            "recovery_us": None if recovered is None else (recovered - loop_tran.T_RELEASE) * 1e6,
            "window_us": None if inside.size == 0 else (t_vc[inside[0]] - loop_tran.T_RELEASE) * 1e6,
            "vc_end": float(vc[-1]), "sense_min": float(wave["xcp.sense"].min()),
            "source_gate_max": float(wave["xcp.source_gate"].max())}


def model_recovery(params, code, trim, fref, vc_start):
    """Time for the model's loop to bring every comparison inside the PFD's window from vc_start."""
    loop = Loop(params, fref, bank=code, trim=trim, vc=vc_start)
    run = loop.run(int(RUN_SPAN[1] * fref))
    outside = np.nonzero(run.ph_err)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= run.ph_err.size - LOCK_CYCLES:
        return None
    return float(run.t_ref[outside[-1] + 1])


def calibration(params_path, fref, folder):
    result = rtl_loop.run_lock(params_path, fref, folder)
    if not result["locked"] or result["cal_fail"]:
        raise measure.MeasureError(f"the logic around the model does not lock at {fref / 1e6:.1f} MHz")
    return result["bank"], result["trim"]


def main():
    started = time.monotonic()
    corner = ngrun.environment()
    params_path = Path(os.environ.get("ENKLO_PARAMS", f"build/drift/params_{corner['corner']}.json")).resolve()
    params = LoopParams.load(params_path)
    if params.corner != corner["corner"]:
        raise FitError(f"{params_path} was fitted at {params.corner}, not {corner['corner']}")

    # Start at 0 V with the lowest reference and at vdd with the highest, the furthest from lock
    cases = []
    for rail, fref in ((0.0, corner["fref_min"]), (corner["vdd"], corner["fref_max"])):
        code, trim = calibration(params_path, fref, corner["dir"] / f"cal_{fref / 1e6:.0f}")
        t_model = model_recovery(params, code, trim, fref, rail)
        span = RUN_SPAN[1] if t_model is None else min(max(1.6 * t_model, RUN_SPAN[0]), RUN_SPAN[1])
        t_stop = span + LOCK_CYCLES / fref
        for offset in (OFFSET, -OFFSET):
            name = f"from_{'0v' if rail == 0 else 'vdd'}_{'plus' if offset > 0 else 'minus'}"
            cases.append({"name": name, "rail": rail, "fref": fref, "code": code, "trim": trim,
                          "offset": offset, "t_model": t_model, "t_stop": t_stop})

    def one(case):
        folder = corner["dir"] / case["name"]
        folder.mkdir(exist_ok=True)
        deck = recovery_deck(corner, params, case["code"], case["trim"], case["fref"], case["rail"],
                             case["offset"], case["t_stop"])
        progress(f"{case['name']}: {case['t_stop'] * 1e6:.2f} us at code {case['code']}, trim {case['trim']}")
        ngrun.run(folder, "recovery", deck)
        return recovery_result(folder, corner, case["fref"])

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(one, cases))

    all_locked = True
    for case, result in zip(cases, results):
        name = case["name"]
        all_locked &= result["locked"]
        print(f"{name}_locked = {int(result['locked'])}")
        print(f"{name}_fref_mhz = {case['fref'] / 1e6:.1f}")
        print(f"{name}_code = {case['code']}")
        print(f"{name}_trim = {case['trim']}")
        print(f"{name}_recovery_us = {result['recovery_us'] if result['recovery_us'] is not None else float('nan'):.4f}")
        print(f"{name}_window_us = {result['window_us'] if result['window_us'] is not None else float('nan'):.4f}")
        print(f"{name}_model_recovery_us = {case['t_model'] * 1e6 if case['t_model'] is not None else float('nan'):.4f}")
        print(f"{name}_run_us = {case['t_stop'] * 1e6:.3f}")
        print(f"{name}_vc_end = {result['vc_end']:.4f}")
        print(f"{name}_offset_ps = {result['details']['mean_offset'] * 1e12:.2f}")
        print(f"{name}_spread_ps = {result['details']['spread'] * 1e12:.3f}")
        print(f"{name}_drift_mv = {result['details']['drift'] * 1e3:.4f}")
        print(f"{name}_sense_min = {result['sense_min']:.4f}")
    print(f"recovery_offset_mv = {OFFSET * 1e3:.1f}")
    print(f"recovery_locked = {int(all_locked)}")
    print(f"cpu_s = {loop_tran.children_cpu():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngrun.SimulationError, measure.MeasureError, FitError, rtl_loop.SimulationError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        sys.exit(1)
