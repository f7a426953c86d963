# Loop margin on the settled table and the whole loop delay

The loop rows were met in the model with half a degree to spare at slow, and the design review of
the model landing found three effects that the model left out (LR-16 to LR-18). With those in, the
loop was resized for at least 58° at every corner and both ends of the range. Every figure here
comes from the loop model fitted to schematic runs, unless it says otherwise.

## Before

The clean-clone CI run of 0d6cb3a (stepped table, divider delay only, C1 5.2 pF, TRIM_RESET 398,
the gain-ratio table of the old core):

| corner | least margin (°) | bandwidth (MHz) |
|---|---|---|
| tt | 56.01 | 3.486 to 4.254 |
| slow | 54.95 | 3.515 to 4.207 |
| fast | 55.30 | 3.42 to 5.19 |

## What moved the margin

On the parameters of that CI run, at one lock point each (code 2, vpre_mid, 196 MHz):

- The PFD and pump delay (509, 722 and 366 ps) costs 360·fc·delay: 0.65 to 1.2° at 3.5 to 4.7 MHz
  (note on the PFD and pump in the loop's delay).
- The tuning lag costs 5 to 7°: at tt the margin at 4 MHz is 55.7° with it and 62.5° without.
- With the settled table (note on the oscillator table from settled holds), the first loop_model
  run at tt on the 5.2 pF filter, with the pump delay in, gave a least margin of 55.43° over
  3.369 to 4.147 MHz (a hand run of the working tree before 5601c9d, with 10 ns points; it
  cannot be rerun from main).

## Sizing

| change | tt, margin at 3.5 / 4.0 MHz (°) |
|---|---|
| as built | 56.2 / 55.7 |
| C1 1.5 times | 61.3 / 60.1 |
| C1 1.75 times | 62.7 / 61.4 |
| C1 2 times | 63.8 / 62.3 |
| tuning lag halved | 59.2 / 59.1 |

These come from the model with the settled parameters of the first tt run above. A faster tuning
path would gain as much as C1 at 1.5 times, but it moves the bands and the secondary's stability;
hand runs with R3 and R4 shortened showed that the tuning diode's own node is half of the lag. So
C1 went from one cmim of 58.8 µm to one of 72 µm (7.8 pF, 1730 µm² more). R1 stays, and the zero
moves from 1.0 to 0.68 MHz. The larger C1 lengthens the settling after a release (0.41 to 0.73 µs
in loop_tran at tt) and the preset's settling, which was not measured again.

The settled tables are straighter than the stepped ones: the local over secant gain runs 0.92 to
1.08 inside the span at the three corners, against 0.6 to 1.3 before. benches/gain_ratio.py rebuilt
trim's table from the three corners' settled tables (entries 19 to 34 in 32nds). On the fitted
parameters, with the trim rule of model/trim.py over 33 references from 192 to 200 MHz, TRIM_RESET
at 368 gave:

| TRIM_RESET | tt (MHz, °) | slow (MHz, °) | fast (MHz, °) |
|---|---|---|---|
| 360 | 3.28 to 3.68, 60.85 | 3.14 to 3.64, 58.93 | 3.55 to 3.93, 61.24 |
| 368 | 3.43 to 3.75, 60.68 | 3.20 to 3.68, 58.79 | 3.59 to 3.96, 61.20 |
| 398 | 3.63 to 3.84, 60.46 | 3.58 to 3.97, 57.65 | 3.88 to 4.18, 60.90 |

At slow the margin falls below 58° above about 3.9 MHz, so the loop is centred lower.

## After

`ENKLO_JOBS=2 signoff sim signoff/enklo.toml loop_model --corner C` of commit d88a803, with the
table and TRIM_RESET above (hand runs on a loaded machine, 25 ns guard hold, 27 ns long points):

| corner | least margin (°) | bandwidth (MHz) | lock time (µs) | jitter (ps, estimate) | cpu_s |
|---|---|---|---|---|---|
| tt | 60.51 | 3.336 to 3.823 | 16.31 | 0.488 | 1124 |
| slow | 58.57 | 3.141 to 3.738 | 16.45 | 0.736 | 1345 |
| fast | 61.01 | 3.644 to 4.101 | 16.15 | 0.362 | 1777 |

The clean-clone CI run of 751d80c (20 ns guard hold, 22 ns long points, loop_tran's window ends
from the common mode) gave:

| corner | least margin (°) | bandwidth (MHz) | lock time (µs) | jitter (ps, estimate) | cpu_s |
|---|---|---|---|---|---|
| tt | 60.50 | 3.337 to 3.821 | 16.31 | 0.488 | 1090 |
| slow | 58.24 | 3.139 to 3.726 | 16.45 | 0.739 | 1242 |
| fast | 61.02 | 3.643 to 4.100 | 16.15 | 0.362 | 1730 |

The least margin is 58.24° at slow, 196.07 MHz, code 2, pump code 13, 3.73 MHz, so it keeps 3.2°
above the specification's 55°. With the tuning taken as static it would be 66.3°. In the same
run loop_tran met every lock row at every corner, and its settling run agreed with the model
within 3.72 % on the settling time and 5.09 % on the peak phase error.

The clean-clone CI run of 2bd2318, with the presets held by their measured settling and the
ladder at 50 µA (note on presets that settle through the bias ladder) and the tuning path's noise
in the jitter (note on the tuning path's noise), gave:

| corner | least margin (°) | bandwidth (MHz) | lock time (µs) | jitter (ps, estimate) | cpu_s |
|---|---|---|---|---|---|
| tt | 60.69 | 3.333 to 3.743 | 16.28 | 0.994 | 839 |
| slow | 58.41 | 3.359 to 3.684 | 16.38 | 1.403 | 1040 |
| fast | 61.25 | 3.642 to 3.924 | 16.14 | 0.672 | 1313 |

The least margin is 58.41° at slow, 200 MHz, code 1, 3.68 MHz.
