import math
from dataclasses import dataclass

import numpy as np

from .params import CODES

PH_ERR_WINDOW = 200e-12
VC_SAMPLE_LEAD = 1e-9
VC_STEP = 5e-3  # largest vc change within one phase sub-step
MAX_SUBSTEPS = 64
PRESETS = {"lo": 0, "mid": 1, "hi": 2}


# LOOP FILTER

class Filter:
    """R1 in series with C1 from vc to ground, C2 from vc to ground, driven by a constant current."""

    def __init__(self, r1, c1, c2):
        self.c1, self.c2 = c1, c2
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / self.total
        self.swing = r1 * c1 / self.total  # settled vc - vz per ampere

    # The total charge ramps with the current while vc - vz relaxes to current * swing with tau,
    # which is the whole solution of the two-state network.
    def step(self, vc, vz, current, dt):
        charge = self.c1 * vz + self.c2 * vc + current * dt
        settled = current * self.swing
        diff = settled + (vc - vz - settled) * math.exp(-dt / self.tau)
        return (charge + self.c1 * diff) / self.total, (charge - self.c2 * diff) / self.total

    def mean(self, vc, vz, current, dt):
        """Average of vc over the next dt."""
        charge = self.c1 * vz + self.c2 * vc + 0.5 * current * dt
        settled = current * self.swing
        decay = -math.expm1(-dt / self.tau) * self.tau / dt
        diff = settled + (vc - vz - settled) * decay
        return (charge + self.c1 * diff) / self.total

    def drive(self, vc, vz, current):
        """vc over the next interval as level + slope t + decay exp(-t / tau)."""
        settled = current * self.swing
        level = (self.c1 * vz + self.c2 * vc + self.c1 * settled) / self.total
        return level, current / self.total, self.c1 * (vc - vz - settled) / self.total


class Hold:
    """A preset's gates join vc and vz, and the bias ladder pulls both to its voltage with tau."""

    def __init__(self, target, tau):
        self.target, self.tau = float(target), float(tau)

    def _left(self, vc, dt):
        return (vc - self.target) * math.exp(-dt / self.tau) if self.tau > 0 else 0.0

    def step(self, vc, vz, current, dt):
        level = self.target + self._left(vc, dt)
        return level, level

    def mean(self, vc, vz, current, dt):
        if self.tau == 0:
            return self.target
        return self.target - (vc - self.target) * math.expm1(-dt / self.tau) * self.tau / dt

    def drive(self, vc, vz, current):
        return self.target, 0.0, (vc - self.target) if self.tau > 0 else 0.0


# TUNING LAG

class Lag:
    """First-order parts of the tuning input, each following vc with its own time constant.

    Over a sub-step vc is P + Q t + R exp(-t / tau_p) from the filter, so every part has a
    closed-form response and its mean over the sub-step too.
    """

    def __init__(self, parts):
        self.parts = [(weight, tau) for weight, tau in parts if tau > 0]
        self.direct = sum(weight for weight, tau in parts if tau == 0)

    @staticmethod
    def _part(x0, tau, level, slope, decay, b, t):
        """State and mean over [0, t] of one part that starts at x0, driven by level + slope t + decay exp(-t / b)."""
        if decay == 0 or b == 0:
            decay, b = 0.0, 2 * tau
        if abs(tau - b) > 1e-9 * b:
            forced = decay * b / (b - tau)
            free = x0 - level + slope * tau - forced
            x = level + slope * (t - tau) + forced * math.exp(-t / b) + free * math.exp(-t / tau)
            if t == 0:
                return x, x
            mean = (level + slope * (0.5 * t - tau) - forced * math.expm1(-t / b) * b / t
                    - free * math.expm1(-t / tau) * tau / t)
            return x, mean

        # the part falls on the filter's pole
        free = x0 - level + slope * tau
        x = level + slope * (t - tau) + (decay * t / tau + free) * math.exp(-t / tau)
        if t == 0:
            return x, x
        ramp = decay * tau / t * (-math.expm1(-t / tau) - t / tau * math.exp(-t / tau))
        mean = level + slope * (0.5 * t - tau) + ramp - free * math.expm1(-t / tau) * tau / t
        return x, mean

    def evaluate(self, states, vc, vz, current, t, flt):
        """Effective vc at t, its mean over [0, t] and the parts' states at t, with vc from flt."""
        level, slope, decay = flt.drive(vc, vz, current)
        end = mean = 0.0
        moved = []
        for x0, (weight, tau) in zip(states, self.parts):
            x, average = self._part(x0, tau, level, slope, decay, flt.tau, t)
            end += weight * x
            mean += weight * average
            moved.append(x)
        if self.direct:
            end += self.direct * flt.step(vc, vz, current, t)[0]
            mean += self.direct * (flt.mean(vc, vz, current, t) if t > 0 else vc)
        return end, mean, moved


# CYCLE RECORDS

@dataclass
class Cycle:
    t_ref: float
    fb_edges: list
    ph_err: bool
    error: object  # s, or None
    vc: float


@dataclass
class Run:
    t_ref: np.ndarray
    error: np.ndarray  # NaN where no comparison finished
    vc: np.ndarray
    ph_err: np.ndarray


# CLOSED LOOP

class Loop:
    """Event-exact closed loop, advanced one reference period at a time.

    The feedback edge is placed fb_offset after the first reference edge (at time 0), reckoned
    at the starting vc. With fb_offset < 0 the edge before time 0 is simulated too, so DN is
    already on when the first cycle starts.
    """

    def __init__(self, p, fref, bank=3, trim=20, vc=None, fb_offset=0.0):
        p.validate()
        if not fref > 0:
            raise ValueError(f"fref = {fref!r} must be positive")
        self.p = p
        self.fref = float(fref)
        self.period = 1.0 / self.fref
        self.bank = bank
        self.trim = trim
        self.preset = None
        self.loop_en = True
        self.vc = p.vpre[1] if vc is None else float(vc)
        self.vz = self.vc
        self.time = 0.0
        self.cycles = 0

        self._filter = Filter(p.r1, p.c1, p.c2)
        self._lag = Lag(p.tuning_lag())
        self._tuned = [self.vc] * len(self._lag.parts)  # lag states, in volts of vc
        self._curves = [p.curve(code) for code in range(CODES)]
        self._curve = self._curves[self._bank()]
        self._current = 0.0
        self._hold = None
        self._sink, self._source = p.icp(trim)

        # PFD state
        self._up = None  # rise time while UP is high
        self._dn = None
        self._reset = None  # time both outputs fall
        self._compared = []
        self._fb_edges = []

        # divider state
        self._pending = []  # feedback edges on their way to the PFD
        f0 = self._curve(self.vc)
        lag = fb_offset - p.loop_delay()
        if lag >= 0:
            self._to_go = f0 * lag
        else:
            self._to_go = p.n + f0 * lag
            if self._to_go <= 0:
                raise ValueError(f"fb_offset = {fb_offset:g} s is more than a feedback period early")
            self._pending.append(float(fb_offset))
        if fb_offset < 0:
            self.time = float(fb_offset)
            self._run(0.0)
            self.time = 0.0

    # SETTINGS

    def _bank(self):
        if isinstance(self.bank, bool) or int(self.bank) != self.bank or not 0 <= self.bank < CODES:
            raise ValueError(f"bank = {self.bank!r} is not one of 0 to {CODES - 1}")
        return int(self.bank)

    def _apply_settings(self):
        self._curve = self._curves[self._bank()]
        self._sink, self._source = self.p.icp(self.trim)
        if self.preset is None:
            self._hold = None
        elif self.preset in PRESETS:
            index = PRESETS[self.preset]
            hold = Hold(self.p.vpre[index], self.p.preset_tau[index])
            if self._hold is None:
                # the gates share charge between C1 and C2 at once, the ladder is slow
                flt = self._filter
                self.vc = self.vz = (flt.c1 * self.vz + flt.c2 * self.vc) / flt.total
            if hold.tau == 0:
                self.vc = self.vz = hold.target
            self._hold = hold
        else:
            raise ValueError(f"preset = {self.preset!r} is not None, 'lo', 'mid' or 'hi'")
        if not self.loop_en:
            self._up = self._dn = self._reset = None

    # PFD

    def _ref_edge(self, t):
        if self.loop_en and self._up is None:
            self._up = t
            self._compare()

    def _fb_edge(self, t):
        self._fb_edges.append(t)
        if self.loop_en and self._dn is None:
            self._dn = t
            self._compare()

    def _compare(self):
        # Edges that arrive while the reset is pending find UP or DN still high and are lost,
        # as in the flip-flops, which is how a cycle slip shows.
        if self._up is not None and self._dn is not None:
            self._compared.append(self._dn - self._up)
            self._reset = max(self._up, self._dn) + self.p.overlap

    def _pump(self):
        if self._hold is not None or not self.loop_en:
            return 0.0
        current = 0.0
        if self._up is not None:
            current -= self._sink
        if self._dn is not None:
            current += self._source
        return current

    # OSCILLATOR AND FILTER

    def _advance(self, dt):
        """Move the filter and the tank phase on by dt, or stop early at the divider's edge."""
        if self._to_go <= 0:
            return True
        if dt <= 0:
            return False
        if self._lag.parts:
            return self._advance_lagged(dt)
        flt, curve, current = self._hold or self._filter, self._curve, self._pump()
        vc, vz, rail = self.vc, self.vz, self.p.vdd

        swing = self._swing(flt, vc, vz, current, dt)
        steps = min(MAX_SUBSTEPS, 1 + int(swing / VC_STEP))
        h = dt / steps

        for _ in range(steps):
            # The pump stops at a rail. Only vc is clipped within the sub-step that reaches it.
            if (vc <= 0.0 and current < 0) or (vc >= rail and current > 0):
                current = 0.0
            phase = h * curve(flt.mean(vc, vz, current, h))
            if phase < self._to_go:
                vc, vz = flt.step(vc, vz, current, h)
                vc = min(max(vc, 0.0), rail)
                self._to_go -= phase
                self.time += h
                continue

            # tank edge inside this sub-step
            t = h * self._to_go / phase
            for _ in range(6):
                miss = t * curve(flt.mean(vc, vz, current, t)) - self._to_go
                rate = curve(flt.step(vc, vz, current, t)[0])
                correction = miss / rate
                t = min(max(t - correction, 0.0), h)
                if abs(correction) < 1e-18:
                    break
            vc, vz = flt.step(vc, vz, current, t)
            self.vc, self.vz = min(max(vc, 0.0), rail), vz
            self.time += t
            self._to_go = 0.0
            return True

        self.vc, self.vz = vc, vz
        return False

    def _swing(self, flt, vc, vz, current, dt):
        """Largest move of vc over dt, which sets the number of phase sub-steps."""
        end_vc, end_vz = flt.step(vc, vz, current, dt)
        if flt is self._hold:
            return abs(end_vc - vc)
        return (abs(current) * dt + flt.c1 * abs((end_vc - end_vz) - (vc - vz))) / flt.total

    def _advance_lagged(self, dt):
        """As _advance, with the tank following vc through the tuning lag."""
        flt, lag, curve, current = self._hold or self._filter, self._lag, self._curve, self._pump()
        vc, vz, tuned, rail = self.vc, self.vz, self._tuned, self.p.vdd

        swing = self._swing(flt, vc, vz, current, dt)
        start = lag.evaluate(tuned, vc, vz, current, 0.0, flt)[0]
        swing = max(swing, abs(lag.evaluate(tuned, vc, vz, current, dt, flt)[0] - start))
        steps = min(MAX_SUBSTEPS, 1 + int(swing / VC_STEP))
        h = dt / steps

        for _ in range(steps):
            if (vc <= 0.0 and current < 0) or (vc >= rail and current > 0):
                current = 0.0
            _, mean, moved = lag.evaluate(tuned, vc, vz, current, h, flt)
            phase = h * curve(mean)
            if phase < self._to_go:
                vc, vz = flt.step(vc, vz, current, h)
                vc = min(max(vc, 0.0), rail)
                tuned = moved
                self._to_go -= phase
                self.time += h
                continue

            # tank edge inside this sub-step
            t = h * self._to_go / phase
            for _ in range(6):
                end, mean, _ = lag.evaluate(tuned, vc, vz, current, t, flt)
                correction = (t * curve(mean) - self._to_go) / curve(end)
                t = min(max(t - correction, 0.0), h)
                if abs(correction) < 1e-18:
                    break
            self._tuned = lag.evaluate(tuned, vc, vz, current, t, flt)[2]
            vc, vz = flt.step(vc, vz, current, t)
            self.vc, self.vz = min(max(vc, 0.0), rail), vz
            self.time += t
            self._to_go = 0.0
            return True

        self.vc, self.vz, self._tuned = vc, vz, tuned
        return False

    # EVENTS

    def _run(self, t_stop, sample_at=None):
        sample = None
        while True:
            t_next = t_stop
            if self._reset is not None and self._reset < t_next:
                t_next = self._reset
            if self._pending and self._pending[0] < t_next:
                t_next = self._pending[0]
            if sample is None and sample_at is not None and sample_at < t_next:
                t_next = sample_at

            if self._advance(t_next - self.time):
                self._pending.append(self.time + self.p.loop_delay())
                self._to_go += self.p.n
                continue
            self.time = t_next
            if self.time >= t_stop:
                return sample

            if sample is None and sample_at is not None and self.time >= sample_at:
                sample = self.vc
            if self._reset is not None and self._reset <= self.time:
                self._up = self._dn = self._reset = None
            if self._pending and self._pending[0] <= self.time:
                self._fb_edge(self._pending.pop(0))

    def cycle(self):
        self._apply_settings()
        t_ref = self.cycles * self.period
        t_end = (self.cycles + 1) * self.period
        self.time = t_ref
        self._compared, self._fb_edges = [], []

        if self._reset is not None and self._reset <= t_ref:
            self._up = self._dn = self._reset = None
        self._ref_edge(t_ref)
        sample = self._run(t_end, t_end - VC_SAMPLE_LEAD)
        if sample is None:
            sample = self.vc
        self.time = t_end
        self.cycles += 1

        error = self._compared[-1] if self._compared else None
        # The PFD holds ph_err high while it is disabled.
        if not self.loop_en:
            ph_err = True
        else:
            ph_err = error is None or abs(error) > PH_ERR_WINDOW
        return Cycle(t_ref, self._fb_edges, ph_err, error, sample)

    def run(self, cycles):
        rows = [self.cycle() for _ in range(cycles)]
        return Run(t_ref=np.array([c.t_ref for c in rows]),
                   error=np.array([np.nan if c.error is None else c.error for c in rows]),
                   vc=np.array([c.vc for c in rows]),
                   ph_err=np.array([c.ph_err for c in rows]))


# STEP RESPONSE

def settling_time(t, error, band_fraction=0.02, tail=30):
    """Time from the first sample to the last exit from the band about the final error.

    The final error is the mean of the last `tail` samples and the band is band_fraction of the
    first error's distance from it, as loop_tran judges the transistor run.
    """
    t = np.asarray(t, dtype=float)
    error = np.asarray(error, dtype=float)
    if t.ndim != 1 or t.shape != error.shape:
        raise ValueError("t and error must be one-dimensional and of equal length")
    if t.size < tail + 2:
        raise ValueError(f"{t.size} samples, at least {tail + 2} are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(error))):
        raise ValueError("t and error must be finite (a cycle without a comparison has no error)")
    if not 0 < band_fraction < 1:
        raise ValueError(f"band_fraction = {band_fraction!r} must lie between 0 and 1")

    final = float(np.mean(error[-tail:]))
    band = band_fraction * abs(error[0] - final)
    if band == 0:
        raise ValueError("the first error equals the final error, so there is no step")
    excess = np.abs(error - final) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i >= t.size - tail:
        raise ValueError("the error leaves the band within the final samples, so it never settles")

    # last exit, interpolated
    e0, e1 = excess[i], excess[i + 1]
    return float(t[i] + e0 * (t[i + 1] - t[i]) / (e0 - e1) - t[0])
