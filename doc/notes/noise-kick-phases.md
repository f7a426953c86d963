# Oscillator kicks bunched at five phases

## What we saw

The first kick transient spaced its 24 kicks by 6 7/24 periods of the model's frequency for the
operating point, 6.400 GHz in the typical test case. The schematic's tank runs at 6.304 GHz at
code 3 and vc 0.575 V, so each kick advanced the phase by about 0.2 cycle in place of 7/24, and the
kicks landed in five groups. About 0.2 of the cycle around each of 0.1, 0.3, 0.5, 0.7 and 0.9 had
no point, and a fit with three harmonics through five groups is not determined. The run was the
noise_dev bench at the typical corner (`signoff sim signoff/enklo.toml noise_dev --corner tt`)
before commit 649aa0f.

## Fix

A 4 ns run of the same tank now measures its frequency over ten periods before the kick
transient, and the kicks are spaced from that figure. The drift of the bias after that moves the
phase step by under 0.01 cycle. The estimate stops with an error when the measured kick phases
leave a gap wider than 3/24 of the cycle, so a badly spread set can never reach the fit. In the
run at commit 649aa0f the largest gap was within that limit and the fit's residual was 0.8 % of the
peak sensitivity. The extra run costs about 15 s of CPU at typical.

## Again at slow

With the negative fast share of the tuning lag accepted, loop_model at slow
(`ENKLO_JOBS=2 signoff sim signoff/enklo.toml loop_model --corner slow` at commit 529a776, on the
schematics) fitted the loop and met bandwidth and phase margin, then stopped in the noise estimate
with "the kicks leave 0.13 of the cycle without a point". At slow the bias drifts further between
the short frequency run and the kicks, and each kick moves the phase a little, so the spacing from
the short run no longer spreads them.

The gap check is kept as it was. When the first kick run leaves a gap wider than 3/24 of the
cycle, a second run moves each kick by the phase it missed its slot by in the first, so kick k lands
near k·7/24 of the cycle plus a common offset. The figures come from the second run. At tt and
fast the first run passes, so nothing changes there. A unit test bunches the kicks with a
frequency 0.4 % off and shows the second run's gap under 1.5/24.

In the clean-clone CI runs of 860261b, 6965ba5 and 9d134f1 the second kick run was made at slow only
(noise_kicks_replanned in the slow run folder), and the estimate there was 0.716 ps rms jitter at
the worst end of the range (model with block noise from the schematics, an estimate).
