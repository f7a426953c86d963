# Slow settling of the oscillator's tuning input

> Since 5601c9d the oscillator table no longer comes from stepped runs: every control point is a
> settled run of its own (note on the oscillator table from settled holds). The stepped method
> below is kept as the record of how the earlier figures were made.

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

The response is within 0.05 % of its final value only after about 20 ns. The bench's fit of its
shape at the typical corner gives a slow time constant of 4.99 ns that carries 97 % of a step and a
fast one of 2.34 ns. The start-up drift that the note on the oscillator testbenches
describes is of the same kind: 0.12 % over the first 20 ns at vc = 0.30 V.

## Cause

vc sets the current of the V to I into the diode-connected PMOS at node vt, and vt reaches the gates
of the secondary's transconductors (gn, gp) through two rppd resistors. Each of those gates also
carries its coupling cap_cmim to the tank, so vt drives a few hundred fF through the resistors and
through the small-signal resistance of the diode. That RC network is the slow pole.

## What we did

- Code 3's run ends with a step from vc_max back to vpre_mid and a 20 ns hold. Two decaying
  exponentials fitted freely to that hold give the step response's shape (both time constants and
  the fast one's share).
- Every other step of every code is held for 5.5 ns (6.5 ns until the check below), and its settled
  frequency is the constant of a
  fit that holds that shape and frees only the amplitude. In the hand run above, with the shape
  taken from its own long hold, a 5.5 ns window fitted this way lands within 0.2 MHz of the fit over
  24 ns (6.2242 GHz). A free fit of two exponentials over 6.5 ns missed by 5 MHz, because a few
  nanoseconds of a 5 ns decay cannot pin two time constants, and after a small step the decay looks
  like a straight drift.
- The first point is fitted freely from 3 to 12 ns after start-up. A free fit whose slower time
  constant is more than three times its window is refused, since that drift cannot be extrapolated.
- loop_model prints the shape as `tuning_tau_fast_ns`, `tuning_tau_slow_ns` and `tuning_fast_share`.

## Shorter holds

We refitted the tt run of commit 9f6f50f (held 6.5 ns a step, on today's oscillator) offline with
each window cut short, taking the shape from code 3's long hold as the bench does:

| fitted window after a step | long hold of code 3, against its 20 ns free fit | every step of the eight codes, against the 5.5 ns window |
|---|---|---|
| 4.5 ns | −0.001 % | 0.020 % at most |
| 3.5 ns | −0.004 % | 0.045 % at most |
| 3.0 ns | −0.007 % | 0.060 % at most |

We took the 4.5 ns window, so each step is held 5.5 ns. The first point cannot be cut in the same
way, because its free fit from start-up moves by up to 0.07 % when its 9 ns window is cut to 7 ns,
and is refused at shorter windows. That point is therefore the least certain of the five.

## Lag in the loop model

loop_model passes the shape of code 3's long hold to the model as the tuning input's lag. On
today's oscillator (tt, commit 9f6f50f) the fit gave 4.48 ns carrying 64 % of a step and 5.56 ns
carrying the rest. Two time constants this close are not told apart well by a free fit, and the
pair acts much like one pole near 5 ns. The redesigned V to I has therefore not made the tuning
input faster.

## What stays open

- The CPU time of loop_model is still dominated by these runs. See the cost section of the note on
  the loop model bench.
