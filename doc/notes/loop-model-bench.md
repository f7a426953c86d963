# Loop model bench

loop_model measures every block of the loop at the corner, fits the loop model's parameters from
those runs, and closes the logic's RTL around the fitted model at nine references. Nothing is cached:
each run measures again, and `params.json` in the run folder is only a record of that run.

## Block measurements

All runs take the corner's header and cells from signoff and use the bias cell for every current and
preset. The code is in `benches/loop_blocks.py`.

| parameter | run | how it is read |
|---|---|---|
| f(code, vc) | one transient per bank code, the oscillator on its real loads (feedback divider and fbbuf, output path in /1, c_spine), vc stepped through vc_min, vpre_lo, vpre_mid, vpre_hi and vc_max | settled frequency at each step, extrapolated as the note on the slow settling of the tuning input describes |
| tune_tau, tune_tau_fast, tune_fast_share | code 3's run of the same set, which ends with a step from vc_max to vpre_mid and a 20 ns hold | two exponentials fitted freely to that hold. Code 3 is the middle band, in which most references lock, and no other code is held long enough for a fit of its own |
| div_delay | the same runs | tank crossing to the rising edge at the PFD's fb pin, summed stage by stage; the largest over the codes is kept |
| i_sink, i_source | bias cell and cp, DC sweep of the trim code from 1 to 63 with UP or DN held on and vc held at mid window | current through the source that holds vc |
| overlap | the phase_offset deck (refbuf, fbbuf, pfd, cp, lpf) at mid window | UP and DN both high in the settled cycle with zero skew |
| R1, C1, C2 | lpf with the pump idle and the oscillator's vc input attached, AC from 10 kHz to 50 MHz | least-squares fit of the filter's admittance, so C2 includes the load of the vc node |
| vpre | the operating point of the same deck | the three ladder outputs |

The divider delay is exact, not a bound. Every TSPC stage, cml2cmos and fbbuf moves on its input's
rising edge and is faster than its input's period. The CML stage toggles on one tank edge and is
taken from the nearer tank crossing, since its delay is well under half a tank period.

The admittance fit stops at 50 MHz because the distributed capacitance of the 30 kOhm rppd makes
the lumped model drift above that (see the note on the filter fit range). A fit that misses any
point by more than 5 % is refused.

Up to four ngspice runs go at once (eight tuning runs, the pump sweep and the overlap run). The
environment variable ENKLO_JOBS lowers that while working on a shared machine.

## Lock runs and figures

The nine references are fref_min, fref_max, each band boundary inside the range, and evenly spaced
points between them. A boundary is where the band search's margins of two neighbouring codes tie
(halfway between the lower code at vpre_hi and the higher code at vpre_lo). Each reference runs
`benches/rtl_loop.py` from reset release. The bandwidth and phase margin are those of the fitted
model at the bank, trim and vc where that run locked.

A reference that does not lock, or ends in cal_fail, leaves lock_time_us, bw_min_mhz, bw_max_mhz and
pm_min_deg unprinted, with the reason on stderr, so those rows fail. A lock run that cannot run at
all makes the bench exit non-zero. A fit that the model refuses (FitError) ends the bench with its
message.

## Results

`signoff sim signoff/enklo.toml loop_model --corner tt` of commit b77f473 and `--corner slow` of
commit c715964 (the same bench code) printed the figures below. The parameters come from schematic
runs at the corner, and the rows from the model fitted to them. Jitter and phase noise are estimates
from the noise runs of `benches/noise_blocks.py`. The fast corner was not run.

| row | limit | tt | slow |
|---|---|---|---|
| bw_min_mhz | at least 3 | 3.653 | 3.515 |
| bw_max_mhz | at most 5 | 4.109 | 4.111 |
| pm_min_deg | at least 55 | 61.77 | 61.57 |
| lock_time_us | at most 20 | 16.14 | 15.93 |
| jitter_ps (estimate, worse end) | at most 1.5 | 0.300 | 0.439 |
| pn_1mhz_dbc (estimate, stretch) | at most −110 | −103.0 | −99.0 |

| record | tt | slow |
|---|---|---|
| bank at the nine references | 5, 4, 4, 3, 3, 3, 3, 2, 2 | 4, 4, 3, 3, 3, 3, 2, 2, 2 |
| trim at lock | 33 to 40 | 34 to 38 |
| local oscillator gain over codes and the five points (MHz/V) | 115 to 360 | 147 to 375 |
| R1, C1, C2 with the vc node's load | 11.97 kΩ, 13.03 pF, 0.796 pF | 13.38 kΩ, 14.33 pF, 0.858 pF |
| pump current at code 63 (µA) | 385 | 318 |
| UP and DN overlap (ps) | 354 | 503 |
| divider delay (ps) | 658 | 909 |
| tuning input's time constants (ns) and the slow one's share | 2.34, 4.99, 97 % | 1.89, 5.56, 94 % |
| least margin with the tuning lag added (deg) | 54.76 | 53.84 |
| jitter by source at the worse end (ps) | oscillator 0.174, pump 0.233, edges 0.008, resistor 0.074 | oscillator 0.295, pump 0.312, edges 0.014, resistor 0.092 |
| CPU time (s) | 2610 | 2005 |

The tt references were 192.000, 192.193, 193.751, 195.309, 196.123, 196.937, 197.752, 198.566 and
200.000 MHz, with band boundaries at 192.193, 195.309 and 198.566 MHz.

Note that trim settles on codes 33 to 40, above the 31 of the first cut, and that the pump's
current was measured in DC at mid window only. The dump stage's behaviour at those codes near the
window ends (finding LR-1 of the design review) is not covered by this bench.

## Cost

The bench took 2610 s of CPU at the typical corner and 2005 s at the slow one, against about 600 s
planned. Most of it goes to
the eight tuning runs with the real loads, about 2000 s by difference, because each code needs 12 ns
for start-up and 6.5 ns for each of four steps (code 3 holds 21 ns more for the step response) at
about 6 s of CPU for each simulated nanosecond on a shared machine. Each noise estimate takes about
200 s and runs at both ends of the range. The lock runs and the small block runs take under two
minutes together.

The start-up and the settling after each step are set by the circuit, so the tuning runs cannot be
much shorter while every code starts on its own. Running several codes in one transient, with the
bank switched while the tank runs, would save most of the seven extra start-ups. It was not tried.
