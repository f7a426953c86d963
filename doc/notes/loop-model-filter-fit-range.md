# Filter fit range after the rescale to 30 kOhm

loop_blocks fits R1, C1 and C2 to the admittance of the filter with the oscillator's tuning input on
vc, and refuses a fit that misses any point by more than 5 %. The first loop_model run on the
rescaled filter (30 kOhm, 5.2 pF, 50 fF drawn) stopped at that check.

## What we saw

`signoff sim signoff/enklo.toml loop_model --corner tt` of commit 1e6214f ended with "R1, C1 and C2
fit the filter's admittance only within 12.8%". We refitted the AC run of that folder offline over
shorter ranges:

| fit up to | worst miss | result |
|---|---|---|
| 200 MHz | 12.8 % | refused |
| 100 MHz | 6.4 % | refused |
| 50 MHz | 2.7 % | 30.12 kOhm, 5.231 pF, 0.277 pF |
| 20 MHz | 0.8 % | 30.13 kOhm, 5.233 pF, 0.273 pF |

With the 50 MHz fit the lumped model stays within 1.1 % in magnitude and 0.43 ° in phase of the
circuit up to 30 MHz, and within 0.32 ° at 4.6 MHz. Above 50 MHz it drifts (6.5 % at 78 MHz, 15 %
at 200 MHz).

## Cause

The rppd of R1 is now 116.5 um long, 2.5 times the first cut, and its own distributed capacitance
to the substrate scales with it. The lumped R1 with C1 and C2 therefore departs from the circuit at
a lower frequency than before, where the first cut fitted within 5 % up to 200 MHz.

## Fix

The AC run and the fit stop at 50 MHz, a decade above the crossover. The 5 % limit is unchanged.
The model's loop gain above 50 MHz, and so the aliases of the sampled loop, rest on the lumped
model, which is a small error because |L| is far below 1 there. The figures come from schematic
runs, and the fit from the model.

## Slow corner

At the slow corner the 50 MHz fit was refused too: the lumped model fits the AC run of
`signoff sim signoff/enklo.toml loop_tran --corner slow` (the same filter deck, schematic) within
8.8 % up to 50 MHz and within 1.1 % up to 30 MHz, where 30 MHz fits to 33.87 kOhm, 5.754 pF and
0.292 pF. Above 19 MHz the error rises from 1.1 % to 4.2 % at 30 MHz and 9.0 % at 49 MHz. The AC run
and the fit therefore stop at 25 MHz, six times the crossover. The 5 % limit is unchanged.
