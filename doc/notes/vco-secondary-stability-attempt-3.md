# Secondary stability with the DC hold, third attempt

The secondary load R5 is now an rsil resistor of about 432 Ohm at tt (w = 1 um, l = 61.57 um),
and the secondary NMOS pair (MN3, MN4) is 10 um wide with 5 fingers instead of 12 um with 6. With
the core off, the kick on the secondary now decays at every code and control voltage at fast, and
the band rows hold at every corner. The change also moved two loop rows just past their limits,
which the loop-margin work takes up, and the new mode check finds the running core weak above the
window at slow (see the last two sections).

## The ring that grows is the operating mode

The first two attempts read the growing ring as the coupled upper mode near 11.4 GHz, because the
bench timed its cycles from the first three rising crossings after the kick, about 90 ps apart.
Those crossings belong to modes near 15 to 20 GHz that the kick also starts and that die within a
few hundred picoseconds. A spectrum of the last nanosecond of each ring (benches/dev/sec_modes.py,
and the `late mode` column of benches/dev/sec_scan.py) shows that the ring that lasts is the lower
coupled mode at 6.0 to 6.7 GHz, the one in which the oscillator runs. With the core off, the
transconductors, the coupling and the pair form a complete oscillator at the operating mode at
fast, and nothing is left near 11.4 GHz at any corner.

The bench now times the ring from its rising crossings after 0.5 ns past the kick, with the
project's own `frequency` in benches/measure.py (a unit test covers a dying 17 GHz tone over a
growing 6.2 GHz ring). On the unchanged 12 um design, scored both ways from the same scratch runs:

| corner, code:vc | first three crossings | ring after 0.5 ns |
|---|---|---|
| fast, 7:vc_max | 3.089 (92 ps) | 2.337 (165 ps) |
| fast, 7:vdd | 2.900 (92 ps) | 2.260 (167 ps) |
| fast, 3:vc_max | 1.950 (163 ps) | 1.951 (157 ps) |
| fast, 0:vdd | 1.697 (156 ps) | 1.700 (151 ps) |
| tt, 3:vc_max | 0.812 (88 ps) | 0.563 (156 ps) |
| tt, 7:vc_max | 0.566 (93 ps) | 0.309 (166 ps) |
| slow, 7:vc_min | 0.038 (96 ps) | 0.050 (172 ps) |

So the 12 um design still misses the row at fast and tt when the ring is timed by its own period.
The figures in the tables below marked "old timing" were scored before the fix.

## How the runs were made

benches/dev/sec_scan.py edits the vco_core subcircuit of a vco_bands netlist at tt on commit
1344a4c as listed in benches/dev/sec_variants.py, and runs the bench scripts' own decks:
`kick` (core off, coupled), `alone` (k = 0), `osc` (the band bench's settling test), `long`
(start-up over 4 to 6 ns, swing by 0.5 ns windows) and `bands` (the band bench on the edited
netlist). Resistors written as plain R in the variants are ideal. Every figure in this note comes
from the schematics.

sec_scan.py and sec_modes.py run from the repository root. sec_scan.py needs a vco_bands run at
tt, whose .spiceinit it copies and whose cells.spice is the base netlist (SEC_BASE names another):

```
export PDK_ROOT=/opt/pdk
make netlist
signoff sim signoff/enklo.toml vco_bands --corner tt
mkdir -p build/dev/sec
cp build/signoff/enklo.sim.vco_bands/spec/vco_bands/tt/cells.spice build/dev/sec/cells_base.spice
python3 benches/dev/sec_scan.py CORNER VARIANT KIND CODE:VC...
python3 benches/dev/sec_scan.py fast base kick 7:max 3:max
python3 benches/dev/sec_modes.py build/dev/sec/base_fast_kick
```

VARIANT is base or a name in sec_variants.py, and VC is a voltage or min, max or vdd. The variants
edit lines of the core as it was at 1344a4c and stop with `no match` on a core that has changed
them (today's R5 and pair, for example), so their base netlist must come from a vco_bands run on
that commit. Each run works in build/dev/sec/VARIANT_CORNER_KIND (SEC_TAG is appended when set)
and runs one ngspice process at a time, except `bands`, which runs the band bench's two.
sec_scan.py prints one line per point: the envelope ratio, period, late mode, late swing and held
pair current for `kick` and `alone`, the first and last swing and the frequency for `osc`, and the
swing per 0.5 ns window, frequency, gain and current for `long` (SEC_STOP sets its stop time).
sec_modes.py reads the `coupled_*.txt` of kick runs and prints each mode's frequency, its envelope
factor over 20 of its cycles and its share of the ring. On commit 4b67ce4 one kick point (fast,
base, 7:max, about 20 s) and sec_modes.py on it were run. The figures in this note were not rerun.

## Core margin at slow, then a narrower pair

This is the route the second attempt pointed to. A 9 um pair damps the kick at fast (timed after
0.5 ns: 0.485 at 0:vc_max, 0.462 at 1:vc_max, 0.413 at 7:vc_max, 0.362 at 3:vc_max), and at tt it
widens the bands (overlap 34.2 %, Kvco mid-band -259.6 MHz/V, least swing 796 mVppd). At slow the
core then dies at vc_max. Giving the core more current at slow raised the swing at tt as well:

| change, 9 um pair | slow, code 0 vc_max, last window (V pp) | slow, code 7 vc_max | tt bands |
|---|---|---|---|
| tail 350 um (as built) | 0.013, dies | 0.050, dies | overlap 34.2 %, swing 796 mV, 5.07 mA |
| tail 500 um | 0.185, falling | 0.348, falling | overlap 5.2 %, swing 1023 mV, 6.18 mA |
| tail 600 um | 0.396, falling | 0.551 | not run |
| tail 700 um | 0.548 | 0.689 | overlap -26.0 %, swing 1230 mV, 7.39 mA |
| tail 1000 um | 0.801 | 0.944 | not run |
| tail 1400 um from a 27 um diode (a source in saturation) | 0.003, dies | 0.009, dies | not run |

With the tail as a switch (gate at vdd) the slow swing is 1.24 to 1.33 V pp and code 0 tunes only
54 MHz against 175 MHz. The tail is in triode at slow (0.13 V across it, 1.96 mA against 2.62 mA
at tt with 0.23 V), so the core current follows the headroom, and any tail that gives way at slow
also gives way at tt. A larger swing then drives the transconductor gates over a wider range, their
gain compresses and the bands stop overlapping. A source in saturation holds its current at tt but
gives less at slow. An amplitude-regulated tail would separate the two, but it was not tried.

## Other changes tried

| change | fast kick (old timing) | slow core | tt |
|---|---|---|---|
| 1 kOhm in each pair gate | 0.024 to 0.029 | dies at every code and vc tried | f falls by about 500 MHz |
| 600 Ohm, 1.5 kOhm, 2 kOhm, 3 kOhm in each pair gate | 0.19 to 0.70, 0.045 to 0.064, 0.08 to 0.14, 0.19 to 0.50 | not run | not run |
| V to I's R1 in rhigh, same value at tt | 3.094 | not run | kick 3:vc_max 0.832 |
| 8 um pair, transconductors 96 or 112 um | not run | dies at code 0 vc_max | not run |
| NMOS sinks taking 1/3 of the transconductor current | 1.31 to 1.69 | settles | overlap -16.7 % |
| the same, 0.45 | 0.14 to 0.75 | code 0 vc_min not settled | overlap -34.3 % |
| sinks from 50 uA below ibt, x12 | 0.02 to 0.26 | settles | overlap -33.3 %, Kvco -118.9 MHz/V |
| R5 in rsil at 440 Ohm, 12 um pair | 1.03 to 1.18 | not run | not run |
| R5 in rsil at 440 Ohm, 9 um pair | 0.03 to 0.08 | code 0 vc_max sinks to 0.26 V pp | not run |
| R5 in rsil at 440 Ohm, 11 um pair | up to 0.486 (6:vc_max) | not run | not run |
| R5 in rsil at 350 Ohm, 12 um pair | 0.04 to 0.07 | settles | overlap 20.3 % |
| R5 in rsil at 380 Ohm, 11 um pair | 0.05 to 0.08 | settles | overlap 27.9 % |

The sinks take current from the pair, which lowers its gm without raising its gate-source voltage,
but the tuning comes from that same current rising with vc, so the band width falls with the
damping gained.

## The change

The rsil resistor's value moves with the corner far more than rppd's (+3100 ppm/K, and a wider
sheet spread), in the direction the secondary needs:

| R5 | tt | fast | slow |
|---|---|---|---|
| rppd, w 4 um, l 6.5 um (before) | 439 Ohm | 394 Ohm | 489 Ohm |
| rsil, w 1 um, l 61.57 um | 432 Ohm | 296 Ohm | 641 Ohm |

At fast the secondary gets more loss, where the pair's gm is highest and the loop oscillated on its
own. At slow it gets less, where the core leans on the secondary's de-damping. With R5 fixed in
rsil, the pair width that meets both ends runs from about 9.7 to 11 um in the scratch runs (at 9.5
um the slow swing at code 0 vc_max sinks from 0.496 to 0.371 V pp in 4 ns, at 11 um the fast kick
reaches 0.486 at 6:vc_max), and 10 um sits inside it.

Runs on the committed schematic, `signoff sim signoff/enklo.toml BENCH --corner C`:

| figure | tt | slow | fast | before (12 um, rppd), tt / slow / fast |
|---|---|---|---|---|
| f_low_mhz (at most 6144) | 5854.1 | 5777.5 | 5882.1 | 5853.9 / 5773.3 / 5849.8 |
| f_high_mhz (at least 6400) | 6642.5 | 6657.4 | 6590.1 | 6633.2 / 6627.9 / 6578.6 |
| overlap_min_pct (at least 20) | 31.8 | 48.2 | 41.6 | 25.4 / 31.5 / 61.8 |
| local gain over the secant | 0.840 to 1.084 | 0.846 to 1.098 | 0.614 to 1.149 | 0.851 to 1.081 at tt |
| Kvco mid-band (MHz/V) | -250.2 | -296.8 | -246.1 | -237.5 at tt |
| swing_min_mvppd | 833 | 552 | 793 | 884 / 538 / 1044 |
| i_vco_ma | 5.128 | 4.178 | 6.181 | 5.266 at tt |
| envelope_ratio_coupled | 0.087 (code 2, vc_max) | 0.051 (code 7, vc_min) | 0.080 (code 1, vc_max) | see above |
| envelope_ratio_alone | 0.102 (vdd) | 0.037 (vdd) | 0.291 (vc 0 V) | 0.007 / 0.045 / 0.045 |
| upper_mode_db (at most -40) | -88.4 | not printed | -84.1 | -88.6 at tt, -83.4 at fast |

Every figure in this table comes from the core of commit a704de3 (the earlier runs had the same
devices and differ only in the schematic's comments and in how the secondary bench reports an
unmeasured running case). The alone figure at fast rose from 0.045 to 0.291, at vc = 0 V. It is the ring left on the secondary
after its own ring has died, timed by its period, and it stays under the limit.

## The running core above the window at slow

At slow the mode check's case at code 0 and vc = vdd (1.14 V) holds only 0.19 Vppd from 12 to
20 ns, under the check's floor of 0.2 Vppd, so upper_mode_db is not printed there and the row
fails. Code 7 at vdd holds 320 mVppd, and both codes at vc_max 443 and 491 mVppd. The 12 um core
is weak there too. Long start-ups at slow, code 0 (swing in the last 0.5 ns window):

| core | vc = 1.0 V, 8 ns | vc = vdd, 8 ns |
|---|---|---|
| 12 um pair, rppd R5 | 0.416, falling | 0.379, falling |
| 10 um pair, rsil R5 | 0.345, falling | 0.229, falling |

Above vc_max the tuning current keeps rising and the secondary reflects more loss than the core can
make up at slow. We tried to cap the V to I's NMOS half with an NMOS in series with MN23, gated from
the ibt diode (benches/dev/sec_variants.py, `tuning_limit`). At slow it held 0.52 to 0.58 Vppd at
vdd after 6 ns, but the series device also takes headroom from MN23 inside the window, and the tt
overlap fell to -9.8 % (2.4 um cap) and -0.5 % (4.8 um cap). A cap that acts only above vc_max is
still to be found. The row stays open with this figure.

## The loop on the new core

loop_model refits itself at every corner. On the new core at tt on the schematics it gave
bandwidth 3.49 to 4.25 MHz, phase margin 56.0 degrees and lock 16.0 us. At fast it gave bandwidth
3.42 to 5.19 MHz (bandwidth_high missed, at 198.54 MHz on code 1 with the lock point at 0.797 V,
near vpre_hi) and phase margin 55.3 degrees. The trim's table of local over secant gain was built
from the slow and tt curves of the old core, and the new fast curve is steeper near vpre_hi than
the table assumes, so trim picks too high a pump code there.

At slow the first run stopped: the free fit of the code 3 hold picked a 0.3 ns fast term with a
negative share, which the model refuses as a step response that first falls. The fit now keeps
only shapes that the model accepts (-0.081 with 0.41 and 4.99 ns there). The second run then
stopped in the noise estimate: a double kick that landed 0.02 of a cycle after a zero crossing
added a crossing pair, so the shift read -159.6 ps, one whole period. The shift is now taken modulo
the period. The third run gave bandwidth 3.52 to 4.21 MHz, phase margin 54.95 degrees (at
199.73 MHz, bank 1, 4.21 MHz), lock 16.0 us and a jitter estimate of 0.754 ps rms. loop_tran at slow
on the new core met every lock row and model_agreement (0.28 %), with 22.4 mW.

Both are model and bench faults that the old core did not happen to reach, and both have unit
tests. So on the new core phase_margin misses by 0.05 degrees at slow and bandwidth_high by
0.19 MHz at fast. The loop was sized and the trim table built on the old core, and the loop-margin
work resizes both, so the two rows are open there with these figures.

## In CI

The clean-clone CI run of 0d6cb3a printed the same figures as the runs above at every corner:
secondary_stable 0.102, 0.051 and 0.291, the band rows as in the table, phase_margin 54.95 degrees
at slow and bandwidth_high 5.19 MHz at fast. loop_tran met every lock row at every corner on the
new core, with model_agreement at 6.3, 0.3 and 3.5 %.
