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

BANK = 4                    # middle code
VC_STEP = 0.025
VCO_STOP = 20e-9
VCO_SETTLE = 8e-9
VCO_STEP = 3e-12            # about 50 steps a cycle at 6.4 GHz
VCO_LOAD = "20f"            # divider and buffer input per side
VCO_WIRE = "5f"
LOCK_SETTLE = 3
LOCK_CYCLES = 8


# OSCILLATOR GAIN

def gain_deck(corner, vc_points):
    bits = [(BANK >> k) & 1 for k in (2, 1, 0)]
    lines = [
        ngrun.head(corner, "* ref_spur oscillator gain"),
        ".include %s" % os.path.abspath("spice/vco.spice"),
        ".param vcv=%.6f" % vc_points[0],
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vctl vc 0 {vcv}",
        "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
        "vpre_lo vpre_mid vpre_hi bias",
        "vibsink sinkv 0 0.6",
    ] + ["vib%d %s sinkv 0" % (i, name) for i, name in enumerate(
        ("ib_cp", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"))] + [
        "vb2 bank2 0 {%d*vdd}" % bits[0],
        "vb1 bank1 0 {%d*vdd}" % bits[1],
        "vb0 bank0 0 {%d*vdd}" % bits[2],
        "xvco vdd 0 p n vc ibc ibt bank2 bank1 bank0 en vco k=0.6",
        "cload1 p 0 %s" % VCO_LOAD, "cload2 n 0 %s" % VCO_LOAD,
        "cwire1 p 0 %s" % VCO_WIRE, "cwire2 n 0 %s" % VCO_WIRE,
        "ikick p n pulse(0 1m 0 10p 10p 50p 1)",
        ".options method=trap",
    ] + ngrun.sweep("vcv", vc_points, "tran %g %g 0 %g" % (VCO_STEP, VCO_STOP, VCO_STEP),
                    ["let vd = v(p) - v(n)"], "vd", "gain")
    return "\n".join(lines) + "\n"


def oscillator_gain(corner, vc_lock):
    vc_points = [vc_lock - VC_STEP, vc_lock + VC_STEP]
    ngrun.run(corner["dir"], "ref_spur_gain", gain_deck(corner, vc_points))
    freq = []
    for j in range(2):
        data = measure.read_wrdata(os.path.join(corner["dir"], "gain_%d.txt" % j), ["vd"])
        t, vd = data["time"], data["vd"]
        if np.ptp(vd[t > VCO_SETTLE]) < 0.1:
            raise measure.MeasureError("no oscillation at vc = %.3f V" % vc_points[j])
        freq.append(measure.frequency(t, vd, 0.0, VCO_SETTLE, VCO_STOP))
    return (freq[1] - freq[0]) / (2 * VC_STEP), 0.5 * (freq[0] + freq[1])


# BALANCE AND LOCK

def balance_deck(corner, vc_lock, period):
    ref, fb, offsets = chain_deck.edges(period, chain_deck.SKEWS, chain_deck.SETTLE_CYCLES)
    lines = [ngrun.head(corner, "* ref_spur balance")] + chain_deck.chain(corner, ref, fb, period) + [
        "vhold vc 0 %.6f" % vc_lock,
        ".options method=trap reltol=1e-4",
        *ngrun.CONTROL,
        "tran %g %g 0 %g" % (chain_deck.STEP, ref[-1] + period, chain_deck.MAX_STEP),
        "let ihold = i(vhold)",
        "wrdata balance.txt ihold v(up) v(dn)",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", ref, offsets


def lock_deck(corner, vc_lock, period, skew):
    cycles = LOCK_SETTLE + LOCK_CYCLES
    ref = [2e-9 + k * period for k in range(cycles)]
    fb = [t + skew for t in ref]
    # vc and the zero capacitor start at the lock point; nothing holds them after that
    lines = [ngrun.head(corner, "* ref_spur lock")] + chain_deck.chain(corner, ref, fb, period) + [
        ".ic v(vc)=%.6f v(xlpf.vz)=%.6f" % (vc_lock, vc_lock),
        ".options method=trap reltol=1e-4",
        *ngrun.CONTROL,
        "tran %g %g 0 %g" % (chain_deck.STEP, ref[-1] + period, chain_deck.MAX_STEP),
        "wrdata lock.txt v(vc)",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", ref


def main():
    start = time.process_time()
    corner = ngrun.environment()
    fref = corner["fref_max"]
    period = 1.0 / fref
    vc_lock = 0.5 * (corner["vc_min"] + corner["vc_max"])

    try:
        kvco, f_lock = oscillator_gain(corner, vc_lock)
        if kvco == 0:
            raise measure.MeasureError("the oscillator does not move with vc")
        text, ref, offsets = balance_deck(corner, vc_lock, period)
        ngrun.run(corner["dir"], "ref_spur_balance", text)
        data = measure.read_wrdata(os.path.join(corner["dir"], "balance.txt"), ["ihold", "up", "dn"])
        charge, _ = chain_deck.cycle_figures(data, ref, period, corner["vdd"])
        skew, _, residual = chain_deck.zero_skew(offsets, charge)
        text, ref = lock_deck(corner, vc_lock, period, skew)
        ngrun.run(corner["dir"], "ref_spur_lock", text)

        # RIPPLE OVER THE LAST WHOLE CYCLES
        data = measure.read_wrdata(os.path.join(corner["dir"], "lock.txt"), ["vc"])
        t, vc = data["time"], data["vc"]
        window = t >= ref[LOCK_SETTLE] - 0.3 * period
        t, vc = t[window], vc[window]
        spur = measure.spur_dbc(t, vc, fref, kvco)
    except (ngrun.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    amplitude = 2 * 10 ** (spur / 20) * fref / abs(kvco)
    samples = np.interp(np.array(ref[LOCK_SETTLE:]) - 1e-9, t, vc)
    drift = (samples[-1] - samples[0]) / (len(samples) - 1)
    print("lock at %.3f V: balance skew %.2f ps (line residual %.2f ps), drift %.1f uV per cycle, "
          "oscillator %.1f MHz" % (vc_lock, skew * 1e12, residual * 1e12, drift * 1e6, f_lock / 1e6),
          file=sys.stderr)

    # FIGURES
    print("spur_dbc = %.1f" % spur)
    print("kvco_mhz_per_v = %.1f" % (kvco / 1e6))
    print("ripple_uv = %.1f" % (amplitude * 1e6))
    print("ripple_pp_uv = %.1f" % (np.ptp(vc[t >= t[-1] - period]) * 1e6))
    print("cpu_s = %.1f" % (time.process_time() - start + sum(os.times()[2:4])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
