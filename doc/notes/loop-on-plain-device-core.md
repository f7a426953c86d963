# The loop on the plain-device core

The design review expected the oscillator's gain to fall to about half on plain devices (LR-27),
which would have needed about twice the pump current. The redesigned tuning path keeps the gain
instead, so the pump's range, its unit and the filter's R1 and C1 stand. What changed is the
shape of the tuning curve, the vc load and the tuning lag, and the loop was refitted for those.
Every figure here comes from the loop model fitted to schematic runs.

## What moved

| figure | RF-form core, CI run of 2bd2318 | plain-device core, loop_model runs below |
|---|---|---|
| gain over the measured codes and vc, tt (MHz/V) | 165 to 312 | 142 to 367 |
| gain, slow and fast (MHz/V) | 205 to 379, 135 to 300 | 72 to 283, 174 to 562 |
| C2 with the vc load, tt (pF) | 0.288 | 0.361 |
| tuning lag, fast and slow time constants at tt (ns) | 1.4 to 2.6, 3.6 to 5.6 | 1.10, 1.89 |

- The vc load grew by about 70 fF, because the V to I's input devices are twice as wide. That
  lowers the filter's upper pole and costs about 1° of margin.
- R3 and R4, which bias the transconductor gates from vt, were halved to about 2.5 kOhm. That
  moves the gates' pole from about 4 to 2.5 ns with the same tuning range and kick ratio (scratch
  deck of the note on the secondary damped by design), and the tuning lag now costs about 2° of
  margin instead of 5.
- The local gain over the window's secant spreads more than on the old core (0.54 to 1.44 over
  the three corners inside and just beyond the span). At slow the settled curve flattens near
  vc_max, to 0.29 of the secant beyond vpre_hi.

## Trim

benches/gain_ratio.py rebuilt trim's table from the three corners' settled tables of the runs
below (entries 15 to 39 in 32nds, where the old table had 19 to 34). The last entry, for lock
points beyond vpre_hi, is 15, under the unit test's floor of 16, so that test is kept as an
expected failure and listed in the open items. No reference of the nine reaches that position at
any corner. The table was built again from the extracted core's tables (the note on the
oscillator on its extracted core), whose last entry is 21, and the test passes again.

With the old table, slow spread 2.63 to 4.72 MHz with 53.7° at 193.4 MHz (a loop_model run at slow
on b37e598, before R3 and R4 were halved). With the new table the spread falls to within ±8 % at
each corner.
TRIM_RESET was then raised from 368 to 400 to centre the crossover. The figures below come from
the logic's RTL around the fitted model (the loop_model bench's lock runs) on the parameters of
the runs below, at the bench's nine references:

| TRIM_RESET | tt (MHz, °) | slow (MHz, °) | fast (MHz, °) |
|---|---|---|---|
| 368 | 3.41 to 3.80, 61.46 | 2.96 to 3.64, 60.15 | 3.37 to 3.83, 61.97 |
| 390 | 3.62 to 4.16, 60.63 | 3.15 to 3.83, 59.49 | 3.42 to 4.15, 61.64 |
| 400 | 3.62 to 4.16, 60.63 | 3.35 to 3.83, 59.49 | 3.65 to 4.15, 61.64 |
| 405 | 3.62 to 4.16, 60.63 | 3.35 to 4.02, 58.81 | 3.66 to 4.28, 61.46 |

At 400 the pump codes in use are 11 to 23, inside 10 to 31.

## Runs

`ENKLO_JOBS=2 signoff sim signoff/enklo.toml loop_model --corner C` on the working tree after
b37e598 with R3 and R4 halved and the old gain-ratio table, on a loaded machine:

| corner | least margin (°) | bandwidth (MHz) | lock time (µs) | jitter (ps, estimate) | phase noise at 1 MHz (dBc/Hz, estimate) | cpu_s |
|---|---|---|---|---|---|---|
| tt | 61.46 | 3.412 to 3.795 | 16.20 | 0.685 | -102.4 | 949 |
| slow | 60.77 | 3.153 to 3.444 | 16.29 | 0.823 | -100.4 | 1161 |
| fast | 61.97 | 3.184 to 3.828 | 16.07 | 0.657 | -103.1 | 871 |

The jitter was 0.99, 1.40 and 0.67 ps at tt, slow and fast on the RF-form core (CI run of
2bd2318), so it falls by about a third at tt and slow. The tuning path's noise is smaller, since
R3 and R4 are halved and the tuning diode carries twice the current. The figures of the committed
design come from the CI run named in the README.

A loop_tran run at tt on b37e598 (R3 and R4 not yet halved, old table, TRIM_RESET 368) locked in
the two-run form: settling run 0.708 µs against 0.729 in the model (3.0 %), peak error 225.8
against 226.4 ps, ten counts of 32 in both transistor runs and charge ratios 0.82 to 0.98, with
29.0 mW in /1 mode. It took 1298 s of CPU.
