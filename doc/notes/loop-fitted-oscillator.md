# Settling run on a fitted oscillator that described another loop

## What we saw

The settling run's behavioural oscillator was a secant from a guess to one window end, extrapolated
to the target. No run was made at the lock voltage, and the divider had no delay, so the settling
run and the model comparison after it described another loop (LR-5 in the design review).

Measuring more points on the tank showed why a few points in one run do not serve either. After
a vc step the tank frequency relaxes with two time constants, the slower one about 5 to 6 ns at
the typical corner on code 3. Stepped from vpre_lo to vpre_mid and read 3 ns after the step, the
frequency still read 30 MHz (0.5 %) above its settled value. A 6.5 ns window after the step was too
short for the two-exponential fit at code 4 (it ended on a 60 ns time constant and was refused).

## Fix

- Each tuning point gets its own start-up and is read with loop_blocks' settled-frequency fit (two
  exponentials, 3 to 17 ns after start-up). With the 12 ns that loop_blocks uses for a first point,
  the fit ended on a 60 ns time constant at the slow corner and was refused. The candidate codes
  are read at vpre_lo and vpre_hi only, and the chosen code at vpre_mid as well.
- The chosen code is the one whose window (vpre_lo to vpre_hi) holds 32·fref with the most margin,
  as the calibration logic decides (LR-14).
- A quadratic through the three presets gives an estimate of the lock voltage. The whole PLL then
  runs open at that voltage, which is also the run that places the reference for the transistor
  cycles. Its mean tank frequency from 20 to 30 ns is the fourth point. The settled fit over that
  short window was refused at the slow corner. At tt the mean reads about 1 MHz above what that
  fit gives, which would put the transistor runs about 3 mV off the lock point.
- The settling run's oscillator is a least-squares quadratic over those four points, evaluated on
  v(vc). The cubic through them, used in the typical-corner run below, rose between 0.75 and
  0.80 V at the slow corner and the model refused it. Its
  divider delay is measured stage by stage from the tank to fb_clk, in the chosen code's vpre_mid
  run, which lasts 22 ns because a 12 ns run at the slow corner holds only one feedback edge. fbbuf is left out, since it is a transistor cell in the settling run. The
  model gets the delay to the PFD's fb pin.

The 5 to 6 ns lag of the tuning path is a pole near 30 MHz inside the loop. Neither the model nor
the settling run contains it, and at a 4 MHz crossover it costs about 8 degrees of phase margin
(an estimate from the time constant, not a run).

## Figures

From `signoff sim signoff/enklo.toml loop_tran --corner tt --samples 0` on the schematics at
commit 1e1f09f, whose tuning points were 12 ns long. The open run read 6272.7 MHz at 0.6632 V.

| figure | value |
|---|---|
| window of code 2, 3, 4 (MHz, vpre_lo to vpre_hi) | 6479.6 to 6336.8, 6367.1 to 6232.3, 6262.2 to 6136.2 |
| chosen code, target | 3, 6272.0 MHz |
| lock voltage, local and secant gain | 0.6655 V, −288.1 and −299.4 MHz/V |
| divider delay, tank to the PFD's fb pin | 657.5 ps |
| 2 % settling time, settling run and model | 0.4952 and 0.5106 µs (3.1 %) |

The model's phase error followed the settling run's within about 1 ps over the first twelve
cycles (184.1, 155.6, 121.3, 85.8 ps in the run against 184.1, 154.6, 120.4, 85.1 ps in the model).
