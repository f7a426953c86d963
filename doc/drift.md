# Temperature drift and rail recovery

The band search picks a bank code and a pump trim once, at the temperature of the calibration, and
the loop must then hold lock while the die moves across the whole range. The pump must also bring
vc back from either rail, with the replica amplifier's offset of either sign, once the reference
returns to a reachable frequency. These two cases (SR-1 and SR-4 of the design review) are run
outside CI by `make drift` and `make recovery`, from `corners/drift.toml`. That configuration has
the same cells and [spice] entries as `signoff/enklo.toml`, copies of tt, slow and fast with the
locked corners' settings, and four more corners:

| corner | process | vdd (V) | temp (°C) | res, cap, hbt | pairs with |
|---|---|---|---|---|---|
| tt_cold | tt | 1.2 | −40 | typical | tt_hot, tt |
| tt_hot | tt | 1.2 | 125 | typical | tt_cold, tt |
| ss_cold | ss | 1.14 | −40 | wcs | slow |
| ff_hot | ff | 1.26 | 125 | bcs | fast |

No limit is held there, so the targets print their figures and judge them themselves.

## Running

| target | runs | ngspice processes | time |
|---|---|---|---|
| `make drift` | drift_fit at tt_cold, tt_hot and tt, then `benches/drift.py` on the three pairs | 2 (ENKLO_JOBS) | about 40 minutes |
| `make drift_process` | drift_fit at ss_cold, slow, fast and ff_hot, then drift.py on the two pairs | 2 | about 50 minutes |
| `make recovery` | drift_fit, then recovery, at each of RECOVERY_CORNERS (tt unless set) | 2 | about 25 minutes a corner |

Every log is kept in `build/drift/`, and the fits are copied there as `params_CORNER.json`. A fit
that is already there is not run again.

drift_fit measures the blocks as loop_model does (`loop_blocks`), with one change: each code's
stepped run starts at vpre_mid and steps to every control point, so that vc_min is not taken from
the start-up window. The note on the loop model's start-up point gives the reason.

## Temperature drift (SR-1)

`benches/drift.py` runs the logic around the loop model (as loop_model's lock runs do) on one fit
at 192 and 200 MHz, takes the bank code, trim and vc at lock, and runs the model of the other fit
for 4000 reference cycles from that vc with the same code and trim. A run is met when the logic's
lock count is reached (64 comparisons in a row inside ±200 ps, not lost at more than 4 errors in
16) and the final vc lies inside the control window (0.30 to 0.85 V). The bandwidth and phase
margin come from the sampled open loop at the final vc, and are judged against the specification's
3 to 5 MHz and 55 °.

All figures below are from the model fitted to schematic runs, at commit 4357ff3
(`make drift`).

Each code's frequency at vpre_mid (0.576 V) on the two fits:

| code | −40 °C (MHz) | 125 °C (MHz) | change | per kelvin |
|---|---|---|---|---|
| 0 | 6535.4 | 6531.9 | −0.054 % | −3.3 ppm/K |
| 1 | 6433.8 | 6428.4 | −0.084 % | −5.1 ppm/K |
| 2 | 6332.2 | 6325.9 | −0.100 % | −6.0 ppm/K |
| 3 | 6239.0 | 6230.9 | −0.129 % | −7.8 ppm/K |
| 4 | 6147.5 | 6138.4 | −0.147 % | −8.9 ppm/K |
| 5 | 6060.6 | 6050.9 | −0.160 % | −9.7 ppm/K |
| 6 | 5974.2 | 5963.9 | −0.173 % | −10.5 ppm/K |
| 7 | 5894.2 | 5883.1 | −0.189 % | −11.4 ppm/K |

The worst drift between the two ends is 0.19 %, under half of the 0.4 % that the review left for
it. The tuning gain falls with temperature (97.7 to 273 MHz/V over the codes and the window at 125 °C,
against 109.9 to 319.8 MHz/V at −40 °C), and the pump current moves by under 1 %.

The loop with the code and trim of the other end:

| calibrated at | run at | fref (MHz) | code | trim | vc at calibration (V) | vc at lock (V) | margin to the window (V) | locked | bandwidth (MHz) | phase margin (°) | met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| −40 °C | 125 °C | 192 | 4 | 17 | 0.5899 | 0.5514 | 0.251 | yes | 3.58 | 56.7 | yes |
| −40 °C | 125 °C | 200 | 1 | 15 | 0.6849 | 0.6828 | 0.167 | yes | 3.69 | 56.6 | yes |
| 125 °C | −40 °C | 192 | 4 | 20 | 0.5514 | 0.5899 | 0.260 | yes | 4.40 | 56.4 | yes |
| 125 °C | −40 °C | 200 | 1 | 16 | 0.6828 | 0.6849 | 0.165 | yes | 4.54 | 56.2 | yes |

The calibration picks the same code at both ends, and only the trim moves (17 against 20 at
192 MHz, 15 against 16 at 200 MHz), because the gain at the lock point falls with temperature. The
loop locks within the logic's 64 cycles in every run. For comparison, calibrated and run at the
same end the bandwidth is 3.81 and 4.28 MHz at −40 °C and 4.14 and 3.91 MHz at 125 °C, with 56.0
to 57.2 ° of phase margin.

The fit at tt (27 °C) puts every band above both ends, by 0.09 to 0.17 % against −40 °C and 0.22
to 0.28 % against 125 °C, so the largest change in service is from a calibration at room
temperature to 125 °C (−22.8 to −28.8 ppm/K over those 98 K). That is still under the 0.4 % left by
the review. `make drift` also runs each end against the tt fit:

| calibrated at | run at | fref (MHz) | code | trim | vc at lock (V) | margin to the window (V) | bandwidth (MHz) | phase margin (°) | met |
|---|---|---|---|---|---|---|---|---|---|
| 27 °C | 125 °C | 192 | 4 | 17 | 0.5514 | 0.251 | 3.58 | 56.7 | yes |
| 27 °C | 125 °C | 200 | 1 | 16 | 0.6828 | 0.167 | 3.91 | 56.3 | yes |
| 125 °C | 27 °C | 192 | 4 | 20 | 0.6191 | 0.231 | 4.46 | 56.1 | yes |
| 125 °C | 27 °C | 200 | 1 | 16 | 0.7207 | 0.129 | 4.38 | 56.2 | yes |
| −40 °C | 27 °C | 192 | 4 | 17 | 0.6191 | 0.231 | 3.86 | 56.9 | yes |
| −40 °C | 27 °C | 200 | 1 | 15 | 0.7207 | 0.129 | 4.13 | 56.6 | yes |
| 27 °C | −40 °C | 192 | 4 | 17 | 0.5899 | 0.260 | 3.81 | 57.2 | yes |
| 27 °C | −40 °C | 200 | 1 | 16 | 0.6849 | 0.165 | 4.54 | 56.2 | yes |

The tt fit was made by `make recovery` at commit c2b0628 (the bench files as in 4357ff3), and
drift.py of 4357ff3 was run on the pairs by hand. `make drift` runs the same pairs since db1f9a5.

SR-1 is met at typical devices and supply. The model holds no oscillator noise or pump mismatch.

Slow and fast devices were not crossed with temperature. `make drift_process` fitted slow and fast
(which recovery also uses), but its fits at the other end failed before a model could be made:

- ss_cold (ss, 1.14 V, −40 °C) has no operating point for the nodesets, with the same singular
  matrix in the fourth feedback divide-by-2 as vco_bands at slow_cold (note on the vco_bands
  operating point at slow and cold).
- ff_hot (ff, 1.26 V, 125 °C) ran seven of the eight codes, and code 4's stepped run stopped at its
  first transient step with "timestep too small", at node bank2 (note on the fit at ff_hot).

Both fits ran at commit 35b76ac (bench files as in 4357ff3).

| fit | corner | tuning gain over codes and window (MHz/V) | pump at code 31 (µA) | R1 (kΩ) | C1 (pF) | C2 (pF) | cpu_s |
|---|---|---|---|---|---|---|---|
| drift_fit | tt_cold | 109.9 to 319.8 | 191.8 | 29.80 | 5.233 | 0.271 | 1081 |
| drift_fit | tt | 114.4 to 307.6 | 192.0 | 30.15 | 5.233 | 0.275 | 901 |
| drift_fit | tt_hot | 97.7 to 273.0 | 190.6 | 30.89 | 5.232 | 0.281 | 758 |
| drift_fit | slow | 19.1 to 392.8 | 159.0 | 33.86 | 5.753 | 0.294 | 727 |
| drift_fit | fast | 82.7 to 329.6 | 232.1 | 26.85 | 4.713 | 0.258 | 1193 |

The slow and fast fits ran at commit e8d414a (bench files as in 4357ff3) for the recovery runs.
Note that at slow the gain of code 5 falls to 19.1 MHz/V at vc_min, the flattest point of any fit.
It was not looked into further here.

## Recovery from each rail (SR-4)

The recovery bench (`benches/recovery.py`) is loop_tran's settling run: refbuf, fbbuf, PFD, pump,
filter and bias as transistors, with the oscillator and divider as a phase integrator on the fitted
tuning curve. It differs from loop_tran's deck in four points.

- vc and the filter's inner node start at the rail (0 V or vdd), with no preset, and the loop
  closes at 1 ns.
- The pump is a copy of the cp cell, written by the bench into its own deck, with a source in
  series with the replica amplifier's sense input (between node sense and the gates of both
  sense-side input devices). With +10 mV the replica node settles 10 mV above the sensed vc. The
  product's netlist is not changed.
- The oscillator is drift_fit's curve of the calibrated code at the same corner, a polynomial
  inside the window and the curve's end slopes beyond it, out to the rails. The polynomial is of
  degree 4 at tt and slow and of degree 6 at fast, where degree 4 missed a code's curve by 0.02 %.
  The tank's frequency at the rails is therefore an estimate, and only its direction and rough
  size matter here.
- The divider's delay is the fit's delay to the PFD pin, so fbbuf's own delay is counted twice.

10 mV is used for the offset. From the kit's mismatch figures (3.9 mV·µm for lv NMOS and 2.2 mV·µm
for lv PMOS threshold) the replica amplifier's input pairs have 3 σ of 7.4 mV (NMOS, 10/0.5 µm) and
2.9 mV (PMOS, 20/0.5 µm), so 10 mV leaves room for the folded load's share.

The start at 0 V takes the lowest reference (192 MHz), where the fast oscillator is furthest from
its target, and the start at vdd the highest (200 MHz). Code and trim come from the logic around
the model on the same fit. The run lasts 1.6 times the model's recovery (at least 1 µs) plus 40
cycles. The lock criterion is loop_tran's: over the last 30 cycles the phase offset within 60 ps
and its spread within 5 ps, and vc within the window with under 2 mV of drift. The recovery time is
taken from the release to the first reference edge after which every comparison stays within the
PFD's ±200 ps.

Figures from the schematics (pump, PFD, buffers, filter, bias) with the fitted oscillator, by
`make recovery`: tt at commit c2b0628 and slow at e8d414a (bench files as in 4357ff3), fast at
451f3ff.

| corner | start | fref (MHz) | code | trim | offset (mV) | locked | recovery (µs) | vc in window after (µs) | model recovery (µs) | vc at lock (V) | phase offset (ps) | least sensed vc (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 V | 192 | 4 | 17 | +10 | yes | 0.324 | 0.078 | 0.281 | 0.6187 | 8.69 | 0.246 |
| tt | 0 V | 192 | 4 | 17 | −10 | yes | 0.329 | 0.078 | 0.281 | 0.6186 | 7.85 | 0.246 |
| tt | vdd | 200 | 1 | 16 | +10 | yes | 0.251 | 0.110 | 0.240 | 0.7220 | 12.40 | 0.130 |
| tt | vdd | 200 | 1 | 16 | −10 | yes | 0.251 | 0.100 | 0.240 | 0.7220 | 10.66 | 0.148 |
| slow | 0 V | 192 | 4 | 18 | +10 | yes | 0.397 | 0.172 | 0.339 | 0.4484 | 6.82 | 0.233 |
| slow | 0 V | 192 | 4 | 18 | −10 | yes | 0.402 | 0.172 | 0.339 | 0.4484 | 4.87 | 0.233 |
| slow | vdd | 200 | 1 | 16 | +10 | yes | 0.276 | 0.105 | 0.290 | 0.6652 | 11.36 | 0.094 |
| slow | vdd | 200 | 1 | 16 | −10 | yes | 0.271 | 0.095 | 0.290 | 0.6653 | 10.18 | 0.124 |
| fast | 0 V | 192 | 4 | 15 | +10 | yes | 0.277 | 0.078 | 0.224 | 0.5457 | 7.90 | 0.259 |
| fast | 0 V | 192 | 4 | 15 | −10 | yes | 0.277 | 0.078 | 0.224 | 0.5457 | 6.52 | 0.259 |
| fast | vdd | 200 | 1 | 13 | +10 | yes | 0.296 | 0.110 | 0.250 | 0.5516 | 9.21 | 0.059 |
| fast | vdd | 200 | 1 | 13 | −10 | yes | 0.291 | 0.105 | 0.250 | 0.5519 | 7.84 | 0.083 |

The recovery bench used 1194 s of CPU (744 s wall) at tt, 1311 s (711 s wall) at slow and 1277 s
(655 s wall) at fast, for the four runs and the two logic calibrations. Every one of the twelve
runs locks, with either sign of offset, and the offset moves the recovery time by under 2 %.

From 0 V the clamp holds the sensed node at 0.233 to 0.259 V over the three corners, so the source
keeps its current and vc enters the window within 78 to 172 ns with either sign of offset. From
vdd the phase error grows to 1.8 to 2.3 ns before the oscillator catches up, and during those long
UP pulses vc falls below the filter's inner node by the drop across R1. At tt vc itself reaches
0.07 V for a few ns at about 140 ns, and the sensed node 0.13 V (0.06 V at fast), while vc sampled
1 ns ahead of each reference edge (pump idle) stays at or above 0.336 V at tt, 0.295 V at fast and
0.248 V at slow, the last two briefly below the window. The loop recovers from that as well.

SR-4 is met at tt, slow and fast for the pump as drawn, with its sense clamp. The runs hold the
reference fixed from the release, and the logic's own reaction to a loss of lock is not part of
them.
