# Tuning shape refused at slow on the new core

## What we saw

On the core of the third stability attempt, loop_model at slow stopped before any loop figure:
the free fit of code 3's hold gave a fast share of -0.127 with a 0.3 ns fast and a 4.99 ns slow
time constant, and the model refused it as a step response that first falls. The 0.3 ns term is
the bottom of the fit's grid, and it is barely seen in a window that starts 1 ns after the step.

## Fix

settled_frequency in benches/loop_blocks.py keeps only the pairs of time constants whose shape the
model accepts: a share from -1 to 1 and a response that never falls, by lag_rises in
model/params.py, which the model's own check now also uses. At slow the fit then gave -0.081 with
0.41 and 4.99 ns and a settled frequency of 6227.2 MHz. tt and fast, whose free
fits were already accepted, are unchanged. A unit test fits a critically damped delayed start,
whose free fit has a share of -6.3, and checks that the kept shape is accepted and the settled
frequency holds within 0.01 %.

Runs: `signoff sim signoff/enklo.toml loop_model --corner slow` on the core of a704de3 before and
after the change, schematic.
