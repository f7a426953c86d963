# Secondary stability with the DC hold, second attempt

We looked for a change to vco_core that makes the coupled ring decay with the core off and still
lets the oscillator settle at slow with the band rows met. Every change that damped the ring at
fast and was checked further either stopped the swing from settling at slow or took most of the
tuning. The schematic was not changed, so secondary_stable is still missed (0.81 at tt and 3.09 at
fast on the 12 um pair, see the first attempt).

## How the runs were made

benches/dev/sec_scan.py builds the secondary bench's kick deck (core off, p and n held at vdd
through 5 kOhm, k = 0.6) and the band bench's deck from the bench scripts' own functions. It takes
the netlist of a vco_bands run at tt on commit 1ff21d4, edits the vco_core subcircuit as listed in
benches/dev/sec_variants.py, and writes its own corner header. Kicks are scored with the bench's
envelope ratio. With no edit it gives 3.089 at fast, code 7 and vc_max, the same as the bench.
The note on the third attempt says how to run the script.

The slow check runs the band deck at single points and applies the band bench's settling test (the
swing over the first 0.2 ns after 0.55 ns within 10 % of the swing over the last 0.2 ns). The
tuning was read by running benches/vco_bands.py itself on the edited netlist at tt, outside
signoff. Only the coupled kick was run. The k = 0 case and most codes and control voltages were
not.

Every figure below is from these scratch runs, on the schematic netlist of 1ff21d4 with the edit
applied, with the scripts as committed beside this note.

## Baseline

| figure | tt | fast |
|---|---|---|
| f_low_mhz | 5853.9 | 5849.8 |
| f_high_mhz | 6633.2 | 6578.6 |
| overlap_min_pct | 25.4 | 61.8 |
| Kvco mid-band (MHz/V) | -237.5 | -262.1 |
| swing_min_mvppd | 884 | 1044 |
| cpu_s | 249.6 | 313.0 |

Run: `signoff sim signoff/enklo.toml vco_bands --corner C` on commit 1ff21d4, schematic. At slow
the first attempt gave 31.4 % on the 12 um pair (commit dc3dc76), so tt sets the overlap margin.
The overlap is (band width - step) / step, so at tt the width per code can lose only about 4 %
before the row is missed.

The scratch slow check on the unchanged netlist settles at every point tried:

| point | first (V pp) | last (V pp) | f (MHz) |
|---|---|---|---|
| code 0, vc_min | 0.642 | 0.631 | 6627.9 |
| code 0, vc_max | 0.538 | 0.510 | 6455.8 |
| code 7, vc_max | 0.564 | 0.563 | 5773.3 |

## Changes tried

| change | fast, code 7, vc_max | fast, code 3, vc_max | slow oscillation | tuning at tt |
|---|---|---|---|---|
| none | 3.089 | not run | settles | overlap 25.4 % |
| R5 as an ideal 440 Ohm | 3.032 | not run | not run | not run |
| R5 as an ideal 350 Ohm | 2.796 | 1.998 | not run | not run |
| pair 10 um, R5 300 Ohm | 0.195 | 0.054 | dies (code 0 vc_max 0.105 to 0.017 V) | not run |
| 20 Ohm in each transconductor source (MP3, MP4) | 1.783 | 1.931 | not run | not run |
| 200 Ohm and 40 fF in series across the secondary | 2.310 | 1.990 | not run | not run |
| 20 Ohm in each pair source | 0.613 | 0.255 | not run | not run |
| 30 Ohm in each pair source | 0.125 | 0.041 | not settled at vc_max (code 0 0.330 to 0.203 V) | not run |
| 40 Ohm in each pair source | 0.006 | 0.058 | not settled at vc_max (code 0 0.272 to 0.127 V) | not run |
| bleed, 4/0.5 um NMOS from sp and sn, gate vc | 2.395 | 1.958 | not run | not run |
| bleed, 8/0.5 um | 0.233 | 0.029 | settles | overlap -29.0 % |
| bleed, 16/0.5 um | 0.125 | 0.145 | not run | not run |
| 50 Ohm between C2, C3 and the transconductor gates | not run | not run | not settled at vc_max (code 0 0.334 to 0.242 V) | not run |
| 100 Ohm gate resistor | 0.543 | 0.345 | not run | overlap 76.9 %, f_low 5711.5, f_high 6480.8 MHz, least swing 561 mV |
| 150 Ohm gate resistor | 0.112 | 0.102 | dies (code 0 vc_max 0.127 to 0.028 V) | not run |
| 150 Ohm gate resistor, core tail MN5 500 um | not run | not run | dies (code 0 vc_max 0.198 to 0.076 V) | not run |
| 300 Ohm gate resistor | 0.025 | 0.041 | not run | stops, code 0 vc_min not settled (0.335 against 0.265 V) |
| 100 Ohm gate resistor and 4/0.5 um bleed | 0.136 | 0.098 | stops, code 0 vc_min not settled (0.331 against 0.249 V) | not run |
| 50 Ohm gate resistor and 6/0.5 um bleed | 0.216 | 0.073 | not settled at vc_max (code 0 0.364 to 0.296 V) | not run |

Resistors in these runs are ideal. The source resistors raise the secondary's common mode by the
pair current times the resistor. We take this to push MP3 and MP4 into triode at slow and vc_max
(the failure described in vco-slow-headroom), though their operating point was not read. The bleed
takes pair current only as vc rises, lowers the common mode and keeps the slow swing (code 0 vc_max
0.548 to 0.527 V). It damps the ring at tt as well (0.090 at code 3 vc_max, 0.055 at code 7 vdd).
But it also flattens the tuning: at tt Kvco mid-band falls to -123.9 MHz/V and the bands no longer
overlap (f_low 5863.4, f_high 6580.9 MHz). The gate resistor delays the transconductor drive. That
widens the tuning (Kvco -320.3 MHz/V at 100 Ohm) but adds loss to the primary at the operating
frequency, so the swing at slow stops settling even at 50 Ohm.

## Cause

In the two kinds of change that damp the ring without raising the common mode (the bleed and the
gate resistor), the stability gained with the core off is paid for in normal operation, either in
band width or in the core's margin at slow. Our reading is that the tuning comes from the negative
resistance the transconductor loop and the pair reflect into the primary, and that the same negative
resistance undamps the coupled modes once the core is off. The margins of the 12 um design are thin
on both sides, so no single device in the secondary moves the design out of that trade. The ratio
also changes steeply with each size (a 4 um bleed gives 2.4 and an 8 um bleed 0.23), which leaves
little room for mismatch.

We did not hold the bias to the core's state (for example by taking the secondary pair's current
from the core's tail gate). With the core off that would remove the secondary's bias, which is the
state that secondary_bias_ratio was added to rule out, so the row would pass whatever the sizes.

## Next attempt

- Pair the 8/0.5 um bleed with a finer bank step. The width per code at tt is then about 0.71 of
  today's step, so the step would have to fall to about 60 % and the bank be recentred. The halved
  Kvco also moves every loop row.
- A gate resistor needs far more core margin at slow than a wider tail gives. With 150 Ohm, which
  damps fast to 0.11 at both codes tried, a 500 um tail (43 % more current) still lets the swing at
  code 0 and vc_max die. A lower-loss way to shift the transconductor's phase, or a core with
  more gain at slow, would be needed first.
- Run the k = 0 case on any candidate, because the bleed and the gate resistor both change the
  secondary's own loading.
