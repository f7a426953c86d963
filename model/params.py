import bisect
import json
import math
import numbers
from dataclasses import dataclass, field

import numpy as np

CODES = 8
FIELDS = ("corner", "vc", "freq", "trim_codes", "i_sink", "i_source", "r1", "c1", "c2",
          "overlap", "div_delay", "vpre", "vc_min", "vc_max", "n")
LAG = ("tune_tau", "tune_tau_fast", "tune_fast_share")
OPTIONAL = ("vdd", "note", "pump_delay", "measured", "preset_tau") + LAG


class FitError(ValueError):
    pass


# MONOTONE CUBIC

class Curve:
    """Monotone piecewise-cubic (Fritsch and Carlson) through measured points, extended by its end slopes."""

    def __init__(self, x, y):
        self.x = [float(v) for v in x]
        self.y = [float(v) for v in y]
        h = [b - a for a, b in zip(self.x, self.x[1:])]
        delta = [(y1 - y0) / step for y0, y1, step in zip(self.y, self.y[1:], h)]
        slope = [0.0] * len(self.x)

        for k in range(1, len(self.x) - 1):
            if delta[k - 1] * delta[k] <= 0:
                slope[k] = 0.0
            else:
                w1 = 2 * h[k] + h[k - 1]
                w2 = h[k] + 2 * h[k - 1]
                slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

        slope[0] = self._end(h[0], h[1], delta[0], delta[1])
        slope[-1] = self._end(h[-1], h[-2], delta[-1], delta[-2])
        self.h, self.delta, self.slope = h, delta, slope

    @staticmethod
    def _end(h0, h1, d0, d1):
        # Fall back to the end chord where the three-point slope turns over, so the gain never
        # reaches zero at the ends of the measured range.
        m = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if m * d0 <= 0:
            return d0
        if d0 * d1 <= 0 and abs(m) > 3 * abs(d0):
            return 3 * d0
        return m

    def _segment(self, x):
        k = bisect.bisect_right(self.x, x) - 1
        return min(max(k, 0), len(self.x) - 2)

    def __call__(self, x):
        if x <= self.x[0]:
            return self.y[0] + self.slope[0] * (x - self.x[0])
        if x >= self.x[-1]:
            return self.y[-1] + self.slope[-1] * (x - self.x[-1])
        k = self._segment(x)
        h = self.h[k]
        s = (x - self.x[k]) / h
        s2, s3 = s * s, s * s * s
        return ((2 * s3 - 3 * s2 + 1) * self.y[k] + (s3 - 2 * s2 + s) * h * self.slope[k]
                + (-2 * s3 + 3 * s2) * self.y[k + 1] + (s3 - s2) * h * self.slope[k + 1])

    def derivative(self, x):
        if x <= self.x[0]:
            return self.slope[0]
        if x >= self.x[-1]:
            return self.slope[-1]
        k = self._segment(x)
        h = self.h[k]
        s = (x - self.x[k]) / h
        s2 = s * s
        return ((6 * s2 - 6 * s) * (self.y[k] - self.y[k + 1]) / h
                + (3 * s2 - 4 * s + 1) * self.slope[k] + (3 * s2 - 2 * s) * self.slope[k + 1])


# PARAMETERS

@dataclass
class LoopParams:
    corner: str
    vc: list
    freq: list
    trim_codes: list
    i_sink: list
    i_source: list
    r1: float
    c1: float
    c2: float
    overlap: float
    div_delay: float
    vpre: tuple
    vc_min: float
    vc_max: float
    n: int = 32
    vdd: float = 1.2  # pump compliance, vc is clipped to 0..vdd
    tune_tau: float = 0.0  # slow time constant of the tuning input (s)
    tune_tau_fast: float = 0.0
    tune_fast_share: float = 0.0  # part of a step carried by tune_tau_fast, -1 to 1
    pump_delay: float = 0.0  # PFD's fb pin to the half-value of the pump current (s)
    measured: list = None  # bank codes whose rows come from runs; the others follow the tank's law
    preset_tau: tuple = (0.0, 0.0, 0.0)  # vc settling to vpre_lo, vpre_mid and vpre_hi through the ladder (s)
    note: str = field(default="", compare=False)

    def validate(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise FitError("corner must be a non-empty name")

        for name in ("r1", "c1", "c2", "overlap", "div_delay", "pump_delay", "vc_min", "vc_max", "vdd"):
            value = _number(getattr(self, name), name)
            if name in ("r1", "c1", "c2", "vdd") and value <= 0:
                raise FitError(f"{name} = {value:g} must be positive")
            if name in ("overlap", "div_delay", "pump_delay") and value < 0:
                raise FitError(f"{name} = {value:g} s must not be negative")
        for name in LAG:
            value = _number(getattr(self, name), name)
            if name != "tune_fast_share" and value < 0:
                raise FitError(f"{name} = {value:g} s must not be negative")
        share, fast, slow = self.tune_fast_share, self.tune_tau_fast, self.tune_tau
        if not -1 <= share <= 1:
            raise FitError(f"tune_fast_share = {share:g} must lie from -1 to 1")
        if share < 0:
            if not 0 < fast < slow:
                raise FitError(f"tune_fast_share = {share:g} is negative, so tune_tau_fast = {fast:g} s "
                               f"must be positive and below tune_tau = {slow:g} s")
            if not lag_rises(share, fast, slow):
                raise FitError(f"tune_fast_share = {share:g} with tune_tau_fast = {fast:g} s and tune_tau = "
                               f"{slow:g} s gives a step response that starts by falling")
        if self.vc_max <= self.vc_min:
            raise FitError(f"vc_max = {self.vc_max:g} V must lie above vc_min = {self.vc_min:g} V")
        if isinstance(self.n, bool) or not isinstance(self.n, numbers.Integral) or self.n < 1:
            raise FitError(f"n = {self.n!r} must be a positive integer")

        # tuning table
        vc = _vector(self.vc, "vc")
        if len(vc) < 3:
            raise FitError(f"vc has {len(vc)} points, at least 3 are needed")
        for k in range(1, len(vc)):
            if vc[k] <= vc[k - 1]:
                raise FitError(f"vc must ascend: vc[{k}] = {vc[k]:g} V follows {vc[k - 1]:g} V")
        if vc[0] > self.vc_min or vc[-1] < self.vc_max:
            raise FitError(f"vc grid {vc[0]:g} to {vc[-1]:g} V does not span the window "
                           f"{self.vc_min:g} to {self.vc_max:g} V")
        if not isinstance(self.freq, (list, tuple, np.ndarray)) or len(self.freq) != CODES:
            raise FitError(f"freq needs one row for each of the {CODES} bank codes")
        for code, row in enumerate(self.freq):
            row = _vector(row, f"freq[{code}]")
            if len(row) != len(vc):
                raise FitError(f"freq[{code}] has {len(row)} points against {len(vc)} in vc")
            for k, f in enumerate(row):
                if f <= 0:
                    raise FitError(f"freq[{code}][{k}] = {f:g} Hz must be positive")
            for k in range(1, len(row)):
                if row[k] >= row[k - 1]:
                    raise FitError(f"gain of code {code} is not negative between vc = {vc[k - 1]:g} "
                                   f"and {vc[k]:g} V ({row[k - 1]:g} to {row[k]:g} Hz)")

        if self.measured is not None:
            if not isinstance(self.measured, (list, tuple)) or not self.measured or any(
                    isinstance(c, bool) or not isinstance(c, numbers.Integral) or not 0 <= c < CODES
                    for c in self.measured):
                raise FitError(f"measured = {self.measured!r} must list bank codes from 0 to {CODES - 1}")

        # pump table
        codes = _vector(self.trim_codes, "trim_codes")
        if len(codes) < 2:
            raise FitError("trim_codes needs at least 2 measured codes")
        for k in range(1, len(codes)):
            if codes[k] <= codes[k - 1]:
                raise FitError(f"trim_codes must ascend: {codes[k]:g} follows {codes[k - 1]:g}")
        for name in ("i_sink", "i_source"):
            current = _vector(getattr(self, name), name)
            if len(current) != len(codes):
                raise FitError(f"{name} has {len(current)} values against {len(codes)} trim codes")
            for code, value in zip(codes, current):
                if value <= 0:
                    raise FitError(f"{name} = {value:g} A at trim code {code:g} must be positive")

        # presets
        taus = _vector(self.preset_tau, "preset_tau")
        if len(taus) != 3 or any(tau < 0 for tau in taus):
            raise FitError(f"preset_tau needs three time constants, none negative: {taus}")
        vpre = _vector(self.vpre, "vpre")
        if len(vpre) != 3:
            raise FitError("vpre needs three voltages (lo, mid, hi)")
        if not vpre[0] < vpre[1] < vpre[2]:
            raise FitError(f"vpre {vpre} must ascend")
        if vpre[0] < self.vc_min or vpre[2] > self.vc_max:
            raise FitError(f"vpre {vpre} must lie inside the window {self.vc_min:g} to {self.vc_max:g} V")
        return self

    # TABLE LOOK-UP

    def curve(self, code):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"bank code {code!r} is not one of 0 to {CODES - 1}")
        return Curve(np.asarray(self.vc).tolist(), np.asarray(self.freq[int(code)]).tolist())

    def frequency(self, code, vc):
        return self.curve(code)(float(vc))

    def kvco(self, code, vc):
        return self.curve(code).derivative(float(vc))

    def vc_for(self, code, freq):
        """Control voltage at which the code runs at freq, by bisection on the monotone curve."""
        curve = self.curve(code)
        lo, hi = 0.0, self.vdd
        if not curve(hi) <= freq <= curve(lo):
            raise ValueError(f"{freq:g} Hz lies outside code {code} between 0 V and {self.vdd:g} V")
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if curve(mid) > freq:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)

    def tuning_lag(self):
        """(weight, time constant) of each first-order part of the tuning input's step response."""
        parts = [(self.tune_fast_share, self.tune_tau_fast), (1.0 - self.tune_fast_share, self.tune_tau)]
        return [(weight, tau) for weight, tau in parts if weight != 0]

    def loop_delay(self):
        """Tank edge to the pump's response: the divider to the PFD's fb pin, then the PFD and pump."""
        return self.div_delay + self.pump_delay

    def icp(self, trim):
        return (_linear(self.trim_codes, self.i_sink, trim),
                _linear(self.trim_codes, self.i_source, trim))

    # FILES

    def to_dict(self):
        data = {name: np.asarray(getattr(self, name)).tolist() for name in FIELDS}
        data["corner"] = self.corner
        data["vdd"] = float(self.vdd)
        data["pump_delay"] = float(self.pump_delay)
        if self.measured is not None:
            data["measured"] = [int(code) for code in self.measured]
        data["preset_tau"] = [float(tau) for tau in self.preset_tau]
        for name in LAG:
            data[name] = float(getattr(self, name))
        if self.note:
            data["note"] = self.note
        return data

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise FitError("loop parameters must be a JSON object")
        missing = [name for name in FIELDS if name not in data]
        if missing:
            raise FitError(f"missing figure: {', '.join(missing)}")
        unknown = [name for name in data if name not in FIELDS + OPTIONAL]
        if unknown:
            raise FitError(f"unknown figure: {', '.join(unknown)}")
        values = dict(data)
        for name in ("vpre", "preset_tau"):
            if isinstance(values.get(name), list):
                values[name] = tuple(values[name])
        return cls(**values).validate()

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise FitError(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise FitError(f"{path}: not valid JSON ({error})") from None
        return cls.from_dict(data)


# HELPERS

def lag_rises(share, fast, slow):
    """Whether 1 - share exp(-t/fast) - (1 - share) exp(-t/slow) never falls.

    A negative share is a delayed start. It rises at every t only when the fast part is the faster
    one and the slope at t = 0, share/fast + (1 - share)/slow, is not negative; the fast term then
    dies first.
    """
    if share >= 0:
        return True
    return 0 < fast < slow and share / fast + (1 - share) / slow >= 0


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise FitError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise FitError(f"{name} is {value}: every figure must be finite")
    return float(value)


def _vector(values, name):
    if isinstance(values, np.ndarray):
        values = values.tolist()
    if not isinstance(values, (list, tuple)):
        raise FitError(f"{name} must be a list of numbers")
    return [_number(v, f"{name}[{k}]") for k, v in enumerate(values)]


def _linear(x, y, at):
    # Straight-line extension past the measured codes, because the pump is a binary-weighted DAC.
    # A code below the first measured one can extrapolate under zero, so the result is floored.
    k = min(max(bisect.bisect_right(x, at) - 1, 0), len(x) - 2)
    value = y[k] + (y[k + 1] - y[k]) * (at - x[k]) / (x[k + 1] - x[k])
    return max(value, 0.0)
