# Loop model bench

> Since 5601c9d the oscillator table no longer comes from stepped runs: every control point is a
> settled run of its own (note on the oscillator table from settled holds). The stepped method
> below is kept as the record of how the earlier figures were made.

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
model, with the tuning input's lag, at the bank, trim and vc where that run locked.

A reference that does not lock, or ends in cal_fail, leaves lock_time_us, bw_min_mhz, bw_max_mhz and
pm_min_deg unprinted, with the reason on stderr, so those rows fail. A lock run that cannot run at
all makes the bench exit non-zero. A fit that the model refuses (FitError) ends the bench with its
message.

## Results

`signoff sim signoff/enklo.toml loop_model --corner tt` of commit 8418132 printed the figures below,
on the circuits with the filter rescaled to 30 kOhm, 5.2 pF and 50 fF drawn and the redesigned V to
I. The parameters come from schematic runs at the corner, and the rows from the model fitted to
them, with the tuning input's lag. Jitter and phase noise are estimates from the noise runs of
`benches/noise_blocks.py`. Figures of the first cut are in the note on the phase margin and the
tuning input's lag.

| row | limit | tt |
|---|---|---|
| bw_min_mhz | at least 3 | 3.629 |
| bw_max_mhz | at most 5 | 4.207 |
| pm_min_deg | at least 55 | 56.37 |
| lock_time_us | at most 20 | 16.09 |
| jitter_ps (estimate, worse end) | at most 1.5 | 0.482 |
| pn_1mhz_dbc (estimate, stretch) | at most −110 | −102.0 (missed) |

| record | tt |
|---|---|
| bank at the nine references | 4, 4, 3, 3, 2, 2, 2, 1, 1 |
| trim at lock | 14 to 18 |
| local oscillator gain over codes and the five points (MHz/V) | 107 to 318 |
| R1, C1, C2 with the vc node's load | 30.11 kΩ, 5.231 pF, 0.277 pF |
| pump current at code 63 (µA) | 385 |
| UP and DN overlap (ps) | 356 |
| divider delay (ps) | 658 |
| tuning input's time constants (ns) and the fast one's share | 4.02, 4.99, 14 % |
| least margin and bandwidth with static tuning | 63.25 °, 3.653 to 4.245 MHz |
| jitter by source at the worse end (ps) | oscillator 0.205, pump 0.421, edges 0.009, resistor 0.115 |
| CPU time (s) | 2358 |

The tt references were 192.000, 192.832, 193.663, 195.116, 196.569, 198.104, 198.872, 199.639 and
200.000 MHz.

Note that trim settles on codes 33 to 40, above the 31 of the first cut, and that the pump's
current was measured in DC at mid window only. The dump stage's behaviour at those codes near the
window ends (finding LR-1 of the design review) is not covered by this bench.

## Cost

The bench took 2358 s of CPU at tt, against about 600 s planned, and 2610 s before the holds were
shortened. Most of it goes to the eight tuning runs with the real loads. Each code needs 12 ns for
start-up and 5.5 ns for each of four steps, and code 3 holds 21 ns more for the step response, at
about 6 s of CPU for each simulated nanosecond on a shared machine. Each noise estimate takes about
200 s and runs at both ends of the range. The lock runs and the small block runs take under two
minutes together.

Shortening the holds from 6.5 to 5.5 ns cut 32 ns of the 325 ns simulated. We checked it twice at
tt. Offline, every window of the 6.5 ns run was refitted cut short, as the note on the slow settling
of the tuning input shows. Then the bench was run again with the 5.5 ns holds (commit 8418132)
and its table compared with the table of the 6.5 ns run (commit 9f6f50f). The first point of every
code was identical, and the other 32 points differed by 0.021 % at most (+0.011 to +0.021 % at
vpre_mid and vpre_hi, under 0.007 % elsewhere).

The 600 s is not within reach of shorter holds alone. The start-up and first point cannot be cut
without losing 0.05 % on that point. Running several codes in one transient, with the bank switched
while the tank runs, would save at most 5.5 ns for each of seven start-ups (about 12 % of the tuning
runs), if the bank switch settles as fast as a step of vc. It was not tried.

On commit d156a9f, with ENKLO_JOBS=2 on a shared machine, the bench took 917 s at tt, of which
693 s went to the tuning runs (2.1 to 2.5 s of CPU for each simulated nanosecond) and about 125 s
to the two noise estimates. The note on the closed loop's run time compares it with the CI run.
