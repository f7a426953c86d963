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

The development testbench holds vc with a source, sweeps it from 0 V to vdd with UP held on and then
with DN held on, and feeds ib from an ideal 50 uA source. Mismatch is the source minus the sink over
their mean. The supply current includes the 50 uA of ib. It is the same with UP held on and with both
sides idle, because the class A stage takes what the dump does not.

| corner | code | sink at vc_min, mid, vc_max (uA) | mismatch (%) | source at 0 V (uA) | sink at vdd (uA) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 12 | 70.6, 75.1, 75.8 | 0.13, 0.08, 0.20 | 74.2 | 76.0 | 702 |
| tt | 21 | 123.2, 130.8, 132.0 | 0.10, 0.05, 0.16 | 125.6 | 132.4 | 813 |
| tt | 31 | 181.3, 192.2, 193.9 | 0.08, 0.03, 0.12 | 182.1 | 194.5 | 936 |
| slow | 12 | 68.9, 73.6, 74.0 | 0.25, 0.06, 0.28 | 68.5 | 74.1 | 674 |
| slow | 21 | 119.5, 128.0, 128.8 | 0.17, 0.04, 0.24 | 114.7 | 129.1 | 783 |
| slow | 31 | 174.4, 187.8, 189.1 | 0.11, 0.02, 0.21 | 164.1 | 189.6 | 903 |
| fast | 12 | 71.3, 76.8, 78.3 | 0.17, 0.14, 0.21 | 76.4 | 78.5 | 732 |
| fast | 21 | 124.5, 133.9, 136.4 | 0.14, 0.11, 0.17 | 128.9 | 136.8 | 846 |
| fast | 31 | 183.3, 196.9, 200.3 | 0.12, 0.08, 0.14 | 187.0 | 201.0 | 972 |

With en low the pump delivers under 0.1 uA and draws under 0.2 uA at every corner. A separate run
at code 31 with either side held on kept the dump within 10 mV of vc from vc_min to vc_max at every
corner. With both sides idle the net leakage into vc within the window is under 0.1 nA at typical and
fast and 1.3 nA at the slow corner.

Two further runs were made by hand at the typical corner and are not part of the testbench:

- Twenty mismatch samples (mos_tt_mismatch, seeds 1 to 20, code 21) gave a worst mismatch of 2.3 %
  and a spread of about 1.1 % rms, the same at vc_min, mid and vc_max.
- A transient with UP pulses of 0.40 ns and DN pulses of 0.45 ns every 5 ns put 6.4 to
  7.2 fC a cycle on vc at 0.575, 0.32 and 0.82 V, against 6.5 fC from the 50 ps difference alone. After vc steps of 0.25 V and 0.5 V in 1 ns
  the replica node settled in about 20 ns without ringing and the source gate moved by 2.3 mV peak to
  peak in steady state. This run of 300 ns took about 110 s with a 5 ps step.

## Testbench

benches/dev/cp.sp is a plain ngspice deck. Run it from a scratch folder that holds the kit's
.spiceinit, with PDK=ihp-sg13g2 set, after `make netlist`. The slow and fast corners are run by
changing the .lib lines, `.param vdd` and `.temp`.
