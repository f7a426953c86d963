# Bias current with en low

## What we saw

With en low the bias cell still drew 65 uA, although every output was off.

## Why

The pull-up on the reference gate drove the reference OTA's output to vdd. The OTA's output-side
input PMOS, with its gate at core_n (now 0 V), conducted backwards into the tail and through the other
input device into the NMOS mirror diode and ground.

## Fix

Both OTAs got an NMOS switch, driven by en, in the common source of their mirror pair. The disabled
cell now draws under 0.2 uA at every corner.

Figures from development runs on the schematic (benches/dev/bias.sp or scratch decks like it), at tt
unless a corner is named. The note "Bias cell", section Testbench, says how to run the deck.
