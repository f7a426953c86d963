# No start-up at the top of the window at the slow corner

## What we saw

With a 10 um secondary pair and transconductors 20 times the mirror diode, the oscillator ran at the
typical corner over the whole window, but at ss, 1.14 V and 125 C it did not start at vc = 0.85 V
for either end code of the bank.

## Why

The secondary common mode is the gate-source voltage of the secondary pair at the full tuning
current. At the slow corner it rose to 0.94 V, which left the PMOS transconductors 0.2 V of
source-drain voltage. They entered triode, lost their gain and loaded the secondary, which reflects
loss into the primary.

## Fix

The mirror ratio was cut to 16 (a 5 um diode), which lowers the top tuning current, and the
secondary pair was widened to 12 um, which lowers its gate-source voltage. Both cost band width
(3.4 % down to about 2.5 % at the typical corner). The 12 um width is also near the largest that
keeps the secondary from ringing on its own (see vco-secondary-rings.md).

Figures from development runs of vco_bands on the schematic of an earlier core, with capacitor
loads, at tt unless a corner is named.
