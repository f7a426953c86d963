# Oscillator core layout, first to third cut

layout/vco_core.tcl draws vco_core (core, tuning transconductors and V to I, bank, no coil) with the
kit's Magic generators and explicit wiring, and `make layout` writes build/layout/vco_core.gds. The
first two cuts are DRC-clean in the kit's KLayout deck, and `signoff extract` matched every device
of the schematic of their time. `make extract` now runs it with layout/extract.toml. LVS did not match that
schematic's nine estimated wire loads (cparasitic), which were removed in 94f642c.

## What we saw

The first cut ran p and n, sp and sn as long top-metal buses and interleaved the big pairs, and its
RF nets came out far above the schematic's estimates. The second cut places each pair as two blocks
on either side of the axis, puts the secondary pair, C2, C3 and R5 under the coil's ports and
contacts each gate row from one side.

| net (sum of extracted capacitors, fF) | schematic estimate | first cut | second cut |
|---|---|---|---|
| p, n | 10, 10 | 210.8, 211.6 | 59.7, 60.6 |
| sp, sn | 5, 5 | 66.4, 67.0 | 14.9, 15.0 |
| gp, gn | 2, 2 | 35.5, 37.1 | 16.1, 16.2 |
| vt | 5 | 93.5 | 88.9 |
| tail | 5 | 220.3 | 143.7 |
| area (µm²), wiring (fF) | | 24310, 1349 | 20064, 943 |

On the extracted block the oscillator no longer fits its band. vco_bands at tt in a scratch copy of
signoff/enklo.toml with vco_core's layout key:

| | band (MHz) | gain mid-band (MHz/V) | least overlap (% of step) |
|---|---|---|---|
| schematic (CI run of 2bd2318) | 5854.1 to 6642.5 | −250.2 | 31.8 |
| first cut | 5661.1 to 6242.4 | −105 | −27.4 |
| second cut | 6239.6 to 7059.3 | −115.9 | −45.7 |

vco_secondary, the drawn block's own bench (core off, p and n held at vdd through 5 kΩ a side, ibt
from an ideal 50 µA source, kick on the secondary, every code, vc from 0 V to vdd, k = 0.6 and 0),
read 0.0073 at tt on vco_core's schematic, 1.5331 on the first cut and 1.7012 on the second, worst
coupled at vc_max. The drawn secondary grows on its own.

## Cause

With lumped capacitors on the schematic, 67 fF on each of sp and sn lowers the band's
top by 6.8 % with the gain unchanged, and 211 fF on each of p and n lowers it by 5.4 % and cuts the
gain to −205 MHz/V, so the wiring alone does not explain the halved gain or the second cut's band
moving up. The extracted RF devices are simulated finger by finger, with more gate capacitance and
their own gate and contact resistance, and the second cut contacts fewer drain columns and feeds
each gate row from one side. Both act on the secondary's gm, which sets the tuning and the
secondary's damping. The note on the device form settled it: the RF device form counted gate and
body resistance once per instance, while the extraction writes every finger as its own instance.
The core was redesigned on plain lv devices (the note on the secondary damped by design) and
redrawn in the third cut below. Runs: `signoff sim` of vco_bands and vco_secondary at tt on
ec80845 (first cut) and 3540430 (second cut).

## Third cut

The third cut draws the plain-device schematic of 94f642c. R12 and R13 lie across the gap between
the halves of the secondary PMOS pair, each beside its half's gate feed, so each half now has its
own n-well ring. R14 and R15 sit beside MN3 and MN4 inside a wider ring, and C20 and C21 lie under
the p and n buses just above the bank, with their bottom plates on the top corners of bit 2's
ring. The bank, the V to I, R1, R2, R3 and R4 take the new sizes, and the wide bias devices are
folded into fingers of at most 5 µm (MP13 and MP14 as four fingers of 5 µm, MP10 as eight of 4 µm).
The block is 21269 µm² and carries 980 fF of wiring, against 20064 µm² and 943 fF for the second
cut.

Every pair's gate row is now strapped on Metal3, with a via stack onto the kit's Metal1 row every
fourth finger and at the last one. The core pairs' cross straps are 0.5 µm wide and reach the other
port's bus through five vias on each level below TopMetal1. The tail and the bank switches keep
their Metal2 and Metal3 straps with a via on every column. Every pair keeps a substrate or well
ring right around it.

DRC shows no violation in the kit's deck, LVS matches 59 devices and 13 ports, and `signoff extract`
writes build/extracted/vco_core.spice. These figures and the tables below come from `make netlist
layout` and `signoff run signoff/vco_core.toml --only drc,lvs,pex` on 93f85f2 of branch
layout-redraw, and the picture doc/vco_core_layout.png from the same build.

| net (sum of extracted capacitors, fF) | second cut | third cut |
|---|---|---|
| p, n | 59.7, 60.6 | 66.5, 67.5 |
| sp, sn | 14.9, 15.0 | 16.4, 16.3 |
| gp, gn | 16.1, 16.2 | 10.7, 11.1 |
| net5, net6 (MP3 and MP4 gates) | | 13.3, 13.5 |
| tail | 143.7 | 144.6 |
| vt | 88.9 | 95.2 |

The gate straps cost about 3 fF on each of p and n, mostly as coupling between the two. A scratch
build with every pair's strap cut back to one via stack read 3.2 fF less on p, 2.7 fF of it
between p and n. The rest was not split further. The buses now run 10 µm further, past C20 and
C21. gp and gn fall because the
MP3 and MP4 gate straps now sit behind R12 and R13 on net5 and net6. vt grows with the larger V to I
devices.

### Gate resistance by hand

The extraction is capacitance only, so these figures are the only record of the drawn gate
resistance. They use the kit's typical values from sg13g2_typ.itf: GatPoly 7 Ω/sq, 15 Ω a poly
contact, 9 Ω for each of Via1 to Via4, 2.2 Ω for TopVia1, and 0.11 and 0.088 Ω/sq for Metal1 and
Metal2 to Metal5. A finger fed from one end counts 7·W/(3·L) for its gate, plus 4 to 5 Ω for the
neck between the channel and the contact, plus one contact. The bank switches are contacted at
both ends, but only their top row is fed, so their fingers count as fed from one end. The row
total adds the fingers in parallel, the via stacks, the strap along the row with its feed at one
end, the lead to the point that feeds the row and the vias at that point.

| device | fingers | finger width (µm) | feed | per finger (Ω) | row total (Ω) |
|---|---|---|---|---|---|
| MP1, MP2 | 50 | 4 | Metal3 strap, taps every 4 fingers, from the other port's bus | 92 | 13.3 |
| MN1, MN2 | 40 | 3 | Metal3 strap, taps every 4 fingers, from the other port's bus | 74 | 13.2 |
| MN5 | 100 | 3.5 | Metal2 and Metal3 straps on every column, from the gc trunk | 83 | 17.2 |
| MP3, MP4 | 40 | 2 | Metal3 strap, taps every 4 fingers, from R12 or R13 | 42 | 7.7 |
| MN3, MN4 | 5 | 2 | Metal3 strap to the other side's riser, via stacks at fingers 1 and 4 | 55 | 34 |
| MN13 | 5 | 2 | Metal2 and Metal3 straps on every column, from the bank0 trunk | 56 | 37.6 |
| MN16 | 10 | 2 | as MN13, from the bank1 trunk | 56 | 29.2 |
| MN19 | 20 | 2 | as MN13, from the bank2 trunk | 56 | 24.7 |

In the core pairs half of the row total is the cross strap and the vias up to the bus. The second
cut fed each core row once, through single vias and the Metal1 row, which works out at about 51 Ω.
The bank rows are dominated by the 0.3 µm Metal3 lead of about 40 µm from the trunk and its single
via, which is small beside the switch's own gate reactance.

R12 and R13 are 74.6 Ω each at tt (260 Ω/sq over 2.6/10 squares, plus 3.5 Ω at each end in the
kit's model). From the bottom plate of C2 or C3 the Metal5 run and its vias add 16 Ω, so the gate
network of MP3 and MP4 is 98 Ω in all. The benches see only the 74.6 Ω of the resistor. A
vco_secondary run at fast with these figures in series with the gate rows is in the note on the
oscillator on its extracted core, and the kick still decays there.

The MN3 and MN4 row was added afterwards by the same method: five fingers of 55 Ω in parallel
(11 Ω), two via stacks to Metal3 in parallel (9 Ω), the Metal1 row and the 10 µm Metal3 strap
(4 Ω) and the Via3 at the riser (9 Ω).

### Re-centred bank

On the extracted block the bands sat too high at fast (the note on the oscillator on its extracted
core), so the bank bits are now 6.19, 8.73 and 12.30 µm squares and C20 and C21 13.0 µm. C20 and
C21 moved up by 0.6 µm, because at their first place the larger bottom plates came within
0.21 µm of bit 2's and DRC failed M5.b. DRC, LVS and pex pass on
d733e42, with 21269 µm², 982 fF of wiring, and 66.7 and 67.7 fF on p and n.

C20 and C21 were then cut to 12.3 µm to centre the settled band ends (the note on the band margin
on settled ends). DRC, LVS, pex and the layout fault pass again on f3ea885, the block keeps its
21269 µm², and the picture is drawn from that build.

### Planted fault

tests/faults/vco_core_bank_drain.patch stops the bank switches' drain straps short of the stacks to
the p-side capacitors, so C5, C7 and C9 float. Its [[fault]] entry in signoff/vco_core.toml rebuilds
with `make netlist layout`, and `signoff run signoff/vco_core.toml --only faults` reports it caught
by lvs (DRC stays clean on the patched copy).

The runs of vco_secondary and vco_bands on the third cut are in the note on the oscillator on its
extracted core.
