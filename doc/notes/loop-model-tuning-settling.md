# Slow settling of the oscillator's tuning input

The loop model needs the settled tuning curve f(code, vc) of every bank code. We measure it in one
transient per code, with the oscillator on its real loads (bias cell, feedback divider with fbbuf,
output path in /1 with c_spine), and step vc through vc_min, the three presets and vc_max.

## What we saw

The tank frequency does not follow a step of vc within a few nanoseconds. In a hand run of the
tuning deck of `benches/loop_blocks.py` at code 3 and the typical corner, vc was held at 0.30 V for
14 ns and then stepped to 0.85 V. The frequency, averaged over 2 ns windows centred at the given
times, fell as follows.

| time after the step (ns) | 3 | 5 | 9 | 13 | 17 | 21 | 24 |
|---|---|---|---|---|---|---|---|
| tank frequency (GHz) | 6.3232 | 6.2921 | 6.2536 | 6.2366 | 6.2294 | 6.2262 | 6.2252 |

The response has at least two time constants, about 1.5 ns and 5 ns, and is within 0.05 % of its
final value only after about 20 ns. The start-up drift that the note on the oscillator testbenches
describes is of the same kind: 0.12 % over the first 20 ns at vc = 0.30 V.

## Cause

vc sets the current of the V to I into the diode-connected PMOS at node vt, and vt reaches the gates
of the secondary's transconductors (gn, gp) through two rppd resistors. Each of those gates also
carries its coupling cap_cmim to the tank, so vt drives a few hundred fF through the resistors and
through the small-signal resistance of the diode. That RC network is the slow pole.

## What we did

- Each point after a step is held for 6.5 ns, and its settled frequency is extrapolated from a fit
  of two decaying exponentials to the cycles from 1 ns after the step. On the run above, a fit over
  5.5 ns lands 1.8 MHz (0.03 %) below the value that a fit over 24 ns gives (6.2242 GHz), for a step of 0.55 V. The
  steps of the bench are 0.05 to 0.23 V, so their error is smaller. The first point is fitted from
  3 to 12 ns after start-up.
- The bench refuses a point whose slower time constant is more than three times its window, since
  that drift cannot be extrapolated.
- loop_model prints the slower time constant as `tuning_lag_max_ns`.

## What stays open

- The CPU time of loop_model is dominated by these holds (eight codes, 38 ns of simulated time
  each) and does not fit in 10 minutes a corner. See the results table of the note on the loop
  model bench.
- The loop model treats the tuning input as static. A pole at a time constant of 5 ns lies near
  32 MHz and takes about 7 ° of phase at a 4 MHz crossover, so the model's phase margin reads high
  by about that much until the pole is added to the model or the tuning path is made faster in the
  redesign of the V to I.
