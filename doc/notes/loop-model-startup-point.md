# Loop model fit refused at −40 °C on its start-up point

> Since 5601c9d the oscillator table no longer comes from stepped runs: every control point is a
> settled run of its own (note on the oscillator table from settled holds). The stepped method
> below is kept as the record of how the earlier figures were made.

loop_blocks measures each bank code in one stepped run. The first control point (vc_min) is held
from start-up and fitted freely, and every later point is reached by a step and fitted with the
step response's shape from code 3's long hold. The first fit at tt_cold (typical devices, 1.2 V,
−40 °C, `signoff/drift.toml`) was refused by that split.

## What we saw

`signoff sim signoff/drift.toml drift_fit --corner tt_cold`, with drift_fit calling
`loop_blocks.fit` unchanged (commit 529a776 and the bench as first committed in 4357ff3), stopped
with "gain of code 6 is not negative between vc = 0.3 and 0.350754 V (6.02053e+09 to 6.02283e+09
Hz)". We refitted that run's waveforms offline. The gain between the first two points was
−66 to −153 MHz/V at the other codes, with no order across the codes, against −196 to −276 MHz/V in
the next segment. Code 6 rose by 45 MHz/V.

## Cause

The start-up window runs from 3 to 12 ns, while the tank's bias is still settling. Its free fit of
two time constants found a slow one of 25 ns at code 6, so the settled frequency is an
extrapolation well beyond the window. The same free fit at vpre_mid reads 0.08 to 0.17 % below the
stepped point at every code (tt_cold, `bandN_startup_mid_mhz` against `bandN_mid_mhz`), which is
about 5 to 10 MHz, or the whole rise of the first segment. The oscillator itself is not at fault.

## Fix

drift_fit starts each code's run at vpre_mid, steps to vc_min and on through the control points,
and drops the start-up point, so every control point is fitted with the step response's shape. At
tt_cold the first segment's gain is then −123 to −167 MHz/V, falling steadily from code 0 to code 7.
loop_blocks is not changed here (another branch owns it), so loop_model at tt, slow and fast still
takes vc_min from its start-up window. The same change there is proposed and not made.

## The same start in loop_model, tried and not kept

The stepped start was put into loop_blocks on a branch that never landed, so these runs cannot be
repeated from main. loop_model ran at tt, slow and fast on it (`ENKLO_JOBS=2 signoff sim signoff/enklo.toml loop_model`, model
fitted to the schematics). Every row stayed met at tt and fast, but the least phase margin at slow
fell from 55.50° (CI run of 860261b) to 54.76°, with bandwidth up to 4.28 MHz. The slow table's
first segment (0.300 to 0.334 V) came out at only −41 to −55 MHz/V, against −182 to −271 MHz/V
in the next.

Hand runs of copies of the tuning decks, with vc held at vc_min for 40 ns, then showed that the
stepped reading is the worse one. The settled frequency is the same from either start within
0.1 MHz, and against it:

| corner, code | stepped from vpre_mid | held from start-up |
|---|---|---|
| tt, 3 | −0.062 % | +0.003 % |
| slow, 3 | −0.107 % | +0.001 % |
| slow, 0 | −0.126 % | −0.012 % |
| fast, 3 | −0.070 % | −0.057 % |

The step down to vc_min settles with 6.2 to 10.6 ns, slower than the 4.0 to 5.0 ns shape of code
3's hold at vpre_mid, so the fitted shape reads it low. The start-up fit's error at vpre_mid (−0.04
to −0.15 %) does not carry over to vc_min. So loop_model keeps its start-up point, and drift_fit's
vc_min, taken by the step, is probably low by about 0.1 %. The fix still to be made is a settled
reading of vc_min in both benches, for example a long hold there.
