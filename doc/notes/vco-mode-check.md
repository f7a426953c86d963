# Mode check of the running oscillator

The oscillator core is a complementary cross-coupled pair on the primary (p, n) of the transformer.
The secondary (sp, sn) is driven by the PMOS transconductors and de-damped by the NMOS pair. The two
coupled windings have a lower mode, in which the oscillator runs (5.8 to 6.6 GHz), and an upper
mode, which a small-signal analysis puts at 14 to 17 GHz. The held kick of the secondary bench
(secondary_stable) shows whether the secondary rings with the core off. It does not show which mode the oscillator settles
in while the core runs, and the row upper_mode was added for that.

## Testbench

The cases run in benches/secondary.py, at every corner that the bench runs.

| item | setting |
|---|---|
| circuit | the bench's running deck: core on, bias cell, feedback divider and output path in /1 on the tank |
| start kick | 6 mA for 50 ps across p and n at 0 s, as in the band bench |
| kick on the secondary | 2 mA for 10 ps (5 ps edges) across sp and sn at 0.25 ns, the held kick's pulse |
| cases | codes 0 and 7, each at vc = vc_max and vc = vdd |
| run | 20 ns at a 3 ps step, only v(p) and v(n) saved, only the last 8.1 ns written |
| decks | one a code, in the bench's pool of two ngspice processes with the two held-kick decks |
| figure | upper_mode_db, the worst of the four cases, at most -40 dB |

The bench fails (exit 1) when a waveform file is missing or garbled or when ngspice fails. A case
whose main tone is under 0.1 V (0.2 Vppd), or whose window does not lie inside the data, cannot be
measured: the bench then leaves upper_mode_db unprinted, so the row fails, and still prints the
held-kick figures. The
bench's log gives each case's main frequency and swing, its upper-band level and frequency, and its
second harmonic.

## Measurement

upper_mode_db in benches/measure.py works on v(p) - v(n) from 12 to 20 ns:

- The window is resampled evenly at its own number of points.
- The main tone is the strongest component from 4.5 to 8 GHz on a Hann-windowed spectrum, refined
  by a least-squares fit. This holds even when the upper tone is the larger one.
- The main tone, its second and third harmonics and one tone in the upper band (9.5 to 16 GHz)
  are then fitted together by least squares. The upper tone's frequency is scanned over the band a
  quarter bin apart, refined, and the fit with the least residual is kept.
- The figure is the upper tone's amplitude over the main tone's, in dB.

A 5.8 GHz main tone has its second harmonic at 11.6 GHz, about 1.6 bins of the 8 ns window from the
upper mode, so a bin search in the band would read the harmonic. The joint fit keeps the two apart
down to half a bin (62.5 MHz). No candidate is taken closer than that to a harmonic, so an upper
mode pulled onto twice the main frequency would show only in the second harmonic's level, which is
printed for each case.

The main tone still falls by 2 to 3 MHz over the window while the tuning bias settles. Its
amplitude and phase are therefore fitted with terms up to the square of time. Without them, the
leakage of the drifting tone read -75 to -82 dB, always at 9.5 to 10 GHz. The unit tests
in tests/test_measure.py cover an upper tone weaker and stronger than the main tone, an upper tone
120 MHz from a second harmonic 20 dB above it, a drifting main tone, and garbled input.

## Choice of the band

The band is fixed rather than taken from the bench's held kick, because at fast the held kick rings
in the lower mode (6.0 to 6.6 GHz at codes 0 and 7, vc_max and vdd). Scratch runs, which were not
kept, showed the following:

- With the core running at code 7 and vc_max, a 10 mA, 10 ps kick across the secondary at 5 ns
  gave a ring on v(sp) - v(sn) near 11.8 GHz at tt and fast, 33 to 38 dB below the main tone just
  after the kick and more than 20 dB lower 0.25 ns later. In a 2 ns window it could not be told
  apart from the second harmonic at 11.7 GHz.
- The same kick at code 0 stopped ngspice with a time step too small at tt and fast, and so did
  4 mA at tt. With 4 mA at fast, code 0 showed no upper-band component above -50 dB.
- A small-signal analysis at the operating point puts the upper peak at 14.2 to 16.8 GHz (tt and
  fast, codes 0, 3 and 7, vc_max and vdd, core held and running).

The band therefore runs from 9.5 to 16 GHz. Its top stays about 1.2 GHz below the third harmonic
of the lowest main tone (about 17.2 GHz).

## Results

Runs: `signoff sim signoff/enklo.toml secondary --corner C` at fast and tt, on the schematics of
commit db73d6c (the 12 um secondary pair and rppd R5, before the third stability attempt, and before
the held kick was timed by its own period). Slow was not run. Levels and frequencies are those of the strongest component in the upper band.

Fast (ff, 1.26 V, -40 °C):

| case | main tone (MHz) | swing (mVppd) | second harmonic (dB) | upper band (dB) | at (GHz) |
|---|---|---|---|---|---|
| code 0, vc_max | 6394.2 | 990 | -80.5 | -87.5 | 9.50 |
| code 0, vdd | 6338.3 | 962 | -83.2 | -83.4 | 14.85 |
| code 7, vc_max | 5842.2 | 1068 | -86.7 | -88.6 | 15.43 |
| code 7, vdd | 5801.5 | 1040 | -90.4 | -85.4 | 14.61 |

Typical (tt, 1.2 V, 27 °C):

| case | main tone (MHz) | swing (mVppd) | second harmonic (dB) | upper band (dB) | at (GHz) |
|---|---|---|---|---|---|
| code 0, vc_max | 6462.9 | 812 | -82.6 | -88.6 | 9.72 |
| code 0, vdd | 6418.5 | 778 | -85.5 | -91.0 | 9.65 |
| code 7, vc_max | 5841.2 | 883 | -86.2 | -90.7 | 15.94 |
| code 7, vdd | 5809.8 | 850 | -84.6 | -91.9 | 16.00 |

| figure | fast | tt |
|---|---|---|
| upper_mode_db (at most -40 dB) | -83.4 | -88.6 |
| envelope_ratio_max | 3.09 | 0.81 |

The oscillator settles in the lower mode in every case, with 780 to 1070 mVppd in the main tone.
No component stands out in the upper band. The strongest lie at 9.5 to 9.7 GHz or at 14.6 to
16 GHz, 83 to 92 dB below the main tone, and nothing comes up near 11.4 GHz. This agrees with the earlier hand run at fast (code 7,
vc 0.85 and 1.26 V), which found nothing near 11.4 GHz above -76 dB. envelope_ratio_max is
unchanged by this work and still misses secondary_stable at both corners.

## Cost

The four cases run as two decks after the held-kick decks. They took 134 s (fast) and 97 s (tt) of
the wall time.

| corner | cpu_s before | cpu_s after | wall before (s) | wall after (s) |
|---|---|---|---|---|
| fast | 365.6 | 674.7 | 201 | 363 |
| tt | 374.8 | 562.8 | 208 | 304 |

"Before" is the bench at commit db73d6c. cpu_s moves with the load on the shared machine: two
earlier runs of the same fast decks, with an earlier version of the measurement, gave 676 and
756 s. The bench runs numpy on one BLAS thread, because the fits took 8.6 s of CPU on several
threads against 1.7 s on one.

## On the core of the third stability attempt

In the clean-clone CI run of 0d6cb3a (10 um pair, R5 in rsil, schematic) upper_mode_db was -88.4 dB
at tt and -84.1 dB at fast. At slow the case at code 0 and vc = vdd held a main tone of 0.0965 V
(0.19 Vppd) from 12 to 20 ns, under the floor, so the figure was not printed and the row is open.
The other slow cases held 443 mVppd (code 0, vc_max), 491 mVppd (code 7, vc_max) and 320 mVppd
(code 7, vdd), each 89 dB or more below the main tone in the upper band. The bench took 572, 553
and 592 s of CPU at tt, slow and fast.
