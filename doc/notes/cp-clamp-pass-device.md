# Sense clamp that never turned off

## What we saw

With a PMOS pass device from vdd to the sensed node, the sensed voltage was 0.353 V with vc at
0.30 V, and the mismatch at vc_min was 3.6 % at code 21 and 5 % at code 12.

## Why

The clamp OTA has a PMOS input pair at 0.25 V, so its tail and therefore its output cannot rise above
about 0.8 V. The PMOS pass device kept 0.4 V of gate drive and fed current into the 50 kOhm sense
resistor even when vc was above the clamp level.

## Fix

The pass device is now an NMOS follower from vdd, and the OTA inputs were swapped. Its output falls
to near 0 V above the clamp level, which turns the follower fully off. The sensed node now equals vc
within 1 uV at vc_min.

Figures from development runs on the schematic of an earlier pump (benches/dev/cp.sp or scratch
decks like it), at tt unless a corner is named. The note "Charge pump", section Testbench, says
how to run the deck.
