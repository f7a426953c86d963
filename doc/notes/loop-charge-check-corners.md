# Charge check of the transistor cycles at slow and fast

## What we saw

In the clean-clone CI run of commit ddf2d45 (`.ci/run`, loop_tran at tt, slow and fast, on the
schematics) the charge check of the ten transistor cycles failed at slow and fast. The late runs
gave 0.62 to 0.82 (slow) and 0.42 to 0.68 (fast) of Icp·e, the early runs up to 1.38 and 1.43.
The counts of 32 and the falling errors passed.

## Cause

The charge of each cycle is not −Icp·e but −g·(e − e0). The pump's gain g is close to Icp at every
corner, and a charge that does not scale with e is added in every cycle. It raises vc, so it
reads as a late cycle's shortfall and an early cycle's excess, and it grows as |e| shrinks. This is
the ripple charge of the note on the static phase error from the ripple on the smaller C2, and the
settling runs' lock offsets agree with it.

We refitted the CI run's own late.txt and early.txt (20 cycles per corner, samples 1 ns ahead of
every reference edge after the loop closed, C1, C2 and Icp as loop_tran printed them):

| corner | Icp (µA) | slope g (µA) | g / Icp | charge per cycle (fC) | e0 (ps) | settling offset (ps) |
|---|---|---|---|---|---|---|
| tt | 104.1 | 99.4 | 0.96 | +0.32 | 3.1 | 3.9 |
| slow | 83.1 | 76.9 | 0.93 | +0.62 | 7.5 | 11.5 |
| fast | 99.2 | 86.9 | 0.88 | +1.01 | 10.2 | 15.0 |

The fit leaves 0.20 to 0.29 fC rms. Against −Icp·(e − e0) every judged cycle of the six runs lies
between 0.75 and 1.05, the lowest being the first cycle after loop_en rises.

The other candidates are ruled out by the same figures:

- C1 and C2 from the filter fit, the sampling instant and the Icp that the check uses together
  give a slope within 12 % of Icp. A wrong C2 or a pump still active at the sample would show as a
  wrong slope, not as a charge of one sign in both runs.
- The check holds at tt only because e0 is 3 ps there. At ±30 % a fixed e0 fails every cycle with
  |e| below about e0/0.3, which is 25 ps at slow and 34 ps at fast, while the floor is 15 ps.

## Fix

The cause is in the pump, not in the bench's measurement, so loop_tran is unchanged. The proposal
is the one of the ripple note: output switches of half the width (4 µm n, 8 µm p), or half-size
dummy switches driven by the opposite phase, to halve the charge kicked onto vc at each UP and DN
edge. That needs a redrawn cp schematic and reruns of cp, phase_offset and loop_tran at all three
corners. A larger C2 is no fix, because it costs phase margin.

## Not done

The probed development run (pump output through a 0 V source, slow, late, stop at 60 ns) was
started and stopped unfinished at the deadline. Its script was a one-off development copy of the
loop_tran deck and is no longer in the tree. Commit 4b67ce4 is the last that has it, as
benches/dev/charge_probe.py. The figures above come from the CI run's waveforms alone, so the
split of e0 between switch charge and sink and source mismatch over the reset overlap is not
measured yet.

The split was measured later with a development deck of pump, filter and PFD, and the pump was
changed (note on the dummy switches against the pump's fixed charge). Holding vc takes 80 to 100 %
of the fixed charge away, so it came from the switches' kick on vc. Switches of half width did not
reduce it, and dummy switches on vc did. With them loop_tran passes its charge check at slow (fixed
charge −0.08 fC a cycle, from +0.62), at fast (+0.25 fC, from +1.01) and at tt (−0.07 fC, from
+0.32), in runs of commit 7ff97ac.
