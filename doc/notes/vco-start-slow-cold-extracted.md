# Extracted core does not hold its swing at the bottom of the window at slow and cold

## What we saw

`make crossing` on 7fde9cd with the extracted vco_core in corners/crossing.toml measured no band
row at slow_cold (ss, 1.14 V, −40 °C, worst-case passives). vco_bands ran all 56 points and then
stopped on its own settling check: "code 0 vc 0.300: swing not settled at 0.5 ns (0.346 against
0.207 V pp)". At vc = 0.30 V every code loses 34 to 40 % of its swing between the two ends of the bench's
window, and at 0.39 V 21 to 26 %.

## Longer runs

We ran code 0 in copies of the bench's deck outside signoff, with the same header, cells and
nodesets, for 12 to 30 ns:

| vc (V) | extracted, swing at the end (mVppd) | schematic of the same core, swing at 12 ns (mVppd) |
|---|---|---|
| 0.30 | 20 at 12 ns, 18 without the kick | 178 |
| 0.39 | 107 at 30 ns, still falling by under 1 mV every 2 ns | 287 |
| 0.45 | 299 at 16 ns | not run |
| 0.50 | 382 at 16 ns | not run |
| 0.575 | 442 at 12 ns | 341 |

So at vc = 0.30 V the extracted core does not oscillate at this corner. Started without the kick,
it grows to about 18 mVppd and stays there. At 0.39 V it holds about 0.1 Vppd. The schematic of the
same core runs at every point, although at 0.30 V it also takes longer than the bench's 1.35 ns to
settle, so the same check would stop vco_bands on the schematic as well. The core and tuning path
draw 2.57 mA at 0.30 V on the extracted core against 3.12 mA on the schematic.

## In the fit at ss_cold

`make drift_process` on the same tree met the same failure at ss_cold of corners/drift.toml, which
has slow_cold's settings. drift_fit refused its fit: "gain of code 0 is not negative between vc =
0.3 and 0.333243 V (6.25766e+09 to 6.34845e+09 Hz)". Its 22 ns runs of code 0 end at 18 mVppd at
0.30 V and 28 mVppd at 0.333 V, against 425 mVppd at vpre_mid, so the fit read the frequency of a
tank that does not oscillate.

## Cause

Not found. The runs show only that the loop gain of the tank falls below one at the bottom of the
window with slow devices, a low supply and −40 °C, and that the drawn block falls further than the
schematic. The sign-off's slow corner (ss, 1.14 V, 125 °C) runs over the whole window on the same
netlist. Which device runs out of headroom has not been read from the runs.

## Not fixed

No circuit was changed in this run. The band rows at slow_cold stay unmeasured, and the loop of slow
devices at −40 °C is not fitted. A recovery from vc at 0 V at this corner depends on the same
start-up and has not been run. A fix needs the core's start-up margin at low vc raised, for example
by more tail or transconductor current when cold, and then vco_bands at slow_cold on the extracted
block again.
