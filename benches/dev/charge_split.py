#!/usr/bin/env python3
"""Steady charge a cycle from pump and filter with vc free, one ngspice run.

usage: charge_split.py CORNER CODE VC FOLDER VARIANT MODE VALUE

MODE pfd drives refbuf, pfd, cp and lpf as in the locked loop, with the feedback edge VALUE ps late.
MODE held is pfd with vc held by a source throughout.
MODE direct drives UP and DN as equal pulses of VALUE overlaps, with edges like the PFD's own, so
that Q = Qs + dI w splits the charge into a part from the switches and the sink and source mismatch.
VARIANT edits the pump netlist of this run only (base, half, dummy), to try a fix.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.14, 125),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
}
OVERLAP = {"tt": 0.361e-9, "slow": 0.502e-9, "fast": 0.263e-9}  # note on the PFD reset overlap
PERIOD = 5e-9
HOLD = 30e-9            # vc held while the pump's amplifiers settle
LEAD = 35e-9            # first reference edge
EDGE = 100e-12          # ref and fb source edges, as phase_offset
PULSE_EDGE = 150e-12    # direct UP and DN edges, near the PFD's own
CYCLES = 12
AVERAGED = 4            # last cycles, after vc and the dump have settled
PUMP_LOAD = "200f"      # oscillator tuning input, so that vc carries about 0.3 pF in all, as loop_tran fits


def header(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
    return [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
            f".lib {models}/cornerCAP.lib {cap}", f".temp {temp}", f".param vdd={vdd}",
            f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]


def pump_variant(text, variant):
    """Output switches and their replicas at half width, or full ones with half-size dummies."""
    if variant in ("base", "drawn"):
        return text
    if variant.startswith("du:"):
        # dummy widths n and p in um, 0 takes a dummy out
        for name, width in zip(("XMDU1", "XMDU2"), variant.split(":")[1:]):
            line = re.search(rf"(?m)^{name} .*$", text).group(0)
            fingers = max(1, round(float(width) / 4 + 0.49))
            new = "" if float(width) == 0 else re.sub(r"w=\S+ l=0.13u ng=\d+", f"w={width}u l=0.13u ng={fingers}", line)
            text = text.replace(line + "\n", new + "\n" if new else "")
        return text
    if variant == "half":
        for name, old, new in (("XMSW1", "w=8u l=0.13u ng=2", "w=4u l=0.13u ng=1"),
                               ("XMSW2", "w=8u l=0.13u ng=2", "w=4u l=0.13u ng=1"),
                               ("XMSW3", "w=16u l=0.13u ng=4", "w=8u l=0.13u ng=2"),
                               ("XMSW4", "w=16u l=0.13u ng=4", "w=8u l=0.13u ng=2"),
                               ("XMSW5", "w=8u l=0.13u ng=2", "w=4u l=0.13u ng=1"),
                               ("XMSW6", "w=16u l=0.13u ng=4", "w=8u l=0.13u ng=2")):
            line = re.search(rf"(?m)^{name} .*$", text).group(0)
            if old not in line:
                sys.exit(f"charge_split: {name} is not '{old}'")
            text = text.replace(line, line.replace(old, new))
        return text
    if variant == "halfdummy":
        return pump_variant(pump_variant(text, "half"), "quarterdummy")
    if variant == "quarterdummy":
        dummies = "XMDU1 vc upb vc vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n" \
                  "XMDU2 vc dn vc vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1\n"
        return text.replace("XMSW1 ", dummies + "XMSW1 ", 1)
    if variant == "dummy4":
        dummies = "XMDU1 vc upb vc vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1\n" \
                  "XMDU2 vc dn vc vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1\n" \
                  "XMDU3 dump up dump vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1\n" \
                  "XMDU4 dump dnb dump vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1\n"
        return text.replace("XMSW1 ", dummies + "XMSW1 ", 1)
    if variant == "dummy":
        dummies = "XMDU1 vc upb vc vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1\n" \
                  "XMDU2 vc dn vc vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1\n"
        return text.replace("XMSW1 ", dummies + "XMSW1 ", 1)
    sys.exit(f"charge_split: unknown variant {variant}")


def cells(variant):
    """Wrap the netlisted cells; the pump may be edited for this run."""
    lines = []
    for cell in ("refbuf", "pfd", "cp", "lpf", "bias"):
        text = (ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
        ports = re.search(r"(?m)^\*\*\.subckt (.*)$", text).group(1)
        if cell == "cp":
            text = pump_variant(text, variant)
        body = [line for line in text.splitlines() if line.strip() != ".end"]
        lines += [f".subckt {ports}", *body, f".ends {ports.split()[0]}", ""]
    return lines


def clock(edges, vdd):
    points = ["0 0"]
    for t in edges:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {vdd}", f"{t + PERIOD / 2:.6e} {vdd}",
                   f"{t + PERIOD / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def pulses(starts, widths, vdd, high):
    """UP or DN as pulses of given widths, or their complement when high is 0."""
    low_level, high_level = (0, vdd) if high else (vdd, 0)
    points = [f"0 {low_level}"]
    for t, w in zip(starts, widths):
        points += [f"{t:.6e} {low_level}", f"{t + PULSE_EDGE:.6e} {high_level}",
                   f"{t + w:.6e} {high_level}", f"{t + w + PULSE_EDGE:.6e} {low_level}"]
    return "pwl(" + " ".join(points) + ")"


def deck(corner, code, vc, variant, mode, value):
    vdd = CORNERS[corner][3]
    ref = [LEAD + k * PERIOD for k in range(CYCLES)]
    stop = ref[-1] + PERIOD
    lines = [f"* charge split, {mode}, {corner}, code {code}, {variant}", *header(corner), *cells(variant),
             "vsup vdd 0 {vdd}", "ven en_drive 0 {vdd}", "ren en_drive en 1k", "vpre pre_off 0 0",
             "xbias vdd 0 en ibc ibt ib ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
             "vpre_lo vpre_mid vpre_hi bias"]
    lines += [f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=8u l=1.5u ng=8 m=1"
              for name in ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4")]
    for k in range(6):
        lines += [f"vtrim{k} trim{k}_drive 0 {vdd * ((code >> k) & 1)}", f"rtrim{k} trim{k}_drive trim{k} 1k"]

    if mode in ("pfd", "held"):
        fb = [t + value * 1e-12 for t in ref]
        lines += [f"vref ref_src 0 {clock(ref, vdd)}", "rref ref_src ref_in 50",
                  f"vfb fb_src 0 {clock(fb, vdd)}", "rfb fb_src fb_in 50",
                  "xrefbuf vdd 0 ref_in ref refbuf", "xfbbuf vdd 0 fb_in fb refbuf",
                  "xpfd vdd 0 ref fb up upb dn dnb ph_err en pfd", "cpherr ph_err 0 5f"]
    elif mode == "direct":
        widths = [OVERLAP[corner] * value] * len(ref)
        for name, high in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0)):
            lines += [f"v{name} {name} 0 {pulses(ref, widths, vdd, high)}"]
    # pump current through a 0 V source; vc held by a switch until HOLD, C1 starts at vc
    lines += ["xcp vdd 0 up upb dn dnb vc_cp ib trim5 trim4 trim3 trim2 trim1 trim0 en cp",
              "vicp vc_cp vc 0",
              "xlpf vdd 0 vc vpre_lo vpre_mid vpre_hi pre_off pre_off pre_off lpf",
              f"cvco vc 0 {PUMP_LOAD}",
              f"vhold hold 0 {vc}",
              "vhctl hctl 0 1" if mode == "held" else f"vhctl hctl 0 pwl(0 1 {HOLD:.6e} 1 {HOLD + 100e-12:.6e} 0)",
              "shold vc hold hctl 0 swhold", ".model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13",
              f".ic v(vc)={vc} v(xlpf.vz)={vc}",
              ".options method=trap reltol=1e-4",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:.6e} 0 20p",
              "wrdata cycles.txt i(vicp) v(vc) v(up) v(dn) v(xlpf.vz)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), ref


def cycle_charge(folder, ref, vdd):
    names = ["i(vicp)", "v(vc)", "v(up)", "v(dn)", "v(xlpf.vz)"]
    wave = measure.read_wrdata(str(folder / "cycles.txt"), names)
    data = {short: wave[name] for short, name in zip(["icp", "vc", "up", "dn", "vz"], names)}
    t = wave["time"]
    charge, overlap, vc = [], [], []
    for edge in ref:
        inside = (t >= edge - 0.3 * PERIOD) & (t <= edge + 0.7 * PERIOD)
        charge.append(np.trapezoid(data["icp"][inside], t[inside]))
        both = np.minimum(data["up"][inside], data["dn"][inside])
        rises = measure.crossings(t[inside], both, vdd / 2, "rise")
        falls = measure.crossings(t[inside], both, vdd / 2, "fall")
        overlap.append(falls[0] - rises[0] if rises.size and falls.size else float("nan"))
        vc.append(float(np.interp(edge - 1e-9, t, data["vc"])))
    return np.array(charge), np.array(overlap), np.array(vc)


def simulate(folder, text):
    (folder / "cycles.txt").unlink(missing_ok=True)
    (folder / "split.sp").write_text(text)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    with open(folder / "split.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "cycles.txt").exists():
        sys.exit(f"charge_split: ngspice failed, see {folder / 'split.log'}")


def main():
    corner, code, vc, folder = sys.argv[1], int(sys.argv[2]), float(sys.argv[3]), pathlib.Path(sys.argv[4])
    variant, mode, value = sys.argv[5], sys.argv[6], float(sys.argv[7])
    vdd = CORNERS[corner][3]
    folder = folder.resolve() / f"{variant}_{mode}_{value:g}"
    folder.mkdir(parents=True, exist_ok=True)
    text, ref = deck(corner, code, vc, variant, mode, value)
    simulate(folder, text)
    charge, overlap, vcs = cycle_charge(folder, ref, vdd)
    last = charge[-AVERAGED:]
    print(f"{corner} {variant} {mode} {value:g} q_fc {last.mean() * 1e15:.3f} spread_fc {np.ptp(last) * 1e15:.3f} "
          f"overlap_ps {np.nanmean(overlap[-AVERAGED:]) * 1e12:.1f} vc {vcs[-1]:.4f}")
    print("cycles_fc " + " ".join(f"{q * 1e15:.3f}" for q in charge))


if __name__ == "__main__":
    main()
