import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, "benches")
import measure
import ngrun

# Enable edges are offset by these delays, so the mode changes land at different phases
# of the /1, /2 and /4 clocks (fractions of a /4 period, 625 ps at 6.4 GHz).
PHASES = [0.0, 0.29, 0.54, 0.81]
SKEW = {"en1": 0.0, "en2": 50e-12, "en4": 25e-12, "div2_en": 10e-12, "div4_en": 50e-12}

F_TANK = 6.4e9
T_SETTLE = 15e-9          # the oscillator at the slow corner needs over 10 ns to reach full swing
T_RETIME = 1.5e-9          # en_k low to the dividers switching, after the /4 retiming has parked
T_DIVIDER = 3.0e-9         # divider on to the new input selected, the start pulse and AC coupling settle in 2 ns
T_RUN = {1: 1.5e-9, 2: 2.0e-9, 4: 3.0e-9}
# Pulses that start within 1.5 periods of the mode left after its enable falls are judged against
# its period, later ones against the mode entered. The retiming latches now take up to 1.8 periods,
# so the last pulses of the mode left can count as runts here; the window is not widened for that.
LATENCY = 1.5
EDGE = 80e-12
STEP = 3.0e-12
WORKERS = 2

# ngspice devices are noiseless, so the tank is started by a 1 mA, 50 ps kick across p and n
KICK = "ikick p n pulse(0 1m 0 10p 10p 50p 1)"


def schedule(phase, settle):
    """Times of every enable edge for /1 -> /2 -> /4 -> /1, and the windows of each mode."""
    start = settle + phase * 4 / F_TANK
    edges = {name: [] for name in SKEW}
    initial = {"en1": 1, "en2": 0, "en4": 0, "div2_en": 0, "div4_en": 0}
    windows = {1: (settle - 0.7e-9, start)}
    changes = []
    t = start

    # /1 -> /2
    edges["en1"].append((t, 0))
    edges["div2_en"].append((t + T_RETIME, 1))
    on = t + T_RETIME + T_DIVIDER
    edges["en2"].append((on, 1))
    changes.append((1, 2, t, on))
    t = on + T_RUN[2]
    windows[2] = (on + 1.0e-9, t)   # the retimed select moves up to 1.5 periods after en2

    # /2 -> /4
    edges["en2"].append((t, 0))
    edges["div4_en"].append((t + T_RETIME, 1))
    on = t + T_RETIME + T_DIVIDER
    edges["en4"].append((on, 1))
    changes.append((2, 4, t, on))
    t = on + T_RUN[4]
    windows[4] = (on + 1.2e-9, t)   # the /4 select moves up to 1.5 periods after en4

    # /4 -> /1
    edges["en4"].append((t, 0))
    edges["div2_en"].append((t + T_RETIME, 0))
    edges["div4_en"].append((t + T_RETIME, 0))
    on = t + 2 * T_RETIME
    edges["en1"].append((on, 1))
    changes.append((4, 1, t, on))
    stop = on + T_RUN[1]
    return initial, edges, windows, changes, stop


def pwl(level, steps, skew, vdd):
    points = [(0.0, level * vdd)]
    for time, value in steps:
        time += skew
        points.append((time, points[-1][1]))
        points.append((time + EDGE, value * vdd))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def deck(corner, phase, name):
    initial, edges, windows, changes, stop = schedule(phase, T_SETTLE)
    vdd = corner["vdd"]
    lines = [ngrun.head(corner, "* out_modes, mode changes at phase %.2f" % phase).rstrip()]
    root = corner["root"]
    lines.append(f".include {root / 'spice' / 'outpath.spice'}")
    # kit resistors drawn with their default body land on sub!
    lines += [".global sub!", "vsub sub! 0 0"]
    # rshunt gives the disabled dividers a DC path, so the operating point needs no gmin stepping
    lines += [".options method=trap klu rshunt=1e12", "vdd vdd 0 {vdd}", "vss vss 0 0",
              "vout vdd_out 0 {vdd}", ""]

    # BIAS
    lines += ["xbias vdd vss bias_en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf",
              "+ ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi bias",
              "vbias_en bias_en 0 {vdd}"]
    for dump in ("ib_cp", "ib_fbdiv"):
        lines.append(f"x{dump} {dump} {dump} vss vss sg13_lv_nmos w=4u l=0.3u ng=1 m=1")

    # TANK
    lines += [f".include {root / 'spice' / 'vco.spice'}",
              "xvco vdd vss p n vc ibc ibt bank2 bank1 bank0 vco_en vco",
              "vvc vc 0 {(vc_min + vc_max) / 2}", "vb2 bank2 0 {vdd}", "vb1 bank1 0 0",
              "vb0 bank0 0 0", "vvco_en vco_en 0 {vdd}", KICK]

    # ENABLES, ROUTED LOGIC
    for bit in SKEW:
        lines.append(f"v{bit} {bit}_src 0 pwl({pwl(initial[bit], edges[bit], SKEW[bit], vdd)})")
        lines.append(f"r{bit} {bit}_src {bit} 500")
        lines.append(f"c{bit} {bit} 0 10f")

    # OUTPUT PATH AND SPINE
    lines += ["xout vdd_out vss p n en1 en2 en4 div2_en div4_en spine_p spine_n ib_cmlbuf",
              "+ ib_odiv2 ib_odiv4 ib_mux ib_outbuf outpath",
              "cspine_p spine_p 0 {c_spine}", "cspine_n spine_n 0 {c_spine}", ""]

    # only the spine and the output supply are read, and keeping every node costs about 6 %
    lines += [".control", "set num_threads=1", "save v(spine_p) v(spine_n) i(vout)",
              f"tran {STEP:g} {stop:.4e} 0 {STEP:g}",
              "let iout = -i(vout)", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.dat v(spine_p) v(spine_n) iout", ".endc", ".end", ""]
    return "\n".join(lines), windows, changes


def runts(t, vp, vn, changes, period):
    """Pulses around each change shorter than 40 % of the period of the mode left or entered."""
    rises = measure.crossings(t, vp - vn, 0.0, "rise")
    falls = measure.crossings(t, vp - vn, 0.0, "fall")
    edges = sorted(list(rises) + list(falls))
    count = 0
    for left, entered, off, on in changes:
        t_left, t_entered = period * left, period * entered
        for start, end in zip(edges[:-1], edges[1:]):
            if start < off - 2 * t_left or start > on + 3 * t_entered:
                continue
            if start < off + LATENCY * t_left:
                limit = 0.4 * t_left
            elif start >= on:
                limit = 0.4 * t_entered
            else:
                limit = 0.4 * max(t_left, t_entered)
            if end - start < limit:
                count += 1
    return count


def main():
    corner = ngrun.environment()
    folder = corner["dir"]
    swing = []
    duty = []
    runt_total = 0
    current = []
    decks = [(f"modes{index}",) + deck(corner, phase, f"modes{index}") for index, phase in enumerate(PHASES)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda item: ngrun.run(folder, item[0], item[1]), decks))

    for (name, text, windows, changes), phase in zip(decks, PHASES):
        data = measure.read_wrdata(folder / f"{name}.dat", ["spine_p", "spine_n", "iout"])
        t, vp, vn = data["time"], data["spine_p"], data["spine_n"]

        t_from, t_to = windows[1]
        period = 1.0 / measure.frequency(t, vp - vn, 0.0, t_from, t_to)
        for mode, (t_from, t_to) in windows.items():
            inside = (t >= t_from) & (t <= t_to)
            try:
                swing.append(measure.swing_ppd(t[inside], vp[inside], vn[inside]))
                duty.append(measure.duty_error_pct(t[inside], vp[inside], vn[inside]))
            except measure.MeasureError as error:
                # a mode with no clock at the spine is a failing figure, not a failed run
                print(f"out_modes: /{mode} at phase {phase}: {error}", file=sys.stderr)
                difference = vp[inside] - vn[inside]
                swing.append(float(difference.max() - difference.min()))
                duty.append(50.0)
                continue

            # a divider that runs at its own rate can pass swing and duty, so its mode counts as failed
            rises = measure.crossings(t[inside], vp[inside] - vn[inside], 0.0, "rise")
            ratio = float(np.mean(np.diff(rises))) / period if rises.size >= 2 else 0.0
            if abs(ratio - mode) > 0.03 * mode:
                print(f"out_modes: /{mode} at phase {phase} divides by {ratio:.2f}", file=sys.stderr)
                duty[-1] = 50.0
        inside = (t >= windows[1][0]) & (t <= windows[1][1])
        current.append(float(data["iout"][inside].mean()))
        runt_total += runts(t, vp, vn, changes, period)

    print(f"swing_min_mvppd = {min(swing) * 1e3:.1f}")
    print(f"duty_err_max_pct = {max(duty):.2f}")
    print(f"runt_pulses = {runt_total}")
    print(f"i_out_ma = {max(current) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"out_modes: {error}", file=sys.stderr)
        sys.exit(1)
