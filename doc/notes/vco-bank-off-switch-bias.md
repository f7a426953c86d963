# Bank switches with floating drains

## What we saw

In the first core each bank bit had two NMOS pull-downs that grounded the switch's drains while the
bit was on. With the bit off, nothing held the drains. The design review (LR-10) found the
junctions at zero bias and the switch gates about 0.15 V above their sources at the negative peaks
of the tank swing, which pushes an off switch toward conduction once a cycle.

## Fix

Each bit now has a small inverter (bank0b to bank2b), and both switch drains are tied to the
inverted bit through a 10 kΩ rppd (R6 to R11, 0.5 µm × 19 µm). With the bit off the drains sit at
vdd, so the junctions are reverse biased and the gate stays well below both terminals over the
whole swing. With the bit on the same resistors pull the drains to vss, which the pull-downs did
before, so these were removed. The resistors carry no current in either state.

The capacitor of each bit keeps its top plate on the tank (p or n). The resistors load the tank a
little through the bank capacitors. We did not measure that load on its own, and it is included in
every vco_bands and secondary figure since commit a5af3ed.

With the new transformer, wire loads and tuning current the bank was re-centred. Each bit's
capacitor pair was made about 10 % smaller (6.55, 9.3 and 13.1 µm squares) so that the band step
shrinks with the narrower bands. The figures are in the note on the tuning linearity.
