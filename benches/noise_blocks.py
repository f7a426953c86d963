"""Block noise of the loop at one corner and its jitter through the model (estimates)."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import measure  # noqa: E402
import ngrun  # noqa: E402
from model import noise  # noqa: E402
from model.noise import on_cycle  # noqa: E402

# OSCILLATOR KICKS
STEP = 2e-12
T_FIRST = 4e-9             # start-up and amplitude settled, bias still drifting slowly
KICK_CYCLES = 6 + 7 / 24   # spacing in periods, so 24 kicks land on 24 phases of the cycle
KICK_CHARGE = 10e-15       # about 2 % of the tank's charge swing at typical
KICK_WIDTH = 8e-12         # triangle, 0 to 0 at the tank
KICKS = 24
LINEARITY_KICKS = 4        # at twice the charge, compared with the fitted sensitivity
EMPTY_SLOTS = 2            # no kick, for the floor of the phase readout
SETTLE = 0.4e-9            # the phase shift is final within 0.3 ns of a kick at typical
WINDOW = 0.5e-9
HARMONICS = 3
LINEARITY_LIMIT = 0.1      # of the largest sensitivity

# TANK NOISE
BIAS_PHASES = 8
NOISE_FREQUENCIES = "dec 4 1k 100g"

# EDGES
EDGE = 100e-12             # ref_in source edge, 0 to 100 %, through 50 Ohm
SOURCE_OHMS = 50
# Inverter-equivalent stages of the clocked cells, each taken at the jitter of one fbbuf stage
STAGES_FF = 3              # PFD flip-flop, clock to Q, on each input
STAGES_TSPC = 2            # each div_tspc2, clock to out
STAGES_CML = 1             # div_cml2 on the tank

# PUMP
PUMP_FREQUENCIES = "dec 5 100 1g"

# TUNING PATH
TUNING_FREQUENCIES = "dec 5 1k 1g"


SOURCES = ("oscillator", "pump", "edges", "resistor", "tuning")


class NoiseBenchError(Exception):
    pass


# NETLIST PIECES

def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def drive(name, level, corner):
    """A static logic level through 1 kOhm."""
    return [f"v{name} {name}_s 0 {corner['vdd'] * level:.4g}", f"r{name} {name}_s {name} 1k"]


def xfmr_ports(corner):
    """Ports of the coil model as the branch has it, after the four winding ends."""
    text = (corner["root"] / "spice" / "xfmr.spice").read_text()
    match = re.search(r"(?im)^\s*\.subckt\s+xfmr\s+([^\n]*)", text)
    if not match:
        raise NoiseBenchError("spice/xfmr.spice has no xfmr subcircuit")
    ports = [word for word in match.group(1).split() if "=" not in word]
    if ports[:4] != ["p", "n", "sp", "sn"]:
        raise NoiseBenchError(f"xfmr ports {ports} do not start with p n sp sn")
    return ports


def bias_cell():
    return ["xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
            "vpre_lo vpre_mid vpre_hi bias",
            "xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=8u l=1.5u ng=8 m=1"]


def tank(corner, code, vc, held_vc):
    """The oscillator with the two stages on its tank, a DC source in series with each winding.

    The series sources are 0 V in the transient. In the noise runs they hold the windings at one
    bias point of the cycle, and at AC they are shorts, so the tank network is unchanged.
    """
    coil = ["xcoil", "pc", "n", "spc", "sn"] + ["0"] * (len(xfmr_ports(corner)) - 4) + ["xfmr", "k=0.6"]
    lines = [ngrun.head(corner, "* loaded tank of the oscillator"),
             ".param vdp=0 vds=0",
             "vdd vdd 0 {vdd}",
             *bias_cell(),
             "xcore vdd 0 p n sp sn vc ibc ibt bank2 bank1 bank0 en vco_core",
             "vpb p pc dc {vdp}",
             "vsb sp spc dc {vds}",
             " ".join(coil),
             # The stages behind these two change the tank frequency by under 0.01 % and cost
             # more than half the run time, so their inputs are replaced by capacitors.
             "xfbcml vdd 0 p n c2p c2n ib_fbdiv en div_cml2",
             "cc2p c2p 0 10f", "cc2n c2n 0 10f",
             "xcmlbuf vdd 0 p n c1p c1n ib_cmlbuf cmlbuf",
             "cc1p c1p 0 20f", "cc1n c1n 0 20f"]
    if held_vc:
        lines.append(f"vvc vc 0 {vc:.5f}")
    else:
        lines += [f"vvc vc_s 0 {vc:.5f}", "rvc vc_s vc 1k"]
    lines += drive("en", 1, corner)
    for name, level in zip(("bank2", "bank1", "bank0"), bits(code, 3)):
        lines += drive(name, level, corner)
    return lines


# IMPULSE SENSITIVITY

def kick_plan(f_osc):
    """Kick times and charges: the sensitivity set, the linearity set, then the empty slots."""
    period = 1 / f_osc
    charges = [KICK_CHARGE] * KICKS + [2 * KICK_CHARGE] * LINEARITY_KICKS + [0.0] * EMPTY_SLOTS
    times = [T_FIRST + index * KICK_CYCLES * period for index in range(len(charges))]
    return np.array(times), np.array(charges)


def kick_phases(data, times):
    """Phase of the cycle (0 to 1) at which each planned kick landed, and the local period (s)."""
    crossings, index, falling = crossing_index(data["time"], data["vd"])
    found = [kick_shift(crossings, index, falling, t_kick) for t_kick in times]
    return np.array([phase for _, _, phase in found]), np.array([period for _, period, _ in found])


def coverage_gap(phases):
    ordered = np.sort(phases)
    return max(np.diff(ordered).max(), 1 - ordered[-1] + ordered[0])


def replan(times, phases, periods):
    """Kick times moved so that kick k lands on phase k * 7/24 plus a common offset.

    The bias drifts and every kick moves the phase a little, so kicks spaced from the short
    frequency run can bunch. Each kick is moved by its own miss, read from the run that bunched.
    """
    slots = np.arange(len(times)) * (KICK_CYCLES % 1.0)
    offset = np.angle(np.mean(np.exp(2j * math.pi * (phases - slots)))) / (2 * math.pi)
    miss = (slots + offset - phases + 0.5) % 1.0 - 0.5
    return np.asarray(times) + miss * periods


def kick_source(times, charges):
    peak = 2 / KICK_WIDTH
    points = ["0 0"]
    for t, q in zip(times, charges):
        if q:
            points += [f"{t - KICK_WIDTH / 2:.6g} 0", f"{t:.6g} {q * peak:.6g}", f"{t + KICK_WIDTH / 2:.6g} 0"]
    return "ikick p n pwl(" + " ".join(points) + ")"


def frequency_deck(corner, code, vc):
    """A short run of the same tank, so the kicks can be spread over the cycle."""
    lines = tank(corner, code, vc, held_vc=False)
    lines += ["istart p n pulse(0 6m 0 10p 10p 50p 1)",
              ".options method=trap klu rshunt=1e10",
              *ngrun.CONTROL,
              "save v(p) v(n)",
              f"tran {STEP:.3g} {T_FIRST:.4g} 0 {STEP:.3g}",
              f"meas tran t_first when v(p)=v(n) rise=1 td={T_FIRST / 2:.4g}",
              f"meas tran t_last when v(p)=v(n) rise=11 td={T_FIRST / 2:.4g}",
              "let f_tank = 10 / (t_last - t_first)",
              "print f_tank",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_deck(corner, code, vc, times, charges):
    stop = times[-1] + SETTLE + WINDOW + 0.1e-9
    lines = tank(corner, code, vc, held_vc=False)
    lines += ["istart p n pulse(0 6m 0 10p 10p 50p 1)",
              kick_source(times, charges),
              ".options method=trap klu rshunt=1e10",
              *ngrun.CONTROL,
              "save v(p) v(n) v(sp) v(sn) v(c2p) v(c2n)",
              f"tran {STEP:.3g} {stop:.4g} 0 {STEP:.3g}",
              "let vd = v(p) - v(n)",
              "let vsd = v(sp) - v(sn)",
              "let vcml = v(c2p) - v(c2n)",
              "let cm_cml = (v(c2p) + v(c2n)) / 2",
              "wrdata kicks.txt vd vsd vcml cm_cml",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing_index(t, v):
    """Zero crossings of vd with their count in cycles, rising at whole numbers."""
    rise = measure.crossings(t, v, 0.0, "rise")
    fall = measure.crossings(t, v, 0.0, "fall")
    before = np.searchsorted(rise, fall) - 1
    fall, before = fall[before >= 0], before[before >= 0]
    times = np.concatenate([rise, fall])
    index = np.concatenate([np.arange(rise.size, dtype=float), before + 0.5])
    falling = np.concatenate([np.zeros(rise.size), np.ones(fall.size)])
    return times, index, falling


def kick_shift(times, index, falling, t_kick):
    """Settled time shift of the crossings (s), the period and the kick's phase (cycles).

    Crossings before and after the kick are fitted together with a common quadratic in the cycle
    count, which takes up the slow drift of the bias, a fixed offset of the falling crossings and
    a step after the kick.
    """
    pre = (times > t_kick - WINDOW) & (times < t_kick - 0.02e-9)
    post = (times > t_kick + SETTLE) & (times < t_kick + SETTLE + WINDOW)
    use = pre | post
    if pre.sum() < 4 or post.sum() < 4:
        raise NoiseBenchError(f"too few crossings around the kick at {t_kick * 1e9:.3f} ns")
    count = index[use] - index[use].mean()
    basis = np.column_stack([np.ones(count.size), count, count ** 2, falling[use], post[use]])
    coef, *_ = np.linalg.lstsq(basis, times[use], rcond=None)
    period = coef[1]
    phase = ((t_kick - coef[0]) / period + index[use].mean()) % 1.0

    # A kick on a zero crossing can add or hide a crossing pair and so move the count by a whole
    # cycle. A kick of a few fC shifts the tank by far less than half a period.
    shift = coef[4] - period * round(coef[4] / period)
    return shift, period, phase


def fourier_fit(phase, values, harmonics=HARMONICS):
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phase), np.sin(2 * math.pi * k * phase)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    def evaluate(x):
        x = np.asarray(x, dtype=float)
        out = coef[0] * np.ones_like(x)
        for k in range(1, harmonics + 1):
            out += coef[2 * k - 1] * np.cos(2 * math.pi * k * x) + coef[2 * k] * np.sin(2 * math.pi * k * x)
        return out
    return evaluate


def sensitivity(data, times, charges):
    """The phase shift per unit charge (rad/C) against the phase of the kick, with its checks."""
    t, vd = data["time"], data["vd"]
    crossings, index, falling = crossing_index(t, vd)
    shifts, phases, periods = [], [], []
    for t_kick in times:
        shift, period, phase = kick_shift(crossings, index, falling, t_kick)
        shifts.append(shift)
        phases.append(phase)
        periods.append(period)
    shifts, phases, periods = map(np.array, (shifts, phases, periods))
    dphi = -2 * math.pi * shifts / periods

    main = charges == KICK_CHARGE
    gap = coverage_gap(phases[main])
    if gap > 3 / KICKS:
        raise NoiseBenchError(f"the kicks leave {gap:.2f} of the cycle without a point")
    h = dphi[main] / KICK_CHARGE
    fit = fourier_fit(phases[main], h)
    peak = np.abs(h).max()
    double = charges == 2 * KICK_CHARGE
    nonlinear = np.abs(dphi[double] / (2 * KICK_CHARGE) - fit(phases[double])) / peak
    floor = np.abs(dphi[charges == 0]) / KICK_CHARGE / peak
    residual = np.std(h - fit(phases[main])) / peak
    return {"fit": fit, "phases": phases[main], "h": h, "period": float(np.median(periods)),
            "nonlinearity": float(nonlinear.max()), "floor": float(floor.max()),
            "fit_residual": float(residual), "amplitude": float(np.ptp(vd[t > T_FIRST]) / 2)}


def bias_points(data, period, count=BIAS_PHASES):
    """vd and vsd at equally spaced phases of the last cycle before the first kick."""
    t = data["time"]
    rise = measure.crossings(t, data["vd"], 0.0, "rise")
    start = rise[rise < T_FIRST - period][-1]
    at = start + period * np.arange(count) / count
    return np.interp(at, t, data["vd"]), np.interp(at, t, data["vsd"])


# TANK NOISE AT THE BIAS POINTS

def tank_noise_deck(corner, code, vc, points):
    lines = tank(corner, code, vc, held_vc=True)
    lines += ["iin p n dc 0 ac 1",
              ".options method=trap rshunt=1e10",
              *ngrun.CONTROL]
    for index, (vd, vsd) in enumerate(points):
        lines += [f"alterparam vdp={vd:.5f}", f"alterparam vds={vsd:.5f}", "reset",
                  "op", "let vd_op = v(p) - v(n)", "print vd_op",
                  f"noise v(p,n) iin {NOISE_FREQUENCIES}",
                  "setplot noise1", f"wrdata tank_noise_{index}.txt inoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def spectrum_parts(f, density, f_osc, harmonics):
    """Density near each harmonic of the carrier, and the floor and 1/f coefficient near dc.

    The floor and the 1/f coefficient are a least-squares fit of a + b/f from 1 kHz to 10 MHz,
    weighted by the density, since the coil's resistance sets a flat floor there.
    """
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseBenchError("noise spectrum has a non-positive or non-finite point")
    if f[-1] < harmonics * f_osc:
        raise NoiseBenchError(f"noise spectrum ends below harmonic {harmonics} of the carrier")
    near = [float(np.exp(np.interp(math.log(k * f_osc), np.log(f), np.log(density))))
            for k in range(1, harmonics + 1)]
    band = (f >= 1e3) & (f <= 10e6)
    if band.sum() < 4:
        raise NoiseBenchError("too few noise points below 10 MHz")
    basis = np.column_stack([np.ones(band.sum()), 1 / f[band]]) / density[band, None]
    (floor, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    return near, max(floor, 0.0), max(flicker, 0.0)


def tank_sources(folder, log, targets, f_osc, harmonics):
    """Harmonic densities (harmonics x points), floor and 1/f coefficient at each bias point."""
    found = [float(x) for x in re.findall(r"(?m)^vd_op\s*=\s*([-+0-9.eE]+)", log)]
    if len(found) != len(targets):
        raise NoiseBenchError(f"tank noise deck printed {len(found)} operating points, expected {len(targets)}")
    off = np.abs(np.array(found) - np.array(targets)).max()
    if off > 0.02:
        raise NoiseBenchError(f"a bias point of the tank missed its voltage by {off * 1e3:.0f} mV")
    near, floor, flicker = [], [], []
    for index in range(len(targets)):
        data = measure.read_wrdata(str(folder / f"tank_noise_{index}.txt"), ["inoise_spectrum"])
        parts = spectrum_parts(data["time"], data["inoise_spectrum"] ** 2, f_osc, harmonics)
        near.append(parts[0])
        floor.append(parts[1])
        flicker.append(parts[2])
    return np.array(near).T, np.array(floor), np.array(flicker)


# TUNING PATH

def tuning_noise_deck(corner, code, vc):
    """Noise at the common mode of the secondary's gates, with vc on an AC source.

    vc acts on the frequency only through vt, R3 and R4 into those gates, so the noise there,
    referred back to vc by the path's gain at 1 kHz, moves the tank as vc would. The tank decks
    hold vc on an ideal source and see none of it.
    """
    lines = [line for line in tank(corner, code, vc, held_vc=True) if not line.startswith("vvc ")]
    lines += [f"vvc vc 0 dc {vc:.5f} ac 1",
              "egp gate_half 0 xcore.gp 0 0.5",
              "egn gate_cm gate_half xcore.gn 0 0.5",
              ".options rshunt=1e10",
              *ngrun.CONTROL,
              f"noise v(gate_cm) vvc {TUNING_FREQUENCIES}",
              "setplot noise1", "wrdata tuning_noise.txt onoise_spectrum inoise_spectrum",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def tuning_density(f, output, referred):
    """The tuning path's noise referred to vc (V^2/Hz) as a function of offset, and the path's gain.

    output is the density at the gates (V/rtHz) and referred the simulator's input-referred one,
    whose ratio is the gain from vc at each frequency. The gates' noise is divided by the gain at
    the lowest frequency, since the tank follows the gates within picoseconds and the lag of R3
    and R4 is already in that noise.
    """
    f, output, referred = (np.asarray(x, dtype=float) for x in (f, output, referred))
    for name, values in (("output", output), ("input-referred", referred)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise NoiseBenchError(f"tuning path {name} noise has a non-positive or non-finite point")
    gain = float(output[0] / referred[0])
    if not 0.01 < gain < 10:
        raise NoiseBenchError(f"the tuning path's gain from vc to the gates is {gain:.3g}, not a working path")
    density = (output / gain) ** 2

    def at(x):
        return np.exp(np.interp(np.log(np.asarray(x, dtype=float)), np.log(f), np.log(density)))
    return at, gain


# PUMP

def pump_deck(corner, vc, trim):
    """Pump with UP and DN both on, as in the overlap after each comparison, vc held."""
    lines = [ngrun.head(corner, "* pump output noise with UP and DN on"),
             "vdd vdd 0 {vdd}",
             "xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 "
             "vpre_lo vpre_mid vpre_hi bias",
             "xcp vdd 0 up upb dn dnb vc ib_cp trim5 trim4 trim3 trim2 trim1 trim0 en cp",
             f"vvc vc 0 dc {vc:.5f} ac 1",
             "hsense isense 0 vvc 1"]
    levels = dict(zip(("trim5", "trim4", "trim3", "trim2", "trim1", "trim0"), bits(trim, 6)))
    levels.update(en=1, up=1, upb=0, dn=1, dnb=0)
    for name, level in levels.items():
        lines += drive(name, level, corner)
    for name in ("ibc", "ibt", "ib_fbdiv", "ib_cmlbuf", "ib_mux", "ib_outbuf", "ib_odiv2", "ib_odiv4"):
        lines.append(f"xload_{name} {name} {name} 0 0 sg13_lv_nmos w=2u l=1u ng=1")
    lines += [".options rshunt=1e10",
              *ngrun.CONTROL,
              f"noise v(isense) vvc {PUMP_FREQUENCIES}",
              "setplot noise1", "wrdata pump_noise.txt onoise_spectrum",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_density(f, density, on_fraction):
    """Current density into the filter, white part scaled by the on fraction, 1/f by its square.

    White noise that is gated on for a fraction d of each period keeps d of its density. Slow
    noise is gated by the same waveform, so only the waveform's mean, d, passes at low offsets.
    """
    f, density = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseBenchError("pump noise spectrum has a non-positive or non-finite point")
    band = (f >= 1e3) & (f <= 10e6)
    basis = np.column_stack([np.ones(band.sum()), 1 / f[band]]) / density[band, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)

    def scaled(x):
        return on_fraction * white + on_fraction ** 2 * flicker / np.asarray(x, dtype=float)
    return scaled, white, flicker


# EDGES

def trip_noise_lines(circuit, output, source, sweep=None):
    """Noise at the switching point, found first by a dc sweep (low, high, mid-rail) if given."""
    lines = [*circuit, *ngrun.CONTROL]
    if sweep:
        low, high, mid_rail = sweep
        lines += [f"dc {source} {low:.4f} {high:.4f} 0.0005",
                  f"meas dc trip when v({output})={mid_rail:.4f} cross=1",
                  "alterparam vin = $&trip", "reset"]
    lines += ["op", f"let out_op = v({output})", "print out_op",
              f"noise v({output}) {source} dec 10 1k 100g",
              "setplot noise1", "let gain = vecmax(onoise_spectrum / inoise_spectrum)", "print gain",
              "setplot noise2", "print onoise_total",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_noise_decks(corner, cm_cml):
    """refbuf and cml2cmos at their switching points, each with its real next stage.

    cml2cmos drives its output inverter through a capacitor into a self-biased inverter, so its
    own operating point with balanced inputs is the switching point, and its gain is read at
    the top of its band.
    """
    vdd = corner["vdd"]
    refbuf = [ngrun.head(corner, "* refbuf at its switching point"),
              f".param vin={vdd / 2:.4f}", "vdd vdd 0 {vdd}", "vin in 0 dc {vin} ac 1",
              "xbuf vdd 0 in out refbuf", "xload vdd 0 out load refbuf"]
    converter = [ngrun.head(corner, "* cml2cmos at its switching point"),
                 "vdd vdd 0 {vdd}",
                 f"vinp inp 0 dc {cm_cml:.4f} ac 1", f"vinn inn 0 dc {cm_cml:.4f}",
                 "xconv vdd 0 inp inn out cml2cmos", "xload vdd 0 out ck2 div_tspc2"]
    return {"refbuf": trip_noise_lines(refbuf, "out", "vin", (0.0, vdd, vdd / 2)),
            "cml2cmos": trip_noise_lines(converter, "out", "vinp")}


def trip_figures(log, name, vdd):
    """Output rms noise (V) and gain at the switching point."""
    found = ngrun.values(log, ["out_op", "gain", "onoise_total"])
    if found["gain"] < 2:
        raise NoiseBenchError(f"{name}: gain {found['gain']:.2f} at the switching point, not switching")
    if abs(found["out_op"] - vdd / 2) > 0.15 * vdd:
        raise NoiseBenchError(f"{name}: output at {found['out_op']:.3f} V, away from its switching point")
    return found


def edge_deck(corner, fref):
    """ref and the last two divider stages into refbuf, fbbuf and the PFD, for the edge slopes."""
    vdd = corner["vdd"]
    period = 1 / fref
    clock = period / 8
    lines = [ngrun.head(corner, "* edges at the PFD inputs"),
             "vdd vdd 0 {vdd}",
             f"vref ref_s 0 pulse(0 {vdd:.4g} 1n {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.6g} {period:.6g})",
             f"rref ref_s ref_in {SOURCE_OHMS}",
             f"vck ck_s 0 pulse(0 {vdd:.4g} 0.5n {EDGE / 4:.4g} {EDGE / 4:.4g} {clock / 2 - EDGE / 4:.6g} {clock:.6g})",
             f"rck ck_s ck3 {SOURCE_OHMS}",
             "xt3 vdd 0 ck3 ck4 div_tspc2",
             "xt4 vdd 0 ck4 fb_clk div_tspc2",
             "xrefbuf vdd 0 ref_in ref refbuf",
             "xfbbuf vdd 0 fb_clk fb refbuf",
             "xpfd vdd 0 ref fb up upb dn dnb ph_err en pfd"]
    lines += drive("en", 1, corner)
    # Only the first rising edges after 0.5 ns are read, and fb_clk runs at twice fref, so the
    # run stops 0.75 of a reference period after ref's first edge
    lines += [".options method=trap",
              *ngrun.CONTROL,
              "save v(ref_in) v(fb_clk)",
              f"tran 2p {1e-9 + 0.75 * period:.4g} 0 2p",
              "wrdata edges.txt v(ref_in) v(fb_clk)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def slope(t, v, level, t_from=0.0):
    """dV/dt at the first rising crossing of level after t_from."""
    rise = measure.crossings(t, v, level, "rise")
    rise = rise[rise > t_from]
    if rise.size == 0:
        raise NoiseBenchError(f"no rising edge through {level:.3f} V after {t_from * 1e9:.2f} ns")
    at = rise[0]
    span = 2e-12
    return float((np.interp(at + span, t, v) - np.interp(at - span, t, v)) / (2 * span))


# ESTIMATE

def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def estimate(corner, params, code, vc, trim, fref):
    """Jitter and phase noise of the loop at one operating point, from block noise at this corner."""
    folder = Path(corner["dir"])
    cpu = children_cpu()

    # KICKS BESIDE THE SMALL DECKS
    def kick_run():
        log = ngrun.run(folder, "noise_frequency", frequency_deck(corner, code, vc))
        times, charges = kick_plan(ngrun.values(log, ["f_tank"])["f_tank"])
        ngrun.run(folder, "noise_kicks", kick_deck(corner, code, vc, times, charges))

        # one second run, with each kick moved by its miss, when the first leaves a gap
        data = measure.read_wrdata(str(folder / "kicks.txt"), ["vd"])
        phases, periods = kick_phases(data, times)
        if coverage_gap(phases[charges == KICK_CHARGE]) > 3 / KICKS:
            times = replan(times, phases, periods)
            ngrun.run(folder, "noise_kicks_replanned", kick_deck(corner, code, vc, times, charges))

        # the deck keeps six digits, so the delivered model reads the times from here
        np.savetxt(folder / "kick_times.txt", np.column_stack([times, charges]), fmt="%.17g")
        return times, charges

    with ThreadPoolExecutor(max_workers=1) as pool:
        kicked = pool.submit(kick_run)
        ngrun.run(folder, "noise_pump", pump_deck(corner, vc, trim))
        ngrun.run(folder, "noise_tuning", tuning_noise_deck(corner, code, vc))
        refbuf_log = ngrun.run(folder, "noise_refbuf", edge_noise_decks(corner, 0.0)["refbuf"])
        ngrun.run(folder, "noise_edges", edge_deck(corner, fref))
        times, charges = kicked.result()

    # OSCILLATOR
    data = measure.read_wrdata(str(folder / "kicks.txt"), ["vd", "vsd", "vcml", "cm_cml"])
    isf = sensitivity(data, times, charges)
    if isf["nonlinearity"] > LINEARITY_LIMIT:
        raise NoiseBenchError(f"kicks of twice the charge depart from the fit by {isf['nonlinearity']:.1%} of its peak")
    if isf["floor"] > LINEARITY_LIMIT:
        raise NoiseBenchError(f"phase readout without a kick reads {isf['floor']:.1%} of the peak sensitivity")
    vd, vsd = bias_points(data, isf["period"])
    tank_log = ngrun.run(folder, "noise_tank", tank_noise_deck(corner, code, vc, list(zip(vd, vsd))))
    harmonics = 4
    near, floor, flicker = tank_sources(folder, tank_log, vd, 1 / isf["period"], harmonics)
    count = 64
    h = isf["fit"](np.arange(count) / count)

    def vco(f):
        return noise.oscillator_psd(f, h, on_cycle(near, count), on_cycle(floor, count), on_cycle(flicker, count))

    # PUMP
    pump_data = measure.read_wrdata(str(folder / "pump_noise.txt"), ["onoise_spectrum"])
    on_fraction = params.overlap * fref
    pump, pump_white, pump_flicker = pump_density(pump_data["time"], pump_data["onoise_spectrum"] ** 2, on_fraction)

    # TUNING PATH
    tuning_data = measure.read_wrdata(str(folder / "tuning_noise.txt"), ["onoise_spectrum", "inoise_spectrum"])
    tuning, tuning_gain = tuning_density(tuning_data["time"], tuning_data["onoise_spectrum"],
                                         tuning_data["inoise_spectrum"])

    # EDGES
    late = data["time"] > T_FIRST
    cm_cml = float(np.mean(data["cm_cml"][late]))
    converter_log = ngrun.run(folder, "noise_cml2cmos", edge_noise_decks(corner, cm_cml)["cml2cmos"])
    buffer = trip_figures(refbuf_log, "refbuf", corner["vdd"])
    converter = trip_figures(converter_log, "cml2cmos", corner["vdd"])
    edges = measure.read_wrdata(str(folder / "edges.txt"), ["ref_in", "fb_clk"])
    mid = corner["vdd"] / 2
    ref_slope = slope(edges["time"], edges["ref_in"], mid, 0.5e-9)
    fb_slope = slope(edges["time"], edges["fb_clk"], mid, 0.5e-9)
    cml_slope = slope(data["time"], data["vcml"], 0.0, T_FIRST)
    buffer_in = buffer["onoise_total"] / buffer["gain"]
    sigma = {"refbuf": buffer_in / ref_slope,
             "fbbuf": buffer_in / fb_slope,
             "cml2cmos": converter["onoise_total"] / converter["gain"] / cml_slope}
    stage = sigma["fbbuf"] / math.sqrt(2)
    sigma["pfd"] = stage * math.sqrt(2 * STAGES_FF)
    sigma["dividers"] = stage * math.sqrt(STAGES_CML + 4 * STAGES_TSPC)
    edge_sigma = math.sqrt(sum(x * x for x in sigma.values()))

    # THROUGH THE LOOP
    f, spectra, figures = noise.loop_jitter(params, code, vc, trim, fref, corner["temp"], vco, pump, edge_sigma,
                                           tuning)
    free = noise.dbc(vco(np.array([1e6])))[0]
    closed_1mhz = noise.dbc(np.interp(1e6, f, spectra["oscillator"]))
    write_table(folder / "noise_table.csv", f, vco(f), spectra)

    result = {"jitter_ps": figures["total"] * 1e12,
              "pn_1mhz_dbc": float(free),
              "pn_1mhz_closed_dbc": float(closed_1mhz),
              "f_osc_mhz": 1e-6 / isf["period"],
              "isf_h_rms_rad_per_fc": float(np.sqrt(np.mean(h ** 2)) * 1e-15),
              "isf_nonlinearity": isf["nonlinearity"],
              "isf_floor": isf["floor"],
              "tank_white_pa": float(np.sqrt(np.mean(near[0])) * 1e12),
              "pump_white_pa": math.sqrt(pump_white) * 1e12,
              "pump_flicker_corner_khz": pump_flicker / pump_white / 1e3 if pump_white else float("inf"),
              "pump_on_fraction": on_fraction,
              "edge_sigma_fs": edge_sigma * 1e15,
              "tuning_gain": tuning_gain,
              "tuning_1mhz_nv": float(np.sqrt(tuning(1e6))) * 1e9}
    for name in SOURCES:
        result[f"jitter_{name}_ps"] = figures[name] * 1e12
    for name, value in sigma.items():
        result[f"edge_{name}_fs"] = value * 1e15
    result["cpu_s"] = children_cpu() - cpu
    return result


def write_table(path, f, free, spectra):
    """Phase noise by source in dBc/Hz, the table behind doc/phase_noise_tt.png."""
    names = list(SOURCES)
    total = sum(spectra[name] for name in names)
    rows = ["f_hz,free_running," + ",".join(names) + ",total"]
    for index, x in enumerate(f):
        values = [noise.dbc(free[index])] + [noise.dbc(max(spectra[n][index], 1e-300)) for n in names]
        values.append(noise.dbc(total[index]))
        rows.append(f"{x:.6g}," + ",".join(f"{v:.3f}" for v in values))
    Path(path).write_text("\n".join(rows) + "\n")
