# Loop margin on the extracted core

On the extracted core the least phase margin fell to 56.88° at slow (clean-clone CI run of
c4ca703), 1.9° over the row and under the 3° of design margin in the note on the loop margin. It
sat at 192.32 MHz on code 2 near vpre_hi, with the pump at its top code 31 and the crossover at
4.22 MHz. At slow the curve is flatter near vpre_hi than at the other corners, so trim's table
(0.72 to 0.81 of the secant there) reads slow's gain low and the pump runs high.

Figures come from the loop model fitted at each corner, and the lock points from the logic's RTL
around it, as in loop_model.

## Attempt 1: a larger C1

C1 sets the zero. On the parameters of the c4ca703 run with only C1 scaled, the least margin at slow
went to 57.67, 58.27, 58.87 and 59.41° for 1.15, 1.3, 1.5 and 1.75 times C1, with the lock time and
the bandwidth unchanged to within 0.05 µs and 0.04 MHz. We took 1.5 times: C1 drawn as one cmim of
72 by 108 µm (11.7 pF, zero at 0.45 MHz, 2592 µm² more).

| run | slow, least margin | slow, bandwidth (MHz) | slow, lock time (µs) |
|---|---|---|---|
| c4ca703, CI | 56.88° | 3.080 to 4.216 | 16.04 |
| `signoff sim` loop_model at slow, 7fde9cd with the larger C1 | 59.81° | 3.094 to 4.056 | 15.99 |

The preset now settles in 0.466 µs at slow against the bias timer's 1.3 µs, a margin of 0.834 µs.

## Attempt 2: the trim table where each corner can lock

With the bands re-centred (note on the band margin on settled ends), the lock points at slow moved,
and loop_model at slow on the tree of f3ea885 gave 57.84° at 196.57 MHz, code 1 near vpre_hi, the
pump again at code 31 and the crossover at 4.48 MHz.

Variants of the package were judged by rerunning the lock search of the RTL around the three fits
of that tree (scratch copies of the package):

| variant | tt (MHz, °) | slow (MHz, °) | fast (MHz, °) |
|---|---|---|---|
| as fitted | 3.589 to 3.925, 63.31 | 3.318 to 4.481, 57.84 | 3.547 to 4.319, 63.99 |
| TRIM_RESET 390 | 3.533 to 3.736, 63.92 | 3.165 to 4.481, 57.84 | 3.547 to 4.319, 63.99 |
| TRIM_RESET 380 | 3.361 to 3.736, 63.92 | 3.165 to 4.356, 58.43 | 3.293 to 4.319, 63.99 |
| entries 12 to 17 one higher | 3.589 to 3.874, 63.48 | 3.318 to 4.356, 58.43 | 3.547 to 4.319, 63.99 |
| entries 14 to 17 two higher | 3.544 to 3.908, 63.37 | 3.318 to 4.228, 59.02 | 3.547 to 4.319, 63.99 |

A lower TRIM_RESET does not reach the worst point, since its pump is already at the top code. The
table is the lever. At fast the band search never puts the lock point near either preset, because
fast's bands overlap by 178 % of a step, so fast's steeper curve there only pulls the entries down
for a corner that never uses them.

benches/gain_ratio.py now follows the band search (the SAR over codes at vpre_mid, then the code
whose window end lies farther from the target) for 161 targets over the reference range at each
corner, and counts a corner's ratios at a position only where that corner can lock, with one
position of guard on either side. Fast then drops out of positions 0 to 2, 16 and 17, and tt out of
0 and 17. The regenerated table changes entries 0 to 2 (44, 41, 41 to 41, 38, 38) and 16 and 17
(23, 21 to 24, 23), and gives the last row of the table above.

`signoff sim` runs of loop_model on 0a716a0:

| corner | bandwidth (MHz) | least margin | lock time, longest (µs) |
|---|---|---|---|
| tt | 3.589 to 3.925 | 63.31° | 16.17 |
| slow | 3.318 to 4.228 | 59.02° | 16.01 |
| fast | 3.547 to 4.319 | 63.99° | 15.94 |

The least margin keeps 4.0° over the row, and we take phase_margin_slow off the open items. The
bandwidth keeps 0.32 MHz over its lower row at slow.
