# Closed loop on transistors is too slow for one run

## What we saw

The plan budgets the closed loop on transistors at 500,000 steps of 3 ps and under 20 minutes on
one thread. On this machine one transient of the oscillator with its real loads (bias cell,
feedback divider, output path, about 240 devices and 3,300 circuit equations) takes about 4.4 s of
CPU for each nanosecond with KLU on a quiet machine, and 6.7 s without it. The whole PLL has about
530 devices. A whole run from the phase error to the lock criterion was estimated at 77 minutes at
the typical corner and 61 at the slow one, from the speed of the first ten-cycle transistor run
(signoff run of commit 3709374).

## Why

Every kit transistor is a PSP model with several internal nodes, and the oscillator, the CML
dividers and the TSPC edges hold the time step near 2 ps for the whole run. Neither looser
tolerances nor KLU change the order of magnitude.

## Fix

The specification allows two runs in place of one when the whole run would take over 30 minutes a
corner, and loop_tran uses them at every corner:

- A settling run: refbuf, fbbuf, the PFD, the pump, the filter and the bias cell as transistors,
  with the oscillator and the feedback divider as one phase integrator fitted to loop_tran's own
  tuning runs at that corner. It starts from the preset and must meet the lock criterion. Its
  phase node counts cycles against the target, so it stays small and the simulator's tolerance on
  it is well under a femtosecond. The run lasts 1.6 times the model's settling time from the same
  start, plus 40 reference cycles, and at least 0.5 µs.
- Ten reference cycles with every block as transistors, run twice from the lock code and control
  voltage, with the feedback edge 50 ps late and 50 ps early.

The settling run needs a 100 ps maximum step with trtol = 1. In a development run of the settling
deck at tt, the default trtol of 7 moved the first phase error by 10 ps and vc by 5 mV within
100 ns, against the same deck at trtol = 1, and saved only 40 % of the time.

The pump's enable is tied to the PLL enable, not to loop_en. Enabled together with the PFD, the
pump's replica loop took tens of nanoseconds to start, and during that time each reset overlap
pulled 70 fC from vc through the sink alone.

## Run time

Independent decks run as separate ngspice processes, at most three at once in loop_tran and four
in loop_model. ENKLO_JOBS lowers both on a shared machine. The pump is one DC sweep over the trim
codes, and the transistor runs save only the nodes that are read, from 2 ns before the loop closes.

We ran both benches at tt on commit d156a9f with ENKLO_JOBS=2, on a machine shared with three other
helpers (load average 6 to 16 on 8 cores), and read each ngspice process's CPU time every 5 s.
The bench totals are the benches' own cpu_s.

| bench | run | simulated | CPU (s) |
|---|---|---|---|
| loop_tran | tuning points, codes 2 to 4 at vpre_lo and vpre_hi, code 3 at vpre_mid | 6 × 17 ns, 22 ns | 309 |
| loop_tran | filter, overlap and the tuning deck's operating point | | 51 |
| loop_tran | pump sweep | | 15 |
| loop_tran | open run, whole PLL | 30 ns | 169 |
| loop_tran | settling run | 0.93 µs | 214 |
| loop_tran | late run, whole PLL | 82 ns | 456 |
| loop_tran | early run, whole PLL | 82 ns | 498 |
| loop_tran | total | | 1728 |
| loop_model | tuning runs, eight codes | 7 × 34 ns, 55 ns | 693 |
| loop_model | pump, overlap, filter and operating point | | 17 |
| loop_model | noise estimates at both ends of the range | | about 125 |
| loop_model | lock runs and the bench's own Python | | about 84 |
| loop_model | total | | 917 |

The two ten-cycle runs take 55 % of loop_tran, and the tuning runs 76 % of loop_model. The
whole PLL takes 5.6 to 6.1 s of CPU for each simulated nanosecond, and the oscillator on its loads
2.1 to 3.0 s.

## CPU against the CI run

| bench | corner | run | CPU (s) |
|---|---|---|---|
| loop_tran | tt | clean-clone CI run of ddf2d45 | 4118 |
| loop_tran | tt | d156a9f, ENKLO_JOBS=2 | 1728 |
| loop_tran | slow | clean-clone CI run of ddf2d45 | 3292 |
| loop_tran | slow | d156a9f, ENKLO_JOBS=2 | 1264 |
| loop_tran | fast | clean-clone CI run of ddf2d45 | 4863 |
| loop_tran | fast | d156a9f, ENKLO_JOBS=2 | 2157 |
| loop_model | tt | clean-clone CI run of ddf2d45 | 2686 |
| loop_model | tt | d156a9f, ENKLO_JOBS=2 | 917 |
| loop_model | fast | clean-clone CI run of ddf2d45 | 3358 |
| loop_model | fast | d156a9f, ENKLO_JOBS=2 | 1218 |

No deck changed between the two commits, and the d156a9f runs printed the figures that the README
gives for the CI run (at tt code 3, trim 17, vc 0.464 V, charge ratios 0.76 to 0.94 and 0.86 to
1.10, bandwidth 3.64 to 4.22 MHz, margin 56.5°; at slow code 2, trim 16, vc 0.693 V, charge
ratios 0.62 to 0.82 and 0.93 to 1.38; at fast code 2, trim 13, vc 0.664 V, bandwidth 3.94 to 4.58
MHz). The same work therefore took 2.2 to 2.9 times less CPU than in the CI run. We have not found
why. The CPU time of one deck also moves by about 10 % with the machine's load here (late 456 s,
early 498 s at tt for the same span and step count).

At fast the ten-cycle runs took 639 and 659 s and loop_model's tuning runs 952 s. At slow the
ten-cycle runs took 291 and 300 s.

## What was tried

No change of the decks was kept, because none cut the CPU without moving a printed figure.

- Every long run is held at the 3 ps maximum step (69 % of the open run's saved steps, 80 % of
  a tuning run's), so the CPU follows the simulated span. A larger step was not tried, since
  loop_tran prints the tank frequency to 0.01 MHz, and trtol = 20 alone moved it by 0.03 % in
  vco_bands.
- The warm-up cannot be shortened, because the tank has not settled when it is read. The open
  run's tank fell from 6276.8 to 6274.3 MHz between 19 and 30 ns (1 ns windows). In a hand run of
  the tuning deck at code 3 and 0.4635 V for 30 ns it fell from 6285.2 MHz (1 to 3 ns) to 6272.2
  MHz (29 to 30 ns), with a time constant of about 5.6 ns. open_freq_mhz, vc_lock and the first
  errors of the ten-cycle runs (41.5 and −58.5 ps against the planned ±50 ps) carry that drift,
  so any shorter warm-up moves them.
- The drift is not a slow start state that `.ic` or nodesets could set. In the same hand run gn,
  gp and vt sit at 0.527 V at the operating point. Within the first 3 ns, while the tank grows,
  gn and gp rise by about 18 mV and vt by 8 mV, and all three return to 0.527 V with that time
  constant. We take this to be charge that the growing swing pushes onto the secondary's gates
  through their coupling capacitors, which leaves only through the rppd from vt. It was not
  checked further. With gn, gp, vt, sp and sn set by `.ic` to their values at 30 ns, the run fell
  from 6290.4 to 6272.2 MHz, no better.
- A warm-up shared by the late and early runs needs the simulator's state saved and reloaded.
  ngspice's snsave writes a snapshot, but `resume` after snload ended in a segmentation fault on a
  three-stage ring of kit PSP devices. A `uic` start from saved node voltages was not tried,
  because the operating point of the tuning deck lists 3,337 internal nodes and implicit
  equations of the OSDI models among its unknowns, which `.ic` does not name.
- The whole PLL's operating point takes 5.8 s (the late deck with `op` only), so nodesets from the
  open run would save under 12 s.
- loop_model's holds are already cut to 5.5 ns a step. A 3.5 ns window moved the settled points
  by up to 0.045 % (note on the slow settling of the tuning input), which is 2.8 MHz against 6 to
  74 MHz between neighbouring points, so the local gains would move by several percent.

## Whole-PLL runs from the settled common mode

The open, late and early runs started the tank at vdd/2 and let it settle for 24 ns before the
loop closed. They now start it at the common mode of the guard hold at the chosen code, as every
tuning point does, and close the loop at 12 ns, with the open run's frequency read from 8 to
18 ns. At tt the open run's frequency moved by 0.02 % and the first errors of the late and early
runs came closer to ±50 ps (48.3 and −51.7 ps against 42.8 and −57.2). Every row of loop_tran
stayed met.

| corner | cpu_s before | cpu_s after | whole-PLL and settling runs before (s) | after (s) |
|---|---|---|---|---|
| tt | 1496 | 1204 | 1087 | 888 |
| slow | 1813 (CI run of 751d80c) | 1185 | | 875 |
| fast | 2263 (CI run of 751d80c) | 1450 | | 893 |

"Before" at tt is `ENKLO_JOBS=3 signoff sim signoff/enklo.toml loop_tran --corner tt` at 7900ee6
beside one loop_model run. "After" is the same command at each corner, the three side by side, at
2a8d20f.
