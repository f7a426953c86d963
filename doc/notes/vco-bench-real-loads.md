# Oscillator testbenches with the bias cell and the real tank loads

The vco_bands and secondary testbenches now take ibc and ibt from the bias cell and load the tank
with its two next stages: the feedback divider (fbdiv, with a refbuf as fbbuf on its output) and the
output path in /1 (outpath, with c_spine on each spine output). ib_cp, the only bias output left
unused, goes into a copy of the pump's 8 um, L = 1.5 um diode. Every static control level (en, the
bank bits, the output enables) is driven through 1 kOhm. The oscillator has its own supply source,
so i_vco_ma is the core and tuning current alone, without the bias cell and the loads.

## What went wrong at first

- A 7.5 ns point, as the capacitor-loaded bench ran it, took 42 s of CPU at the typical corner,
  against 8.6 s a point for the 56-point sweep to fit in 8 minutes. The divider and the output path
  more than triple the device count, and the transient costs about 4 s per ns.
- The operating point alone took 8 s. Gmin stepping fails on the TSPC chain and the output latches,
  which have no unique DC state, and ngspice falls back to source stepping. We now solve the
  operating point once per corner and pass every node voltage as a `.nodeset` to all the points,
  which brings it down to about 0.1 s. KLU refuses a nodeset on a device-internal node, so those are
  left out.
- At the fast corner the divider's rail-to-rail edges cut the step to 1.6 ps on average. With
  `trtol=20` the step stays nearer the 3 ps limit, a point takes about 15 % less time, and the
  tank frequency moves by 0.03 %.
- With the old 50 fC kick the slow corner at vc_max was still growing at 2.2 ns (0.55 against
  0.57 Vppd settled). A 300 fC kick (6 mA for 50 ps) starts the tank near its slow-corner swing,
  and the typical and fast corners grow to theirs before the measurement starts.

## Measurement window

Each vco_bands point is now a 1.35 ns transient, measured over whole periods from 0.55 ns. The bench
fails if the swing at 0.55 ns differs from the final swing by more than 10 %. Note that the tuning
and tail bias keep drifting for about 15 ns after start-up. In capacitor-loaded hand runs at code 3,
typical corner, the frequency in an early 1 ns window was 0.09 % (vc_min), 0.19 % (mid) and 0.29 %
(vc_max) above its value at 12 to 15 ns. The bands therefore read slightly high, and the secant gain
over the window reads about 8 % low in magnitude. The loop model should take its gain from a
settled run.

## Runner

Both testbenches now run every deck through `benches/ngrun.py`, like the other benches, so a log with
an error line, an aborted analysis or a missing vector fails the bench even when ngspice exits with
code 0. vco_bands still runs its two halves as two ngspice processes, one thread each.

## Secondary testbench

The bias cell cannot turn ibc off alone, so the core's ibc pin is tied to vss in the held runs and
the bias cell's ibc output goes into a copy of the core's 5 um ibc diode. ibt still comes from the
bias cell. The running common mode is taken from the same short window as vco_bands.

With k = 0 the windings are independent, so the bank code cannot matter, and it is run at code 0
only. With k = 0.6 the held primary (50 Ohm across p and n) outweighs the bank, so codes 0 and 7 are
run. The kick runs last 3.9 ns, which is 20 cycles of up to 178 ps after the kick. The ring at the
slow corner did not fit in 3.6 ns.

With the tank held, the feedback divider's CML stage free-runs near 3.2 GHz, and its kickback leaves
a residual of about 1 to 3 mV at 6.4 GHz on the secondary. Because the held primary damps the
coupled kick to 10 to 20 mV after two cycles, this residual sets a floor of about 0.1 on the
envelope ratio. It is not ringing of the secondary.

## Results

The table below is the first core, before the fixes of the note on the tuning linearity, whose own
table has the figures of the present core. The rows are met at every corner. The slowest run is
vco_bands at the fast corner, where the divider edges still shorten the step.

| figure | tt | slow | fast |
|---|---|---|---|
| f_low_mhz | 5869.3 | 5788.8 | 5870.0 |
| f_high_mhz | 6750.1 | 6749.2 | 6699.1 |
| overlap_min_pct | 27.3 | 27.4 | 70.8 |
| gain_over_secant, min to max | 0.768 to 1.146 | 0.639 to 1.169 | 0.783 to 1.136 |
| kvco_mid_mhz_per_v | -281.3 | -319.5 | -320.0 |
| abs Kvco, min to max (MHz/V) | 161.1 to 355.0 | 148.6 to 401.2 | 201.0 to 391.8 |
| swing_min_mvppd | 846 | 563 | 969 |
| i_vco_ma | 5.149 | 4.235 | 6.060 |
| vco_bands CPU (s) | 433.6 | 343.8 | 519.3 |
| envelope_ratio_max | 0.0959 | 0.1069 | 0.3712 |
| worst case | k = 0.6, code 0, 1.2 V | k = 0.6, code 0, 1.14 V | k = 0, 1.01 V |
| secondary_bias_ratio, min to max | 0.975 to 1.332 | 1.000 to 1.189 | 0.960 to 1.428 |
| hold_error_mv | 14.4 | 15.3 | 13.7 |
| secondary CPU (s) | 292.6 | 290.2 | 292.2 |
