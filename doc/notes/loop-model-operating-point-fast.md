# loop_model's operating point at fast on the extracted core

The first clean-clone CI run with the extracted core (1a6470c) lost loop_model at fast. The
bench's first deck, the operating point of the whole tuning deck (oscillator on its real loads,
feedback divider, output path and bias, code 3, vc = 0.3 V), ended with "Transient op failed,
timestep too small". Every row of loop_model had no value at fast, and the pump fault could not be
judged there either.

## Cause

Newton's default 100 iterations did not converge, and neither gmin stepping, source stepping nor
the transient operating point did. The log points at a resistor node of the feedback divider. The
divider's latches and the TSPC chain have no unique DC state, and the cross-coupled core adds a
metastable one, so the operating point is fragile. The extraction written with its fingers grouped
and their junctions averaged (33 transistors) failed, and the same extraction grouped without
averaging (52 transistors) converged only through gmin stepping. The circuit is the same, so this
is numerical.

We reran the failing deck by hand from the CI run's folder:

| change to the operating-point deck | result |
|---|---|
| none | fails |
| rshunt = 1e10 or 1e9 instead of 1e12 | converges |
| gmin = 1e-10 | fails |
| itl1 = 500 | converges |

## Fix

vco_bands' nodesets helper, which every oscillator bench uses for its first operating point,
tries a point that fails once more with `.options itl1=500`. A point that converges the first time
is unchanged, and the retried one serves only as nodesets for the transients. loop_model at fast
then ran through (a `signoff sim` run at fast on 1a6470c with the fix), and the clean-clone CI run of ad442cd has every
loop_model row at every corner.

## Stepping that does not end

With C20 and C21 at 12.3 µm, the same deck at fast (vco_bands' settled common mode, a `signoff sim`
run) did not fail after 100 iterations but went on into ngspice's stepping, and was still in it
after 20 minutes. The retry never came. By hand, the deck with `itl1=500` converged in 4.6 s.

The helper now gives Newton 500 iterations first and falls back to the defaults only where that
fails. The operating points of every oscillator bench change with it, which is harmless because
they serve only as nodesets.
