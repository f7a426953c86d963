# Oscillator core layout, first and second cut

layout/vco_core.tcl draws vco_core (core, tuning transconductors and V to I, bank, no coil) with the
kit's Magic generators and explicit wiring, and `make layout` writes build/layout/vco_core.gds. Both
cuts are DRC-clean in the kit's KLayout deck, and `signoff extract signoff/vco_core.toml vco_core`
matches every device. The lvs check itself refuses the schematic's nine estimated wire loads
(cparasitic), which stay until the extracted block replaces the schematic in the PLL's benches.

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

Not settled. With lumped capacitors on the schematic, 67 fF on each of sp and sn lowers the band's
top by 6.8 % with the gain unchanged, and 211 fF on each of p and n lowers it by 5.4 % and cuts the
gain to −205 MHz/V, so the wiring alone does not explain the halved gain or the second cut's band
moving up. The extracted RF devices are simulated finger by finger, with more gate capacitance and
their own gate and contact resistance, and the second cut contacts fewer drain columns and feeds
each gate row from one side. Both act on the secondary's gm, which sets the tuning and the
secondary's damping.

## Next

Simulate the schematic with the extracted devices' finger model and the layout's gate feeds apart
from the wiring, then re-centre the bank and the secondary's loss on the extracted block before it
replaces the schematic in the benches. Runs: `signoff sim` of vco_bands and vco_secondary at tt on
ec80845 (first cut) and 3540430 (second cut).
