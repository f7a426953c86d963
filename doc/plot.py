#!/usr/bin/env python3
"""Datasheet plots from the tables that the benches leave in their run folders."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def tuning(table, out, run):
    data = rows(table)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in data:
        points = sorted((float(key[3:]), float(value) / 1e9) for key, value in row.items() if key.startswith("vc_"))
        axes.plot(*zip(*points), marker="o", markersize=3, label=f"code {row['code']}")
    axes.axhspan(6.144, 6.400, color="0.9", zorder=0)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves at tt, {run}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.text(0.995, 0.005, "made by doc/plot.py", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out)


def lock(table, out, run):
    data = rows(table)
    t_us = [float(row["t_ref_s"]) * 1e6 for row in data]
    figure, (phase, control) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    phase.plot(t_us, [float(row["phase_error_ps"]) for row in data], marker=".", markersize=3)
    phase.set_ylabel("fb − ref (ps)")
    phase.grid(alpha=0.3)
    control.plot(t_us, [float(row["vc_v"]) * 1e3 for row in data], marker=".", markersize=3)
    control.set_ylabel("vc, 1 ns before ref (mV)")
    control.set_xlabel("time (µs)")
    control.grid(alpha=0.3)
    phase.set_title(f"Lock from a phase error: transistor PFD, pump and filter,\n"
                    f"oscillator and divider fitted at the corner ({run})", fontsize=8)
    figure.text(0.995, 0.005, "made by doc/plot.py", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out)


NOISE_CURVES = [  # column, legend, colour
    ("free_running", "free running", "0.6"),
    ("oscillator", "oscillator", "tab:blue"),
    ("pump", "pump", "tab:red"),
    ("edges", "edges", "tab:green"),
    ("resistor", "resistor R1", "tab:purple"),
    ("tuning", "tuning path", "tab:orange"),
    ("total", "total", "black"),
]


def phase_noise(table, out, run):
    data = rows(table)
    missing = [column for column, _, _ in NOISE_CURVES + [("f_hz", "", "")] if not data or column not in data[0]]
    if len(data) < 2 or missing:
        raise SystemExit(f"{table}: not a noise table (missing {', '.join(missing) or 'rows'})")
    f = [float(row["f_hz"]) for row in data]
    figure, axes = plt.subplots(figsize=(6.5, 4), dpi=100)
    for column, legend, colour in NOISE_CURVES:
        axes.semilogx(f, [float(row[column]) for row in data], color=colour, label=legend,
                      linewidth=1.6 if column == "total" else 1.0)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate ({run})", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.text(0.995, 0.005, "made by doc/plot.py", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["tuning", "lock", "noise"])
    parser.add_argument("table", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the table, named on the plot")
    arguments = parser.parse_args()
    {"tuning": tuning, "lock": lock, "noise": phase_noise}[arguments.kind](arguments.table, arguments.out, arguments.run)


if __name__ == "__main__":
    main()
