"""Block measurements at one corner, and the loop model fitted from them."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

import loop_tran  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import phase_offset  # noqa: E402
import vco_bands  # noqa: E402

CODES = range(8)
TRIM_CODES = range(1, 64)
N = 32
JOBS = int(os.environ.get("ENKLO_JOBS", "4"))

BIAS = ("xbias{tag} vdd 0 en ibc{tag} ibt{tag} ib_cp{tag} ib_fbdiv{tag} ib_cmlbuf{tag} ib_mux{tag} ib_outbuf{tag} "
        "ib_odiv2{tag} ib_odiv4{tag} vpre_lo{tag} vpre_mid{tag} vpre_hi{tag} bias")
UNUSED = ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4")

# Tuning run timing
T_START = 16e-9           # tank bias drift after start-up
T_STEP_SETTLE = 3e-9      # after each vc step
T_COUNT = 2.5e-9          # counting window at each point
STEP = 3e-12


def bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


def body_tie():
    return [".global sub!", "vsub sub! 0 0"]


def unused_loads(tag=""):
    return [f"xload_{name}{tag} {name}{tag} {name}{tag} 0 0 sg13_lv_nmos w=2u l=1u ng=1" for name in UNUSED]


def mid_window(corner):
    return 0.5 * (corner["vc_min"] + corner["vc_max"])


# PUMP CURRENT OVER TRIM
def pump_deck(corner, vc):
    """One DC sweep of the trim code; reset between codes would reload the kit for each."""
    lines = [ngrun.head(corner, "* pump sink and source current over every trim code"), *body_tie(),
             "vdd vdd 0 {vdd}", "vcode code 0 1", loop_tran.drive("en", 1, corner)]
    for k in range(6):
        bit = f"(floor(floor(v(code)+0.5)/{2 ** k})-2*floor(floor(v(code)+0.5)/{2 ** (k + 1)}))"
        lines += [f"btrim{k} trim{k}_s 0 v = {corner['vdd']:.4f}*{bit}", f"rtrim{k} trim{k}_s trim{k} 1k"]
    for tag, up in (("_sink", 1), ("_source", 0)):
        lines += [BIAS.format(tag=tag), *unused_loads(tag),
                  f"xcp{tag} vdd 0 up{tag} upb{tag} dn{tag} dnb{tag} vc{tag} ib_cp{tag} trim5 trim4 trim3 trim2 trim1 trim0 en cp",
                  f"vvc{tag} vc{tag} 0 {vc:.5f}",
                  loop_tran.drive(f"up{tag}", up, corner), loop_tran.drive(f"upb{tag}", 1 - up, corner),
                  loop_tran.drive(f"dn{tag}", 1 - up, corner), loop_tran.drive(f"dnb{tag}", up, corner)]

    # UP draws current out of vc through the source, DN pushes it in
    lines += [*ngrun.CONTROL, f"dc vcode {TRIM_CODES[0]} {TRIM_CODES[-1]} 1",
              "let sink = -i(vvc_sink)", "let source = i(vvc_source)",
              "wrdata pump.txt sink source", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump(corner, vc=None):
    """Sink and source current (A) at every trim code, vc held at mid window unless given."""
    vc = mid_window(corner) if vc is None else vc
    ngrun.run(corner["dir"], "pump", pump_deck(corner, vc))
    data = measure.read_wrdata(str(corner["dir"] / "pump.txt"), ["sink", "source"])
    codes = np.rint(data["time"]).astype(int)
    if list(codes) != list(TRIM_CODES):
        raise measure.MeasureError("the pump sweep did not return one point for each trim code")
    for side in ("sink", "source"):
        if data[side].min() <= 0:
            raise measure.MeasureError(f"pump {side} current has the wrong sign at some code: {data[side].min():.3g} A")
    return list(TRIM_CODES), [float(x) for x in data["sink"]], [float(x) for x in data["source"]]


# PFD OVERLAP
def overlap(corner):
    """UP and DN both on after a zero-skew comparison (s), from the phase_offset deck."""
    period = 2 / (corner["fref_min"] + corner["fref_max"])
    text, ref, _ = phase_offset.deck(corner, [mid_window(corner)], period)
    ngrun.run(corner["dir"], "overlap", text)
    data = measure.read_wrdata(str(corner["dir"] / "offset_0.txt"), ["ihold", "up", "dn"])
    _, widths = phase_offset.cycle_figures(data, ref, period, corner["vdd"])
    return float(widths[phase_offset.SETTLE_CYCLES - 1])


# LOOP FILTER AND PRESETS
FILTER_FREQS = "dec 5 10k 200meg"     # the lumped model stops fitting the rppd above a few hundred MHz


def filter_deck(corner):
    """lpf with the pump idle and the oscillator's tuning input on vc, vc driven by an AC probe."""
    vc = mid_window(corner)
    lines = [ngrun.head(corner, "* loop filter impedance and preset voltages"), *body_tie(),
             "vdd vdd 0 {vdd}", BIAS.format(tag=""),
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp",
             "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf",
             "xvco vdd 0 p n vc ibc ibt bank2 bank1 bank0 en vco",
             f".include {corner['root'] / 'spice' / 'vco.spice'}",
             f"vprobe vc 0 dc {vc:.5f} ac 1"]
    for name, level in loop_tran.levels(corner, 3, 1, 31).items():
        if name.startswith(("trim", "bank")) or name in ("en", "pre_lo", "pre_mid", "pre_hi"):
            lines.append(loop_tran.drive(name, level, corner))
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(loop_tran.drive(name, level, corner))
    for name in ("ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"):
        lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1")
    lines += [*ngrun.CONTROL, "op",
              "let preset_lo = v(vpre_lo)", "let preset_mid = v(vpre_mid)", "let preset_hi = v(vpre_hi)",
              "print preset_lo preset_mid preset_hi",
              f"ac {FILTER_FREQS}",
              "let yr = real(-i(vprobe))", "let yi = imag(-i(vprobe))",
              "wrdata filter.txt yr yi",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_filter(freq, admittance):
    """R1, C1 and C2 of Y = jwC2 + jwC1 / (1 + jwR1C1), by linear least squares.

    Y (1 + jw tau) = jw (C1 + C2) - w^2 tau C2 is linear in tau, C1 + C2 and tau C2.
    """
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if w.size < 4 or not np.all(np.isfinite(w)) or not np.all(np.isfinite(y)):
        raise measure.MeasureError("the filter fit needs at least four finite admittance points")
    columns = np.stack([-1j * w * y, 1j * w, -w ** 2 + 0j], axis=1)

    # The equation error carries a factor (1 + jw tau), so the rows are reweighted by it and the
    # fit repeated until tau stops moving
    tau = 0.0
    for _ in range(20):
        scale = 1 / np.abs(y * (1 + 1j * w * tau))
        matrix = np.concatenate([columns.real * scale[:, None], columns.imag * scale[:, None]])
        target = np.concatenate([y.real * scale, y.imag * scale])
        norm = np.linalg.norm(matrix, axis=0)
        solution, *_ = np.linalg.lstsq(matrix / norm, target, rcond=None)
        previous, (tau, total, tau_c2) = tau, solution / norm
        if abs(tau - previous) < 1e-6 * abs(tau):
            break
    if tau <= 0 or total <= 0 or tau_c2 <= 0:
        raise measure.MeasureError(f"the filter fit is not physical: tau {tau:.3g} s, C {total:.3g} F")
    c2 = tau_c2 / tau
    c1 = total - c2
    if c1 <= 0:
        raise measure.MeasureError(f"the filter fit gives C1 = {c1:.3g} F")
    r1 = tau / c1
    model = 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r1 * c1)
    error = np.max(np.abs(model / y - 1))
    if error > 0.05:
        raise measure.MeasureError(f"R1, C1 and C2 fit the filter's admittance only within {error:.1%}")
    return float(r1), float(c1), float(c2)


def filter_and_presets(corner):
    """(R1, C1, C2) in ohm and F with the vc node's load in C2, and the three preset voltages."""
    log = ngrun.run(corner["dir"], "filter", filter_deck(corner))
    found = ngrun.values(log, ["preset_lo", "preset_mid", "preset_hi"])
    presets = (found["preset_lo"], found["preset_mid"], found["preset_hi"])
    if not presets[0] < presets[1] < presets[2]:
        raise measure.MeasureError("the preset voltages are not in order: " + ", ".join(f"{v:.4f}" for v in presets))
    data = measure.read_wrdata(str(corner["dir"] / "filter.txt"), ["yr", "yi"])
    return fit_filter(data["time"], data["yr"] + 1j * data["yi"]), presets


# OSCILLATOR TUNING AND DIVIDER DELAY
DIVIDER_NODES = ("c2", "ck1", "ck2", "ck3", "ck4", "fb_clk", "fb")


def schedule(vc_points):
    """Counting windows (start, stop) and the PWL corners of the control voltage."""
    windows, corners = [], [(0.0, vc_points[0])]
    start = T_START
    for index, vc in enumerate(vc_points):
        if index:
            step = windows[-1][1]
            corners += [(step, vc_points[index - 1]), (step + 100e-12, vc)]
            start = step + T_STEP_SETTLE
        windows.append((start, start + T_COUNT))
    return windows, corners


def tuning_lines(code, corners):
    lines = vco_bands.header(f"* oscillator tuning at bank code {code} with its real loads") + vco_bands.tank_loads()
    b2, b1, b0 = bits(code, 3)
    lines += [f".param b2={b2} b1={b1} b0={b0}",
              "vsup vdd 0 {vdd}",
              "vosc vdd_osc 0 {vdd}",
              "vctl vc_s 0 pwl(" + " ".join(f"{t:.6g} {v:.5f}" for t, v in corners) + ")",
              "rctl vc_s vc 1k",
              "xvco vdd_osc 0 p n vc ibc ibt bank2 bank1 bank0 en vco k=0.6",
              vco_bands.KICK, vco_bands.OPTIONS]
    return lines


def tuning_deck(code, corners, stop, nodesets):
    lines = tuning_lines(code, corners) + nodesets
    lines += [*ngrun.CONTROL,
              "save v(p) v(n) v(vc) v(xfbdiv.c2p) v(xfbdiv.c2n) v(xfbdiv.ck1) v(xfbdiv.ck2) v(xfbdiv.ck3) "
              "v(xfbdiv.ck4) v(fb_clk) v(fb)",
              f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              "let tank = v(p) - v(n)", "let c2 = v(xfbdiv.c2p) - v(xfbdiv.c2n)",
              "let ck1 = v(xfbdiv.ck1)", "let ck2 = v(xfbdiv.ck2)", "let ck3 = v(xfbdiv.ck3)", "let ck4 = v(xfbdiv.ck4)",
              f"wrdata tuning_{code}.txt tank vc c2 ck1 ck2 ck3 ck4 fb_clk fb",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)
