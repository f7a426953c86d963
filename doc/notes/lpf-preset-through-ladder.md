# Presets settle through the bias ladder in about 1 us

## What we saw

With the presets taken from the bias cell in place of ideal sources, pre_mid brought vc and the C1
node within 5 mV of vpre_mid in 804 ns from 0 V at tt, 979 ns at slow and 652 ns at fast. The first
cut's filter (C1 13 pF) took 2.0 us at tt on the same testbench. The lock-time budget allows 0.3 us
for this step, and trim moves vc between vpre_lo and vpre_hi twice more.

## Why

The ladder runs at 10 uA, so vpre_mid has about 30 kOhm behind it. When the gates close, the ladder
node drops to the filter's voltage (2 to 6 mV from 0 V) and then charges the whole of C1 and the
load on vc through that resistance. The gates (about 1 kOhm) hardly matter.

## Fix

Not fixed in the filter. The rescaled C1 (5.2 pF) cut the time by 2.5, and the rest must come from
the bias cell. The ladder plus the C1 gate must stay under about 9 kOhm for 0.3 us from a rail,
which needs a ladder at about 40 uA or a buffer on each preset. Until then the lock-time budget must
carry about 1 us for each preset step.

Figures from `benches/dev/corners.sh lpf` at tt, slow and fast on the schematic (commit 19b5b4d), and from a scratch copy of
benches/dev/lpf.sp with the first cut's netlist.
