# Pump current with en low

## What we saw

With en low and ib at zero, the pump still drew about 80 uA. The first fix, an NMOS switch
in series with each amplifier's mirror diode, left the replica loop stuck with the source off at low
vc.

## Why

The pull-up that turns the source off with en low drove the replica amplifier's output to vdd. The
output PMOS input device then conducted backwards into the PMOS tail and on through the other input
device into the NMOS mirror diode, which took the current to ground. The series switch stopped this,
but with its source at the diode voltage it had little gate drive and body effect, went into
saturation near 60 uA and let the folding node rise to vdd, which is a second stable state of the loop.

## Fix

The switch now sits in the common source of the mirror pair, with its gate at en and its source at
ground. It drops a few millivolts in operation and leaves the mirror without a path to ground when
en is low. The disabled pump now draws under 0.2 uA at every corner.

Figures from development runs on the schematic (benches/dev/cp.sp or scratch decks like it), at tt
unless a corner is named. The note "Charge pump", section Testbench, says how to run the deck.
