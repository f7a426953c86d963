# Static phase error bench: net charge lost in the time step

## What we saw

The first phase_offset deck used the default reltol of 1e-3. The net charge per cycle against the
input skew came out in steps: over skews from -15 to +20 ps in 5 ps steps it moved by 0.0 to 1.8 fC
per step where about 0.7 fC was expected, so the zero crossing was uncertain by several ps.

## Why

The net charge is about 1 % of the charge of either pump pulse (130 uA for 0.36 ns, 47 fC). The
error control at reltol 1e-3 leaves an integration error on each pulse of the same size as the net
charge we want.

## Fix

The deck runs with reltol=1e-4 and a 40 ps largest step. The charge is then linear in skew within
about 0.2 ps over -25 to +25 ps, and the bench fits a line through the settled cycle at zero skew and
one cycle at each of -25 ps and +25 ps. The bench fails when a point lies more than 2 ps off the
line. A 10 ps largest step moved the zero by 0.25 ps for 1.4 times the CPU time, so we kept 40 ps.
