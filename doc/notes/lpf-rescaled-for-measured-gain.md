# Filter rescaled for the measured oscillator gain

## What we saw

The first transistor loop measured an oscillator gain of 148 to 401 MHz/V in magnitude over bank
codes and vc at the three corners, and −281 to −319 MHz/V in mid-band, where the filter had been
sized for 510 MHz/V. The crossover is about fc = Icp·R1·|Kvco|/(2π·N) with N = 32, so with R1 at
12 kOhm a 4 MHz loop needs 167 to 450 uA. Trim stopped at code 31 (193 uA at tt) and the pump's dump
stage was sized for that code. At the slow corner the loop ran at about 2.9 MHz with code 31 and
−323 MHz/V. These figures come from the sign-off run of commit 3709374 and the design review of the
first loop (LR-1).

## Why

Trim estimates the gain from the frequencies at vpre_lo and vpre_hi, and both presets and the pump
unit follow vdd. The code it needs therefore spreads with the gain (2.7 times from 148 to 401 MHz/V)
and with the supply (1.1 times from slow to fast), about 3 times in all. At 12 kOhm the top of that
range is code 76 (slow, 148 MHz/V), which a 6-bit pump cannot reach.

## Fix

We compared three repairs:

| repair | what it takes |
|---|---|
| pump linear and matched up to code 63, push-pull dump stage | code 63 still falls short at slow, so R1 must rise by 1.25 as well, and the dump stage must take about 400 uA at fast |
| unit of 12.5 uA | codes 13 to 39, output switches and a dump stage for about 510 uA at fast, and an estimated 0.6 mA more supply against a pump line of 1.0 mA |
| R1, C1 and C2 scaled by 2.5 | codes 10 to 31, where the pump already is linear and matched and its dump holds vc, with no change to the pump |

We took the third. A factor of 2.5 is the smallest that keeps the slow corner's low-gain end at
code 31. The zero R1·C1 stays where it was, and the pole returns to the plan's value, as explained
below the table.

| part | first cut | now |
|---|---|---|
| R1 | 12.0 kOhm (rppd 1 um × 46.44 um) | 30.0 kOhm (rppd 1 um × 116.5 um) |
| C1 | 13.0 pF (four cmim of 46.5 um) | 5.20 pF (one cmim of 58.8 um) |
| C2 drawn | 0.603 pF | 50 fF |
| C2 in total, with the load on vc | 0.79 to 0.89 pF | 0.24 to 0.28 pF |

Note that the pump, the oscillator and the preset gates put 0.19 to 0.22 pF on vc (see the note on the
loop filter). The first cut therefore had about 0.8 pF on vc, the value that the plan's review found short
of 55 ° of margin. C2 is now drawn at 50 fF so that the total is back at 1/2.5 of the plan's 0.6 pF.

## Trim

Trim must hold code × Δf at a fixed value, where Δf is the frequency difference between vpre_lo and
vpre_hi on the chosen bank code. For a 4 MHz crossover that value is 1948 code·MHz. At 1.2 V it is
the same as code × |Kvco| = 4329 code·MHz/V, or Icp × |Kvco| = 26.8 mA·MHz/V with the tt unit of
6.19 uA. The code has no stop inside 10 to 31.

| corner | unit at mid vc (uA) | R1 (kOhm) | ideal code at 401 and 148 MHz/V | codes picked with the tt target | fc (MHz) |
|---|---|---|---|---|---|
| tt | 6.19 | 30.0 | 10.8 to 29.3 | 11 to 29 | 3.97 to 4.08 |
| slow | 5.13 | 33.7 | 11.6 to 31.5 | 11 to 31 | 3.79 to 3.94 |
| fast | 7.49 | 26.8 | 10.0 to 27.1 | 10 to 28 | 3.99 to 4.13 |

The slow corner sits 2 % low and the fast one 3 % high, because the bias cell's ib_cp follows vdd
over rppd only to within that. Rounding adds up to ±5 % at code 10. Near vc_min the unit is 6 % below
its mid-window value (see the pump note), which lowers fc by as much for a lock point there.

## What the rescale costs

The margin and noise figures below are hand estimates from a continuous-time loop with the filter
values above, the measured load on vc and a delay of 3.5 ns (half a reference period for the PFD's
sampling plus 1 ns of loop delay). Jitter figures are estimates. The spur and the offset come from
simulations of the schematic.

- Phase margin is 58.6 to 60.9 ° at 4 MHz and 58.8 to 59.4 ° at 5 MHz over the three corners'
  passives. The lowest is at fast, where R1·C1 is smallest. This delay model reads about 2 ° above
  the plan's review (60.1 ° against its 58.1 ° for the plan's values at slow), so the worst case on
  the review's terms is about 56.6 °.
- Thermal noise of R1 gives 0.05 ps rms at 148 MHz/V and 0.15 ps at 401 MHz/V at tt, and 0.18 ps
  at slow and 401 MHz/V, against a budget line of 0.15 ps. The root sum of the jitter budget moves
  by under 0.01 ps.
- At a given gain the pump runs 2.5 times less current than a 12 kOhm filter would need. The noise
  of the output mirrors relative to Icp grows as the square root of that, while the noise mirrored
  from the bias cell stays the same. Against the 130 uA for which the pump line of 0.75 ps was
  written, the output mirrors' share grows by up to 1.4 times at 67 uA (tt, 401 MHz/V). This was
  not simulated, and the loop model's jitter row must carry it.
- The ripple on vc per unit of mismatch rises with the smaller total C2. The reference spur went
  from −64.6 dBc (first cut, code 31) to −52.3 to −54.6 dBc at the codes in use, against −40 dBc.
- The switches' gate charge rings vc by 22 to 28 mV on the smaller C2, which moves the closed
  loop's static phase error to about 13 ps at tt and code 14 (see the note on the static phase
  error from the ripple).
- C1 takes 3460 um² of cmim in place of 8650 um².

## Runs

| figure | command or deck | corner | commit |
|---|---|---|---|
| pump currents per code | `benches/dev/corners.sh cp` (benches/dev/cp.sp, then named cp_corners.sh), schematic | tt, slow, fast | f7cd700 |
| load on vc | benches/dev/vc_load.sp and scratch copies, schematic | tt, slow, fast | f7cd700 |
| R1 and C1 at the corners | scratch op and AC runs of rppd and cap_cmim alone | tt, slow, fast | none |
| static phase error | `signoff sim signoff/enklo.toml phase_offset --corner tt --samples 0`, schematic | tt | f7cd700 |
| reference spur | `signoff sim signoff/enklo.toml ref_spur --corner slow --samples 0`, schematic | slow | f7cd700 |

The notes "Charge pump" and "Loop filter", sections Testbench, say how to run the two development
decks. phase_offset and ref_spur run pump code 21. They were also run once at other codes by a
local, uncommitted edit of CODE in benches/phase_offset.py, which ref_spur imports.

| bench | corner | code 10 | code 11 | code 14 | code 21 | code 31 |
|---|---|---|---|---|---|---|
| phase_offset, error_ps | tt | 5.14 | | | 4.26 | 4.41 |
| ref_spur, spur_dbc | slow | | −52.3 | −52.5 | −53.1 | −54.6 |

Code 14 is the code that trim picks at slow for the −323 MHz/V that ref_spur measures at its lock
point. The spur does not scale with the code, because most of the ripple is the switches' charge
rather than the net charge of the mismatch.

loop_tran was run once at tt with a local, uncommitted edit of its trim rule to the target above
(PUMP_GAIN = 6.25e-6 × 4.329e9 and codes 10 to 31), at commit 69a9696 on the schematic. It chose
code 14 for −300.5 MHz/V and measured 88.0 uA of sink and 88.1 uA of source current there.

| figure | first cut (commit 3709374, code 31) | rescaled (code 14) |
|---|---|---|
| locked, settling run | 1 | 1 |
| first phase error, settling time to 2 % | 153 ps, 0.42 us | 152 ps, 0.46 us |
| locked offset, spread, vc drift over 30 cycles | −0.32 ps, 0.08 ps, 0.16 mV | 13.1 ps, 0.04 ps, 0.02 mV |
| tank cycles per feedback period, transistor run | 32 to 32 | 32 to 32 |
| phase error over the ten cycles | 50.0 to 34.0 ps | 50.0 to 39.9 ps |
| power | 24.3 mW | 24.1 mW |
