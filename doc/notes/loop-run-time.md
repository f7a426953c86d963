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

Independent decks run as separate ngspice processes, at most three at once: the tuning points of
three codes, then the settling run beside the late and the early transistor runs. The pump is one
DC sweep over the trim codes, and the transistor runs save only the nodes that are read, from 2 ns
before the loop closes.

| corner | commit | CPU (s) | wall (s) | machine |
|---|---|---|---|---|
| tt | 1e1f09f | 3900 | 2528 | shared with seven other helpers, about 10 ngspice processes |

The slow corner has not run to its end yet. Its last run stopped after 9 minutes, in the model's
check of the tuning fit, before the settling and transistor runs.

The CPU time went up against the first two-run form (1739 s at tt), because the review asked for
more runs: seven tuning points in place of three, a second ten-cycle transistor run, and a
settling run that also acquires frequency. The two ten-cycle runs are the largest part. On a
loaded machine the same deck also takes more CPU time, since the cores are shared.
