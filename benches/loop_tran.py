#!/usr/bin/env python3
"""Closed loop on transistors: lock from a preset code and control voltage with a phase error."""

import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__))))

import measure
import ngrun

CODE_FIRST = 3            # middle of the bank, where the typical corner lands
PHASE_ERROR = 200e-12     # fb lags ref at loop closure
PUMP_GAIN = 131.25e-6 * 510e6   # Icp times |Kvco| of the 4 MHz loop (A Hz/V)
PUMP_STEP = 6.25e-6
PHASE_ERROR_TRAN = 50e-12
TRAN_CYCLES = 10
T_SETTLED = 20e-9         # the tank's frequency drifts by 0.3 % while its bias settles
T_CLOSE = 24e-9
SIGN_FLOOR = 10e-12       # phase errors smaller than this may take either sign of step
T_SETTLE = 1.0e-6
STEP = 3e-12

# The devices are noiseless, so a short current kick across the tank starts the oscillator
KICK = "ikick {p} {n} pulse(0 1m 0 10p 10p 50p 1)"

# The disabled output dividers leave gate nodes with no DC path, which stalls the operating point
# of the whole PLL; 10 GOhm from every node to ground settles it and loads nothing that matters.
OPTIONS = ".options method=trap klu rshunt=1e10"


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def trim_code(gain):
    """The pump code that trim would choose for this oscillator gain."""
    return min(31, max(12, round(PUMP_GAIN / (PUMP_STEP * abs(gain)))))


def levels(corner, code, loop_en, trim=21):
    """Static logic levels for every control port of the PLL, in /1 mode."""
    high = dict(zip(("bank2", "bank1", "bank0"), bits(code, 3)))
    high.update(zip(("trim5", "trim4", "trim3", "trim2", "trim1", "trim0"), bits(trim, 6)))
    high.update(en=1, loop_en=loop_en, pre_lo=0, pre_mid=0, pre_hi=0, en1=1, en2=0, en4=0, div2_en=0, div4_en=0)
    return high


def drive(name, level, corner, rise_at=None):
    """A logic level through 1 kOhm; a step at rise_at if given."""
    if rise_at is None:
        source = f"{corner['vdd'] * level:.4g}"
    else:
        source = f"pwl(0 0 {rise_at:.6g} 0 {rise_at + 100e-12:.6g} {corner['vdd']:.4g})"
    return f"v{name} {name}_s 0 {source}\nr{name} {name}_s {name} 1k"


# OSCILLATOR GAIN AT THE LOCK POINT
def vco_deck(corner, code, vc):
    lines = [ngrun.head(corner, "* oscillator with its loads at one code and control voltage"),
             f".include {corner['root'] / 'spice' / 'vco.spice'}",
             f".include {corner['root'] / 'spice' / 'fbdiv.spice'}",
             f".include {corner['root'] / 'spice' / 'outpath.spice'}",
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi bias",
             "xvco vdd 0 p n vc ibc ibt bank2 bank1 bank0 en vco",
             "xfbdiv vdd 0 p n fb_clk ib_fbdiv en fbdiv",
             "xout vdd 0 p n en1 en2 en4 div2_en div4_en clk_out_p clk_out_n ib_cmlbuf ib_odiv2 ib_odiv4 ib_mux ib_outbuf outpath",
             "cspinep clk_out_p 0 {c_spine}", "cspinen clk_out_n 0 {c_spine}",
             "cpump_load ib_cp 0 10f",
             f"vvc vc_s 0 {vc:.5f}", "rvc vc_s vc 1k"]
    for name, level in levels(corner, code, 0).items():
        if name not in ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "loop_en", "pre_lo", "pre_mid", "pre_hi"):
            lines.append(drive(name, level, corner))
    lines += [KICK.format(p="p", n="n"),
              OPTIONS,
              ".control", "set num_threads=1",
              f"tran 2p {T_SETTLED + 9e-9:.4g} 0 2p",
              f"meas tran tstart when v(p)=v(n) rise=1 td={T_SETTLED:.4g}",
              f"meas tran tend when v(p)=v(n) rise=51 td={T_SETTLED:.4g}",
              "let f = 50/(tend - tstart)",
              "print f",
              ".endc", ".end", ""]
    return "\n".join(lines)


def vco_frequency(corner, code, vc, tag):
    log = ngrun.run(corner["dir"], f"vco_{tag}", vco_deck(corner, code, vc))
    return ngrun.values(log, ["f"])["f"]


def lock_point(corner, target):
    """Code and vc for the target by interpolation, and the local gain there."""
    code = CODE_FIRST
    for attempt in range(4):
        f_low_vc = vco_frequency(corner, code, corner["vc_min"], f"c{code}_min")
        f_high_vc = vco_frequency(corner, code, corner["vc_max"], f"c{code}_max")
        if f_high_vc <= target <= f_low_vc:
            break
        code += 1 if target < f_high_vc else -1
        if not 0 <= code <= 7:
            raise ngrun.SimulationError(f"no bank code reaches {target / 1e9:.4f} GHz")
    else:
        raise ngrun.SimulationError(f"bank search for {target / 1e9:.4f} GHz did not converge in 4 codes")

    secant = (f_high_vc - f_low_vc) / (corner["vc_max"] - corner["vc_min"])
    guess = corner["vc_min"] + (target - f_low_vc) / secant
    f_guess = vco_frequency(corner, code, guess, f"c{code}_guess")
    end, f_end = (corner["vc_max"], f_high_vc) if f_guess > target else (corner["vc_min"], f_low_vc)
    gain = (f_end - f_guess) / (end - guess)
    vc_lock = guess + (target - f_guess) / gain
    return code, vc_lock, gain


# PUMP CURRENT AT THE PRESET CODE
def pump_deck(corner, vc, up, dn, trim):
    lines = [ngrun.head(corner, "* pump current at the preset code"),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi bias",
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 loop_en cp",
             f"vvc vc 0 {vc:.5f}"]
    for name, level in levels(corner, 0, 1, trim).items():
        if name.startswith("trim") or name in ("en", "loop_en"):
            lines.append(drive(name, level, corner))
    lines.append(drive("up", up, corner))
    lines.append(drive("upb", 1 - up, corner))
    lines.append(drive("dn", dn, corner))
    lines.append(drive("dnb", 1 - dn, corner))
    for name in ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"):
        lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1")
    lines += [".control", "set num_threads=1", "op", "let i = i(vvc)", "print i", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_current(corner, vc, trim):
    sink = ngrun.values(ngrun.run(corner["dir"], "pump_sink", pump_deck(corner, vc, 1, 0, trim)), ["i"])["i"]
    source = ngrun.values(ngrun.run(corner["dir"], "pump_source", pump_deck(corner, vc, 0, 1, trim)), ["i"])["i"]
    return sink, source


# SETTLING RUN: TRANSISTOR PFD, PUMP AND FILTER, FITTED OSCILLATOR AND DIVIDER
def settle_deck(corner, trim, fit, fref, t_stop):
    """The oscillator and divider as one phase integrator, fitted at this corner.

    Node cycles holds the feedback phase against the ideal 32nd of the target, in cycles, so it
    stays small and the simulator's tolerance on it is a fraction of a femtosecond.
    """
    period = 1 / fref
    ref_delay = 2e-9
    lead = -(ref_delay + PHASE_ERROR) * fref
    lines = [ngrun.head(corner, "* ENKLO settling run with a fitted oscillator and divider"),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi bias",
             "xrefbuf vdd 0 ref_in ref refbuf",
             "xfbbuf vdd 0 fb_clk fb refbuf",
             "xpfd vdd 0 ref fb up upb dn dnb ph_err loop_en pfd",
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp",
             "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi lpf",
             f"vref ref_s 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50",
             "ccycles cycles 0 1",
             f"bcycles 0 cycles i = ({fit['f']:.6e} + {fit['gain']:.6e} * (v(vc) - {fit['vc']:.6f}) - {32 * fref:.6e}) / 32",
             f"bfb fb_s 0 v = {corner['vdd'] / 2:.4f} * (1 + tanh(15 * sin(2 * pi * (time * {fref:.6e} + v(cycles) + {lead:.6f}))))",
             "rfb fb_s fb_clk 50",
             "cfb fb_clk 0 10f"]
    for name in ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"):
        lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1")
    for control, level in levels(corner, 0, 1, trim).items():
        if control.startswith("trim") or control in ("en", "loop_en", "pre_lo", "pre_mid", "pre_hi"):
            lines.append(drive(control, level, corner, ref_delay / 2 if control == "loop_en" else None))
    lines += [f".ic v(vc)={fit['vc']:.5f} v(xlpf.vz)={fit['vc']:.5f} v(cycles)=0",
              ".options method=trap klu trtol=1",
              *ngrun.CONTROL,
              "save v(ref) v(fb) v(vc)",
              f"tran 10p {t_stop:.6g} 0 100p",
              "wrdata settle.txt v(ref) v(fb) v(vc)",
              ".endc", ".end", ""]
    return "\n".join(lines)


# TEN REFERENCE CYCLES ON TRANSISTORS ALONE
def loop_deck(corner, code, trim, vc_lock, fref, ref_delay, t_stop, name, close=True):
    period = 1 / fref
    lines = [ngrun.head(corner, "* ENKLO closed loop on transistors"),
             f".include {corner['root'] / 'spice' / 'pll.spice'}",
             "vdd vdd 0 {vdd}",
             "xpll vdd 0 ref_in en bank2 bank1 bank0 trim5 trim4 trim3 trim2 trim1 trim0 loop_en pre_lo pre_mid",
             "+ pre_hi en1 en2 en4 div2_en div4_en clk_out_p clk_out_n fb_clk ph_err enklo",
             "cspinep clk_out_p 0 {c_spine}", "cspinen clk_out_n 0 {c_spine}",
             f"vref ref_s 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50"]
    for control, level in levels(corner, code, 1, trim).items():
        if control == "loop_en":
            lines.append(drive(control, level, corner, T_CLOSE) if close else drive(control, 0, corner))
        else:
            lines.append(drive(control, level, corner))
    lines += [f".ic v(xpll.vc)={vc_lock:.5f} v(xpll.xlpf.vz)={vc_lock:.5f} v(xpll.p)={corner['vdd'] / 2 + 0.02:.3f} v(xpll.n)={corner['vdd'] / 2 - 0.02:.3f}",
              OPTIONS,
              *ngrun.CONTROL,
              "save v(xpll.ref) v(xpll.fb) v(xpll.vc) v(xpll.xlpf.vz) v(xpll.p) v(xpll.n) i(vdd)",
              f"tran {STEP:.3g} {t_stop:.6g} 0 {STEP:.3g}",
              f"wrdata {name}.txt v(xpll.ref) v(xpll.fb) v(xpll.vc) v(xpll.xlpf.vz) v(xpll.p) v(xpll.n) i(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def settle(corner, trim, fit, fref):
    ngrun.run(corner["dir"], "settle", settle_deck(corner, trim, fit, fref, T_SETTLE))
    wave = measure.read_wrdata(str(corner["dir"] / "settle.txt"), ["ref", "fb", "vc"])
    half = corner["vdd"] / 2
    t_ref, t_fb = edges(wave, "ref", half), edges(wave, "fb", half)
    t_ref = t_ref[t_ref > t_fb[0]]
    t_vc = t_ref - 1e-9
    vc = measure.np.interp(t_vc, wave["time"], wave["vc"])
    locked, details = measure.lock_criterion(t_ref, t_fb, t_vc, vc, corner["vc_min"], corner["vc_max"])
    error = measure.phase_errors(t_ref, t_fb)
    final = details["mean_offset"]
    settled = measure.settling_time(t_ref, error, final, 0.02 * abs(error[0] - final))

    with open(corner["dir"] / "lock.csv", "w") as table:
        table.write("t_ref_s,phase_error_ps,vc_v\n")
        for when, offset, level in zip(t_ref, error, vc):
            table.write(f"{when:.6e},{offset * 1e12:.3f},{level:.5f}\n")
    return locked, details, error[0], settled - t_ref[0]


def transistors(corner, code, trim, vc_lock, fref):
    """Ten reference cycles from the lock point with a small lag: count and sign of the correction."""
    half = corner["vdd"] / 2
    # Open loop first, to place the reference edge at the PFD pin just ahead of a feedback edge
    ngrun.run(corner["dir"], "open", loop_deck(corner, code, trim, vc_lock, fref, 0, T_CLOSE + 6e-9, "open", close=False))
    wave = measure.read_wrdata(str(corner["dir"] / "open.txt"), ["xpll.ref", "xpll.fb"])
    fb_open = edges(wave, "xpll.fb", half)
    fb_open = fb_open[fb_open > T_CLOSE + 0.5e-9]
    ref_path = edges(wave, "xpll.ref", half)
    if fb_open.size == 0 or ref_path.size == 0:
        raise ngrun.SimulationError("no feedback or reference edge at the PFD: the oscillator, divider or a buffer is stuck")
    ref_delay = (fb_open[0] - PHASE_ERROR_TRAN - ref_path[0]) % (1 / fref)

    started = children_cpu()
    t_stop = fb_open[0] + (TRAN_CYCLES + 0.5) / fref
    ngrun.run(corner["dir"], "loop", loop_deck(corner, code, trim, vc_lock, fref, ref_delay, t_stop, "loop"))
    cpu = children_cpu() - started

    wave = measure.read_wrdata(str(corner["dir"] / "loop.txt"), ["xpll.ref", "xpll.fb", "xpll.vc", "xpll.xlpf.vz", "xpll.p", "xpll.n", "i(vdd)"])
    t_fb = edges(wave, "xpll.fb", half)
    t_ref = edges(wave, "xpll.ref", half)
    t_ref = t_ref[t_ref > T_CLOSE]
    if t_ref.size < TRAN_CYCLES:
        raise measure.MeasureError(f"only {t_ref.size} reference edges after the loop closed")
    error = measure.phase_errors(t_ref, t_fb)
    vc = measure.np.interp(t_ref - 1e-9, wave["time"], wave["xpll.vc"])

    tank = wave["xpll.p"] - wave["xpll.n"]
    t_tank = measure.crossings(wave["time"], tank, 0.0, "rise")
    counts = measure.cycle_counts(t_tank, t_fb[t_fb > T_CLOSE])

    # vc itself still carries each pulse's dip through R1 when it is sampled, so the sign is read
    # on C1, which only integrates the pump's net charge
    integral = measure.np.interp(t_ref - 1e-9, wave["time"], wave["xpll.xlpf.vz"])
    wrong = measure.wrong_corrections(error, integral, SIGN_FLOOR)
    sign_ok = wrong == 0 and abs(error[-1]) < abs(error[0])

    window = wave["time"] >= t_ref[1]
    times = wave["time"][window]
    current = -measure.np.trapezoid(wave["i(vdd)"][window], times) / (times[-1] - times[0])
    return {"counts": counts, "sign_ok": sign_ok, "wrong": wrong, "error_first": error[0], "error_last": error[-1],
            "vc_step": vc[-1] - vc[0], "power": current * corner["vdd"], "cpu": cpu, "span": t_stop}


def main():
    corner = ngrun.environment()
    fref = (corner["fref_min"] + corner["fref_max"]) / 2
    target = 32 * fref

    code, vc_lock, gain = lock_point(corner, target)
    trim = trim_code(gain)
    sink, source = pump_current(corner, vc_lock, trim)
    fit = {"f": target, "gain": gain, "vc": vc_lock}

    settle_locked, details, first_error, settle_time = settle(corner, trim, fit, fref)
    tran = transistors(corner, code, trim, vc_lock, fref)
    count_ok = len(tran["counts"]) >= TRAN_CYCLES - 1 and all(count == 32 for count in tran["counts"])

    # A whole transistor run from the phase error to the lock criterion, at this run's speed
    full_estimate = tran["cpu"] / tran["span"] * (settle_time + 30 / fref + T_CLOSE)

    print(f"locked = {int(settle_locked and count_ok and tran['sign_ok'])}")
    print(f"power_mw = {tran['power'] * 1e3:.3f}")
    print(f"code = {code}")
    print(f"trim = {trim}")
    print(f"vc_lock = {vc_lock:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"icp_sink_ua = {abs(sink) * 1e6:.2f}")
    print(f"icp_source_ua = {abs(source) * 1e6:.2f}")
    print(f"settle_locked = {int(settle_locked)}")
    print(f"settle_first_error_ps = {first_error * 1e12:.1f}")
    print(f"settle_time_us = {settle_time * 1e6:.4f}")
    print(f"settle_offset_ps = {details['mean_offset'] * 1e12:.2f}")
    print(f"settle_spread_ps = {details['spread'] * 1e12:.3f}")
    print(f"settle_drift_mv = {details['drift'] * 1e3:.4f}")
    print(f"tran_count_ok = {int(count_ok)}")
    print(f"tran_count_min = {min(tran['counts'], default=0)}")
    print(f"tran_count_max = {max(tran['counts'], default=0)}")
    print(f"tran_sign_ok = {int(tran['sign_ok'])}")
    print(f"tran_wrong_corrections = {tran['wrong']}")
    print(f"tran_error_first_ps = {tran['error_first'] * 1e12:.1f}")
    print(f"tran_error_last_ps = {tran['error_last'] * 1e12:.1f}")
    print(f"tran_vc_step_mv = {tran['vc_step'] * 1e3:.2f}")
    print(f"tran_cpu_s = {tran['cpu']:.0f}")
    print(f"full_run_estimate_min = {full_estimate / 60:.0f}")
    print(f"cpu_s = {children_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"loop_tran: {error}", file=sys.stderr)
        sys.exit(1)
