# Oscillator tuning stalled by the tank swing

## What we saw

The first cut had transconductors five times the tuning mirror diode (about 0.3 to 1 mA each) and
200 fF coupling caps. Over the whole control window the frequency moved by 0.1 to 0.8 %, and the
ratio of secondary to primary swing stayed at about 1.35, which is close to the passive value of an
open secondary (k times the square root of L2/L1).

## Why

The gate of each transconductor saw most of the primary swing (about 0.3 V peak), which is larger
than its overdrive, so its fundamental current was set by its bias current and not by its gm. A
larger bias current raised the injected current, which raised the primary Q and hence the swing,
so the effective transconductance and the gain A stayed almost constant.

## Fix

- The transconductors were made 16 times the mirror diode (80 um, L = 0.2 um), so they carry about
  0.8 to 1.5 mA each across the window at the typical corner.
- The coupling caps were raised to about 390 fF so that the gate drive does not fall with the
  larger gate capacitance.
- The secondary load was raised to about 440 Ohm across the winding.

The band is then about 2.5 % wide at the typical corner, against the 4.5 % of the plan. A wider band
was reached (3.4 %) with a smaller mirror diode, but the slow corner then failed to start at the top
of the window (see vco-slow-headroom.md).

Figures from development runs of vco_bands on the schematic of the first core, with capacitor loads,
at tt unless a corner is named.
