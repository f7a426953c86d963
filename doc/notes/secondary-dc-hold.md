# Secondary stability with only the DC level held

The secondary bench turns the primary core off, puts a 30 fC kick across the secondary and reads
the envelope 20 cycles later over the envelope 2 cycles after the kick. It used to hold p and n
through 25 Ohm a side, which is 50 Ohm across a primary whose own loss is about 400 Ohm. That hold
damped the coupled modes and read 0.096 at tt. The bench now holds only the DC level, so the primary
damps the secondary with its own loss and its loads alone.

## Bench

- The core's ibc pin is tied to vss, so its NMOS pair has no tail current.
- p and n are held at vdd through 5 kOhm a side (10 kOhm across the primary). The PMOS pair then
  has no gate drive and conducts nothing, which is the core's real off state.
- The kick is run with k = 0.6 (coupled) at every bank code, and with k = 0 (alone) at code 0,
  because the bank sits on a winding that is not coupled when k = 0.
- vc is 0 V, vc_min, vc_max and vdd.
- The figures are envelope_ratio_coupled, envelope_ratio_alone, and envelope_ratio_max, the worse
  of the two.

The running bias (code 3, normal oscillation) is still measured at each vc, and
secondary_cm_ratio compares the held common mode of sp and sn with it. Until the drawn core went
into the benches the figure was secondary_bias_ratio, the held currents of MP3 and MN3 over their
running currents. The extraction renumbers every finger, so no device current can be probed by
name, and the common mode of the secondary stands in for its bias.

## Choice of the held level

The core's PMOS pair has no tail, so it still conducts with ibc at zero. Hand runs on the vco_core
before the redraw merged from branch vco (tt, code 0, vc = 1.2 V, coupled) gave:

| hold | p and n (V) | PMOS pair | result 20 cycles after the kick |
|---|---|---|---|
| 5 kOhm a side to 0.6 V | 0.836 | 47 uA, gm 1.2 mS each | no decay (322 mV pp against 321 mV at 0.5 ns) |
| 5 kOhm a side to vdd | 1.200 | off | envelope ratio 0.578 |

At 0.6 V the pair adds about -1.7 kOhm across the tank, and the coupled ring does not decay. The row
is defined with the primary core off, so we hold at vdd, where the core adds no gain. The
transconductor gates are coupled to p and n through capacitors, so the held level does not move the
secondary's bias.

A 6 ps time step gave 0.731 for the same case against 0.578 at 3 ps, so the bench keeps 3 ps. We did
not check 2 ps.

## Results

Run: `signoff sim signoff/enklo.toml secondary --corner tt --samples 0` at commit ce57209 (after the
merge of branch vco), on the schematics.

| code | vc = 0 V | vc_min | vc_max | vdd |
|---|---|---|---|---|
| 0 | 0.048 | 0.052 | 0.735 | 0.317 |
| 1 | 0.039 | 0.062 | 0.712 | 0.295 |
| 2 | 0.044 | 0.142 | 0.647 | 0.235 |
| 3 | 0.077 | 0.170 | 0.830 | 0.173 |
| 4 | 0.076 | 0.150 | 0.769 | 0.422 |
| 5 | 0.053 | 0.117 | 0.722 | 0.380 |
| 6 | 0.046 | 0.074 | 0.639 | 0.327 |
| 7 | 0.043 | 0.038 | 0.584 | 0.310 |
| alone | 0.006 | 0.005 | 0.004 | 0.007 |

| figure | 25 Ohm hold (before) | DC hold |
|---|---|---|
| envelope_ratio_coupled | 0.096 | 0.830 (code 3, vc_max) |
| envelope_ratio_alone | not printed | 0.007 |
| envelope_ratio_max | 0.096 | 0.830 |
| secondary_bias_ratio, min to max | 0.975 to 1.332 | 1.032 to 1.341 |
| CPU (s) | 293 | 830 |

secondary_stable (at most 0.5) is now missed at tt. Every code misses it at vc_max. The secondary
alone decays within a few cycles, so the slow decay comes from the coupled windings. Our reading is
that the transconductor drives the secondary from the primary voltage and the coupling returns it to
the primary, so the tuning loop itself has little damping left once the core is off. The 25 Ohm
hold kept the primary voltage near zero and opened that loop. We have not separated this in
simulation. The ring beats between two close modes (238, 230, 237, 174 and 219 mV pp from 0.15 to
2.5 ns at code 3, vc_max, in a first bench run on the vco_core before the redraw that stopped at a
print error), so the ratio also depends on where the beat falls at cycle 20.

The bench takes 830 s of CPU at tt in two processes, against the 8 minutes planned. The 36 kick runs
cost about 22 s each, against about 14 s with the 25 Ohm hold. The slow and fast corners were not
run.
