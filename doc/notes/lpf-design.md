# Loop filter

The filter is R1 in series with C1 from vc to vss, with C2 from vc to vss. Three presets can force
the filter to vpre_lo, vpre_mid or vpre_hi from the bias ladder before the loop closes.

| part | device | value at tt |
|---|---|---|
| R1 | rppd, w = 1 um, l = 46.44 um | 12.00 kOhm |
| C1 | four cap_cmim of 46.5 um × 46.5 um | 13.00 pF |
| C2 | cap_cmim, 20 um × 20 um | 0.603 pF |

The zero capacitor C1 sits behind R1, so a switch on vc alone would settle vc at once and leave C1
to follow with R1·C1 = 156 ns. On release, vc would then jump towards the voltage left on C1. Each
preset therefore closes two transmission gates: one on the C1 node (4 um n, 8 um p), which sets the
settling time, and a small one on vc (1 um n, 2 um p). The gates are driven by pre_lo, pre_mid or
pre_hi and a local inverter for the PMOS gate. The selects are one-hot, and with all three low the
filter is released.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| vc | inout | control voltage, pump output and oscillator input |
| vpre_lo, vpre_mid, vpre_hi | in | preset voltages from the bias ladder |
| pre_lo, pre_mid, pre_hi | in | preset selects, active high, one-hot |

## Results

Hand-run testbench, presets from ideal sources, pre_mid asserted with the filter at a rail:

| corner | from | vc within 5 mV of vpre_mid | C1 node within 5 mV |
|---|---|---|---|
| slow | 0 V | 78 ns | 98 ns |
| slow | 1.14 V | 79 ns | 100 ns |
| fast | 0 V | 19 ns | 28 ns |
| fast | 1.26 V | 23 ns | 33 ns |

Times are from the select edge. Release moves vc by 0.16 mV. With all selects low, vc at 0.85 V and
vpre_lo at 0.35 V, vc drifts by 0.11 mV in 1.9 us at the slow corner, a leakage of about 0.8 nA,
which is 0.03 ps of static phase error with a 130 uA pump.

Note that the bias ladder's output resistance adds to the gate's. To stay inside 0.3 us from a
rail, the ladder plus the C1 gate must stay under about 4 kOhm (six time constants with 13.6 pF).
