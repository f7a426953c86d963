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
TRIM_CODE = 21            # about 131 uA
T_CLOSE = 20e-9           # oscillator and dividers running before the loop closes
T_STOP = 1.5e-6
STEP = 3e-12

CONTROLS = ("en", "bank2", "bank1", "bank0", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
            "loop_en", "pre_lo", "pre_mid", "pre_hi", "en1", "en2", "en4", "div2_en", "div4_en")


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def levels(corner, code, loop_en):
    """Static logic levels for every control port of the PLL, in /1 mode."""
    high = dict(zip(("bank2", "bank1", "bank0"), bits(code, 3)))
    high.update(zip(("trim5", "trim4", "trim3", "trim2", "trim1", "trim0"), bits(TRIM_CODE, 6)))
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
    lines += [".ic v(p)=0.7 v(n)=0.5",
              ".options method=trap",
              ".control", "set num_threads=1",
              "tran 2p 16n 0 2p",
              "meas tran t1 when v(p)=v(n) cross=last",
              "meas tran tstart when v(p)=v(n) rise=20",
              "meas tran tend when v(p)=v(n) rise=60",
              "let f = 40/(tend - tstart)",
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
    other = guess + 0.025 if f_guess > target else guess - 0.025
    f_other = vco_frequency(corner, code, other, f"c{code}_other")
    gain = (f_other - f_guess) / (other - guess)
    vc_lock = guess + (target - f_guess) / gain
    return code, vc_lock, gain


# PUMP CURRENT AT THE PRESET CODE
def pump_deck(corner, vc, up, dn):
    lines = [ngrun.head(corner, "* pump current at the preset code"),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi bias",
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 loop_en cp",
             f"vvc vc 0 {vc:.5f}"]
    for name, level in levels(corner, 0, 1).items():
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


def pump_current(corner, vc):
    sink = ngrun.values(ngrun.run(corner["dir"], "pump_sink", pump_deck(corner, vc, 1, 0)), ["i"])["i"]
    source = ngrun.values(ngrun.run(corner["dir"], "pump_source", pump_deck(corner, vc, 0, 1)), ["i"])["i"]
    return sink, source


# WHOLE LOOP
def loop_deck(corner, code, vc_lock, fref, ref_delay, t_stop, name):
    period = 1 / fref
    lines = [ngrun.head(corner, "* ENKLO closed loop on transistors"),
             f".include {corner['root'] / 'spice' / 'pll.spice'}",
             "vdd vdd 0 {vdd}",
             "xpll vdd 0 ref_in en bank2 bank1 bank0 trim5 trim4 trim3 trim2 trim1 trim0 loop_en pre_lo pre_mid",
             "+ pre_hi en1 en2 en4 div2_en div4_en clk_out_p clk_out_n fb_clk ph_err enklo",
             "cspinep clk_out_p 0 {c_spine}", "cspinen clk_out_n 0 {c_spine}",
             f"vref ref_s 0 pulse(0 {{vdd}} {ref_delay:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
             "rref ref_s ref_in 50"]
    for control, level in levels(corner, code, 1).items():
        lines.append(drive(control, level, corner, T_CLOSE if control == "loop_en" else None))
    lines += [f".ic v(xpll.vc)={vc_lock:.5f} v(xpll.xlpf.mid)={vc_lock:.5f} v(xpll.p)=0.7 v(xpll.n)=0.5",
              ".options method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(xpll.ref) v(xpll.fb) v(xpll.vc) i(vdd)",
              f"tran {STEP:.3g} {t_stop:.6g} 0 {STEP:.3g}",
              f"wrdata {name}.txt v(xpll.ref) v(xpll.fb) v(xpll.vc) i(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level, "rise")


def main():
    corner = ngrun.environment()
    fref = (corner["fref_min"] + corner["fref_max"]) / 2
    target = 32 * fref
    half = corner["vdd"] / 2

    code, vc_lock, gain = lock_point(corner, target)
    sink, source = pump_current(corner, vc_lock)

    # Open loop first, to place the reference edge 200 ps ahead of a feedback edge
    ngrun.run(corner["dir"], "open", loop_deck(corner, code, vc_lock, fref, 0, T_CLOSE + 12e-9, "open"))
    wave = measure.read_wrdata(str(corner["dir"] / "open.txt"), ["xpll.fb"])
    fb_open = edges(wave, "xpll.fb", half)
    fb_open = fb_open[fb_open > T_CLOSE + 1e-9]
    if fb_open.size == 0:
        raise ngrun.SimulationError("no feedback edge after the loop closes: the oscillator or divider is stuck")
    ref_delay = (fb_open[0] - PHASE_ERROR) % (1 / fref)

    loop_started = children_cpu()
    ngrun.run(corner["dir"], "loop", loop_deck(corner, code, vc_lock, fref, ref_delay, T_STOP, "loop"))
    loop_cpu = children_cpu() - loop_started

    wave = measure.read_wrdata(str(corner["dir"] / "loop.txt"), ["xpll.ref", "xpll.fb", "xpll.vc", "i(vdd)"])
    t_ref = edges(wave, "xpll.ref", half)
    t_fb = edges(wave, "xpll.fb", half)
    t_ref = t_ref[t_ref > T_CLOSE]
    t_vc = t_ref - 1e-9
    vc = measure.np.interp(t_vc, wave["time"], wave["xpll.vc"])
    locked, details = measure.lock_criterion(t_ref, t_fb, t_vc, vc, corner["vc_min"], corner["vc_max"])

    window = wave["time"] >= t_ref[-31]
    current = -measure.np.trapezoid(wave["i(vdd)"][window], wave["time"][window]) / (wave["time"][window][-1] - wave["time"][window][0])

    # Phase error per cycle, for the record and the plot
    with open(corner["dir"] / "lock.csv", "w") as table:
        table.write("t_ref_s,phase_error_ps,vc_v\n")
        for when, level in zip(t_ref, vc):
            nearest = t_fb[measure.np.argmin(abs(t_fb - when))]
            table.write(f"{when:.6e},{(nearest - when) * 1e12:.3f},{level:.5f}\n")

    print(f"locked = {int(locked)}")
    print(f"power_mw = {current * corner['vdd'] * 1e3:.3f}")
    print(f"code = {code}")
    print(f"vc_lock = {vc_lock:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.1f}")
    print(f"icp_sink_ua = {abs(sink) * 1e6:.2f}")
    print(f"icp_source_ua = {abs(source) * 1e6:.2f}")
    for key, value in details.items():
        if isinstance(value, (int, float)):
            print(f"lock_{key} = {value:.6g}")
    print(f"loop_cpu_s = {loop_cpu:.0f}")
    print(f"cpu_s = {children_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(f"loop_tran: {error}", file=sys.stderr)
        sys.exit(1)
