# Temperature drift and rail recovery

The band search picks a bank code and a pump trim once, at the temperature of the calibration, and
the loop must then hold lock while the die moves across the whole range. The pump must also bring
vc back from either rail, with the replica amplifier's offset of either sign, once the reference
returns to a reachable frequency. These two cases (SR-1 and SR-4 of the design review) are run
outside CI by `make drift` and `make recovery`, from `corners/drift.toml`. That configuration has
the same cells, extracted oscillator core and [spice] entries as `signoff/enklo.toml`, copies of
tt, slow and fast with the locked corners' settings, and four more corners:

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
| `make drift` | drift_fit at tt_cold, tt_hot and tt, then `benches/drift.py` on the three pairs | 2 (ENKLO_JOBS) | about 36 minutes |
| `make drift_process` | drift_fit at ss_cold, slow, fast and ff_hot, then drift.py on the two pairs | 2 | about 45 minutes |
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

All figures below are from the model fitted to ngspice runs of the extracted oscillator core
(build/extracted/vco_core_grouped.spice) with the schematics of every other block, by `make drift`
on commit 7fde9cd with the vco_core entry of `signoff/enklo.toml` added to `corners/drift.toml`.
The target took 2175 s of wall time and stopped after the pair of ends, because drift.py exits with
1 when a crossed run misses. The two pairs against the tt fit were then run by hand with the
Makefile's commands on the same three fits.

Each code's frequency at vpre_mid (0.576 V) on the three fits:

| code | −40 °C (MHz) | 27 °C (MHz) | 125 °C (MHz) | change, −40 to 125 °C | per kelvin |
|---|---|---|---|---|---|
| 0 | 6479.1 | 6462.3 | 6436.0 | −0.664 % | −40.2 ppm/K |
| 1 | 6392.9 | 6377.3 | 6352.2 | −0.636 % | −38.5 ppm/K |
| 2 | 6307.3 | 6293.5 | 6269.6 | −0.598 % | −36.2 ppm/K |
| 3 | 6227.8 | 6215.2 | 6192.3 | −0.571 % | −34.6 ppm/K |
| 4 | 6149.6 | 6138.1 | 6116.3 | −0.540 % | −32.7 ppm/K |
| 5 | 6075.6 | 6065.5 | 6044.7 | −0.508 % | −30.8 ppm/K |
| 6 | 6002.1 | 5993.2 | 5973.4 | −0.479 % | −29.1 ppm/K |
| 7 | 5933.6 | 5925.4 | 5906.6 | −0.455 % | −27.6 ppm/K |

Every band falls as the die warms, by 0.14 to 0.26 % from −40 to 27 °C and by 0.32 to 0.41 % from
27 to 125 °C. Over the whole range the drift is 0.46 to 0.66 %, more than the 0.4 % that the review
left for it. The tuning gain falls with temperature as well (147.4 to 501.9 MHz/V over the codes
and the window at −40 °C, 104.4 to 318.2 MHz/V at 125 °C), and the pump current moves by under 1 %.

The loop with the code and trim of the other end:

| calibrated at | run at | fref (MHz) | code | trim | vc at calibration (V) | vc at lock (V) | margin to the window (V) | locked | bandwidth (MHz) | phase margin (°) | met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| −40 °C | 125 °C | 192 | 4 | 15 | 0.5957 | 0.4466 | 0.147 | yes | 3.16 | 61.4 | yes |
| −40 °C | 125 °C | 200 | 1 | 13 | 0.5547 | 0.3834 | 0.083 | yes | 3.24 | 61.2 | yes |
| 125 °C | −40 °C | 192 | 4 | 18 | 0.4465 | 0.5956 | 0.254 | yes | 4.30 | 59.6 | yes |
| 125 °C | −40 °C | 200 | 0 | 27 | 0.7643 | 0.8663 | −0.016 | yes | 4.34 | 59.4 | no |

The run calibrated at 125 °C for 200 MHz misses. There the search takes code 0, whose band at
125 °C spans 6387.9 to 6511.0 MHz. At −40 °C the same code reaches down only to 6403.1 MHz at
vc_max, so the loop locks 16 mV above the window. The note on the extracted core's drift has the
comparison with the schematic. The other three runs lock in 0.44 to 0.53 µs with vc at least
83 mV inside the window. Calibrated and run at the same end, the bandwidth is 3.64 and
3.87 MHz at −40 °C and 3.73 and 3.82 MHz at 125 °C, with 59.9 to 61.1 ° of phase margin.

The pairs against the tt fit all meet:

| calibrated at | run at | fref (MHz) | code | trim | vc at lock (V) | margin to the window (V) | bandwidth (MHz) | phase margin (°) | met |
|---|---|---|---|---|---|---|---|---|---|
| 27 °C | 125 °C | 192 | 4 | 16 | 0.4466 | 0.147 | 3.35 | 61.0 | yes |
| 27 °C | 125 °C | 200 | 1 | 14 | 0.3834 | 0.083 | 3.46 | 60.8 | yes |
| 125 °C | 27 °C | 192 | 4 | 18 | 0.5524 | 0.252 | 3.98 | 60.2 | yes |
| 125 °C | 27 °C | 200 | 0 | 27 | 0.8322 | 0.018 | 4.16 | 59.7 | yes |
| −40 °C | 27 °C | 192 | 4 | 15 | 0.5524 | 0.252 | 3.38 | 61.5 | yes |
| −40 °C | 27 °C | 200 | 1 | 13 | 0.4999 | 0.200 | 3.64 | 61.0 | yes |
| 27 °C | −40 °C | 192 | 4 | 16 | 0.5956 | 0.254 | 3.86 | 60.7 | yes |
| 27 °C | −40 °C | 200 | 1 | 14 | 0.5547 | 0.255 | 4.13 | 60.0 | yes |

A calibration at 125 °C that cools to room temperature keeps only 18 mV at 200 MHz.

SR-1 is therefore missed at typical devices on the extracted core. The model holds no oscillator
noise or pump mismatch.

| fit | corner | tuning gain over codes and window (MHz/V) | pump at code 31 (µA) | R1 (kΩ) | C1 (pF) | C2 (pF) | cpu_s |
|---|---|---|---|---|---|---|---|
| drift_fit | tt_cold | 147.4 to 501.9 | 191.8 | 29.78 | 7.825 | 0.381 | 1832 |
| drift_fit | tt | 140.8 to 420.9 | 192.0 | 30.11 | 7.825 | 0.386 | 1161 |
| drift_fit | tt_hot | 104.4 to 318.2 | 190.6 | 30.81 | 7.828 | 0.394 | 1163 |

Slow and fast devices were crossed with temperature by `make -k drift_process` on the same tree
(2691 s of wall time), so that the other fits ran after one failed. It fitted slow, fast and ff_hot,
but refused the fit at ss_cold: "gain of code 0 is not negative between vc = 0.3 and 0.333243 V". At
ss_cold, which has slow_cold's settings, the extracted core does not oscillate at the bottom of the
window (18 mVppd at 0.30 V), so the fit read a tank that is not running. The note on the extracted
core's swing at slow and cold has the runs. The slow pair was therefore not run, and neither was the
recipe of the target. The fast pair was run by hand with the Makefile's command, and all four
crossed runs miss:

| calibrated at | run at | fref (MHz) | code | trim | vc at calibration (V) | vc at lock (V) | margin to the window (V) | locked | bandwidth (MHz) | phase margin (°) | met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast (−40 °C) | ff_hot (125 °C) | 192 | 6 | 12 | 0.5864 | 0.2475 | −0.053 | yes | 3.65 | 60.8 | no |
| fast (−40 °C) | ff_hot (125 °C) | 200 | 3 | 10 | 0.4948 | 0.1017 | −0.198 | yes | 3.09 | 61.1 | no |
| ff_hot (125 °C) | fast (−40 °C) | 192 | 5 | 19 | 0.4937 | 0.8652 | −0.015 | yes | 3.44 | 61.5 | no |
| ff_hot (125 °C) | fast (−40 °C) | 200 | 1 | 22 | 0.6547 | 1.028 | −0.178 | yes | 4.51 | 60.3 | no |

With fast devices at 1.26 V each code moves −1.34 to −1.61 % from −40 to 125 °C (−81 to
−98 ppm/K), more than twice the drift at typical devices. The model locks in every run, but only
on its tuning curves extended beyond the window, so the vc at lock shows the direction and size of
the miss and not an operating point of the oscillator. Calibrated and run at the same end, the fast
fits lock inside the window at 3.70 to 4.49 MHz and 59.8 to 61.3 ° of phase margin.

SR-1 is missed with fast devices as well, and was not run with slow devices.

| fit | corner | tuning gain over codes and window (MHz/V) | pump at code 31 (µA) | R1 (kΩ) | C1 (pF) | C2 (pF) | cpu_s |
|---|---|---|---|---|---|---|---|
| drift_fit | slow | 120.6 to 282.9 | 159.0 | 33.81 | 8.607 | 0.405 | 1946 |
| drift_fit | fast | 176.6 to 793.0 | 232.1 | 26.82 | 7.046 | 0.370 | 717 |
| drift_fit | ff_hot | 89.1 to 349.6 | 230.4 | 27.74 | 7.049 | 0.385 | 1240 |

The fit at ff_hot, which stopped on code 4's first step at 35b76ac, now runs all eight codes.

### Earlier runs

The first record, at commit 4357ff3, fitted the loop to the schematics of the RF-form 12 µm core.
There each code moved by only 0.05 to 0.19 % from −40 to 125 °C, the bands at 27 °C lay above both
ends, and all four crossed runs met (3.58 to 4.54 MHz, at least 56.2 ° of phase margin). The
oscillator has since moved to plain lv devices and been drawn and extracted. `make drift_process` on
35b76ac and e8d414a found no operating point at ss_cold, with the singular matrix in the fourth
feedback divide-by-2 of the note on the vco_bands operating point at slow and cold, and stopped on
code 4's first step at ff_hot (note on the fit at ff_hot).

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
451f3ff. The oscillator curves of these runs were fitted to the schematics of the RF-form core.
`make recovery` has not been run on fits of the extracted core.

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
