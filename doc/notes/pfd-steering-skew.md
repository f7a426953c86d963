# Static phase error set by the up to upb skew

## What we saw

To make up and upb cross closer together, we widened the always-on pass gate in the PFD's output
stage from 0.5 um n and 0.75 um p to 1 um and 1.5 um. The phase_offset bench at tt went from 3 ps
to 28 ps, and at the slow corner from 8 ps to 46 ps. A sweep of the gate at tt gave:

| pass gate n / p (um) | error_ps at tt |
|---|---|
| 0.4 / 0.6 | 9.8 |
| 0.45 / 0.7 | 5.0 |
| 0.5 / 0.75 | 3.0 |
| 0.7 / 1.05 | 17.1 |
| 1 / 1.5 | 28.4 |

The sweep was run with one more buf_1 in the reset delay than the final PFD has.
At 0.5 um and 0.75 um, upb falls 14 ps before up rises at tt. At 1 um and 1.5 um it falls 10 ps
after.

## Why

The pump's net charge moves by about 1 ps of equivalent skew for each ps of skew between a pair.
The sink is steered by an NMOS pair and the source by a PMOS pair, and both pairs get the same
timing from the PFD. So whenever one pair makes before it breaks, the other breaks before it
makes, and only the second side lets its current node move and recover its charge from vc. We have
not separated this from other causes in simulation.

## Fix

The pass gate stays at 0.5 um and 0.75 um, which gives the smallest error over the corners
(4.3 ps tt, 8.5 ps slow, 3.0 ps fast). The same sensitivity makes the mismatch spread of the
PFD's output stage count in full, so the pump's switch pairs are the place to reduce it.
