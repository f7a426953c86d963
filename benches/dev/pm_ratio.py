#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from model import LoopParams  # noqa: E402

STEPS = 16


def main():
    """Local over secant gain of every bank code, per sixteenth of the span from vpre_lo to vpre_hi."""
    sets = [LoopParams.load(path) for path in sys.argv[1:]]
    edges = [-1 / 9] + [k / STEPS for k in range(STEPS + 1)] + [1 + 1 / 9]
    print("position  x from  to      " + "  ".join(f"{p.corner:>17}" for p in sets) + "   all, 32nds")
    for position in range(len(edges) - 1):
        start, stop = edges[position], edges[position + 1]
        cells, every = [], []
        for p in sets:
            low, _, high = p.vpre
            ratios = []
            for code in range(8):
                f_low, f_high = p.frequency(code, low), p.frequency(code, high)
                secant = (f_low - f_high) / (high - low)
                for x in np.linspace(start, stop, 9):
                    vc = p.vc_for(code, f_low - x * (f_low - f_high))
                    ratios.append(abs(p.kvco(code, vc)) / secant)
            every += ratios
            cells.append(f"{min(ratios):.3f} to {max(ratios):.3f}")
        middle = math.sqrt(min(every) * max(every))
        print(f"{position:8d} {start:6.3f} {stop:6.3f}  " + "  ".join(cells) + f"   {32 * middle:.1f}")


if __name__ == "__main__":
    main()
