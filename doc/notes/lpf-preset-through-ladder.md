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

Figures from `benches/dev/corners.sh lpf` at tt, slow and fast on the schematic (commit 19b5b4d),
and from a scratch copy of benches/dev/lpf.sp with the first cut's netlist. The note "Loop filter",
section Testbench, says how to run them.

## In the loop

The model held each preset at once, so the logic's waits were never tested against this settling
(LR-21). loop_model now steps the presets lo, hi, mid, lo on the filter with the pump idle and the
bias cell, fits each approach's time constant, and the model holds vc and the C1 node together
on their way to the preset with it. It also starts the bias cell with the filter at 0 V and
pre_mid selected, as the logic does after reset, and the row preset_ready compares the time until
vc stays within 5 mV of vpre_mid with BIAS_CYCLES + PRESET_CYCLES at 200 MHz (1.30 µs).

On the 10 uA ladder with C1 at 7.8 pF (a hand run of the working tree before 3b6ea93, which
cannot be rerun from main) the time constants were 204, 250 and 222 ns at tt and 252, 307 and
274 ns at slow for lo, mid and hi. Trim's high count starts 300 ns after the step from vpre_lo,
with a quarter of the step still to go, so it read the gain low and chose a larger pump code.
At slow the bandwidth rose to 3.961 MHz and the least margin fell to 57.29°, and vc was ready
only 1.430 µs after enable, 0.13 µs after the first search window starts.

## Second fix

The ladder's four resistors are five times wider (2.5 µm, lengths unchanged) and its enable
switch five times wider, so it runs at 50 uA with the same taps (within 0.05 mV at tt) and about
6 kOhm at vpre_mid. A step from vpre_lo to vpre_hi is within 5 mV of the tap in 220 ns and within
1 mV in 300 ns at tt. loop_model at 3b6ea93, model fitted to the schematics:

| corner | time constants lo, mid, hi (ns) | ready after enable (µs) | preset_ready margin (µs) | least margin (°) | bandwidth (MHz) | lock time (µs) |
|---|---|---|---|---|---|---|
| tt | 44.4, 58.3, 50.5 | 0.246 | 1.054 | 60.69 | 3.333 to 3.743 | 16.277 |
| slow | 56.0, 75.8, 64.6 | 0.312 | 0.988 | 58.41 | 3.359 to 3.684 | 16.382 |
| fast | 35.3, 44.4, 39.2 | 0.194 | 1.106 | 61.25 | 3.642 to 3.924 | 16.141 |

