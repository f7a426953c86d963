import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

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

# Every control point of the oscillator's table is a run of its own (LR-16). A run from the
# operating point drifts by 0.3 % for about 20 ns: the tank's common mode rises by about 45 mV as
# the swing grows, and C2 and C3 carry that step onto the secondary's gates, which settle back to
# vt through R3, R4 and the tuning diode. So one long hold from the operating point at GUARD_CODE
# and vpre_mid gives the settled common mode, and every point then starts with the tank held there
# at the operating point; 9 ns reach the settled frequency within 0.006 % at tt. The guard hold
# goes on with a step to vpre_hi, whose response is the tuning input's lag.
T_SKIP = 3e-9             # start-up from the operating point, not fitted
T_GUARD = 20e-9           # guard hold at GUARD_CODE and vpre_mid
T_SHAPE = 15e-9           # then a step to vpre_hi, held
T_SETTLE = 1e-9           # after the step, not fitted
T_POINT = 9e-9            # every control point, from the settled common mode
T_POINT_SKIP = 1e-9
T_POINT_LONG = 22e-9      # a point still drifting at the end of T_POINT
T_CHECK = 2e-9            # the fit is repeated this much shorter
SHORT_GAP = 1e-4          # and may move by this much
T_COMMON = 5e-9           # end of the guard hold over which the common mode is averaged
GUARD_CODE = 3
GUARD_TOLERANCE = 2e-4    # the table's own point against the guard hold
SEARCH_MARGIN = 0.006     # a search count's step (1 in 8 * SEARCH_K) and the table's error, as a ratio
STEP = 3e-12
TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
PRESETS = ("lo", "mid", "hi")


def bits(code, width):
    return [(code >> k) & 1 for k in reversed(range(width))]


def levels(corner, code, loop_en, trim=21, preset=None):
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
             "vdd vdd 0 {vdd}", "vcode code 0 1", drive("en", 1, corner)]
    for k in range(6):
        bit = f"(floor(floor(v(code)+0.5)/{2 ** k})-2*floor(floor(v(code)+0.5)/{2 ** (k + 1)}))"
        lines += [f"btrim{k} trim{k}_s 0 v = {corner['vdd']:.4f}*{bit}", f"rtrim{k} trim{k}_s trim{k} 1k"]
    for tag, up in (("_sink", 1), ("_source", 0)):
        lines += [BIAS.format(tag=tag), *unused_loads(tag),
                  f"xcp{tag} vdd 0 up{tag} upb{tag} dn{tag} dnb{tag} vc{tag} ib_cp{tag} trim5 trim4 trim3 trim2 trim1 trim0 en cp",
                  f"vvc{tag} vc{tag} 0 {vc:.5f}",
                  drive(f"up{tag}", up, corner), drive(f"upb{tag}", 1 - up, corner),
                  drive(f"dn{tag}", 1 - up, corner), drive(f"dnb{tag}", up, corner)]

    # UP draws current out of vc through the source, DN pushes it in
    lines += [*ngrun.CONTROL, f"dc vcode {TRIM_CODES[0]} {TRIM_CODES[-1]} 1",
              "let sink = -i(vvc_sink)", "let source = i(vvc_source)",
              "wrdata pump.txt sink source", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_table(data):
    """Trim codes and positive sink and source currents from the sweep's columns."""
    codes = np.rint(data["time"]).astype(int)
    if list(codes) != list(TRIM_CODES):
        raise measure.MeasureError("the pump sweep did not return one point for each trim code")
    for side in ("sink", "source"):
        if data[side].min() <= 0:
            raise measure.MeasureError(f"pump {side} current has the wrong sign at some code: {data[side].min():.3g} A")
    return list(TRIM_CODES), [float(x) for x in data["sink"]], [float(x) for x in data["source"]]


def pump(corner, vc=None):
    """Sink and source current (A) at every trim code, vc held at mid window unless given."""
    vc = mid_window(corner) if vc is None else vc
    ngrun.run(corner["dir"], "pump", pump_deck(corner, vc))
    return pump_table(measure.read_wrdata(str(corner["dir"] / "pump.txt"), ["sink", "source"]))


# PFD OVERLAP
def overlap(corner):
    """UP and DN both on after a zero-skew comparison (s), the wider of phase_offset's two trim codes."""
    period = 2 / (corner["fref_min"] + corner["fref_max"])
    text, ref, _ = phase_offset.deck(corner, [mid_window(corner)], period)
    ngrun.run(corner["dir"], "overlap", text)
    widest = []
    for code in phase_offset.TRIM_CODES:
        data = measure.read_wrdata(str(corner["dir"] / f"offset_{code}_0.txt"), ["ihold", "up", "dn"])
        _, widths = phase_offset.cycle_figures(data, ref, period, corner["vdd"])
        widest.append(float(widths[phase_offset.SETTLE_CYCLES - 1]))
    return max(widest)


# PFD AND PUMP DELAY
PUMP_LEAD = 1.5e-9        # fb ahead of ref, so that the DN current is flat before UP starts


def pump_delay_deck(corner):
    """The chain of phase_offset at mid window, one zero-skew cycle, then fb PUMP_LEAD early."""
    period = 2 / (corner["fref_min"] + corner["fref_max"])
    start = phase_offset.LEAD
    ref = [start, start + period]
    fb = [start, start + period - PUMP_LEAD]
    lines = [ngrun.head(corner, "* PFD fb pin to the pump current"),
             *phase_offset.chain(corner, ref, fb, period, phase_offset.TRIM_CODES[0]),
             f"vhold vc 0 {mid_window(corner):.5f}",
             ".options method=trap reltol=1e-4", *ngrun.CONTROL]
    for code in phase_offset.TRIM_CODES:
        lines += [f"alterparam t{k}={bit}" for k, bit in zip(range(5, -1, -1), phase_offset.trim_bits(code))]
        lines += ["reset", f"tran {phase_offset.STEP:g} {ref[-1] + 1e-9:.6g} 0 {phase_offset.STEP:g}",
                  "let ihold = i(vhold)", f"wrdata pump_delay_{code}.txt ihold v(fb)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), fb[-1]


def current_delay(time, current, fb, t_fb, level):
    """Time from the fb pin's rising edge after t_fb to the half-value of the current step it starts."""
    edge = measure.crossings(time, fb, level, "rise")
    edge = edge[edge > t_fb - 0.5e-9]
    if edge.size == 0:
        raise measure.MeasureError("no fb edge at the PFD pin in the pump delay run")
    edge = edge[0]
    before = current[(time > edge - 0.4e-9) & (time < edge)]
    after = current[(time > edge + 0.5 * PUMP_LEAD) & (time < edge + 0.9 * PUMP_LEAD)]
    if before.size < 3 or after.size < 3:
        raise measure.MeasureError("the pump delay run has too few points around the fb edge")
    base, flat = float(np.median(before)), float(np.median(after))
    if abs(flat - base) < 1e-6:
        raise measure.MeasureError(f"the DN current did not switch on after the fb edge ({abs(flat - base):.3g} A)")
    later = time > edge
    half = measure.crossings(time[later], current[later] - 0.5 * (base + flat), 0.0,
                             "rise" if flat > base else "fall")
    if half.size == 0 or half[0] > edge + 0.5 * PUMP_LEAD:
        raise measure.MeasureError("the pump current did not reach half its step before it settled")
    return float(half[0] - edge)


def pump_delay(corner):
    """PFD fb pin to the half-value of the DN current (s), the larger over trim's least and greatest code."""
    text, t_fb = pump_delay_deck(corner)
    ngrun.run(corner["dir"], "pump_delay", text)
    delays = []
    for code in phase_offset.TRIM_CODES:
        data = measure.read_wrdata(str(corner["dir"] / f"pump_delay_{code}.txt"), ["ihold", "v(fb)"])
        delays.append(current_delay(data["time"], data["ihold"], data["v(fb)"], t_fb, corner["vdd"] / 2))
    return max(delays)


# LOOP FILTER AND PRESETS
# The 30 kOhm rppd's own distributed capacitance pulls the lumped model off above about 30 MHz
# (9 % at 50 MHz at slow), so the fit stops at 25 MHz, six times the crossover.
FILTER_FREQS = "dec 5 10k 25meg"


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
    for name, level in levels(corner, 3, 1, 31).items():
        if name.startswith(("trim", "bank")) or name in ("en", "pre_lo", "pre_mid", "pre_hi"):
            lines.append(drive(name, level, corner))
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(drive(name, level, corner))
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


# PRESET SETTLING
# The ladder's taps drive the whole filter capacitance through about 30 kOhm, so a preset settles
# in a few hundred nanoseconds. One run steps the presets lo, hi, mid, lo, the other starts the
# bias cell with vc and the C1 node at 0 V and vpre_mid selected, as the logic does after reset.
PRESET_HOLD = 2e-6
PRESET_ORDER = ("lo", "hi", "mid", "lo")
PRESET_FIT = (0.3, 0.02)    # error, as a part of the step, over which the time constant is fitted
EN_RISE = 10e-9
START_STOP = 3e-6
READY = 5e-3                # vc within this of vpre_mid counts as ready
OSCILLATOR_INPUT = 35e-15   # the V to I's gates on vc; the note on the loop filter has the figure


def preset_deck(corner, start_up):
    """lpf with the pump idle and the bias cell; the presets stepped, or the bias started from 0 V."""
    lines = [ngrun.head(corner, "* preset settling through the bias ladder"), *body_tie(),
             "vdd vdd 0 {vdd}", BIAS.format(tag=""), *unused_loads(),
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp",
             "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf",
             f"cosc vc 0 {OSCILLATOR_INPUT:g}"]
    for name, level in levels(corner, 3, 0, 31).items():
        if name.startswith("trim"):
            lines.append(drive(name, level, corner))
    for name, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(drive(name, level, corner))
    vdd = corner["vdd"]
    if start_up:
        lines += [drive("en", 0, corner, EN_RISE), drive("pre_mid", 1, corner),
                  drive("pre_lo", 0, corner), drive("pre_hi", 0, corner),
                  ".ic v(vc)=0 v(xlpf.vz)=0"]
        stop = START_STOP
    else:
        lines.append(drive("en", 1, corner))
        for name in PRESETS:
            corners = ["0", f"{vdd * (PRESET_ORDER[0] == name):.4g}"]
            for index, chosen in enumerate(PRESET_ORDER[1:], start=1):
                t = index * PRESET_HOLD
                corners += [f"{t:.6g}", corners[-1], f"{t + 100e-12:.6g}", f"{vdd * (chosen == name):.4g}"]
            lines += [f"vpre_{name} pre_{name}_s 0 pwl({' '.join(corners)})", f"rpre_{name} pre_{name}_s pre_{name} 1k"]
        stop = len(PRESET_ORDER) * PRESET_HOLD
    lines += [".options method=trap reltol=1e-4", *ngrun.CONTROL,
              f"tran 1n {stop:.6g} 0 2n",
              f"wrdata {'preset_start' if start_up else 'preset_steps'}.txt v(vc) v(vpre_mid)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def settling_tau(time, vc, t_start, t_stop):
    """Time constant of vc's approach to its level at t_stop, fitted on the log of the error."""
    window = (time >= t_start) & (time <= t_stop)
    t, v = time[window] - t_start, vc[window]
    error = np.abs(v - v[-1])
    step = error[0]
    if step < 0.05:
        raise measure.MeasureError(f"the preset step at {t_start * 1e6:.2f} us moved vc by only {step * 1e3:.1f} mV")
    high, low = PRESET_FIT
    fitted = (error < high * step) & (error > low * step)
    fitted &= np.cumsum(~fitted & (error <= low * step)) == 0     # before the first fall under the floor
    if np.count_nonzero(fitted) < 10:
        raise measure.MeasureError(f"too few points to fit the preset settling at {t_start * 1e6:.2f} us")
    slope, _ = np.polyfit(t[fitted], np.log(error[fitted]), 1)
    if slope >= 0:
        raise measure.MeasureError(f"vc does not settle after the preset step at {t_start * 1e6:.2f} us")
    return float(-1 / slope)


def ready_time(time, vc, t_from):
    """Time from t_from until vc stays within READY of its final level."""
    outside = np.nonzero(np.abs(vc - vc[-1]) > READY)[0]
    if outside.size and outside[-1] >= time.size - 10:
        raise measure.MeasureError("vc is still outside the ready band at the end of the start-up run")
    return float((time[outside[-1] + 1] if outside.size else time[0]) - t_from)


def preset_settling(corner):
    """Settling time constants (s) to vpre_lo, vpre_mid and vpre_hi, and vc's start-up time (s)."""
    ngrun.run(corner["dir"], "preset_steps", preset_deck(corner, False))
    ngrun.run(corner["dir"], "preset_start", preset_deck(corner, True))
    steps = measure.read_wrdata(str(corner["dir"] / "preset_steps.txt"), ["v(vc)", "v(vpre_mid)"])
    taus = {}
    for index, name in enumerate(PRESET_ORDER[1:], start=1):
        t0 = index * PRESET_HOLD
        taus[name] = settling_tau(steps["time"], steps["v(vc)"], t0, t0 + PRESET_HOLD)
    start = measure.read_wrdata(str(corner["dir"] / "preset_start.txt"), ["v(vc)", "v(vpre_mid)"])
    if abs(start["v(vc)"][-1] - start["v(vpre_mid)"][-1]) > READY:
        raise measure.MeasureError("vc did not reach vpre_mid in the start-up run")
    return tuple(taus[name] for name in PRESETS), ready_time(start["time"], start["v(vc)"], EN_RISE)


# OSCILLATOR TUNING AND DIVIDER DELAY
DIVIDER_NODES = ("c2", "ck1", "ck2", "ck3", "ck4", "fb_clk", "fb")


TAUS = np.geomspace(0.3e-9, 60e-9, 50)


def decay_fit(t_cross, start, stop, shapes):
    """Least-squares fit of f_end + sum of a_k shape_k(t - start) to the tank's cycles in the window.

    Returns the residual, f_end (Hz) and the amplitudes.
    """
    t_cross = np.asarray(t_cross, dtype=float)
    inside = t_cross[(t_cross >= start) & (t_cross <= stop)]
    span = 4      # cycles a sample, so that each sample spans both phases of the CML divider's kickback
    if inside.size < 4 * span:
        raise measure.MeasureError(f"{inside.size} tank cycles between {start:.3g} and {stop:.3g} s, need {4 * span}")
    freq = span / (inside[span:] - inside[:-span])
    when = 0.5 * (inside[span:] + inside[:-span]) - start
    scale = np.mean(freq)
    basis = np.stack([np.ones_like(when)] + [shape(when) for shape in shapes], axis=1)
    coef, *_ = np.linalg.lstsq(basis, freq / scale - 1, rcond=None)
    residual = float(np.sum((basis @ coef - freq / scale + 1) ** 2))
    return residual, float((coef[0] + 1) * scale), coef[1:]


def settled_frequency(t_cross, start, stop):
    """Settled frequency (Hz), time constants (s) and the fast one's share, fitted freely over one window.

    The tuning input settles with at least two time constants, so the cycles are fitted with
    f_end + a exp(-t / tau1) + b exp(-t / tau2), the pair taken from a grid. Only pairs that make a
    step response the model accepts are kept: a fast term much shorter than the window's start is
    barely seen in the cycles, and alone it can turn a delayed start into one that first falls.
    """
    from model.params import lag_rises

    best = None
    for i, fast in enumerate(TAUS):
        for slow in TAUS[i + 1:]:
            residual, settled, (a, b) = decay_fit(t_cross, start, stop, [lambda t, tau=fast: np.exp(-t / tau),
                                                                         lambda t, tau=slow: np.exp(-t / tau)])
            share = a / (a + b) if a + b else 0.0
            if not (-1 <= share <= 1 and lag_rises(share, fast, slow)):
                continue
            if best is None or residual < best[0]:
                best = (residual, settled, fast, slow, share)
    if best is None:
        raise measure.MeasureError("no pair of time constants gives a step response that never falls")
    _, settled, fast, slow, share = best
    if slow > 3 * (stop - start):
        raise measure.MeasureError(f"the tank frequency drifts too slowly to extrapolate (tau {slow * 1e9:.1f} ns)")
    return settled, (fast, slow, share)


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


def tuning_deck(code, corners, stop, nodesets, name=None):
    """A run of one bank code with vc on the PWL corners; its waveforms go to name.txt."""
    name = name or f"tuning_{code}"
    lines = tuning_lines(code, corners) + nodesets
    lines += [*ngrun.CONTROL,
              "save v(p) v(n) v(vc) v(xfbdiv.c2p) v(xfbdiv.c2n) v(xfbdiv.ck1) v(xfbdiv.ck2) v(xfbdiv.ck3) "
              "v(xfbdiv.ck4) v(fb_clk) v(fb)",
              f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
              "let tank = v(p) - v(n)", "let common = (v(p) + v(n)) / 2", "let c2 = v(xfbdiv.c2p) - v(xfbdiv.c2n)",
              "let ck1 = v(xfbdiv.ck1)", "let ck2 = v(xfbdiv.ck2)", "let ck3 = v(xfbdiv.ck3)", "let ck4 = v(xfbdiv.ck4)",
              f"wrdata {name}.txt tank common vc c2 ck1 ck2 ck3 ck4 fb_clk fb",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def stage_delay(t_in, t_out):
    """Mean time from each output edge back to the latest input edge before it."""
    t_in, t_out = np.sort(np.asarray(t_in, dtype=float)), np.asarray(t_out, dtype=float)
    index = np.searchsorted(t_in, t_out) - 1
    valid = index >= 0
    if np.count_nonzero(valid) < 2:
        raise measure.MeasureError(f"{np.count_nonzero(valid)} output edges follow an input edge, need 2")
    return float(np.mean(t_out[valid] - t_in[index[valid]]))


def divider_delay_from(wave, vdd, t_from):
    """Tank zero crossing to the rising edge at the PFD's fb pin, beyond N tank periods.

    Summed stage by stage. The TSPC stages, cml2cmos and fbbuf move on their input's rising edge,
    and every stage is faster than its input's period. The CML stage toggles on one tank edge, taken
    as the nearer of the two because its delay is under half a tank period.
    """
    def edges(name, level, edge="rise"):
        times = measure.crossings(wave["time"], wave[name], level, edge)
        return times[times > t_from]

    tank = np.sort(np.concatenate([edges("tank", 0.0, "rise"), edges("tank", 0.0, "fall")]))
    c2 = edges("c2", 0.0)
    delays = [stage_delay(tank, c2)]
    chain = [("c2", 0.0)] + [(name, vdd / 2) for name in DIVIDER_NODES[1:]]
    for (source, s_level), (target, t_level) in zip(chain, chain[1:]):
        delays.append(stage_delay(edges(source, s_level), edges(target, t_level)))
    return sum(delays), delays


def tuning_nodesets(corner, vc_points):
    return vco_bands.nodesets(tuning_lines(GUARD_CODE, [(0.0, vc_points[0])]), str(corner["dir"] / "tuning_op"))


def guard_run(corner, presets, nodesets, code=GUARD_CODE, step=True):
    """Long hold at a code and vpre_mid from the operating point, then a step to vpre_hi.

    Returns the hold's settled frequency, the tank's common mode over its last T_COMMON, the step
    response's shape (fast and slow time constants and the fast one's share) and the divider delay
    with its stages. Without step the run ends with the hold and the shape is None.
    """
    _, mid, high = presets
    if step:
        corners, stop = [(0.0, mid), (T_GUARD, mid), (T_GUARD + 100e-12, high)], T_GUARD + T_SHAPE
    else:
        corners, stop = [(0.0, mid), (T_GUARD, mid)], T_GUARD
    ngrun.run(corner["dir"], "guard", tuning_deck(code, corners, stop, nodesets, "guard"))
    wave = measure.read_wrdata(str(corner["dir"] / "guard.txt"), ["tank", "common", *DIVIDER_NODES])
    t_cross = measure.crossings(wave["time"], wave["tank"], 0.0, "rise")
    held, _ = settled_frequency(t_cross, T_SKIP, T_GUARD)
    shape = settled_frequency(t_cross, T_GUARD + T_SETTLE, T_GUARD + T_SHAPE)[1] if step else None
    window = (wave["time"] > T_GUARD - T_COMMON) & (wave["time"] < T_GUARD)
    times = wave["time"][window]
    common = float(np.trapezoid(wave["common"][window], times) / (times[-1] - times[0]))
    delay, stages = divider_delay_from({name: values[wave["time"] < T_GUARD] for name, values in wave.items()},
                                       corner["vdd"], T_SKIP)
    return {"held": held, "common": common, "shape": shape, "div_delay": delay, "stages": stages}


def point_run(corner, code, index, vc, nodesets, common):
    """Settled frequency (Hz) at one bank code and control voltage, the tank started at common.

    Where the fit is refused, or a fit that stops T_CHECK earlier moves by more than SHORT_GAP, the
    frequency still moves more slowly than the common mode settles (at slow near vc_max, where the
    swing sinks; at fast near vpre_lo), and the point runs again for T_POINT_LONG.
    """
    for stop in (T_POINT, T_POINT_LONG):
        name = f"point_{code}_{index}" + ("" if stop == T_POINT else "_long")
        deck = tuning_deck(code, [(0.0, vc)], stop, nodesets + [f".ic v(p)={common:.4f} v(n)={common:.4f}"], name)
        ngrun.run(corner["dir"], name, deck)
        wave = measure.read_wrdata(str(corner["dir"] / f"{name}.txt"), ["tank"])
        t_cross = measure.crossings(wave["time"], wave["tank"], 0.0, "rise")
        try:
            settled = settled_frequency(t_cross, T_POINT_SKIP, stop)[0]
            if stop == T_POINT_LONG:
                return settled
            earlier = settled_frequency(t_cross, T_POINT_SKIP, stop - T_CHECK)[0]
        except measure.MeasureError:
            if stop == T_POINT_LONG:
                raise
            continue
        if abs(earlier / settled - 1) <= SHORT_GAP:
            return settled
    raise measure.MeasureError(f"no settled frequency at code {code}, vc {vc:.4f} V")


# CODES THAT THE BAND SEARCH READS
def search_reads(mid, target_low, target_high, margin=SEARCH_MARGIN):
    """What the logic's band search reads for every target from target_low to target_high (Hz).

    mid maps bank codes to their frequency at vpre_mid. The search tries one bit at a time from
    code 4 and keeps it while the code runs at or above the target; it then compares code c at
    vpre_hi with c + 1 at vpre_lo. A comparison within margin of the target can go either way, so
    both branches are followed. Returns (codes still to be measured at vpre_mid, the search's
    results c); the results are complete only when the first set is empty.
    """
    unknown, results = set(), set()

    def walk(code, bit, low, high):
        if low > high:
            return
        if bit == 0:
            results.add(code)
            return
        trial = code | bit
        if trial not in mid:
            unknown.add(trial)
            return
        walk(trial, bit >> 1, low, min(high, mid[trial] * (1 + margin)))     # kept
        walk(code, bit >> 1, max(low, mid[trial] * (1 - margin)), high)      # dropped

    walk(0, 4, target_low, target_high)
    return unknown, results


def picked_codes(results):
    """Codes that the search can settle on: each result and the code above it."""
    return sorted({code for c in results for code in (c, c + 1) if 0 <= code < len(CODES)})


def law_mid(rows, index):
    """Frequency of every bank code at control point index, by the tank's law 1 / f^2 = L (C0 + code Cu).

    rows maps measured codes to their rows; 1 / f^2 at that point is fitted as a straight line in the
    code, which the binary-weighted bank makes it.
    """
    codes = sorted(rows)
    if len(codes) < 2:
        raise measure.MeasureError("the tank's law needs the rows of at least two bank codes")
    slope, offset = np.polyfit(codes, [rows[code][index] ** -2 for code in codes], 1)
    return [float((offset + slope * code) ** -0.5) for code in CODES]


def scaled_row(rows, code, index, value):
    """The row of the nearest measured code, scaled to run at value at control point index."""
    nearest = min(rows, key=lambda measured: (abs(measured - code), measured))
    return [f * value / rows[nearest][index] for f in rows[nearest]]


def settled_table(corner, vc_points, presets, nodesets, common, every_code=False):
    """freq[code][i] (Hz) and where each row comes from: 'measured', 'mid' or 'law'.

    Every code that the search can settle on for a target from N fref_min to N fref_max is measured
    at every control point. A code that the search only compares at vpre_mid is measured there; a
    code that it never reads runs at vpre_mid where the tank's law puts it. Either takes the shape
    of the nearest measured row through that frequency. With every_code set, all codes are measured.
    """
    mid_index = vc_points.index(presets[1])
    measured = {}

    def measure_points(points):
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            found = pool.map(lambda point: point_run(corner, point[0], point[1], vc_points[point[1]], nodesets, common),
                             points)
            measured.update(zip(points, found))

    low, high = N * corner["fref_min"], N * corner["fref_max"]
    if every_code:
        picked = list(CODES)
    else:
        while True:
            unknown, results = search_reads({code: measured[code, mid_index] for code, k in measured if k == mid_index},
                                            low, high)
            if not unknown:
                break
            measure_points([(code, mid_index) for code in sorted(unknown)])
        picked = picked_codes(results)
    measure_points([(code, k) for code in picked for k in range(len(vc_points)) if (code, k) not in measured])

    rows = {code: [measured[code, k] for k in range(len(vc_points))] for code in picked}
    law = law_mid(rows, mid_index)
    freq, source = [], []
    for code in CODES:
        if code in rows:
            freq.append(rows[code])
            source.append("measured")
        elif (code, mid_index) in measured:
            freq.append(scaled_row(rows, code, mid_index, measured[code, mid_index]))
            source.append("mid")
        else:
            freq.append(scaled_row(rows, code, mid_index, law[code]))
            source.append("law")
    return freq, source


# MODEL
def control_points(corner, presets):
    """The window's ends and the three presets, ascending."""
    points = sorted({corner["vc_min"], *presets, corner["vc_max"]})
    return [vc for vc in points if corner["vc_min"] <= vc <= corner["vc_max"]]


def fit(corner, every_code=False):
    """Every block measured at this corner, as a validated LoopParams, and the fit's own figures."""
    from model import FitError, LoopParams

    (r1, c1, c2), presets = filter_and_presets(corner)
    vc_points = control_points(corner, presets)
    nodesets = tuning_nodesets(corner, vc_points)

    # The guard hold first, since every point starts from its common mode
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        guarded = pool.submit(guard_run, corner, presets, nodesets)
        pumped = pool.submit(pump, corner)
        width = pool.submit(overlap, corner)
        delayed = pool.submit(pump_delay, corner)
        settling = pool.submit(preset_settling, corner)
        guard = guarded.result()
        codes, sink, source = pumped.result()
        width, late = width.result(), delayed.result()
        preset_tau, ready = settling.result()
    freq, source_of = settled_table(corner, vc_points, presets, nodesets, guard["common"], every_code)
    if source_of[GUARD_CODE] == "law":
        raise FitError(f"the guard's code {GUARD_CODE} is not measured, so the table is not guarded")
    guard_error = freq[GUARD_CODE][vc_points.index(presets[1])] / guard["held"] - 1
    if abs(guard_error) > GUARD_TOLERANCE:
        raise FitError(f"the table reads code {GUARD_CODE} at vpre_mid {100 * guard_error:+.3f} % off its "
                       f"{T_GUARD * 1e9:.0f} ns hold, against at most {100 * GUARD_TOLERANCE:.2f} %")

    fast, slow, share = guard["shape"]
    params = LoopParams(corner=corner["corner"], vc=vc_points, freq=freq, trim_codes=codes, i_sink=sink,
                        i_source=source, r1=r1, c1=c1, c2=c2, overlap=width, div_delay=guard["div_delay"],
                        pump_delay=late, measured=[code for code, kind in enumerate(source_of) if kind == "measured"],
                        preset_tau=preset_tau,
                        vpre=presets, vc_min=corner["vc_min"], vc_max=corner["vc_max"], n=N,
                        vdd=corner["vdd"], tune_tau=slow, tune_tau_fast=fast, tune_fast_share=share,
                        note=f"Fitted by benches/loop_model.py from ngspice runs at corner {corner['corner']}; "
                             "rows by code: " + ", ".join(f"{code} {kind}" for code, kind in enumerate(source_of)))
    params.validate()
    return params, {"source": source_of, "guard": guard, "guard_error": guard_error, "preset_ready": ready}
