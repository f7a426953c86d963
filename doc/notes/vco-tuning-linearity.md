# Oscillator gain bent by the V to I

## What we saw

The first core summed the NMOS half of the V to I straight into the tuning diode MP11. At the slow
corner MP11 needs about 0.75 V at the top tuning current, so its drain sits near 0.39 V, while the
NMOS source sits at vc minus its Vgs. At vc = 0.85 V the NMOS had 0.10 V across it and was in
triode. In a DC run of the old V to I alone the slope into MP11 fell from 113 to 57 µA/V over the
window at slow, and vco_bands measured a local gain of 0.64 to 1.17 of the window's secant.

## Fix

- The NMOS half (MN10, 4 µm/1 µm, 6.4 kΩ of rppd) now drains into its own PMOS diode MP13 (10 µm/
  0.5 µm), which sits about 0.5 V below vdd at low current density. MP14 copies the current into
  the NMOS mirror MN22 and MN23 (4 µm/1 µm), and MN23 sinks it from MP11. MN10 keeps 0.27 V at
  vc_max at slow, and MN23 sees the whole of the 0.38 V at MP11.
- The PMOS half (MP10) was widened to 16 µm with 13.7 kΩ of degeneration, so that its slope fades
  over the window as the NMOS half takes over.
- The offset from ibt stays at about 80 µA. The frequency's sensitivity to the tuning current drops
  below about 60 µA (at tt about 0.85 of its mean), which a lower offset turns into a low gain at
  vc_min.

The sizes came from DC sweeps of the V to I alone with an ideal 50 µA ibt at the three corners,
scored by the flatness of the slope weighted with the measured sensitivity of frequency to current.
These sweeps and the single-point runs below were hand runs of scratch decks on the schematic, not
testbenches of the project.

| corner | tuning current, vc_min to vc_max | dI/dvc over the window | MN10 drain-source at vc_max |
|---|---|---|---|
| tt | 61 to 126 µA | 108 to 125 µA/V | 0.30 V |
| slow | 63 to 112 µA | 78 to 94 µA/V | 0.27 V |
| fast | 57 to 140 µA | 136 to 156 µA/V | 0.35 V |

## Swing at the top of the window

A first try with a 90 µA offset and a steeper V to I reached 126 µA at vc_max at slow. At code 0 the
tank swing then decayed from 0.46 to 0.41 Vppd within the measurement window, which the bench
rejects. This is the transconductors' headroom limit of the note on the slow corner, made tighter
by the lower primary Q. The top current at slow was brought back to 112 µA, about what the first
core drew, which gives about 0.54 Vppd there in a hand run. The smallest swing at slow is therefore
close to the 0.5 Vppd at which the feedback divider still starts (see the note on the divider
start).

## Bands

The lower primary Q, the wire loads to the dividers (40 fF a side in all) and the new V to I moved
the bands down by about 1.5 % and made them slightly narrower. A first vco_bands run at tt, on an
uncommitted version with a 65 µA offset, gave an overlap of 21 % of a step, so the bank capacitors
were made about 10 % smaller.

## Results

`signoff sim signoff/enklo.toml vco_bands --corner C --samples 0` on the schematics of commit
a5af3ed, at each corner. The tt run was made on the same netlists just before that commit. The
first core's figures are from the README's table.

| figure | tt | slow | fast | first core, tt / slow / fast |
|---|---|---|---|---|
| f_low_mhz | 5862.3 | 5781.9 | 5858.2 | 5867 / 5788 / 5867 |
| f_high_mhz | 6645.5 | 6640.2 | 6590.9 | 6747 / 6747 / 6696 |
| overlap_min_pct | 25.5 | 31.4 | 62.1 | 27.4 / 27.4 / 70.6 |
| local gain over the secant | 0.878 to 1.075 | 0.852 to 1.091 | 0.861 to 1.106 | 0.77 to 1.15 / 0.64 to 1.17 / 0.79 to 1.14 |
| Kvco mid-band (MHz/V) | −238.5 | −267.2 | −264.1 | −281 / −319 / −319 |
| abs Kvco over codes and vc (MHz/V) | 167 to 292 | 181 to 336 | 193 to 321 | 161 to 356 / 148 to 401 / 204 to 388 |
| gain A at vc_min, over codes | 1.70 to 1.84 | 1.77 to 1.92 | 1.66 to 1.78 | not printed |
| gain A at vc_max, over codes | 1.69 to 1.83 | 1.83 to 1.99 | 1.64 to 1.75 | not printed |
| swing_min_mvppd | 884 | 538 | 1043 | 846 / 563 / 969 |
| i_vco_ma, core and tuning | 5.27 | 4.29 | 6.29 | 5.15 / 4.24 / 6.06 |

The local gain is now lowest in the first interval above vc_min at every code and corner, where
the frequency's sensitivity to current drops. The mid-band gain is about 15 % lower than before,
because the V to I's slope was traded for a flat one under the slow corner's current limit. The
loop must be designed from these figures.

The secondary testbench (`signoff sim signoff/enklo.toml secondary --corner C --samples 0`, same
commit, still codes 0 and 7 with k = 0.6 and code 0 with k = 0) keeps its row at every corner.

| figure | tt | slow | fast | first core, tt / slow / fast |
|---|---|---|---|---|
| envelope_ratio_max | 0.104 | 0.121 | 0.327 | 0.096 / 0.107 / 0.371 |
| worst case | k = 0.6, code 0, 1.2 V | k = 0.6, code 0, 1.14 V | k = 0, 1.01 V | |

