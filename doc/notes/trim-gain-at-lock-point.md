# Trim at the lock point

Trim counts the chosen bank code at vpre_lo and vpre_hi and sets the pump code from the secant gain
d between the two. The tuning curve is not straight, so the gain at the lock point can differ from d
by a factor of 0.6 to 1.2. Trim now also places the target frequency in sixteenths of the span
between the two counted frequencies, looks up the ratio of local to secant gain for that position
(GAIN_RATIO in rtl/enklo_pkg.sv, in 32nds) and sets the pump code to 32·TRIM / (d·ratio), rounded.

The position comes from the same two counts, with no extra window, so the lock time is unchanged.
It is one more than the largest k from 0 to 16 for which 16·n_lo·n_hi ≤ 8K·((16 − k)·n_hi + k·n_lo)
holds, and 0 where none does. The close-preset choice already made the same test at quarters. The
ratio goes into the divider's denominator, and the divider datapath is 46 bits wide in place of 40
to hold it.

The position search steps k from 0 to 16, one reference clock a step, with k·T·spread built up by
one adder and tested by one comparator. The ratio then goes through the shift-add multiplier that
already forms the product and the target, so the divisor comes from a register. Trim takes 30
more cycles of the reference clock, about 0.15 µs.

## Synthesis

A first form tested all 17 positions at once and put the ratio into a combinational divisor. Yosys
(read_slang, `synth -top enklo_logic`) did not finish its ABC mapping of that form within 15
minutes, against 2 s for the logic of c30b6e4 (4505 cells). Moving only the ratio into the
shift-add multiplier still did not map within 10 minutes, so the 17 parallel comparisons were the
larger part. The sequential form maps in under 3 s to 5338 cells, lints clean in Verilator and
Icarus, and gives the same pump code in every case of the logic tests (228 unit tests, and
`signoff sim signoff/enklo.toml logic_sim logic_reset`: 17 cases, 0 failures, 0 unknown outputs).
The loop_model runs in the table below were made with the first form. Their pump codes are the
same, and their lock times are about 0.15 µs shorter than the sequential form will give.

## What we saw

`signoff sim signoff/enklo.toml loop_model --corner slow` of commit c30b6e4 (model fitted to the
schematics at slow) gave a least phase margin of 54.59 ° against at least 55. The least margin was
at 195.79 MHz, bank 2, pump code 17 and vc 0.745 V, where the bandwidth was largest (4.512 MHz).
The nine references spanned 3.372 to 4.512 MHz.

## Cause

Every figure in this section comes from the model with the parameters of that slow run.

At a fixed lock point the margin depends on the bandwidth alone. At 195.79 MHz it peaks at 58.0 °
near 2.8 MHz and falls to 55 ° at about 4.38 MHz, so at slow every reference must land between 3.0
and 4.38 MHz, a ratio of 1.46. The parts that are common to every reference set that ceiling:

| part | at 195.79 MHz, code 17 |
|---|---|
| filter zero, R1·C1 = 195 ns | 0.82 MHz |
| filter pole, R1·C1·C2 / (C1 + C2) = 9.5 ns | 16.8 MHz |
| tuning lag (4.02 and 4.99 ns, share −0.38) | costs 8.5 °, 63.1 ° without it |
| feedback divider delay, 0.91 ns | costs 1.4 °, 56.0 ° without it |

The spread of the bandwidth after trim decides whether a reference crosses the ceiling, and it is
mostly the trim's own error:

- The gain at the lock point was 0.914 to 1.203 of the secant over the nine lock points, a ratio of
  1.32 by itself. The curve steepens from vpre_lo upwards, so lock points near the top of a band got
  the widest loops.
- A count is exact to one, and the spread n_hi − n_lo is only 22 to 26 counts at slow, so d moves by
  about 4 % for one count at either preset. Neighbouring references got codes 16 and 18 for this
  reason.
- Rounding the code adds up to ±3 % at codes 16 to 18.

A sweep of 33 references from 192 to 200 MHz on the same parameters, with the RTL around the model
(benches/dev/pm_sweep.py), gave 2.838 to 4.515 MHz and 54.58 °. At 192.5 MHz the lock point lies
at 0.373 V, just above vpre_lo of code 4, where the gain is 0.76 of the secant, and the loop
ran at 2.84 MHz, below the 3 MHz limit of bandwidth_low. The nine references of the bench do not
include such a point. Lowering TRIM_RESET alone cannot meet both limits, since the sweep's spread of
1.59 is wider than the 1.46 the margin allows.

## Ratio table

benches/dev/pm_ratio.py gives the local over secant gain of all eight bank codes over each
position, from the fitted tuning tables. The entries are the geometric middle of the slow and tt
ranges, rounded to 32nds. Position 8 is 32, so TRIM keeps its value of 398.

| position | x, part of the span from vpre_lo | slow | tt | fast | entry (32nds) |
|---|---|---|---|---|---|
| 0 | −0.11 to 0 | 0.43 to 0.71 | 0.42 to 0.76 | 0.53 to 0.86 | 18 |
| 1 | 0 to 0.06 | 0.58 to 0.78 | 0.61 to 0.83 | 0.73 to 0.93 | 22 |
| 2 | 0.06 to 0.13 | 0.74 to 0.85 | 0.79 to 0.90 | 0.88 to 0.98 | 26 |
| 3 | 0.13 to 0.19 | 0.82 to 0.91 | 0.88 to 0.97 | 0.97 to 1.04 | 29 |
| 4 | 0.19 to 0.25 | 0.87 to 0.96 | 0.93 to 1.02 | 1.00 to 1.08 | 30 |
| 5 | 0.25 to 0.31 | 0.91 to 0.98 | 0.96 to 1.04 | 1.02 to 1.09 | 31 |
| 6 | 0.31 to 0.38 | 0.94 to 0.99 | 0.98 to 1.04 | 1.03 to 1.09 | 32 |
| 7 | 0.38 to 0.44 | 0.96 to 0.99 | 0.99 to 1.03 | 1.02 to 1.09 | 32 |
| 8 | 0.44 to 0.50 | 0.99 to 1.04 | 0.99 to 1.02 | 1.00 to 1.06 | 32 |
| 9 | 0.50 to 0.56 | 1.03 to 1.08 | 1.02 to 1.06 | 1.00 to 1.08 | 34 |
| 10 | 0.56 to 0.63 | 1.06 to 1.12 | 1.05 to 1.09 | 1.05 to 1.12 | 35 |
| 11 | 0.63 to 0.69 | 1.10 to 1.15 | 1.07 to 1.10 | 1.08 to 1.13 | 36 |
| 12 | 0.69 to 0.75 | 1.12 to 1.17 | 1.09 to 1.11 | 1.07 to 1.13 | 36 |
| 13 | 0.75 to 0.81 | 1.15 to 1.19 | 1.10 to 1.11 | 1.04 to 1.11 | 37 |
| 14 | 0.81 to 0.88 | 1.16 to 1.21 | 1.09 to 1.11 | 0.97 to 1.06 | 37 |
| 15 | 0.88 to 0.94 | 1.18 to 1.22 | 1.07 to 1.11 | 0.84 to 0.99 | 37 |
| 16 | 0.94 to 1 | 1.19 to 1.23 | 1.05 to 1.09 | 0.60 to 0.88 | 36 |
| 17 | 1 to 1.11 | 1.19 to 1.32 | 1.02 to 1.07 | 0.48 to 0.73 | 37 |

Fast leaves the other two corners above position 13, where its curve flattens towards vc_max. It
was left out of the middle on purpose. Its bands overlap more, so its lock points from 192 to
200 MHz lie between x = 0.23 and 0.81, and its margin stays between 55.8 and 56.6 ° from 3.3 to
5.1 MHz.
The lock points at slow reach x = 0.06 to 0.97. The parameters for tt and fast come from loop_model
runs of commit c30b6e4 at those corners, listed below.

## Runs

The sweeps run benches/dev/pm_sweep.py, 33 references from 192 to 200 MHz, with the RTL in Icarus
around the model fitted at that corner. Their figures come from the model.

| run | commit | corner | bandwidth (MHz) | least margin (°) | lock time (µs) |
|---|---|---|---|---|---|
| sweep, secant trim | c30b6e4 | slow | 2.838 to 4.515 | 54.58 | 16.12 |
| sweep, secant trim | c30b6e4 | tt | 3.542 to 4.429 | 56.09 | 16.12 |
| sweep, secant trim | c30b6e4 | fast | 3.981 to 4.586 | 56.39 | 16.17 |
| sweep, trim at the lock point | 8c9fbfa | slow | 3.421 to 4.073 | 55.89 | 16.11 |
| sweep, trim at the lock point | 8c9fbfa | tt | 3.567 to 4.319 | 56.29 | 16.11 |
| sweep, trim at the lock point | 8c9fbfa | fast | 3.711 to 4.550 | 56.41 | 16.17 |

The sign-off bench runs are below. Each fits the model to the schematics at its corner and runs
the RTL around it at nine references.

| command | commit | corner | bandwidth (MHz) | least margin (°) | lock time (µs) | jitter (ps, estimate) | cpu_s |
|---|---|---|---|---|---|---|---|
| `signoff sim signoff/enklo.toml loop_model` | c30b6e4 | slow | 3.372 to 4.512 | 54.59 | 16.12 | 0.70 | 912 |
| same | c30b6e4 | tt | 3.635 to 4.215 | 56.46 | 16.09 | 0.48 | not kept |
| same | c30b6e4 | fast | 3.942 to 4.584 | 56.39 | 16.17 | 0.38 | not kept |
| same | 8c9fbfa | slow | 3.538 to 4.037 | 55.99 | 16.11 | 0.72 | 864 |
| same | 8c9fbfa | tt | 3.529 to 3.983 | 56.79 | 16.11 | 0.50 | 1025 |
| same | 8c9fbfa | fast | 3.576 to 4.220 | 56.33 | 16.17 | 0.38 | 1118 |

Every loop row of loop_model is now met at the three corners. The fits of the new runs are the
same as those of c30b6e4 at each corner, since only the logic changed. At slow the least margin is
55.99 ° at 195.79 MHz (code 15, 4.037 MHz), and 63.64 ° with the tuning input taken as static. The
phase noise row (a stretch at tt) is unchanged at −102.0 dBc/Hz. Lock time is set by the windows
and moved by under 0.03 us.

## Other repairs considered

- TRIM_RESET alone, ruled out above.
- A filter change, not made, since it needs the closed-loop transistor runs again. On the slow
  parameters at 195.79 MHz and code 17, C1 at 1.25 times its value (6.5 pF drawn in place of 5.2 pF, about
  870 um² more cmim) raises
  the margin from 54.59 to 56.42 °. C2 cannot go down by much, because 0.24 of its 0.29 pF is the
  load on vc and only 50 fF is drawn.
- A third trim window at vpre_mid would measure the curvature, but it adds about 3.5 us to a lock
  time of 16.1 us against 20.

## Running the sweep and ratio scripts

Both scripts read the params.json that a loop_model run leaves in its corner folder, and neither
runs ngspice. pm_sweep.py needs Icarus and the packages of requirements.txt (cocotb). Both find
the model from their own path, so they can be started from any folder, and take their paths
relative to the current folder. From the repository root:

```
export PDK_ROOT=/opt/pdk
make netlist
signoff sim signoff/enklo.toml loop_model --corner slow,tt,fast
python3 benches/dev/pm_sweep.py build/signoff/enklo.sim.loop_model/spec/loop_model/slow/params.json \
    build/dev/pm_sweep/slow --points 33
python3 benches/dev/pm_ratio.py build/signoff/enklo.sim.loop_model/spec/loop_model/{slow,tt,fast}/params.json
```

pm_sweep.py runs one Icarus lock run for each reference, two at a time (`--jobs`), in its second
argument's folder, and takes `--refs` in MHz in place of the even spread of `--points`. It prints
one line per reference with the bank and pump codes, vc, the lock time, the bandwidth and the
margin, then a `summary:` line with the bandwidth range, the least margin, the longest lock and
the failed count. pm_ratio.py prints, for each position, the range of the ratio in every parameter
set given and, in the last column, the geometric middle over all of them in 32nds. The ratio
table's entries take that middle over the slow and tt sets only, so that column comes from a run
with those two. On commit 4b67ce4 both scripts were run on tests/cases/loop_typical.json only
(pm_sweep.py at 196 MHz, 2.5 s). The fitted sets and the tables were not rerun.
