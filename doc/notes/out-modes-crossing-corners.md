# out_modes at the crossing corners

## What we saw

`signoff sim signoff/crossing.toml out_modes --corner C --samples 0` at commit 2aa79d2, on the
schematics:

| corner | least swing (mVppd) | duty error (%) | runts | output path (mA) |
|---|---|---|---|---|
| fast_hot | 459.6 | 50 | 76 | 16.26 |
| slow_fast_passives | 657.9 | 50 | 56 | 16.24 |
| fast_slow_passives | 654.7 | 2.57 | 1 | 12.91 |

A duty error of 50 % is what the bench prints when a divided mode gives no output at the divided
rate. At the sign-off's slow corner the same figure comes from the second output divide-by-2 not
dividing, as recorded in the open item for output_duty.

## Cause

Not found for these corners. The runs' waveforms were not read. Both failing corners draw about
16.2 mA in the output path against 12.9 mA at fast_slow_passives, which points at the output
dividers' bias with fast passives. This is a guess that no run has tested yet. The runts are the
same failure as at tt, slow and slow_cold, where the retiming latches park the output after the
bench's window.

## Fix

None made. The output path has had three recorded attempts, and its rows stay open until it is
redesigned. The next attempt must include these corners.

## At fast in CI

The CI runs of 860261b, 6965ba5 and 9d134f1 counted 1 runt at the sign-off's fast corner, where the run of
ddf2d45 counted none. Between those commits the output path's cells changed only in their
drawing (netlists compared unchanged) and in the bias cell's renamed device. Why one runt appears
now has not been looked into, and output_runts was already open at tt and slow.

## On the extracted core

`make crossing` on 7fde9cd with the extracted vco_core in corners/crossing.toml gave the same
pattern. Both misses stay open, and nothing was changed in the output path.

| corner | least swing (mVppd) | duty error (%) | runts | output path (mA) |
|---|---|---|---|---|
| slow_cold | 644.7 | 1.95 | 13 | 12.17 |
| fast_hot | 439.6 | 50 | 75 | 16.28 |
| slow_fast_passives | 653.1 | 50 | 24 | 16.29 |
| fast_slow_passives | 668.8 | 2.18 | 2 | 12.92 |

The runts at slow_fast_passives fell from 56 to 24 and at slow_cold from 19 to 13, while the
dividers still fail at the same two corners. The cause of the change was not looked into.
