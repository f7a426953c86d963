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
plan's pole and ratio to C1.

| quantity | tt | slow | fast |
|---|---|---|---|
| R1 (kOhm) | 30.0 | 33.7 | 26.8 |
| C1 (pF) | 5.20 | 5.72 | 4.68 |
| zero, 1/(2π·R1·C1) (MHz) | 1.02 | 0.83 | 1.27 |
| pole with the load on vc (MHz) | 21 | 18 | 26 |

The zero capacitor C1 sits behind R1, so a switch on vc alone would settle vc at once and leave C1
to follow with R1·C1 = 156 ns. On release, vc would then jump towards the voltage left on C1. Each
preset therefore closes two transmission gates: one on the C1 node (4 um n, 8 um p) and a small one
on vc (1 um n, 2 um p). The gates are driven by pre_lo, pre_mid or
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

The development testbench drives each filter's presets from its own bias cell, loads vc with
0.2 pF for the pump and the oscillator, starts the filter at 0 V or at vdd and asserts pre_mid. The
time is from the select edge until vc and the C1 node stay within 5 mV of the unloaded vpre_mid.

| corner | vpre_mid (V) | from 0 V, vc and C1 node (ns) | from vdd, vc and C1 node (ns) | vc move on release (mV) |
|---|---|---|---|---|
| tt | 0.576 | 804, 808 | 821, 825 | 0.27 |
| slow | 0.547 | 979, 985 | 1011, 1017 | 0.35 |
| fast | 0.605 | 652, 654 | 664, 666 | 0.26 |

The ladder sets these times, not the gates. Its output resistance is about 30 kOhm, so vpre_mid
falls to the filter's voltage when the gates close and then recovers with the whole of C1 on it.
The first cut's filter took 2.0 us at tt from 0 V on the same testbench. Both are well over the
0.3 us that the lock-time budget allows for the preset (see the note on presets that settle through
the bias ladder).

With all selects low, vc at 0.85 V and vpre_lo at 0.35 V, the first cut's vc drifted by 0.11 mV in
1.9 us at the slow corner, a leakage of about 0.8 nA. With the smallest pump current in use (49 uA
at code 10, slow) that is 0.08 ps of static phase error. This leakage run was not repeated on the
rescaled filter, whose gates are the same.

The load on vc was read from AC runs at 10 MHz with vc at 0.30 and 0.85 V. benches/dev/vc_load.sp
holds the pump idling at code 21, fed by the bias cell, and the oscillator core with its transformer
model. The pump takes 133 to 155 fF, mostly the inputs of the dump amplifier and of the replica
amplifier behind its 50 kOhm sense resistor, and the oscillator takes 30 to 37 fF. The filter's own
gates with the 20 fF wire load add 25 to 30 fF, read in a scratch copy of the same run with R1, C1
and C2 taken out of the filter netlist. The slow and fast figures come from scratch copies with the
corner's .lib lines, supply and temperature. The load stays within 0.19 to 0.22 pF at every corner.

## Testbench

benches/dev/lpf.sp is a plain ngspice deck at the typical corner. `benches/dev/corners.sh lpf` runs
it at tt, slow and fast after `make netlist`, in build/dev/lpf_CORNER, and stops on any error or
failed measure. The script finds the repository from its own path, copies the kit's .spiceinit
from $PDK_ROOT and sets PDK for ngspice itself:

```
export PDK_ROOT=/opt/pdk
make netlist
sh benches/dev/corners.sh lpf            # or name the corners, e.g. corners.sh lpf tt
```

For each corner it prints `== CORNER` and three lines: `from 0 V:` and `from vdd:` with the times
of vc and the C1 node (`vc_ns`, `vz_ns`), the first also with the ladder's lowest vpre_mid, and
`release:` with vpre_mid and the vc move. A corner takes about 25 s. The preset times above come from that run on the schematic
(commit 19b5b4d), and the first cut's 2.0 us from a scratch copy of the deck with the first cut's
netlist. A rerun on commit 4b67ce4 gave 258, 322 and 205 ns from 0 V at tt, slow and fast, because
the ladder now runs at 50 uA (see the note on presets that settle through the bias ladder).

benches/dev/vc_load.sp is a plain ngspice deck at tt. It includes the netlists by paths relative to
itself, so it runs from any scratch folder that holds the kit's .spiceinit, after `make netlist`:

```
mkdir -p build/dev/vc_load && cd build/dev/vc_load
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../../benches/dev/vc_load.sp > vc_load.log
```

It prints one line for vc_min and one for vc_max with the pump's and the oscillator's capacitance
at 10 MHz (`pump_ff`, `vco_ff`), in about 2 s. The load figures above come from commit f7cd700. A
rerun on commit 4b67ce4 gave 146 to 166 fF for the pump and 52 to 54 fF for the oscillator. Both
cells have changed since f7cd700 (the pump's dummy switches on vc, the redrawn oscillator core).
