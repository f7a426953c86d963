# Constant-gm core over the corners

## What we saw

The mirrored current of a plain constant-gm core was 80.6 uA at typical, 92.7 uA at the slow corner
(+15 %) and 77.0 uA at the fast corner (-4 %), outside the 10 % that the ib outputs allow.

## Why

In moderate inversion the core current goes roughly as one over mobility times R squared. At the
slow corner the mobility loss at 125 C outweighs the 10 % higher rppd. A resistor from the diode
node to ground, tried as a CTAT share, only starved the core and let it fall to the zero state.

## Fix

An OTA now forces the core's NMOS diode voltage across a second rppd resistor, and that current is
mirrored to the outputs. The diode voltage rises at the slow corner (0.451 V against 0.410 V) by
about as much as rppd does, so the output moves by -3 % and +5 % at the slow and fast corners. Note
that this holds for the three specified corners. At a crossing such as ss with typical resistors the
current rises by about 10 %.

Figures from development runs on the schematic of earlier versions of the bias cell
(benches/dev/bias.sp or scratch decks like it), at tt unless a corner is named. The note "Bias
cell", section Testbench, says how to run the deck.
