"""The delivered model: loop parameters and each end's block noise from one loop_model run, read from fitted.json."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import noise
from .logic import lock_run
from .openloop import open_loop
from .params import FitError, LoopParams

FITTED = Path(__file__).resolve().with_name("fitted.json")
CORNERS = ("tt", "slow", "fast")
ENDS = ("fref_min", "fref_max")
FORMAT = 2
PHASES = 64  # points of the cycle at which the oscillator's sensitivity is summed


class FittedError(ValueError):
    pass


# BLOCK NOISE

@dataclass
class BlockNoise:
    """Measured noise of the blocks at one operating point of a corner, as the jitter estimate takes it."""

    measured_at: dict
    temp_c: float
    sensitivity: np.ndarray        # rad/C at PHASES phases of the cycle
    harmonic_density: np.ndarray   # A^2/Hz near each harmonic, at the bias points of the cycle
    low_white: np.ndarray          # A^2/Hz near dc, at the bias points
    low_flicker: np.ndarray        # A^2, 1/f coefficient near dc, at the bias points
    pump_white: float              # A^2/Hz with UP and DN on
    pump_flicker: float            # A^2
    edge_sigma: dict               # s rms of each edge source
    tuning_f: np.ndarray           # Hz
    tuning_density: np.ndarray     # V^2/Hz referred to vc
    tuning_gain: float

    @classmethod
    def from_dict(cls, data):
        oscillator, pump, tuning = data["oscillator"], data["pump"], data["tuning"]
        block = cls(measured_at=dict(data["measured_at"]), temp_c=float(data["temp_c"]),
                    sensitivity=np.array(oscillator["sensitivity_rad_per_c"], dtype=float),
                    harmonic_density=np.array(oscillator["harmonic_density_a2_per_hz"], dtype=float),
                    low_white=np.array(oscillator["low_white_a2_per_hz"], dtype=float),
                    low_flicker=np.array(oscillator["low_flicker_a2"], dtype=float),
                    pump_white=float(pump["white_a2_per_hz"]), pump_flicker=float(pump["flicker_a2"]),
                    edge_sigma={name: float(value) for name, value in data["edge_sigma_s"].items()},
                    tuning_f=np.array(tuning["f_hz"], dtype=float),
                    tuning_density=np.array(tuning["density_v2_per_hz"], dtype=float),
                    tuning_gain=float(tuning["gain"]))
        if block.sensitivity.shape != (PHASES,):
            raise FittedError(f"the oscillator's sensitivity needs {PHASES} phases")
        points = block.low_white.shape
        if block.harmonic_density.ndim != 2 or block.harmonic_density.shape[1:] != points \
                or block.low_flicker.shape != points:
            raise FittedError("the tank's noise needs the same bias points in every row")
        if block.tuning_f.shape != block.tuning_density.shape or block.tuning_f.size < 2:
            raise FittedError("the tuning path's noise needs a density at each of two or more frequencies")
        return block

    def oscillator(self, f):
        return noise.oscillator_psd(f, self.sensitivity, noise.on_cycle(self.harmonic_density, PHASES),
                                    noise.on_cycle(self.low_white, PHASES), noise.on_cycle(self.low_flicker, PHASES))

    def pump(self, on_fraction):
        # gated white noise keeps the on fraction of its density and slow noise its square
        def density(f):
            return on_fraction * self.pump_white + on_fraction ** 2 * self.pump_flicker / np.asarray(f, dtype=float)
        return density

    def tuning(self, f):
        return np.exp(np.interp(np.log(np.asarray(f, dtype=float)), np.log(self.tuning_f),
                                np.log(self.tuning_density)))

    def edges(self):
        return math.sqrt(sum(sigma * sigma for sigma in self.edge_sigma.values()))


# CORNERS

@dataclass
class Corner:
    name: str
    params: LoopParams
    fref_min: float
    fref_max: float
    ends: dict                     # BlockNoise by end of the range, fref_min and fref_max
    run_references: list
    run_figures: dict

    def in_range(self, fref):
        return self.fref_min <= fref <= self.fref_max

    def nearer_end(self, fref):
        """The end whose block noise stands for fref: the bottom end below the middle of the range."""
        if "fref_min" not in self.ends:
            return "fref_max"
        return "fref_min" if fref < 0.5 * (self.fref_min + self.fref_max) else "fref_max"

    def block_noise(self, fref):
        return self.ends[self.nearer_end(fref)]


def noise_ends(data):
    """Block noise by end of the range from a corner's noise entry."""
    missing = [end for end in ENDS if end not in data]
    if missing:
        raise FittedError(f"no block noise at {', '.join(missing)}")
    return {end: BlockNoise.from_dict(data[end]) for end in ENDS}


def load(path=FITTED):
    """The file's provenance fields and its corners by name."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FittedError(f"{path} is missing, regenerate it with python3 -m model.export") from None
    except json.JSONDecodeError as error:
        raise FittedError(f"{path}: not valid JSON ({error})") from None
    form = data.get("format") if isinstance(data, dict) else None
    if form != FORMAT:
        raise FittedError(f"{path}: format {form!r}, where this model reads {FORMAT}")
    try:
        corners = {}
        for name, entry in data["corners"].items():
            corners[name] = Corner(name=name, params=LoopParams.from_dict(entry["params"]),
                                   fref_min=float(entry["fref_min_hz"]), fref_max=float(entry["fref_max_hz"]),
                                   ends=noise_ends(entry["noise"]),
                                   run_references=list(entry["run_references"]),
                                   run_figures=dict(entry["run_figures"]))
        provenance = {name: data[name] for name in ("generated_by", "run")}
        provenance["format"] = form
    except (KeyError, TypeError) as error:
        raise FittedError(f"{path}: missing or malformed entry {error}") from None
    except (FitError, FittedError) as error:
        raise FittedError(f"{path}: {error}") from None
    return provenance, corners


# FIGURES

def jitter(corner, code, vc, trim, fref):
    """Jitter estimate (s rms) by source and in total, from the nearer end's block noise through the loop."""
    p, block = corner.params, corner.block_noise(fref)
    _, _, figures = noise.loop_jitter(p, code, vc, trim, fref, block.temp_c, block.oscillator,
                                      block.pump(p.overlap * fref), block.edges(), block.tuning)
    return figures


def phase_noise_1mhz(corner):
    """Free-running L(1 MHz) in dBc/Hz at the top end, an estimate."""
    return float(noise.dbc(corner.ends["fref_max"].oscillator(np.array([1e6])))[0])


def evaluate(corner, fref):
    """The calibration's code and trim at fref, with the loop's figures at the lock point it reaches."""
    if not corner.in_range(fref):
        raise ValueError(f"{fref / 1e6:g} MHz lies outside {corner.fref_min / 1e6:g} to {corner.fref_max / 1e6:g} MHz")
    run = lock_run(corner.params, fref)
    if not run.locked:
        raise RuntimeError(f"the calibration failed at {fref / 1e6:.4f} MHz (cal_fail)")
    bandwidth, margin = open_loop(corner.params, run.bank, run.vc, run.trim, fref)
    return {"run": run, "bandwidth_hz": bandwidth, "margin_deg": margin,
            "jitter_s": jitter(corner, run.bank, run.vc, run.trim, fref)}
