import os
import sys
from concurrent.futures import ThreadPoolExecutor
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

# The tuning input settles with time constants of several ns after each step of vc, and the tank's
# bias drifts for about 15 ns after start-up. Each point is held for a few ns and its settled
# frequency extrapolated from exponentials fitted to the cycles, to keep the runs short.
T_FIRST = 12e-9           # first point, from start-up
T_POINT = 5.5e-9          # every later point, from its step
T_SKIP = 3e-9             # start-up transient, not fitted
T_SETTLE = 1e-9           # after a step, not fitted
T_SHAPE = 21e-9           # long hold of the step response's shape, at code 3 only
SHAPE_CODE = 3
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


def schedule(vc_points, shape=False):
    """Fit windows (start, stop) and the PWL corners of the control voltage.

    With shape set, the run ends with a step back to vpre_mid and a long hold, whose window is last.
    """
    windows = [(T_SKIP, T_FIRST)]
    corners = [(0.0, vc_points[0])]
    for previous, vc in zip(vc_points, vc_points[1:]):
        step = windows[-1][1]
        corners += [(step, previous), (step + 100e-12, vc)]
        windows.append((step + T_SETTLE, step + T_POINT))
    if shape:
        step = windows[-1][1]
        corners += [(step, vc_points[-1]), (step + 100e-12, vc_points[len(vc_points) // 2])]
        windows.append((step + T_SETTLE, step + T_SHAPE))
    return windows, corners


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


def shaped_frequency(t_cross, start, stop, shape):
    """Settled frequency (Hz) over one window, with the step response's shape held."""
    fast, slow, share = shape
    response = [lambda t: share * np.exp(-t / fast) + (1 - share) * np.exp(-t / slow)]
    return decay_fit(t_cross, start, stop, response)[1]


def settled_tuning(t_cross, windows, shape=None):
    """Settled frequency at each point of a stepped run, and the step response's shape.

    Short windows cannot pin two time constants, so every window after the first takes the shape
    (both time constants and their shares) from a long hold after a large step. The first window is
    start-up and is fitted freely. Without a shape given, the run's own last window serves.
    """
    if shape is None:
        _, shape = settled_frequency(t_cross, *windows[-1])
    freq = [settled_frequency(t_cross, *windows[0])[0]]
    freq += [shaped_frequency(t_cross, start, stop, shape) for start, stop in windows[1:]]
    return freq, shape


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


def tuning_run(corner, code, vc_points, nodesets):
    """Tank crossings, fit windows and divider delay of one code's stepped run."""
    windows, corners = schedule(vc_points, shape=code == SHAPE_CODE)
    ngrun.run(corner["dir"], f"tuning_{code}", tuning_deck(code, corners, windows[-1][1], nodesets))
    wave = measure.read_wrdata(str(corner["dir"] / f"tuning_{code}.txt"), ["tank", "vc", *DIVIDER_NODES])
    t_cross = measure.crossings(wave["time"], wave["tank"], 0.0, "rise")
    delay, _ = divider_delay_from(wave, corner["vdd"], T_SKIP)
    return t_cross, windows, delay


def tuning_fit(runs, points):
    """freq[code][i] from every code's run, with the step response's shape from SHAPE_CODE's long hold."""
    t_cross, windows, _ = runs[SHAPE_CODE]
    _, shape = settled_frequency(t_cross, *windows[-1])
    freq = [settled_tuning(t_cross, windows[:points], shape)[0] for t_cross, windows, _ in runs]
    return freq, shape


def tuning_nodesets(corner, vc_points):
    return vco_bands.nodesets(tuning_lines(3, schedule(vc_points)[1]), str(corner["dir"] / "tuning_op"))


def tuning(corner, vc_points):
    """freq[code][i] (Hz) at each control voltage, and the divider delay (s) at each code."""
    nodesets = tuning_nodesets(corner, vc_points)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda code: tuning_run(corner, code, vc_points, nodesets), CODES))
    freq, _ = tuning_fit(runs, len(vc_points))
    return freq, [delay for _, _, delay in runs]


# MODEL
def control_points(corner, presets):
    """The window's ends and the three presets, ascending."""
    points = sorted({corner["vc_min"], *presets, corner["vc_max"]})
    return [vc for vc in points if corner["vc_min"] <= vc <= corner["vc_max"]]


def fit(corner):
    """Every block measured at this corner, as a validated LoopParams."""
    from model import LoopParams

    (r1, c1, c2), presets = filter_and_presets(corner)
    vc_points = control_points(corner, presets)
    nodesets = tuning_nodesets(corner, vc_points)

    # Tuning runs first, since they are the long ones
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        order = [SHAPE_CODE] + [code for code in CODES if code != SHAPE_CODE]
        submitted = {code: pool.submit(tuning_run, corner, code, vc_points, nodesets) for code in order}
        pumped = pool.submit(pump, corner)
        width = pool.submit(overlap, corner)
        runs = [submitted[code].result() for code in CODES]
        codes, sink, source = pumped.result()
        width = width.result()
    freq, shape = tuning_fit(runs, len(vc_points))
    delays = [delay for _, _, delay in runs]

    # The lag is taken from SHAPE_CODE alone, the only code with a long hold. It is the middle band,
    # in which most references lock.
    fast, slow, share = shape
    params = LoopParams(corner=corner["corner"], vc=vc_points, freq=freq, trim_codes=codes, i_sink=sink,
                        i_source=source, r1=r1, c1=c1, c2=c2, overlap=width, div_delay=max(delays),
                        vpre=presets, vc_min=corner["vc_min"], vc_max=corner["vc_max"], n=N, vdd=corner["vdd"],
                        tune_tau=slow, tune_tau_fast=fast, tune_fast_share=share,
                        note=f"Fitted by benches/loop_model.py from schematic runs at corner {corner['corner']}.")
    params.validate()
    return params, {"div_delays": delays, "tuning_shape": shape}
