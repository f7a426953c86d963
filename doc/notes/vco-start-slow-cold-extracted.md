# Extracted core does not hold its swing at the bottom of the window at slow and cold

## What we saw

`make crossing` on 7fde9cd with the extracted vco_core in corners/crossing.toml measured no band
row at slow_cold (ss, 1.14 V, −40 °C, worst-case passives). vco_bands ran all 56 points and then
stopped on its own settling check: "code 0 vc 0.300: swing not settled at 0.5 ns (0.346 against
0.207 V pp)". At vc = 0.30 V every code loses 34 to 40 % of its swing between the two ends of the bench's
window, and at 0.39 V 21 to 26 %.

## Longer runs

We ran code 0 in copies of the bench's deck outside signoff, with the same header, cells and
nodesets, for 12 to 30 ns:

| vc (V) | extracted, swing at the end (mVppd) | schematic of the same core, swing at 12 ns (mVppd) |
|---|---|---|
| 0.30 | 20 at 12 ns, 18 without the kick | 178 |
| 0.39 | 107 at 30 ns, still falling by under 1 mV every 2 ns | 287 |
| 0.45 | 299 at 16 ns | not run |
| 0.50 | 382 at 16 ns | not run |
| 0.575 | 442 at 12 ns | 341 |

So at vc = 0.30 V the extracted core does not oscillate at this corner. Started without the kick,
it grows to about 18 mVppd and stays there. At 0.39 V it holds about 0.1 Vppd. The schematic of the
same core runs at every point, although at 0.30 V it also takes longer than the bench's 1.35 ns to
settle, so the same check would stop vco_bands on the schematic as well. The core and tuning path
draw 2.57 mA at 0.30 V on the extracted core against 3.12 mA on the schematic.

## The band's top end

Code 0 is the fastest band, and its frequency falls as vc rises. Its small-signal resonance at
vc = 0.30 V is 6410 MHz (the AC runs below), but the tank does not oscillate there. Runs of the
extracted core at slow_cold with vc held by a source, made outside vco_bands and not kept in the
repository, read code 0 below 6400 MHz at every vc where the tank oscillates. So band_high_end
fails at slow_cold, and the PLL cannot lock to the top of the reference range there. band_low_end
and band_overlap were not read by the bench and stay unmeasured.

## In the fit at ss_cold

`make drift_process` on the same tree met the same failure at ss_cold of corners/drift.toml, which
has slow_cold's settings. drift_fit refused its fit: "gain of code 0 is not negative between vc =
0.3 and 0.333243 V (6.25766e+09 to 6.34845e+09 Hz)". Its 22 ns runs of code 0 end at 18 mVppd at
0.30 V and 28 mVppd at 0.333 V, against 425 mVppd at vpre_mid, so the fit read the frequency of a
tank that does not oscillate.

## Cause

Two things meet at slow_cold. The drawn tuning network sets the transconductors' gate bias vt
36 mV higher than the schematic does, and the secondary's load R5 (rsil, +3100 ppm/K) is at its
cold value. Together they leave the tank with net loss at vc = 0.30 V.

### The bias point, extracted against schematic

The hand runs of this section and the next are ngspice decks in /work/scratch/start (op, ac and
tran), outside the repository. We ran `op` at slow_cold, code 0 and vc = 0.30 V on copies of vco_bands' deck from
`signoff sim corners/crossing.toml vco_bands --corner slow_cold` (build/me/vb_sc), once with the
extracted core and once with the schematic netlist of the same core (build/xschem/vco_core.spice).
Device figures are from ngspice's `show`.

| quantity | extracted | schematic |
|---|---|---|
| vt (gate bias of MP3/MP4) | 0.455 V | 0.419 V |
| MP10, threshold and current | 0.478 V, 49.7 uA | 0.610 V, 29.2 uA |
| MN12, threshold and current | 0.331 V, 155.5 uA | 0.316 V, 171.3 uA |
| MP3/MP4, current and gm each | 0.80 mA, 7.09 mS | 1.05 mA, 8.09 mS |
| secondary common mode | 0.681 V | 0.745 V |
| MN3/MN4, current and gm each | 0.21 mA, 2.26 mS | 0.39 mA, 3.39 mS |
| MP1/MP2 gm, MN1/MN2 gm | 8.40 mS, 7.91 mS | 8.15 mS, 7.66 mS |
| tail MN5, vds | 19 mV | 23 mV |
| oscillator supply current | 2.56 mA | 3.04 mA |

No device runs out of headroom. The core pairs, MP3/MP4 and MN3/MN4 all have vds well above
vdsat, and the tail is a switch in both netlists. The difference is the secondary's bias. MP10 is
drawn as eight fingers of 4 um where the schematic has one finger of 32 um, and at l = 0.5 um the
narrow finger's threshold is 130 mV lower, so MP10 feeds more current into vt at the bottom of the
window. MN12 is drawn as two fingers of 3.2 um against one of 6.4 um and sinks less. Both raise vt,
which starves MP3/MP4, lowers the secondary's common mode and halves the current of the
de-damping pair MN3/MN4.

We then gave the schematic the drawn finger widths one group at a time (scratch op runs):

| schematic with the drawn fingers of | vt | secondary common mode |
|---|---|---|
| none | 0.4194 V | 0.745 V |
| MP10 (8 x 4 um) | 0.4375 V | 0.714 V |
| MN12 (2 x 3.2 um) | 0.4346 V | 0.719 V |
| MN10 (2 x 4 um) | 0.4200 V | 0.744 V |
| MN22, MN23, MP13, MP14 | 0.4194 V | 0.745 V |
| all of them | 0.4548 V | 0.681 V |
| extracted core | 0.4548 V | 0.681 V |

The drawn fingers alone reproduce the extracted bias point. The wiring capacitance, the junction
areas and the other extracted terms play no part in it (the extraction has no wiring resistance,
and R12 to R15 are the drawn values).

### Start-up

Runs of code 0 at vc = 0.30 V, started at the settled common mode (0.5824 V) with the bench's kick:

| run | swing at 2, 4, 8 ns (mVppd) | end |
|---|---|---|
| vco_bands' own point_0_0 deck, extracted, 9 ns | 129, 51, 21 | 21 mVppd |
| schematic, 12 ns | 237, 193, 170 | 164 mVppd, still falling |
| schematic with the drawn fingers, 12 ns | 75, 18, 5 | 5 mVppd |

The schematic with the drawn fingers dies as the extracted core does, and slightly faster, so
the extraction's capacitance is not what stops it.

For the small-signal loop we ran an AC analysis at the operating point, with a differential
current into p and n, and read the real part of the tank's admittance where its imaginary part
is zero. A negative conductance means the tank starts on its own.

| netlist, corner, code 0 | net conductance at resonance | resonance |
|---|---|---|
| extracted, slow_cold, vc 0.30 V | +1.02 mS (+980 Ohm) | 6410 MHz |
| schematic, slow_cold, vc 0.30 V | -0.19 mS | 6520 MHz |
| schematic with the drawn fingers, slow_cold, vc 0.30 V | +1.43 mS | 6640 MHz |
| extracted, slow_cold, vc 0.85 V | -1.82 mS | 6170 MHz |
| extracted, slow, vc 0.30 V | -4.93 mS | 6370 MHz |

So in this reading the extracted tank is damped at its bias point at the bottom of the window,
and what rings there comes from the kick and the start from the common mode. The schematic is
barely negative there, which is why it too settles slowly. At slow (125 °C) the same netlist has
4.9 mS to spare.

### Why only cold

vt is 35 to 45 mV higher on the extracted core at every corner at vc = 0.30 V (0.503 against
0.467 V at slow, 0.584 against 0.545 V at tt, 0.686 against 0.644 V at fast), and the band rows of
the sign-off were centred on this drawn core. What changes at slow_cold is R5:

| corner | slow_cold | slow | tt | fast |
|---|---|---|---|---|
| R5 (rsil, 1 x 61.57 um) | 389 Ohm | 641 Ohm | 432 Ohm | 296 Ohm |

R5 was made rsil so that the secondary gets more loss when cold, where the fast devices made it
ring on its own (note on the third secondary stability attempt). At slow_cold the cold R5 meets
slow devices at 1.14 V, and the secondary reflects more loss into the primary than the core makes
up. A run of the extracted core with R5 at 90 um (569 Ohm at slow_cold, near its value at slow)
starts and holds 817 mVppd at 8 ns at the same point.

## No fix

We looked for a small change and found none that keeps the sign-off's rows. Each candidate was
tried on the extracted netlist in scratch runs. The AC columns give the net conductance at
slow_cold (code 0, vc 0.30 V) and the shift of the small-signal resonance at slow, code 0, at both
window ends. Those shifts are only a guide to the band rows, since the bands are read from settled
large-signal runs.

| change | conductance at slow_cold | shift at slow, vc 0.30 / 0.85 V | other runs |
|---|---|---|---|
| none | +1.02 mS | 0 / 0 MHz | |
| R5 61.57 to 75 um | -0.41 mS | -25 / -20 MHz | 292 mVppd at 8 ns, still falling; secondary_stable 0.39 at fast |
| R5 61.57 to 90 um | -1.57 mS | -40 / -30 MHz | 817 mVppd at 8 ns; secondary_stable 2.12 at fast |
| R14, R15 3.8 to 5.5 um | -0.53 mS | -30 / -15 MHz | |
| R14, R15 3.8 to 4.6 um | +0.17 mS | -20 / -10 MHz | 106 mVppd at 8 ns, falling |
| MN3/MN4 5 to 6 fingers | +0.77 mS | -45 / -45 MHz | 30 mVppd at 8 ns |
| MN12 2 to 3 fingers | -1.83 mS | -110 / -10 MHz | vc 0.85 V turns to +0.68 mS at slow_cold |
| R2 26 to 32 um | +0.64 mS | -20 / 0 MHz | |
| MP10 and MN12 as single wide fingers | -0.69 mS | -55 / -5 MHz | |
| MP3/MP4 40 to 48 fingers | +0.62 mS | -135 / -125 MHz | vc 0.85 V turns to +0.04 mS at slow_cold |
| core pairs +20 % (MN1/MN2 48, MP1/MP2 60 fingers) | -0.53 mS | -250 / -225 MHz | |

The band at slow leaves almost nothing to give. Its overlap of 31.5 % is about 1.2 MHz of band
width above 30 % (a step of about 83 MHz), and its high end keeps 88 MHz over 6400 MHz. Every
change that lowers vt at the bottom of the window (MN12, R2, wide fingers in the V to I) narrows the
band at slow from the top. Lowering vt everywhere also turns the top of the window at slow_cold
lossy, because the secondary then reflects too much loss there. More de-damping in the secondary
(R5, R14/R15, MN3/MN4) is what the start-up needs, and it is what the fast corner cannot take. With
R5 at 90 um in both the schematic and the extracted netlist, `signoff sim` of the secondary bench
at fast on trial copies of signoff/enklo.toml (build/me/trial/sec_fast) gave
envelope_ratio_coupled 2.12 (limit 0.5) and upper_mode -87.5 dB. With R5 at 75 um the same run
(build/me/trial/sec75_fast) gave 0.39, against 0.0170 at fast in the README's table for the
current core. A wider core gains too little for the capacitance it adds and would need C20 and C21
re-centred by several micrometres.

R5 at 75 um came closest, so we ran the benches on it. These runs used trial copies of
signoff/enklo.toml and corners/crossing.toml whose schematic and extracted netlists had R5's length
edited by hand. The block was not redrawn or extracted again.

| figure | main's core | R5 at 75 um | run |
|---|---|---|---|
| band at slow (MHz) | 5800.7 to 6488.3 | 5794.4 to 6465.7 | build/me/trial/vb75_slow |
| overlap at slow (% of step, we keep at least 30) | 31.5 | 24.1 | build/me/trial/vb75_slow |
| high end's margin over 6400 MHz at slow | 1.38 % | 1.03 % | build/me/trial/vb75_slow |
| vco_bands at slow_cold | stops at code 0, vc 0.30 V | stops at code 0, vc 0.30 V (0.538 against 0.466 V pp) | build/me/trial/vb75_sc |
| secondary_stable at fast | 0.0170 | 0.39 | build/me/trial/sec75_fast |

At 75 um the band ends at slow_cold now settle (code 2 at vc 0.30 V holds 261 mVppd after 22 ns),
but the seven-point sweep's settling check still stops the bench, the overlap at slow drops below
30 %, and the secondary at fast keeps much less margin. Main's figures in this table are the
ones given in the band margin note and the README, not runs of this session.

No circuit was changed, so the sign-off's band and secondary figures stand as they were and were
not run again. vco_bands at slow_cold on this tree stops at code 0, vc_min, as before (its own
point_0_0 run ends at 21 mVppd after 9 ns, and point_0_1 at vc_max holds 377 mVppd). We stopped
that run after its first points.

## Open

- Start-up at slow_cold needs either a de-damping of the secondary that falls with device speed
  rather than with temperature alone, or a tuning network whose lowest vt does not rise cold. Both
  are design changes of the secondary, not a trim, and need the secondary bench at fast and
  vco_bands at slow beside vco_bands at slow_cold. The fix must also lift code 0 over 6400 MHz
  where the core runs at slow_cold.

## Schematic with the drawn fingers

The schematic now carries the drawn finger counts of the V to I (MP10 ng = 8, MN12, MN10, MN22 and
MN23 ng = 2, MP13 and MP14 ng = 4), so a schematic run of the tuning network reads the vt of the
drawn block. signoff/vco_core.toml passed again on it (DRC, LVS, pex, secondary_alone and the layout
fault). Every bench of the sign-off already simulated the extraction, so no sign-off figure moves.
The kit's netgen set-up merges parallel devices and does not compare ng, which is how LVS matched
the single-finger schematic before.
