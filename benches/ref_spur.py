#!/usr/bin/env python3
"""Reference spur from the control ripple in lock and the oscillator gain at the lock point."""
import os
import sys
import time

import numpy as np

sys.path.insert(0, "benches")
import measure  # noqa: E402
import ngrun  # noqa: E402
import phase_offset as chain_deck  # noqa: E402
from vco_bands import nodesets  # noqa: E402

N = 32
CODE_SURVEY = (0, 3, 7)     # bank codes whose mid-window frequencies place the others
GAIN_GUESS = -300e6         # first guess of the tuning gain (Hz/V), refined by the gain runs
VC_STEP = 0.05              # gain taken over this much either side of the lock point
OSC_STEP = 3e-12            # about 50 steps a cycle at 6.4 GHz
KICK = "ikick p n pulse(0 6m 0 10p 10p 50p 1)"
SURVEY_SETTLE = 3e-9
SURVEY_CYCLES = 8
# After 10 ns both gain points still drift by about 0.5 MHz/ns at slow, but alike
GAIN_SETTLE = 10e-9
GAIN_CYCLES = 16
GAIN_RUNS = 3
LOCK_SETTLE = 1
LOCK_CYCLES = 2


# OSCILLATOR WITH ITS LOADS

def level(name, source):
    return ["v%s %s_drive 0 %s" % (name, name, source), "r%s %s_drive %s 1k" % (name, name, name)]


def oscillator_deck(corner, points, settle, cycles, name, start_lines):
    """A start-up at each (code, vc) point in turn, each from its own operating point.

    The tuning bias settles with a time constant of several ns, so vc is never stepped inside a
    run."""
    window = (settle, settle + (cycles + 1) / 5.7e9)
    root = corner["root"]
    lines = [
        ngrun.head(corner, "* ref_spur oscillator"),
        *[".include %s" % (root / "spice" / cell) for cell in ("vco.spice", "fbdiv.spice", "outpath.spice")],
        ".param vcv=%.6f b2=0 b1=0 b0=0" % points[0][1],
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
        "vpre_lo vpre_mid vpre_hi bias",
        *chain_deck.unused_bias(["ib_cp"]),
        "xvco vdd 0 p n vc ibc ibt bank2 bank1 bank0 en vco",
        "xfbdiv vdd 0 p n fb_clk ib_fbdiv en fbdiv",
        "xfbbuf vdd 0 fb_clk fb refbuf",
        "cfb fb 0 5f",
        "xout vdd 0 p n en1 en2 en4 div2_en div4_en spine_p spine_n ib_cmlbuf ib_odiv2 ib_odiv4 ib_mux "
        "ib_outbuf outpath",
        "cspine_p spine_p 0 {c_spine}",
        "cspine_n spine_n 0 {c_spine}",
        *level("vc", "{vcv}"),
    ]
    for bit in (2, 1, 0):
        lines += level("bank%d" % bit, "{b%d*vdd}" % bit)
    for control, high in (("en", 1), ("en1", 1), ("en2", 0), ("en4", 0), ("div2_en", 0), ("div4_en", 0)):
        lines += level(control, "{%d*vdd}" % high)
    lines += [
        KICK,
        # trtol 20 keeps the step near its limit on the divider's edges, for 0.03 % in frequency
        ".options method=trap klu trtol=20",
    ]
    # one operating point serves as the start of every point's own
    if not start_lines:
        start_lines += nodesets(lines, os.path.join(corner["dir"], "oscillator_op"))
    lines += start_lines + ngrun.CONTROL
    for k, (code, vc) in enumerate(points):
        lines += ["alterparam b%d=%d" % (bit, (code >> bit) & 1) for bit in (2, 1, 0)]
        lines += [
            "alterparam vcv=%.6f" % vc,
            "reset",
            "save v(p) v(n)",
            "tran %g %g %g %g" % (OSC_STEP, window[1] + 50e-12, window[0] - 0.2e-9, OSC_STEP),
            "let vd = v(p) - v(n)",
            "wrdata %s_%d.txt vd" % (name, k),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", window


def frequencies(corner, points, settle, cycles, name, start_lines):
    text, (t_from, t_to) = oscillator_deck(corner, points, settle, cycles, name, start_lines)
    ngrun.run(corner["dir"], name, text)
    result = []
    for k, (code, vc) in enumerate(points):
        data = measure.read_wrdata(os.path.join(corner["dir"], "%s_%d.txt" % (name, k)), ["vd"])
        inside = (data["time"] >= t_from) & (data["time"] <= t_to)
        if np.ptp(data["vd"][inside]) < 0.1:
            raise measure.MeasureError("no oscillation at code %d, vc = %.3f V" % (code, vc))
        result.append(measure.frequency(data["time"], data["vd"], 0.0, t_from, t_to))
    return result


def survey(corner, start_lines):
    """Mid-window frequency of every code, fitted to three codes."""
    vc_mid = 0.5 * (corner["vc_min"] + corner["vc_max"])
    f = frequencies(corner, [(code, vc_mid) for code in CODE_SURVEY], SURVEY_SETTLE, SURVEY_CYCLES, "survey",
                    start_lines)
    # the bank adds capacitance, so 1/f^2 is close to a line in the code
    fit = np.polyfit(CODE_SURVEY, 1 / np.array(f) ** 2, 2)
    return vc_mid, 1 / np.sqrt(np.polyval(fit, np.arange(8)))


def lock_points(corner, targets):
    """Code, lock vc and local gain for each target."""
    start_lines = []
    vc_mid, f_mid = survey(corner, start_lines)
    guesses = []
    for target in targets:
        code = int(np.argmin(np.abs(f_mid - target)))
        guesses.append((code, vc_mid + (target - f_mid[code]) / GAIN_GUESS))

    for attempt in range(GAIN_RUNS):
        points = []
        for code, vc in guesses:
            vc = min(max(vc, corner["vc_min"] + VC_STEP), corner["vc_max"] - VC_STEP)
            points += [(code, vc - VC_STEP), (code, vc + VC_STEP)]
        f = frequencies(corner, points, GAIN_SETTLE, GAIN_CYCLES, "gain%d" % attempt, start_lines)
        found, moved = [], False
        for k, target in enumerate(targets):
            code, vc_low = points[2 * k]
            local = (f[2 * k + 1] - f[2 * k]) / (2 * VC_STEP)
            if local == 0:
                raise measure.MeasureError("the oscillator does not move with vc at code %d" % code)
            vc_lock = vc_low + VC_STEP + (target - 0.5 * (f[2 * k] + f[2 * k + 1])) / local
            print("gain run %d, code %d: %.1f and %.1f MHz at %.3f and %.3f V, lock at %.4f V" % (
                attempt, code, f[2 * k] / 1e6, f[2 * k + 1] / 1e6, vc_low, vc_low + 2 * VC_STEP, vc_lock),
                file=sys.stderr)
            if not corner["vc_min"] <= vc_lock <= corner["vc_max"]:
                raise measure.MeasureError("code %d reaches %.1f MHz at vc = %.3f V, outside the window" % (
                    code, target / 1e6, vc_lock))
            moved = moved or abs(vc_lock - vc_low - VC_STEP) > VC_STEP
            found.append((code, vc_lock, local))
        if not moved:
            return found
        guesses = [(code, vc) for code, vc, _ in found]
    raise measure.MeasureError("the lock point lies more than %.0f mV from the gain points after %d runs" % (
        VC_STEP * 1e3, GAIN_RUNS))


# BALANCE AND LOCK

def balance_deck(corner, vc_lock, period, name):
    """Zero-charge skew at each trim code with vc held at the lock point."""
    ref, fb, offsets = chain_deck.edges(period, chain_deck.SKEWS, chain_deck.SETTLE_CYCLES)
    lines = [ngrun.head(corner, "* ref_spur balance")] + chain_deck.chain(
        corner, ref, fb, period, chain_deck.TRIM_CODES[0]) + [
        "vhold vc 0 %.6f" % vc_lock,
        ".options method=trap reltol=1e-4",
        *ngrun.CONTROL,
    ]
    for code in chain_deck.TRIM_CODES:
        lines += ["alterparam t%d=%s" % (k, bit) for k, bit in zip(range(5, -1, -1), chain_deck.trim_bits(code))]
        lines += [
            "reset",
            "tran %g %g 0 %g" % (chain_deck.STEP, ref[-1] + period, chain_deck.MAX_STEP),
            "let ihold = i(vhold)",
            "wrdata %s_%d.txt ihold v(up) v(dn)" % (name, code),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", ref, offsets


def lock_deck(corner, vc_lock, period, skew, code, name):
    cycles = LOCK_SETTLE + LOCK_CYCLES
    ref = [chain_deck.LEAD + k * period for k in range(cycles)]
    fb = [t + skew for t in ref]
    # vc and the zero capacitor start at the lock point; nothing holds them after that
    lines = [ngrun.head(corner, "* ref_spur lock")] + chain_deck.chain(corner, ref, fb, period, code) + [
        ".ic v(vc)=%.6f v(xlpf.vz)=%.6f" % (vc_lock, vc_lock),
        ".options method=trap reltol=1e-4",
        *ngrun.CONTROL,
        "tran %g %g 0 %g" % (chain_deck.STEP, ref[-1] + period, chain_deck.MAX_STEP),
        "wrdata %s.txt v(vc)" % name,
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", ref


def spur_at(corner, fref, vc_lock, kvco):
    """Spur and ripple at each trim code for one reference frequency."""
    period = 1.0 / fref
    name = "balance_%.0f" % (fref / 1e6)
    text, ref, offsets = balance_deck(corner, vc_lock, period, name)
    ngrun.run(corner["dir"], name, text)
    results = {}
    for code in chain_deck.TRIM_CODES:
        data = measure.read_wrdata(os.path.join(corner["dir"], "%s_%d.txt" % (name, code)), ["ihold", "up", "dn"])
        charge, _ = chain_deck.cycle_figures(data, ref, period, corner["vdd"])
        skew, _, residual = chain_deck.zero_skew(offsets, charge)

        lock_name = "lock_%.0f_%d" % (fref / 1e6, code)
        text, ref_lock = lock_deck(corner, vc_lock, period, skew, code, lock_name)
        ngrun.run(corner["dir"], lock_name, text)
        data = measure.read_wrdata(os.path.join(corner["dir"], lock_name + ".txt"), ["vc"])
        t, vc = data["time"], data["vc"]
        window = t >= ref_lock[LOCK_SETTLE] - 0.3 * period
        t, vc = t[window], vc[window]
        spur = measure.spur_dbc(t, vc, fref, kvco)

        samples = np.interp(np.array(ref_lock[LOCK_SETTLE:]) - 1e-9, t, vc)
        drift = (samples[-1] - samples[0]) / (len(samples) - 1)
        print("fref %.0f MHz, code %d: balance skew %.2f ps (line residual %.2f ps), drift %.1f uV per "
              "cycle, spur %.1f dBc" % (fref / 1e6, code, skew * 1e12, residual * 1e12, drift * 1e6, spur),
              file=sys.stderr)
        results[code] = (spur, 2 * 10 ** (spur / 20) * fref / abs(kvco), np.ptp(vc[t >= t[-1] - period]))
    return results


def main():
    start = time.process_time()
    corner = ngrun.environment()
    ends = (("min", corner["fref_min"]), ("max", corner["fref_max"]))

    try:
        found = lock_points(corner, [N * fref for _, fref in ends])
        spurs = {}
        for (name, fref), (code, vc_lock, kvco) in zip(ends, found):
            print("fref %.0f MHz: bank code %d, lock at %.4f V, gain %.1f MHz/V" % (
                fref / 1e6, code, vc_lock, kvco / 1e6), file=sys.stderr)
            spurs[name] = spur_at(corner, fref, vc_lock, kvco)
    except (RuntimeError, ngrun.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    # FIGURES
    worst = max((spur for results in spurs.values() for spur, _, _ in results.values()))
    print("spur_dbc = %.1f" % worst)
    for (name, _), (code, vc_lock, kvco) in zip(ends, found):
        print("kvco_fref_%s_mhz_per_v = %.1f" % (name, kvco / 1e6))
        print("vc_lock_fref_%s = %.4f" % (name, vc_lock))
        print("bank_fref_%s = %d" % (name, code))
        for code_name, code in zip(("low", "high"), chain_deck.TRIM_CODES):
            spur, ripple, ripple_pp = spurs[name][code]
            print("spur_fref_%s_trim_%s_dbc = %.1f" % (name, code_name, spur))
            print("ripple_fref_%s_trim_%s_uv = %.1f" % (name, code_name, ripple * 1e6))
            print("ripple_pp_fref_%s_trim_%s_uv = %.1f" % (name, code_name, ripple_pp * 1e6))
    print("cpu_s = %.1f" % (time.process_time() - start + sum(os.times()[2:4])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
