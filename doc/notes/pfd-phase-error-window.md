# ph_err window and the flip-flop setup time

ph_err is built from two more dfrbp_1 flip-flops. Each samples the other side's Q on its own Q
delayed by a gate chain, and ph_err is the NAND of the two samples, so it is low only when each
edge saw the other within the delay. The result is held for the whole reference cycle.

## What we saw

With one dlygate4sd1_1 as the delay, ph_err was set for every skew down to 50 ps. With one
dlygate4sd3_1 (368 ps at tt) it was clear up to 250 ps.

## Why

The window is the delay less the sampling flip-flop's setup time, which is about 0.1 ns at tt.
The delay must also stay below the time that Q stays high in lock (0.45 ns at tt), or the sample
lands after the reset and ph_err is set in lock.

## Fix

A dlygate4sd2_1 followed by a dlygate4sd1_1 on each side (313 ps at tt with the 2 fF wire
estimates) gives these thresholds, found by stepping the input skew in 50 ps steps:

| corner | set when skew exceeds |
|---|---|
| fast | 150 to 200 ps |
| tt | 200 to 250 ps |
| slow | 300 to 400 ps (fb lagging; still clear at a 300 ps lead, the largest run) |

ph_err stays low in lock at every corner. Note that the window scales with the corner, as every
delay made of kit cells does.
