# Charge pump

The pump steers a binary sink current and a matched source current either into vc or into a dump
node. UP steers the sink and DN the source, because the oscillator gain is negative. While a side is
idle its current flows into the dump, which the dump amplifier holds at vc, so the source and sink
nodes do not move when they are switched.

## Operation

- ib (50 uA) lands in an NMOS diode of 8 units. The sink DAC has 1, 2, 4, 8, 16 and 32 units of
  6.25 uA, each in series with a switch driven by its trim bit. Code 21 gives about 131 uA.
- The source is a single 96 um PMOS whose gate is set by the replica loop. A replica branch holds a
  second copy of the sink DAC and of the source, with dummy switches that are always on. The replica
  amplifier drives the common source gate until the replica node sits at the sensed vc, so the source
  equals the sink at the actual vc and at every code.
- The dump amplifier and the replica amplifier share one design: NMOS and PMOS input pairs into a
  folded cascode, which keeps both pairs in saturation from 0 V to vdd at 1.14 V. The dump amplifier
  adds a class A stage of 250 uA, so the dump can take the whole pump current when only one side is
  on. The replica amplifier has a 1 pF Miller capacitor across the source.
- Two dummy switches sit on vc, each with drain and source on vc and driven by the opposite phase:
  2 um NMOS on upb against MSW1 and 4 um PMOS on dn against MSW3. They take up the charge that the
  output switches kick onto the small C2 at every edge (see the note on the dummy switches).
- vc reaches the replica amplifier through 50 kOhm. A small OTA and an NMOS follower hold this sensed
  node at 0.21 vdd (0.25 V) or above. When vc collapses to 0 V the replica node stays at 0.25 V,
  where the sink still conducts, so the source keeps its current and can pull vc back. The clamp then
  feeds about 5 uA into vc, which is in the direction of recovery. Above 0.30 V the follower is off.
- en low opens the ib input, pulls the mirror gates to their rails, opens the clamp ladder and the
  feet of both amplifier mirrors. The cell then draws no current. A bias cell that stays enabled
  sees its ib_cp output float up to vdd and deliver no current either.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| up, upb | in | UP from the PFD and its complement, steers the sink |
| dn, dnb | in | DN from the PFD and its complement, steers the source |
| vc | inout | control voltage |
| ib | in | 50 uA from the bias cell (ib_cp) |
| trim5 to trim0 | in | pump code, 6.25 uA a step |
| en | in | enable, active high |

## Results

With the loop filter rescaled for the measured oscillator gain, trim uses codes 10 to 31 (see the
note on that rescale). The development testbench feeds ib from the bias cell, holds vc with a
source, sweeps it from 0 V to vdd with UP held on and then with DN held on, and repeats this at every
code from 10 to 31. Mismatch is the source minus the sink over their mean. Linearity is each current
against its code times the unit, where the unit is the current at code 31 over 31 at the same vc and
on the same side. The dump offset is the dump node minus vc with one side held on, so that the other
side's whole current flows through the dump.

| corner | unit at vc_min, mid, vc_max (uA) | linearity, worst (%) | mismatch, worst (%) | dump offset, worst (mV) | supply at codes 10 and 31 (uA) |
|---|---|---|---|---|---|
| tt | 5.84, 6.19, 6.25 | 1.2 | 0.21 | 2.5 | 626, 885 |
| slow | 4.82, 5.13, 5.16 | 1.5 | 0.32 | 8.2 | 515, 729 |
| fast | 7.00, 7.49, 7.60 | 1.2 | 0.22 | 1.5 | 764, 1077 |

The worst dump offset is at code 31 with DN held on, at every corner. The supply excludes the bias
cell, which runs from its own source in this testbench. With en low the pump draws under 0.11 uA and
delivers under 0.09 uA at every corner.

Sink current (uA) at vc_min, mid and vc_max, from the same runs:

| code | tt | slow | fast |
|---|---|---|---|
| 10 | 58.8, 62.6, 63.1 | 48.9, 51.9, 52.2 | 70.4, 75.6, 76.9 |
| 11 | 64.7, 68.8, 69.4 | 53.7, 57.0, 57.3 | 77.4, 83.1, 84.5 |
| 12 | 70.5, 75.0, 75.7 | 58.6, 62.2, 62.6 | 84.5, 90.6, 92.2 |
| 13 | 76.4, 81.2, 82.0 | 63.4, 67.3, 67.7 | 91.5, 98.1, 99.8 |
| 14 | 82.2, 87.4, 88.2 | 68.2, 72.5, 72.9 | 98.5, 105.6, 107.4 |
| 15 | 88.1, 93.6, 94.4 | 73.0, 77.6, 78.0 | 105.5, 113.1, 115.0 |
| 16 | 93.9, 99.8, 100.7 | 77.9, 82.7, 83.2 | 112.5, 120.6, 122.6 |
| 17 | 99.8, 106.0, 107.0 | 82.7, 87.9, 88.4 | 119.5, 128.1, 130.2 |
| 18 | 105.6, 112.2, 113.2 | 87.5, 93.0, 93.5 | 126.5, 135.5, 137.8 |
| 19 | 111.4, 118.3, 119.4 | 92.3, 98.1, 98.7 | 133.5, 143.0, 145.3 |
| 20 | 117.3, 124.5, 125.7 | 97.1, 103.2, 103.8 | 140.5, 150.5, 152.9 |
| 21 | 123.1, 130.7, 131.9 | 101.9, 108.3, 109.0 | 147.4, 157.9, 160.5 |
| 22 | 128.9, 136.8, 138.1 | 106.7, 113.4, 114.1 | 154.4, 165.4, 168.0 |
| 23 | 134.7, 143.0, 144.2 | 111.4, 118.5, 119.2 | 161.4, 172.8, 175.6 |
| 24 | 140.5, 149.1, 150.5 | 116.2, 123.6, 124.4 | 168.4, 180.2, 183.1 |
| 25 | 146.3, 155.3, 156.7 | 121.0, 128.6, 129.5 | 175.3, 187.7, 190.6 |
| 26 | 152.2, 161.4, 162.8 | 125.7, 133.7, 134.6 | 182.3, 195.1, 198.2 |
| 27 | 158.0, 167.5, 169.0 | 130.5, 138.8, 139.7 | 189.3, 202.5, 205.7 |
| 28 | 163.8, 173.7, 175.2 | 135.2, 143.9, 144.8 | 196.2, 209.9, 213.2 |
| 29 | 169.5, 179.8, 181.4 | 139.9, 148.9, 149.9 | 203.2, 217.3, 220.7 |
| 30 | 175.3, 185.9, 187.5 | 144.6, 154.0, 155.0 | 210.1, 224.7, 228.2 |
| 31 | 181.1, 192.0, 193.7 | 149.3, 159.0, 160.1 | 217.1, 232.1, 235.6 |

The source current differs from the sink by the mismatch above. At vc = 0 V the source still
delivers 50.5 uA at code 10 (slow) and 143 to 220 uA at code 31, so the pump can pull a collapsed vc
back into the window.

With the kit's mismatch models at tt (mos_tt_mismatch, seeds 1 to 20, benches/dev/cp_mismatch.sh,
commit f7cd700), the mismatch stays within 0.25 % of its own value from vc_min to vc_max in every
sample:

| code | worst mismatch (%) | spread at mid vc, rms (%) |
|---|---|---|
| 10 | 2.74 | 1.17 |
| 21 | 1.82 | 1.00 |
| 31 | 1.34 | 0.79 |

Two further runs were made by hand at the typical corner, on the earlier testbench with an ideal
50 uA ib, and are not part of the testbench:

- Twenty mismatch samples at code 21 gave a worst mismatch of 2.3 % and a spread of about 1.1 %
  rms, the same at vc_min, mid and vc_max.
- A transient with UP pulses of 0.40 ns and DN pulses of 0.45 ns every 5 ns put 6.4 to
  7.2 fC a cycle on vc at 0.575, 0.32 and 0.82 V, against 6.5 fC from the 50 ps difference alone. After vc steps of 0.25 V and 0.5 V in 1 ns
  the replica node settled in about 20 ns without ringing and the source gate moved by 2.3 mV peak to
  peak in steady state. This run of 300 ns took about 110 s with a 5 ps step.

## Testbench

benches/dev/cp.sp is a plain ngspice deck at the typical corner. `benches/dev/corners.sh cp` runs
it at tt, slow and fast after `make netlist`, each in its own folder build/dev/cp_CORNER, by
changing the .lib lines, the supply and the temperature. The script finds the repository from its
own path, so it can be started from any folder. It copies the kit's .spiceinit from $PDK_ROOT and
sets PDK for ngspice itself:

```
export PDK_ROOT=/opt/pdk
make netlist
sh benches/dev/corners.sh cp            # or name the corners, e.g. corners.sh cp tt slow
```

It stops on any error or failed measure in the log. For each corner it prints `== CORNER`, three
lines for each code (`sink_ua`, `source_ua` and `mismatch_pct` at vc_min, mid and vc_max, the dump
offsets, the currents at the rails and the supply), then `unit_ua`, `linearity_worst_pct`,
`mismatch_worst_pct`, `dump_worst_mv` and the `disabled:` line. A corner takes about 35 s on one
ngspice process. The tables come from the run of commit f7cd700, on the schematic, before the dummy
switches were added, which load vc and the PFD's upb and dn outputs but take no DC current. A rerun
at all three corners on commit 4b67ce4, with the dummies, gave the same summary table and sink
currents within 0.1 uA of the table per code.

benches/dev/cp_mismatch.sh runs the same deck with the mismatch models at tt, one ngspice process
for each seed and code, because the kit draws its mismatch when the deck is read. It is started
the same way (`sh benches/dev/cp_mismatch.sh`, PDK_ROOT set, after `make netlist`), works in
build/dev/cp_mismatch and takes the codes from CODES (default `10 21 31`). It prints one line per
seed and code with `sink_ua`, `source_ua` and `mismatch_pct` at vc_min, mid and vc_max. The worst
mismatch and the rms spread in the table are taken over those lines. Each run takes about 2 s.
A rerun at code 21 only (CODES=21) on commit 4b67ce4 gave a worst mismatch of 1.45 % and 0.73 %
rms at mid vc. The netlist now holds the dummy switches, so the same seeds need not draw the same
samples as in the table.
