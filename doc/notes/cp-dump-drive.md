# Dump node at the rail with one side on

## What we saw

With UP held on, the dump sat at 1.14 V instead of vc, at every vc.

## Why

With only one side on, the other side's whole current flows into the dump. The first dump amplifier
was a single stage that could sink or source only about 60 uA, less than the 131 uA of code 21. In a
long acquisition pulse the idle source would then leave saturation, and its node would carry charge
to vc on the next DN pulse.

## Fix

The dump amplifier got a class A output stage with a 1.5 pF Miller capacitor, and the dump a 2 pF
capacitor. At 200 uA the stage still lost the dump at code 31 (194 uA) with DN held on, because the
PMOS current source fell below the pump current as its Vds shrank, and with an 8 um NMOS the dump
drifted 80 mV at the slow corner with UP held on. At 250 uA with a 24 um NMOS the dump stays within
10 mV of vc with either side held on, at code 31, from vc_min to vc_max and at every corner. Codes
above 31 are outside the trim range in use and are not covered.

Figures from development runs on the schematic of an earlier pump (benches/dev/cp.sp or scratch
decks like it), at tt unless a corner is named. The note "Charge pump", section Testbench, says
how to run the deck.
