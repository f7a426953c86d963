# Oscillator phase noise misses the stretch row

The free-running oscillator's phase noise estimate is −103.4 dBc/Hz at 1 MHz at the typical corner,
against the stretch row's −110 dBc/Hz. The row gates nothing, and the jitter estimate stays well
inside its row (0.30 ps against 1.5 ps in the same run), but the shortfall of about 7 dB has a
clear cause.

## Cause

The tank's noise current near the carrier is 34 pA/√Hz, where the loss of the primary alone
(about 320 Ω across the tank at the coupled Q of 11.7) would give about 7 pA/√Hz. A `.noise` of
the loaded tank with the per-device breakdown, over 6.25 to 6.35 GHz, splits it as follows.

| group | at the zero crossing | at the peak |
|---|---|---|
| transconductor pair and secondary pair (xmp3, xmp4, xmn3, xmn4) and xr5 | 66 % | 56 % |
| primary cross-coupled pairs (xmp1, xmp2, xmn1, xmn2) | 30 % | 29 % |
| tail (xmn5) | 0 % | 7 % |
| coil resistance | 3 % | 7 % |

The tuning network on the secondary carries about twice the noise of the core that sustains the
oscillation, and it is coupled into the tank at every phase of the cycle. Γrms is about 0.74, close
to a sinusoid's, so the sensitivity is not the problem.

## Fix

None is taken here, since the oscillator is not this note's part. Less transconductance in the
secondary path for the same tuning range, or a larger swing on the primary, would cut the
secondary's share. Each would need the tuning and band rows rerun.

The breakdown comes from the bias points of the estimate in the noise_dev run at commit 649aa0f
(`signoff sim signoff/enklo.toml noise_dev --corner tt`), rerun with a narrow noise band and
per-device output. Both are schematic figures and estimates.
