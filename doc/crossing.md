# Crossing corners

The sign-off runs the PLL at tt, slow (ss, 1.14 V, 125 °C, worst-case passives) and fast (ff,
1.26 V, −40 °C, best-case passives). The supply and temperature ranges also allow corners that
cross these, so we run each block group's shortest bench once, outside CI, at four more corners.
They are held by `corners/crossing.toml` (corners/ holds the configurations that CI does not run,
since CI runs every configuration in signoff/), a configuration of kind models with the same cells,
extracted oscillator core, [spice] entries and benches as `signoff/enklo.toml`, and with the
specification's limits on the same figures. No limit is eased. The corner params (reference range,
control window and spine load) are those of the locked corners. The design has no HBT, so the
bipolar corner follows the transistors.

| corner | process | vdd (V) | temp (°C) | res, cap | hbt |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | −40 | wcs | wcs |
| fast_hot | ff | 1.14 | 125 | bcs | bcs |
| slow_fast_passives | ss | 1.2 | 27 | bcs | wcs |
| fast_slow_passives | ff | 1.2 | 27 | wcs | bcs |

## Running

`make crossing` builds the netlists and the extracted core (as `make extract`) and runs
`signoff sim corners/crossing.toml BENCH --corner CORNER --samples 0` for phase_offset, vco_bands
and out_modes at the four corners, one run at a time, because vco_bands and out_modes start two
ngspice processes each. Every log is kept in `build/crossing/`, and the target fails if any run
fails. `CROSSING_BENCHES` and `CROSSING_CORNERS` select part of the set. loop_model and loop_tran
are never run here, since they take an hour or more a corner.

phase_offset runs with nominal devices (`--samples 0`), the sign-off's static_phase_error_corners
case. The crossing row is named static_phase_error.

## Results

All figures come from one `make crossing` on commit 7fde9cd with the vco_core entry of
`signoff/enklo.toml` added to `corners/crossing.toml`, so vco_bands and out_modes run the extracted
core (build/extracted/vco_core_grouped.spice, Magic's extraction of the drawn block with identical
fingers written once) and the schematics of every other cell. phase_offset holds no oscillator and
runs on the schematics alone. The target took 810 s of wall time with two ngspice processes, and
no run in it was taken from an earlier one.

| bench | corner | row (figure) | limit | value | met |
|---|---|---|---|---|---|
| phase_offset | slow_cold | static_phase_error (error_ps) | at most 60 ps | 14.1 | yes |
| phase_offset | fast_hot | static_phase_error (error_ps) | at most 60 ps | 20.69 | yes |
| phase_offset | slow_fast_passives | static_phase_error (error_ps) | at most 60 ps | 9.24 | yes |
| phase_offset | fast_slow_passives | static_phase_error (error_ps) | at most 60 ps | 4.3 | yes |
| vco_bands | slow_cold | band_low_end (f_low_mhz) | at most 6144 MHz | not measured | no |
| vco_bands | slow_cold | band_high_end (f_high_mhz) | at least 6400 MHz | fails, no code reaches 6400 MHz where the core runs | no |
| vco_bands | slow_cold | band_overlap (overlap_min_pct) | at least 20 % of step | not measured | no |
| vco_bands | fast_hot | band_low_end (f_low_mhz) | at most 6144 MHz | 5993.7 | yes |
| vco_bands | fast_hot | band_high_end (f_high_mhz) | at least 6400 MHz | 6603.4 | yes |
| vco_bands | fast_hot | band_overlap (overlap_min_pct) | at least 20 % of step | 32 | yes |
| vco_bands | slow_fast_passives | band_low_end (f_low_mhz) | at most 6144 MHz | 6075.4 | yes |
| vco_bands | slow_fast_passives | band_high_end (f_high_mhz) | at least 6400 MHz | 6734.9 | yes |
| vco_bands | slow_fast_passives | band_overlap (overlap_min_pct) | at least 20 % of step | 52.9 | yes |
| vco_bands | fast_slow_passives | band_low_end (f_low_mhz) | at most 6144 MHz | 5739.1 | yes |
| vco_bands | fast_slow_passives | band_high_end (f_high_mhz) | at least 6400 MHz | 6482.6 | yes |
| vco_bands | fast_slow_passives | band_overlap (overlap_min_pct) | at least 20 % of step | 95.3 | yes |
| out_modes | slow_cold | output_swing (swing_min_mvppd) | at least 400 mVppd | 644.7 | yes |
| out_modes | slow_cold | output_duty (duty_err_max_pct) | at most 5 % | 1.95 | yes |
| out_modes | slow_cold | output_runts (runt_pulses) | at most 0 | 13 | no |
| out_modes | fast_hot | output_swing (swing_min_mvppd) | at least 400 mVppd | 439.6 | yes |
| out_modes | fast_hot | output_duty (duty_err_max_pct) | at most 5 % | 50 | no |
| out_modes | fast_hot | output_runts (runt_pulses) | at most 0 | 75 | no |
| out_modes | slow_fast_passives | output_swing (swing_min_mvppd) | at least 400 mVppd | 653.1 | yes |
| out_modes | slow_fast_passives | output_duty (duty_err_max_pct) | at most 5 % | 50 | no |
| out_modes | slow_fast_passives | output_runts (runt_pulses) | at most 0 | 24 | no |
| out_modes | fast_slow_passives | output_swing (swing_min_mvppd) | at least 400 mVppd | 668.8 | yes |
| out_modes | fast_slow_passives | output_duty (duty_err_max_pct) | at most 5 % | 2.18 | yes |
| out_modes | fast_slow_passives | output_runts (runt_pulses) | at most 0 | 2 | no |

phase_offset meets its row at all four corners.

vco_bands meets the three band rows at fast_hot, slow_fast_passives and fast_slow_passives. The
narrowest margins are band_low_end at slow_fast_passives (1.1 % under 6144 MHz) and band_high_end at
fast_slow_passives (1.3 % over 6400 MHz). At slow_cold band_high_end fails. Longer runs of the
same deck show that the extracted core does not hold an oscillation at vc = 0.30 V at this corner
and holds about 0.1 Vppd at 0.39 V, and code 0, the fastest band, stays below 6400 MHz wherever the
core runs, so the PLL is not specified at slow_cold. band_low_end and band_overlap are not measured there, because the bench ran all eight
codes and then stopped on its own check that the tank's swing has settled within the window (at
vc = 0.30 V the swing of code 0 fell from 0.346 to 0.207 Vppd). The bench's exit is a result of the
design, not a crash of the run. The note on the extracted core's swing at slow and cold has the
runs and the cause.

out_modes misses output_runts at all four corners and output_duty at fast_hot and
slow_fast_passives, like the open output rows of the sign-off. A duty error of 50 % means that one
divided mode gave no divided output. At slow_cold and fast_slow_passives every mode divides. The
output path draws 12.17, 16.28, 16.29 and 12.92 mA at slow_cold, fast_hot, slow_fast_passives and
fast_slow_passives. The note on out_modes at the crossing corners has what is known of the cause.

Other figures printed by the same runs:

| figure | slow_cold | fast_hot | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| phase_offset UP and DN overlap (ps) | 479.8 | 325.9 | 427.4 | 289.1 |
| pump current at codes 10 and 31 (µA) | 42.7, 128.9 | 69.9, 210 | 68.7, 203 | 63.5, 189 |
| oscillator gain mid-band (MHz/V) | not measured | −173.5 | −239.8 | −282.5 |
| gain over codes and the window's secant (MHz/V) | not measured | 82 to 315.9 | 157.3 to 279.6 | 160.3 to 527.7 |
| least tank swing (mVppd) | not measured | 1076 | 896 | 1026 |
| oscillator core and tuning current (mA) | not measured | 7.039 | 6.551 | 5.996 |

The pump's current at slow_cold is the lowest of the four corners, which the loop's trim must
absorb. loop_model was not run at these corners, so the bandwidth there is not known.

## Earlier runs

The first crossing runs were made on the schematics of the RF-form 12 µm core, with estimated wire
loads, at d479c0d and the commits that followed (2aa79d2 for out_modes). There phase_offset and
vco_bands met every row at all four corners, including slow_cold once the bench's 1 TΩ shunt of
8c06bc2 let its operating point converge (note on the vco_bands operating point at slow and cold).
out_modes missed output_runts at all four corners (19, 76, 56 and 1) and output_duty at fast_hot
and slow_fast_passives (50 %), the same rows as now. The oscillator has since moved to plain lv
devices and been drawn and extracted. Of the rows, only slow_cold's three band rows changed:
band_high_end went from met to failing, and band_low_end and band_overlap from met to unmeasured.

## Not run

- loop_model, loop_tran, secondary and ref_spur at every crossing corner.
- phase_offset under mismatch (20 samples) at any crossing corner.
