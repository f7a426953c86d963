# Temperature drift and rail recovery

The band search picks a bank code and a pump trim once, at the temperature of the calibration, and
the loop must then hold lock while the die moves across the whole range. The pump must also bring
vc back from either rail, with the replica amplifier's offset of either sign, once the reference
returns to a reachable frequency. These two cases (SR-1 and SR-4 of the design review) are run
outside CI by `make drift` and `make recovery`, from `signoff/drift.toml`. That configuration has
the same cells and [spice] entries as `signoff/enklo.toml`, two corners at the ends of the
temperature range (tt_cold and tt_hot: typical devices and passives, 1.2 V, −40 and 125 °C) and
copies of tt, slow and fast with the locked corners' settings. No limit is held there, so both
targets print their figures and judge them themselves.

## Running

| target | runs | ngspice processes | time |
|---|---|---|---|
| `make drift` | drift_fit at tt_cold and tt_hot, then `benches/drift.py` on the two fits | 2 (ENKLO_JOBS) | about 25 minutes |
| `make recovery` | drift_fit, then recovery, at each of RECOVERY_CORNERS (tt unless set) | 2 (ENKLO_JOBS) | about 40 minutes a corner |

Every log is kept in `build/drift/`, and the fits are copied there as `params_CORNER.json`. A fit
that is already there is not run again.

drift_fit measures the blocks as loop_model does (`loop_blocks`), with one change: each code's
stepped run starts at vpre_mid and steps to every control point, so that vc_min is not taken from
the start-up window. The note on the loop model's start-up point gives the reason.

## Temperature drift (SR-1)

`benches/drift.py` runs the logic around the loop model (as loop_model's lock runs do) on one fit
at 192 and 200 MHz, takes the bank code, trim and vc at lock, and runs the model of the other fit
for 4000 reference cycles from that vc with the same code and trim. A run is met when the logic's
lock count is reached (64 comparisons in a row inside ±200 ps, not lost at more than 4 errors in
16) and the final vc lies inside the control window (0.30 to 0.85 V). The bandwidth and phase
margin come from the sampled open loop at the final vc, and are judged against the specification's
3 to 5 MHz and 55 °.

All figures below are from the model fitted to schematic runs, at commit 4357ff3
(`make drift`).

Each code's frequency at vpre_mid (0.576 V) on the two fits:

| code | −40 °C (MHz) | 125 °C (MHz) | change | per kelvin |
|---|---|---|---|---|
| 0 | 6535.4 | 6531.9 | −0.054 % | −3.3 ppm/K |
| 1 | 6433.8 | 6428.4 | −0.084 % | −5.1 ppm/K |
| 2 | 6332.2 | 6325.9 | −0.100 % | −6.0 ppm/K |
| 3 | 6239.0 | 6230.9 | −0.129 % | −7.8 ppm/K |
| 4 | 6147.5 | 6138.4 | −0.147 % | −8.9 ppm/K |
| 5 | 6060.6 | 6050.9 | −0.160 % | −9.7 ppm/K |
| 6 | 5974.2 | 5963.9 | −0.173 % | −10.5 ppm/K |
| 7 | 5894.2 | 5883.1 | −0.189 % | −11.4 ppm/K |

The worst drift over the range is 0.19 %, under half of the 0.4 % that the review left for it. The
tuning gain falls with temperature (97.7 to 273 MHz/V over the codes and the window at 125 °C,
against 109.9 to 319.8 MHz/V at −40 °C), and the pump current moves by under 1 %.

The loop with the code and trim of the other end:

| calibrated at | run at | fref (MHz) | code | trim | vc at calibration (V) | vc at lock (V) | margin to the window (V) | locked | bandwidth (MHz) | phase margin (°) | met |
|---|---|---|---|---|---|---|---|---|---|---|---|
| −40 °C | 125 °C | 192 | 4 | 17 | 0.5899 | 0.5514 | 0.251 | yes | 3.58 | 56.7 | yes |
| −40 °C | 125 °C | 200 | 1 | 15 | 0.6849 | 0.6828 | 0.167 | yes | 3.69 | 56.6 | yes |
| 125 °C | −40 °C | 192 | 4 | 20 | 0.5514 | 0.5899 | 0.260 | yes | 4.40 | 56.4 | yes |
| 125 °C | −40 °C | 200 | 1 | 16 | 0.6828 | 0.6849 | 0.165 | yes | 4.54 | 56.2 | yes |

The calibration picks the same code at both ends, and only the trim moves (17 against 20 at
192 MHz, 15 against 16 at 200 MHz), because the gain at the lock point falls with temperature. The
loop locks within the logic's 64 cycles in every run. For comparison, calibrated and run at the same end the bandwidth is
3.81 and 4.28 MHz at −40 °C and 4.14 and 3.91 MHz at 125 °C, with 56.0 to 57.2 ° of phase margin.

SR-1 is met at typical devices and supply. The process corners were not crossed with temperature
here (slow and fast sit at one end each), and the model holds no oscillator noise or pump
mismatch.
