# Bias cell

A constant-gm core sets a gate voltage, and a reference loop forces that voltage across an rppd
resistor. The resulting 12.5 uA is mirrored four times into every ib output. The pump's reference
ib_cp is built separately from the supply ladder, and the same ladder gives the three vc presets.

## Operation

- The core is a beta multiplier with a 4:1 NMOS pair and about 4.7 kOhm, running at 20 uA a branch.
  A weak PMOS pull-up turns on an NMOS that pulls the core's PMOS gate down until core_n rises, then
  the core's own diode voltage switches it off.
- The current of a constant-gm core alone rose by 15 % at the slow corner, which the note on the
  constant-gm core over the corners describes.
  Instead, an OTA forces core_n (about 0.41 V) across RREF. The NMOS gate voltage at this current
  rises at the slow corner by about as much as rppd does, so the reference current moves by only a
  few percent over the corners.
- Each output is a 32 um PMOS with L = 2 um on the reference gate, which holds the current within
  2 % from 0.3 to 0.8 V at the output.
- The ladder (50 uA, about 6 kOhm at a tap) divides vdd at 0.2917, 0.4792 and 0.6667, which gives
  0.35, 0.575 and 0.80 V at 1.2 V. It ran at 10 uA until the presets were found to settle too
  slowly for the logic's waits (note on presets that settle through the bias ladder).
- ib_cp is vpre_lo across RCP (25 uA), mirrored twice. It follows vdd over rppd by design, so that
  Icp times R1 follows the presets and neither the resistor corner nor the supply. It therefore moves
  by -16 % and +19 % at the slow and fast corners, outside the 10 % that holds for the other
  outputs.
- en low pulls all gates to their rails, opens the ladder and the OTA mirrors, and turns off the
  start-up. Every output then delivers no current and the presets rise to vdd.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| en | in | enable, active high |
| ibc, ibt, ib_fbdiv, ib_cmlbuf, ib_mux, ib_outbuf, ib_odiv2, ib_odiv4 | out | 50 uA each, sourced into a diode-connected NMOS in the receiving block |
| ib_cp | out | 50 uA at typical, proportional to vdd over rppd |
| vpre_lo, vpre_mid, vpre_hi | out | vc presets, fixed fractions of vdd |

## Results

The development testbench loads every output with an NMOS diode (8 um, L = 1.5 um), then holds all
outputs at a swept voltage from 0.3 to 0.8 V, then ramps the supply from 0 V in 1 us with en tied high
and reads the outputs at 3 us. The supply current includes the 450 uA delivered to the loads.

| corner | ib outputs (uA) | ib outputs, 0.3 to 0.8 V (uA) | ib_cp (uA) | ib_cp, 0.3 to 0.8 V (uA) | vpre_lo, mid, hi (V) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 49.96 | 49.15 to 50.21 | 50.01 | 49.20 to 50.26 | 0.351, 0.576, 0.801 | 549 |
| slow | 48.62 | 47.60 to 48.93 | 42.08 | 41.25 to 42.32 | 0.334, 0.547, 0.761 | 531 |
| fast | 52.47 | 51.62 to 52.67 | 59.52 | 58.60 to 59.77 | 0.368, 0.605, 0.841 | 585 |

The power-up run reached the same currents at every corner. Supply ramps of 20 ns and 20 us and a
rising en with the supply already up were also tried by hand at the slow and fast corners, and the
core started every time. With en low every output is below 0.01 uA and the cell draws under 0.2 uA.

The cell draws 0.55 mA at typical against a budget of about 0.5 mA, because the nine outputs alone
take 0.45 mA.

## Testbench

benches/dev/bias.sp is a plain ngspice deck at tt. It includes build/xschem/bias.spice by a path
relative to itself, so `make netlist` must come first, and it can be run from any scratch folder
that holds the kit's .spiceinit:

```
PDK_ROOT=/opt/pdk make netlist
mkdir -p build/dev/bias && cd build/dev/bias
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../../benches/dev/bias.sp > bias.log
```

The log holds each output's current (`ibc_ua` to `ib_odiv4_ua`), `vpre_lo`, `vpre_mid`,
`vpre_hi` and `supply_ua`, then the least and largest current of each output from 0.3 to 0.8 V,
the currents at 3 us of the power-up run and a `disabled:` line with en low. The run takes about
2 s. The slow and fast corners are run by changing the .lib lines, `.param vdd` and `.temp`.

The deck was rerun at tt on commit 4b67ce4. The output currents and presets matched the table,
and the supply read 589 uA, 40 uA above it, which is the ladder's rise from 10 to 50 uA (see the
note on presets that settle through the bias ladder).
