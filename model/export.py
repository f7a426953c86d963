import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from .fitted import CORNERS, ENDS, FITTED, FORMAT, PHASES, FittedError, load
from .params import FitError, LoopParams

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "model/export.py (python3 -m model.export)"
HARMONICS = 4  # of the carrier, in the tank's noise, as noise_blocks.estimate takes them
SUMMARY = ("lock_time_us", "bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_fref_min_ps", "jitter_fref_max_ps",
           "jitter_oscillator_ps", "jitter_pump_ps", "jitter_edges_ps", "jitter_resistor_ps", "jitter_tuning_ps",
           "tuning_gain", "tuning_1mhz_nv", "jitter_ps", "pn_1mhz_dbc")
ROW = ("mhz", "bank", "trim", "vc", "lock_us", "bw_mhz", "pm_deg")


class ExportError(Exception):
    pass


def benches():
    """The bench modules whose readers turn the run's files into figures, imported from the clone."""
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_model
    import measure
    import ngrun
    import noise_blocks
    return loop_model, measure, ngrun, noise_blocks


# RUN FOLDER

def printed(folder):
    """Every 'name = value' line that the bench printed, as printed."""
    path = folder / "command.log"
    if not path.is_file():
        raise ExportError(f"{path} is missing")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text()))


def header(folder):
    text = (folder / "header.spice").read_text()
    values = dict(re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    if not temp or not {"vdd", "fref_min", "fref_max"} <= values.keys():
        raise ExportError(f"{folder / 'header.spice'} lacks .temp, vdd, fref_min or fref_max")
    return {"temp": float(temp.group(1)), "vdd": float(values["vdd"]),
            "fref_min": float(values["fref_min"]), "fref_max": float(values["fref_max"])}


def level(text, name, vdd):
    found = re.search(rf"(?m)^v{name} {name}_s 0 (\S+)", text)
    if not found:
        raise ExportError(f"no level for {name} in a noise deck")
    return int(float(found.group(1)) > vdd / 2)


def bank_code(text, vdd):
    return sum(level(text, f"bank{bit}", vdd) << bit for bit in range(3))


def deck_point(folder, vdd):
    """Bank code, vc, trim code and reference of an end's noise decks, read from their sources."""
    tank = (folder / "noise_tank.sp").read_text()
    pump = (folder / "noise_pump.sp").read_text()
    edges = (folder / "noise_edges.sp").read_text()
    trim = sum(level(pump, f"trim{bit}", vdd) << bit for bit in range(6))
    vc = float(re.search(r"(?m)^vvc vc 0 (\S+)", tank).group(1))
    period = float(re.search(r"(?m)^vref ref_s 0 pulse\((?:\S+ ){6}(\S+)\)", edges).group(1))
    return bank_code(tank, vdd), vc, trim, 1 / period


def kick_times(folder):
    """Kick times and charges of the run that wrote kicks.txt, as the bench kept them."""
    path = folder / "kick_times.txt"
    if not path.is_file():
        raise ExportError(f"{path} is missing: the run predates the bench that keeps its kick times")
    table = np.loadtxt(path, ndmin=2)
    return table[:, 0], table[:, 1], (folder / "noise_kicks_replanned.sp").is_file()


def end_point(folder, vdd, reference):
    """The lock point at which an end's noise decks ran, checked against the reference's printed row."""
    if not folder.is_dir():
        raise ExportError(f"{folder} is missing: the run kept no noise decks of its own for this end")
    code, vc, trim, fref = deck_point(folder, vdd)
    row = reference["printed"]
    if (code, trim) != (int(row["bank"]), int(row["trim"])) or abs(vc - float(row["vc"])) > 1e-4 \
            or abs(fref / reference["fref_hz"] - 1) > 1e-5:
        raise ExportError(f"{folder}: the noise decks ran at code {code}, trim {trim}, {vc} V and {fref / 1e6:g} MHz, "
                          f"not at the lock point of {row['mhz']} MHz")
    return code, vc, trim, reference["fref_hz"]


def block_noise(folder, corner, point, modules):
    """The measured inputs of the jitter estimate, reduced as noise_blocks.estimate reduces them."""
    _, measure, ngrun, noise_blocks = modules
    code, vc, trim, fref = point

    # oscillator
    times, charges, replanned = kick_times(folder)
    data = measure.read_wrdata(str(folder / "kicks.txt"), ["vd", "vsd", "vcml", "cm_cml"])
    isf = noise_blocks.sensitivity(data, times, charges)
    for name in ("nonlinearity", "floor"):
        if isf[name] > noise_blocks.LINEARITY_LIMIT:
            raise ExportError(f"{folder}: kick {name} {isf[name]:.1%} of the peak, which the bench refuses")
    vd, _ = noise_blocks.bias_points(data, isf["period"])
    tank_log = (folder / "noise_tank.log").read_text()
    near, floor, flicker = noise_blocks.tank_sources(folder, tank_log, vd, 1 / isf["period"], HARMONICS)
    sensitivity = isf["fit"](np.arange(PHASES) / PHASES)

    # pump
    pump = measure.read_wrdata(str(folder / "pump_noise.txt"), ["onoise_spectrum"])
    _, white, flicker_pump = noise_blocks.pump_density(pump["time"], pump["onoise_spectrum"] ** 2, 1.0)

    # tuning path
    tuning = measure.read_wrdata(str(folder / "tuning_noise.txt"), ["onoise_spectrum", "inoise_spectrum"])
    _, gain = noise_blocks.tuning_density(tuning["time"], tuning["onoise_spectrum"], tuning["inoise_spectrum"])
    density = (tuning["onoise_spectrum"] / gain) ** 2

    # edges
    vdd = corner["vdd"]
    buffer = noise_blocks.trip_figures((folder / "noise_refbuf.log").read_text(), "refbuf", vdd)
    converter = noise_blocks.trip_figures((folder / "noise_cml2cmos.log").read_text(), "cml2cmos", vdd)
    edges = measure.read_wrdata(str(folder / "edges.txt"), ["ref_in", "fb_clk"])
    ref_slope = noise_blocks.slope(edges["time"], edges["ref_in"], vdd / 2, 0.5e-9)
    fb_slope = noise_blocks.slope(edges["time"], edges["fb_clk"], vdd / 2, 0.5e-9)
    cml_slope = noise_blocks.slope(data["time"], data["vcml"], 0.0, noise_blocks.T_FIRST)
    buffer_in = buffer["onoise_total"] / buffer["gain"]
    sigma = {"refbuf": buffer_in / ref_slope,
             "fbbuf": buffer_in / fb_slope,
             "cml2cmos": converter["onoise_total"] / converter["gain"] / cml_slope}
    stage = sigma["fbbuf"] / math.sqrt(2)
    sigma["pfd"] = stage * math.sqrt(2 * noise_blocks.STAGES_FF)
    sigma["dividers"] = stage * math.sqrt(noise_blocks.STAGES_CML + 4 * noise_blocks.STAGES_TSPC)

    return {"measured_at": {"bank": code, "vc": vc, "trim": trim, "fref_hz": fref,
                            "f_osc_hz": 1 / isf["period"], "kicks_replanned": replanned},
            "temp_c": corner["temp"],
            "oscillator": {"sensitivity_rad_per_c": sensitivity.tolist(),
                           "harmonic_density_a2_per_hz": np.asarray(near).tolist(),
                           "low_white_a2_per_hz": np.asarray(floor).tolist(),
                           "low_flicker_a2": np.asarray(flicker).tolist()},
            "pump": {"white_a2_per_hz": float(white), "flicker_a2": float(flicker_pump)},
            "edge_sigma_s": {name: float(value) for name, value in sigma.items()},
            "tuning": {"f_hz": tuning["time"].tolist(), "density_v2_per_hz": density.tolist(), "gain": float(gain)}}


def corner_entry(folder, modules):
    loop_model = modules[0]
    try:
        params = LoopParams.load(folder / "params.json")
    except FitError as error:
        raise ExportError(str(error)) from None
    if params.corner != folder.name:
        raise ExportError(f"{folder} holds the fit of corner {params.corner!r}")
    corner = header(folder)
    figures = printed(folder)
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise ExportError(f"{folder / 'command.log'} has no {', '.join(missing)}: the run did not finish")

    # references, recomputed from the fit as the bench chose them
    references = []
    for index, fref in enumerate(loop_model.references(params, corner["fref_min"], corner["fref_max"])):
        row = {name: figures.get(f"ref{index}_{name}") for name in ROW}
        if None in row.values() or f"{fref / 1e6:.4f}" != row["mhz"]:
            raise ExportError(f"{folder}: reference {index} at {fref / 1e6:.4f} MHz is not the printed {row['mhz']}")
        references.append({"fref_hz": float(fref), "printed": row})

    # block noise of each end, from its own folder
    noise = {}
    for end, name, reference in zip(ENDS, loop_model.NOISE_FOLDERS, (references[0], references[-1])):
        point = end_point(folder / name, corner["vdd"], reference)
        noise[end] = block_noise(folder / name, corner, point, modules)
    return {"params": params.to_dict(), "fref_min_hz": corner["fref_min"], "fref_max_hz": corner["fref_max"],
            "noise": noise, "run_references": references, "run_figures": {name: figures[name] for name in SUMMARY}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.export",
                                     description="Writes the delivered model's fitted file from a finished "
                                                 "loop_model run, one run folder for each corner.")
    parser.add_argument("folders", nargs="+", type=Path, metavar="RUN_FOLDER",
                        help="loop_model corner folder, named after its corner (tt, slow, fast); the delivered "
                             "file needs all three")
    parser.add_argument("--run", required=True, help="which run the folders come from, recorded in the file")
    parser.add_argument("-o", "--output", type=Path, default=FITTED, help=f"file to write (default {FITTED.name})")
    args = parser.parse_args(argv)

    names = [folder.name for folder in args.folders]
    if not set(names) <= set(CORNERS) or len(set(names)) != len(names):
        parser.error(f"at most one folder for each of {', '.join(CORNERS)} is taken, got {', '.join(names)}")
    modules = benches()
    try:
        corners = {folder.name: corner_entry(folder, modules) for folder in args.folders}
    except (ExportError, OSError, ValueError, AttributeError) as error:
        print(f"model.export: {error}", file=sys.stderr)
        return 1
    data = {"format": FORMAT, "generated_by": GENERATOR, "run": args.run,
            "note": "Generated file. Do not edit it: rerun the generator on the run's loop_model folders. "
                    "Jitter and phase noise from it are estimates.",
            "corners": {name: corners[name] for name in CORNERS if name in corners}}
    args.output.write_text(json.dumps(data, indent=1) + "\n")
    try:
        load(args.output)
    except FittedError as error:
        print(f"model.export: the written file does not load: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} with corners {', '.join(data['corners'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
