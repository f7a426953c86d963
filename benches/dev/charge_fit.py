#!/usr/bin/env python3
"""Fit Q = -g (e - e0) to the ten transistor cycles of a finished loop_tran corner folder.

usage: charge_fit.py FOLDER (build/signoff/enklo.sim.loop_tran/spec/loop_tran/CORNER)
"""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import loop_tran  # noqa: E402
import measure  # noqa: E402

folder = pathlib.Path(sys.argv[1]).resolve()
log = (folder / "command.log").read_text()
value = lambda name: float(re.search(rf"(?m)^{name} = (\S+)$", log).group(1))
vdd = float(re.search(r"(?m)^\.param vdd=(\S+)$", (folder / "header.spice").read_text()).group(1))
corner = {"dir": folder, "vdd": vdd}
c1, c2 = value("c1_pf") * 1e-12, value("c2_pf") * 1e-12
sink, source = value("icp_sink_ua") * 1e-6, value("icp_source_ua") * 1e-6
fb_first = loop_tran.open_run(corner, 1 / 5.1e-9)["fb_first"]

errors, charges = [], []
for name in ("late", "early"):
    wave = measure.read_wrdata(str(folder / f"{name}.txt"), ["xpll.ref", "xpll.fb", "xpll.vc", "xpll.xlpf.vz"])
    t_fb = loop_tran.edges(wave, "xpll.fb", vdd / 2)
    t_ref = loop_tran.edges(wave, "xpll.ref", vdd / 2)
    t_ref = t_ref[t_ref > fb_first - 0.5e-9][:loop_tran.TRAN_CYCLES + 1]
    error = measure.phase_errors(t_ref, t_fb)[:-1]
    vz = np.interp(t_ref - 1e-9, wave["time"], wave["xpll.xlpf.vz"])
    vc = np.interp(t_ref - 1e-9, wave["time"], wave["xpll.vc"])
    charge = measure.filter_charges(vz, vc, c1, c2)
    ratios = measure.charge_ratios(error, charge, sink, source, loop_tran.CHARGE_FLOOR)
    for e, q, r in zip(error, charge, ratios):
        print(f"{name} e_ps {e * 1e12:7.2f} q_fc {q * 1e15:7.3f} ratio {r:6.3f}")
    errors += list(error)
    charges += list(charge)

errors, charges = np.array(errors), np.array(charges)
slope, intercept = np.polyfit(errors, charges, 1)
rms = np.std(charges - (slope * errors + intercept))
icp = (sink + source) / 2
print(f"g_ua {-slope * 1e6:.1f} g_over_icp {-slope / icp:.3f} q0_fc {intercept * 1e15:.3f} "
      f"e0_ps {intercept / -slope * 1e12:.2f} rms_fc {rms * 1e15:.3f}")
