# Secondary pair strong enough to ring on its own

## What we saw

With a 24 um secondary NMOS pair and a 440 Ohm load the band was 3.6 % wide, but the secondary
bench showed the secondary ringing at about 9 GHz with a steady 0.8 to 1.2 V peak-to-peak swing for
every control voltage from 0.48 V up, with k = 0. With k = 0.6 and the primary held, it rang from
0.72 V up. A 16 um pair still gave an envelope ratio of 0.6 to 0.7 at the typical corner.

## Why

The pair is self-biased by the transconductor current, so its gm grows with vc. At the top of the
range half of its gm exceeded the conductance of the load in parallel with the winding's loss, so
the secondary had net negative resistance at its own resonance.

## Fix

The pair was reduced to 12 um. At the fast corner, cold and 1.26 V, with vc = 1.26 V, the kick now
decays with an envelope ratio of about 0.33 in hand runs. The secondary bench gives the figure over
every code and control voltage.
