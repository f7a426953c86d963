# Oscillator on its extracted core

Every bench of signoff/enklo.toml that holds vco_core now simulates the drawn third cut. Its
[[cell]] entry names build/extracted/vco_core_grouped.spice, which `make extract` writes from
Magic's extraction (`signoff extract signoff/vco_core.toml vco_core`) with layout/group_fingers.py.
signoff checks that the file matches the schematic and holds Magic's wiring capacitance before any
bench runs it. vco_core's own configuration runs vco_secondary on Magic's netlist as written.

## Fingers written once

Magic writes each of the 447 fingers as a device. Fingers on the same nets with the same length
and width are written once with m and their mean junction areas and perimeters, which leaves 33
transistors. ngspice evaluates such a device once and multiplies it, and the junction model is
linear in areas and perimeters, so nothing is approximated. A scratch deck outside signoff ran the
second cut's extraction free-running with its devices as plain lv devices, with the coil and ideal
bias currents, at tt (code 3, vc = 0.5 V, 8 ns). It read the same frequency and swing both ways:

| netlist | frequency over the last ten cycles (MHz) | v(p) peak to peak, 6 to 8 ns (mV) | ngspice CPU (s) |
|---|---|---|---|
| Magic's, 440 fingers | 6965.797 | 654.15 | 16.1 |
| grouped with m, mean junctions | 6965.792 | 654.15 | 1.7 to 2.0 |
| merged into one device with ng | 7764.970 | 647.59 | 1.6 |

The last row is the wrong way to shorten it. The kit's models divide the fringe capacitance by ng,
so one 40-finger device loses about a third of its gate capacitance. At vg = vd = 0.6 V, forty
separate 3 µm fingers (pre_layout=0, as extracted) read 146.9 fF of gate capacitance, the same
device as ng=40 with pre_layout=0 reads 100.2 fF, and the schematic's ng=40 with pre_layout=1 reads
146.6 fF. The plain devices of the schematic therefore predict the extracted fingers.

## Schematic to extracted

vco_bands at each corner on the same sizes. The schematic runs have no wire loads (94f642c). The
extracted runs are on the third cut (762a91e with the first form of the grouping, 52 devices
before the junctions were averaged). The schematic with the second cut's estimated wire loads is
the clean-clone CI run of 614497b.

| corner | band, schematic without loads (MHz) | band, extracted (MHz) | band, schematic with estimated loads (MHz) | gain mid-band, three columns (MHz/V) |
|---|---|---|---|---|
| tt | 6081.3 to 6871.3 | 6044.4 to 6732.0 | 5915.3 to 6631.9 | −273.0, −248.4, −253.7 |
| slow | 5973.5 to 6778.8 | 5903.6 to 6575.4 | 5794.3 to 6517.4 | −245.3, −208.7, −231.5 |
| fast | 6195.0 to 7022.2 | 6211.1 to 6984.7 | 6045.2 to 6805.9 | −367.1, −376.2, −340.5 |

Against the schematic with estimated loads, the extracted band ends sit 2.2 and 1.5 % higher at tt,
1.9 and 0.9 % at slow and 2.7 and 2.6 % at fast, all within 3 %. The mid-band gain moves
by −2.1, −9.8 and +10.5 %, so the gain spreads more over the corners on the drawn block than the
schematic predicted. The fast corner moves most, which took the lowest band end to 6211 MHz, over
the 6144 MHz that band_low_end allows.

## Re-centred bank

We ran vco_bands on edited copies of the extracted netlist and the schematic before redrawing
(a scratch configuration per variant, slow and fast only):

| bank bits (µm) | C20, C21 (µm) | slow, highest end (MHz) | fast, lowest end (MHz) | least overlap at slow (% of step) |
|---|---|---|---|---|
| 5.95, 8.44, 11.89 | 11.6 | 6575.4 | 6211.1 | 33.0 |
| 5.95, 8.44, 11.89 | 13.0 | 6466.2 | 6131.3 | 31.2 |
| 5.95, 8.44, 11.89 | 13.6 | 6417.4 | 6095.3 | 30.6 |
| 6.18, 8.77, 12.36 | 12.6 | 6495.7 | 6108.6 | 20.6 |
| 6.25, 8.73, 12.30 | 13.0 | 6464.0 | 6088.7 | 23.3 |

- The fixed capacitors alone shift both ends but leave no more than about 0.55 % on each.
- A wider bank lowers the fast end and barely moves the slow end, but at slow the overlap falls by
  about 1.5 points for each percent.
- The steps alternate. At slow the transitions from an odd code (1 to 2, 3 to 4, 5 to 6) had about
  8 points less overlap than the others, because bit 1 acts as 2.06 times bit 0 and bit 2 as 4.11
  times. Bit 0 was enlarged more than the rest to even the steps out.

The design takes bits of 6.19, 8.73 and 12.30 µm and C20 and C21 of 13.0 µm (d733e42, redrawn and
extracted, vco_bands at each corner):

| corner | band (MHz) | least overlap (% of step) |
|---|---|---|
| tt | 5924.9 to 6618.8 | 57.3 |
| slow | 5783.1 to 6463.1 | 23.1 |
| fast | 6090.1 to 6864.7 | 146.0 |

The band ends keep 0.9 % at fast and 1.0 % at slow, and the overlap 3.1 points at slow. That is
about half the margin of the schematic design, because the extracted corners spread by 1.6 % more
than the schematic's. C20 and C21 hold about a sixth of the tank capacitance (estimated from the
first two rows above, where 52 fF more on each side lowered the slow end by 1.7 %), so their ±10 %
corner alone moves the frequency by about ±0.8 %. A fixed capacitance that does not follow the MIM corner, or a wider tuning
range at slow, would win the margin back.

## Loop on the extracted block

loop_model at each corner on d733e42, then the lock search of the model again with the gain-ratio
table regenerated from those three fits (benches/gain_ratio.py), on the same fitted parameters:

| corner | bandwidth (MHz) | least phase margin (°) | lock time, longest (µs) | loop_model CPU (s) |
|---|---|---|---|---|
| tt | 3.555 to 3.943 | 60.28 | 16.19 | 842 |
| slow | 3.080 to 4.216 | 56.88 | 16.04 | 1317 |
| fast | 3.558 to 4.489 | 60.30 | 15.98 | 859 |

The least margin is at slow, 192.32 MHz, code 2 at vc = 0.743 V with pump code 31. There the local
gain at slow is 0.87 to 0.99 of the secant while the table, which serves every corner, holds about
0.81, so the crossover lands 17 % high. The margin keeps 1.9° over the 55° row, less than the 3°
of design margin in the loop margin note. The regenerated table's last entry is 21, so the unit test that
every entry is at least 16 passes again and its listed miss is gone.

The clean-clone CI run of ad442cd gives the same bands, bandwidths, margins and lock times as these
runs at every corner.

At slow 20 of the 25 table points ran again for 22 ns, because the extracted block's frequency
still drifts with a time constant of about 6 ns at 9 ns. That costs about 430 s of CPU a run.

## Secondary on the drawn block

- vco_secondary at fast on Magic's netlist of the third cut before re-centring (762a91e) reads
  0.0179, coupled at its worst.
- The same run with the hand gate resistance in series with each gate row (34 Ω for each of MN3
  and MN4, and 23.7 Ω more for each of MP3 and MP4 beyond R12 and R13) reads 0.0042. The netlist was
  a scratch copy with four resistors added, run by a scratch configuration.
- The secondary bench at fast on the extracted block (same commit) reads 0.0159, with upper_mode
  at −87.5 dB and the secondary's held common mode 1.14 to 1.22 times its running level.

The kick decays at every point in all three runs.
