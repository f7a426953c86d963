# Heavily loaded secondary stops the oscillator

## What we saw

A linear model of the coupled windings showed that an in-phase injected current changes the primary
inductance only when the secondary node is mostly resistive, so we first tried a low secondary load
(about 95 Ohm across the 4 nH winding). The oscillator did not start at any control voltage.
Replacing the load by diode-connected NMOS devices beside the cross pair gave the same result at the
top of the window.

## Why

A resistive secondary reflects its loss into the primary. With k = 0.6 the primary's parallel
resistance fell below 100 Ohm, which the core's negative resistance (about 75 Ohm) could not
overcome once the device output conductances were added. Diode loads have the same effect, and their
conductance grows with the tuning current.

## Fix

The load is a 440 Ohm rppd across the winding, and the range comes from the transconductor current.
Note that the low end of the tuning is the end with the lowest tank Q, so start-up at vc_min is the
first thing to check at the slow corner.

Figures from development runs of vco_bands and of a linear model of the windings, on the schematic
of earlier versions, at tt unless a corner is named.
