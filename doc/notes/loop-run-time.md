# Closed loop on transistors is too slow for one run

## What we saw

The plan budgets the closed loop on transistors at 500,000 steps of 3 ps and under 20 minutes on
one thread. On this machine one transient of the oscillator with its real loads (bias cell,
feedback divider, output path, about 240 devices and 3,300 circuit equations) takes about 4.4 s of
CPU for each nanosecond with KLU, and 6.7 s without it. The whole PLL has about 530 devices. The
ten-cycle transistor run of loop_tran measures its own speed and prints the time that a whole run
from the 200 ps phase error to the lock criterion would take at that speed
(`full_run_estimate_min`): about 77 minutes at the typical corner and 61 at the slow one, in the
signoff run of commit 3709374.

## Why

Every kit transistor is a PSP model with several internal nodes, and the oscillator, the CML
dividers and the TSPC edges hold the time step near 2 ps for the whole run. Neither looser
tolerances nor KLU change the order of magnitude.

## Fix

The specification allows two runs in place of one when the whole run would take over 30 minutes a
corner, and loop_tran uses them at every corner:

- A settling run: refbuf, fbbuf, the PFD, the pump, the filter and the bias cell as transistors,
  with the oscillator and the feedback divider as one phase integrator fitted to loop_tran's own
  oscillator runs at that corner (frequency and local gain at the lock point, with the real loads
  on the tank). It starts from the lock point with a 150 to 200 ps phase error at the PFD pins and
  must meet the lock criterion. Its phase node counts cycles against the target, so it stays small
  and the simulator's tolerance on it is well under a femtosecond.
- Ten reference cycles with every block as transistors, started at the lock code and control
  voltage with the feedback edge 50 ps late. They must show exactly 32 tank cycles in every
  feedback period and a correction of the right sign (vc falls while the feedback edge is late,
  because the gain is negative, and the phase error shrinks).

The settling run needs a 100 ps maximum step with trtol = 1. With trtol at its default of 7 and the
same step, the phase error wandered by ±10 ps and vc by 9 mV, and the lock criterion failed on a
loop that locks cleanly at a 20 ps step.

The pump's enable is tied to the PLL enable, not to loop_en. Enabled together with the PFD, the
pump's replica loop took tens of nanoseconds to start, and during that time each reset overlap
pulled 70 fC from vc through the sink alone.
