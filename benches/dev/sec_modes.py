#!/usr/bin/env python3
"""Modes of the secondary's ring in sec_scan kick runs, by matrix pencil.

Usage: sec_modes.py RUN_DIR...
Prints each mode's frequency, its envelope change over 20 of its cycles and its share of the
ring just after the kick. A ratio above 1 is a growing mode.
"""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, "benches")
import measure  # noqa: E402
import secondary  # noqa: E402

STEP = 3e-12
ORDER = 8


def pencil(x, order):
    rows = len(x) - order
    y = np.array([x[i:i + order + 1] for i in range(rows)])
    u, s, vh = np.linalg.svd(y, full_matrices=False)
    keep = max(2, int(np.sum(s > s[0] * 1e-3)))
    keep = min(keep, order)
    v = vh[:keep].conj().T
    poles = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:])
    basis = np.vander(poles, len(x), increasing=True).T
    amps = np.linalg.lstsq(basis, x.astype(complex), rcond=None)[0]
    return poles, amps


def modes(path):
    d = measure.read_wrdata(path, ["time", "sd", "cm", "ip", "in"])
    t, sd = d["time"], d["sd"]
    ring = sd - secondary.time_mean(t, sd, 0.1e-9, secondary.KICK)
    start = secondary.KICK + 30e-12
    grid = np.arange(start, secondary.STOP - STEP, STEP)
    x = np.interp(grid, t, ring)
    poles, amps = pencil(x, ORDER)
    found = []
    for pole, amp in zip(poles, amps):
        if pole.imag <= 0:
            continue
        freq = np.angle(pole) / (2 * np.pi * STEP)
        if freq < 2e9:
            continue
        rate = np.log(abs(pole)) / STEP
        found.append((freq, np.exp(rate * 20 / freq), 2 * abs(amp)))
    total = sum(a for _, _, a in found) or 1.0
    return sorted((f, r, a / total) for f, r, a in found if a / total > 0.02)


def main():
    for run_dir in sys.argv[1:]:
        for path in sorted(glob.glob(os.path.join(run_dir, "coupled_*.txt"))):
            text = "  ".join("%.2f GHz x%.3f (%.0f %%)" % (f / 1e9, r, 100 * a) for f, r, a in modes(path))
            print("%s %s: %s" % (os.path.basename(run_dir), os.path.basename(path)[8:-4], text))


if __name__ == "__main__":
    main()
