# Core current limited by the PMOS pair

## What we saw

With a 40 um NMOS pair, a 60 um PMOS pair and a tail mirrored 90 times from ibc, the core drew
1.3 mA instead of 4.5 mA, the tail node sat at 35 mV with the tail in triode, and the oscillator did
not start.

## Why

At 1.2 V the complementary core must fit the PMOS source-gate voltage, the NMOS gate-source voltage
and the tail's saturation voltage. The lv PMOS delivers only about 13 uA/um at 0.6 V, so at the
common mode that the NMOS pair and tail allow, the PMOS pair could not carry the tail current and
the common mode fell until the tail left saturation.

## Fix

The NMOS pair was widened to 120 um and the PMOS pair to 200 um, and the tail to 350 um at
L = 0.13 um. The core now settles near 2 mA with about 0.15 V across the tail, and the tail acts
mainly as a limit at the fast corner. The larger devices add tank capacitance, which is taken back
from the primary inductance (0.64 nH) rather than from the bank.

Figures from development runs of vco_bands on the schematic of an earlier core, with capacitor
loads, at tt unless a corner is named.
