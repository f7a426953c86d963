# Loop filter

The filter is R1 in series with C1 from vc to vss, with C2 from vc to vss. Three presets can force
the filter to vpre_lo, vpre_mid or vpre_hi from the bias ladder before the loop closes.

| part | device | value at tt |
|---|---|---|
| R1 | rppd, w = 1 um, l = 116.5 um | 30.0 kOhm |
| C1 | cap_cmim, 58.8 um × 58.8 um | 5.20 pF |
| C2 | cap_cmim, 5.75 um × 5.75 um | 50 fF |
| load on vc from the pump, the oscillator and the preset gates | | 0.19 to 0.22 pF |

The values were scaled from the first cut (12 kOhm, 13 pF, 0.6 pF) by 2.5 so that the pump
codes that trim needs for the measured oscillator gain stay inside 10 to 31. The note on the filter
rescaled for the measured gain gives the reasons and the trade. Most of the shunt capacitance on vc
is the load of the blocks on it, so C2 is drawn small and the total (0.24 to 0.28 pF) keeps the
first cut's pole and ratio to C1.

| quantity | tt | slow | fast |
|---|---|---|---|
| R1 (kOhm) | 30.0 | 33.7 | 26.8 |
| C1 (pF) | 5.20 | 5.72 | 4.68 |
| zero, 1/(2π·R1·C1) (MHz) | 1.02 | 0.83 | 1.27 |
| pole with the load on vc (MHz) | 21 | 18 | 26 |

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

The preset times below were measured on the first cut's filter (C1 13 pF) with a hand-run
testbench, presets from ideal sources and pre_mid asserted with the filter at a rail. They have not
been rerun on the rescaled filter. C1 is now 2.5 times smaller, so the settling through the same
gates should be shorter.

| corner | from | vc within 5 mV of vpre_mid | C1 node within 5 mV |
|---|---|---|---|
| slow | 0 V | 78 ns | 98 ns |
| slow | 1.14 V | 79 ns | 100 ns |
| fast | 0 V | 19 ns | 28 ns |
| fast | 1.26 V | 23 ns | 33 ns |

Times are from the select edge. With all selects low, vc at 0.85 V and vpre_lo at 0.35 V, the
first cut's vc drifted by 0.11 mV in 1.9 us at the slow corner, a leakage of about 0.8 nA. With the
smallest pump current in use (49 uA at code 10, slow) that is 0.08 ps of static phase error.

Note that the bias ladder's output resistance adds to the gate's. To stay inside 0.3 us from a
rail, the ladder plus the C1 gate must stay under about 9 kOhm (six time constants with 5.5 pF).

The load on vc was read from AC runs at 10 MHz with vc at 0.30 and 0.85 V. benches/dev/vc_load.sp
holds the pump idling at code 21, fed by the bias cell, and the oscillator core with its transformer
model. The pump takes 133 to 155 fF, mostly the inputs of the dump amplifier and of the replica
amplifier behind its 50 kOhm sense resistor, and the oscillator takes 30 to 37 fF. The filter's own
gates with the 20 fF wire load add 25 to 30 fF, read in a scratch copy of the same run with R1, C1
and C2 taken out of the filter netlist. The slow and fast figures come from scratch copies with the
corner's .lib lines, supply and temperature. The load stays within 0.19 to 0.22 pF at every corner.
