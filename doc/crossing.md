# Crossing corners

The sign-off runs the PLL at tt, slow (ss, 1.14 V, 125 °C, worst-case passives) and fast (ff,
1.26 V, −40 °C, best-case passives). The supply and temperature ranges also allow corners that
cross these, so we run each block group's shortest bench once, outside CI, at four more corners.
They are held by `corners/crossing.toml` (corners/ holds the configurations that CI does not run,
since CI runs every configuration in signoff/), a configuration of kind models with the same cells,
[spice] entries and benches as `signoff/enklo.toml`, and with the specification's limits on the same
figures. No limit is eased. The corner params (reference range, control window and spine load) are
those of the locked corners. The design has no HBT, so the bipolar corner follows the transistors.

| corner | process | vdd (V) | temp (°C) | res, cap | hbt |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 | −40 | wcs | wcs |
| fast_hot | ff | 1.14 | 125 | bcs | bcs |
| slow_fast_passives | ss | 1.2 | 27 | bcs | wcs |
| fast_slow_passives | ff | 1.2 | 27 | wcs | bcs |

## Running

`make crossing` builds the netlists and runs
`signoff sim corners/crossing.toml BENCH --corner CORNER --samples 0` for phase_offset, vco_bands
and out_modes at the four corners, one run at a time, because vco_bands and out_modes start two
ngspice processes each. Every log is kept in `build/crossing/`, and the target fails if any run
fails. `CROSSING_BENCHES` and `CROSSING_CORNERS` select part of the set. loop_model and loop_tran
are never run here, since they take an hour or more a corner.

phase_offset runs with nominal devices (`--samples 0`), the sign-off's static_phase_error_corners
case. The crossing row is named static_phase_error.

## Results

All figures come from the schematics with the kit's junction areas and estimated wire loads, at
commit d479c0d (design files as at a38bf38), by the commands above. phase_offset at slow_cold ran
at a38bf38 with the configuration as committed in cf4dd34 (then `signoff/crossing.toml`), just
before that commit, and out_modes at slow_cold ran at 479aae7.

| bench | corner | row (figure) | limit | value | met |
|---|---|---|---|---|---|
| phase_offset | slow_cold | static_phase_error (error_ps) | at most 60 ps | 10.81 | yes |
| phase_offset | fast_hot | static_phase_error (error_ps) | at most 60 ps | 18.21 | yes |
| phase_offset | slow_fast_passives | static_phase_error (error_ps) | at most 60 ps | 6.35 | yes |
| phase_offset | fast_slow_passives | static_phase_error (error_ps) | at most 60 ps | 3.37 | yes |
| vco_bands | slow_cold | band_low_end (f_low_mhz) | at most 6144 MHz | 5759.6 | yes |
| vco_bands | slow_cold | band_high_end (f_high_mhz) | at least 6400 MHz | 6590.6 | yes |
| vco_bands | slow_cold | band_overlap (overlap_min_pct) | at least 20 % of step | 29.3 | yes |
| vco_bands | fast_hot | band_low_end (f_low_mhz) | at most 6144 MHz | 5825.3 | yes |
| vco_bands | fast_hot | band_high_end (f_high_mhz) | at least 6400 MHz | 6520.6 | yes |
| vco_bands | fast_hot | band_overlap (overlap_min_pct) | at least 20 % of step | 37.6 | yes |
| vco_bands | slow_fast_passives | band_low_end (f_low_mhz) | at most 6144 MHz | 5924.1 | yes |
| vco_bands | slow_fast_passives | band_high_end (f_high_mhz) | at least 6400 MHz | 6667.7 | yes |
| vco_bands | slow_fast_passives | band_overlap (overlap_min_pct) | at least 20 % of step | 68.8 | yes |
| vco_bands | fast_slow_passives | band_low_end (f_low_mhz) | at most 6144 MHz | 5721.7 | yes |
| vco_bands | fast_slow_passives | band_high_end (f_high_mhz) | at least 6400 MHz | 6545.6 | yes |
| vco_bands | fast_slow_passives | band_overlap (overlap_min_pct) | at least 20 % of step | 26.7 | yes |
| out_modes | slow_cold | output_swing (swing_min_mvppd) | at least 400 mVppd | 657.7 | yes |
| out_modes | slow_cold | output_duty (duty_err_max_pct) | at most 5 % | 2.82 | yes |
| out_modes | slow_cold | output_runts (runt_pulses) | at most 0 | 19 | no |
| out_modes | fast_hot | output_swing (swing_min_mvppd) | at least 400 mVppd | 459.6 | yes |
| out_modes | fast_hot | output_duty (duty_err_max_pct) | at most 5 % | 50 | no |
| out_modes | fast_hot | output_runts (runt_pulses) | at most 0 | 76 | no |
| out_modes | slow_fast_passives | output_swing (swing_min_mvppd) | at least 400 mVppd | 657.9 | yes |
| out_modes | slow_fast_passives | output_duty (duty_err_max_pct) | at most 5 % | 50 | no |
| out_modes | slow_fast_passives | output_runts (runt_pulses) | at most 0 | 56 | no |
| out_modes | fast_slow_passives | output_swing (swing_min_mvppd) | at least 400 mVppd | 654.7 | yes |
| out_modes | fast_slow_passives | output_duty (duty_err_max_pct) | at most 5 % | 2.57 | yes |
| out_modes | fast_slow_passives | output_runts (runt_pulses) | at most 0 | 1 | no |

The vco_bands figures at slow_cold come from a later run, with the change of commit 8c06bc2, the bench's
1 TΩ shunt on every node (below). Before it the bench stopped at its first step, the operating
point used for nodesets, with a singular matrix in the fourth feedback divide-by-2, as the note on
the vco_bands operating point at slow and cold records. out_modes at slow_cold divides in every
mode (duty within 2.82 %) but leaves 19 runt pulses on the mode changes, as the note on output
runts at slow and cold records. Its output path draws 12.22 mA there.

out_modes at the other three corners ran at commit 2aa79d2 (schematics, `make crossing`'s
command for each corner). At fast_hot and slow_fast_passives a duty error of 50 % means that one
divided mode gave no divided output, and both leave many runts (76 and 56). At fast_slow_passives
every mode divides and one runt is left. The output path draws 16.26, 16.24 and 12.91 mA. The note
on out_modes at the crossing corners has what is known of the cause.

Other figures printed by the same runs, for the record:

| figure | slow_cold | fast_hot | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|
| phase_offset UP and DN overlap (ps) | 488 | 332.5 | 435.2 | 295 |
| pump current at codes 10 and 31 (µA) | 42.7, 129.6 | 69.8, 209.9 | 68.8, 205.9 | 63.1, 189.3 |
| oscillator gain mid-band (MHz/V) | −282.7 | −219.3 | −297.3 | −246.2 |
| gain over codes and the window's secant (MHz/V) | 144.4 to 347.2 | 147 to 281.4 | 185.5 to 357.8 | 171 to 305.9 |
| least tank swing (mVppd) | 555 | 812 | 658 | 886 |
| oscillator core and tuning current (mA) | 3.65 | 6.124 | 5.261 | 5.035 |

Note that the pump current at slow_cold is 22 % below that of the slow corner (54.5 µA at code 10)
and 35 % below typical (65.6 µA), which the loop's trim must absorb. loop_model was not run at these corners, so the bandwidth there
is not known.

After the pump's dummy switches on vc, and with the configuration moved to corners/,
`make crossing CROSSING_BENCHES=phase_offset CROSSING_CORNERS=slow_cold` on the design files of dc2ec07
(schematic) gave static_phase_error 13.54 ps at slow_cold, met (10.81 ps in the table above).
The other crossing runs were not repeated on that commit.

## Not run

- loop_model, loop_tran, secondary and ref_spur at every crossing corner.
- phase_offset under mismatch (20 samples) at any crossing corner.
