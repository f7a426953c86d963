# Replica amplifier starved at the slow corner

## What we saw

The first amplifiers summed the NMOS and PMOS input pairs directly into an NMOS mirror, with no
cascodes. They worked at typical, but at the slow corner with vc at 0.30 V the replica node stayed
at 0.08 V and the source delivered 55 uA instead of 119 uA (74 % mismatch at code 21).

## Why

The folding node sat at the Vgs of the NMOS mirror diode, which reached 0.81 V at 1.14 V and 125 C.
The PMOS pair's tail node was only 10 mV above it, so the PMOS pair, the only one that works near
0.3 V, was in triode and the amplifier had no gain in the right direction. The same node had to stay
high enough for the NMOS pair at 0.85 V, so no single mirror size suited both ends.

## Fix

Both amplifiers became folded cascodes. The NMOS pair now works into the PMOS cascode sources near
0.9 V and the PMOS pair into the NMOS cascode sources near 0.2 V. The mismatch is now under 0.3 % at
every corner from vc_min to vc_max.

Figures from development runs on the schematic of an earlier pump (benches/dev/cp.sp or scratch
decks like it), at tt unless a corner is named. The note "Charge pump", section Testbench, says
how to run the deck.
