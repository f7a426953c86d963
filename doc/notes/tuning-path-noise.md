# Tuning path's noise in the jitter estimate

## What we saw

The jitter estimate held vc on an ideal source in every noise deck, so the V to I, the vt diode
node and R3 and R4, whose noise moves the frequency as vc does, were missing (LR-19). With that
path added as a source of its own, it is the largest part of the estimate at every corner.

## Cause

vc sets the secondary's gate common mode through vt, and the path from vc to the gates has a gain
of only 0.18 to 0.22 at 1 kHz. The whole tuning range therefore sits on about 90 mV at the gates,
about 1.3 GHz/V, and every device between vc and the gates adds noise at that gain. The
contributions integrated from 1 to 40 MHz at tt, in a hand run of the same deck, were led by MP11
(the vt diode, 5/0.2 µm, thermal and flicker), then the bias cell's output device for ibt, MN11
and the thermal noise of R3 and R4.

## Fix

`benches/noise_blocks.py` runs `.noise` at the gates' common mode with vc as the input, refers it
to vc by the gain at 1 kHz and hands it to the model, which carries it to the output through the
oscillator's gain and 1/(1+L), as it does the filter resistor. The phase-noise plot draws it. The
figures are estimates.

loop_model at 3b6ea93, `ENKLO_JOBS=3 signoff sim signoff/enklo.toml loop_model --corner C`, model
fitted to the schematics, worst end of the range:

| corner | tuning path at vc, 1 MHz (nV/√Hz) | gain vc to gates | tuning path (ps) | jitter (ps) | before (ps, CI run of 751d80c) |
|---|---|---|---|---|---|
| tt | 211 | 0.191 | 0.861 | 0.994 | 0.488 |
| slow | 254 | 0.179 | 1.193 | 1.403 | 0.739 |
| fast | 158 | 0.219 | 0.562 | 0.672 | 0.362 |

The jitter row (at most 1.5 ps) holds, with 6 % to spare at slow. The path is the oscillator's to
improve: a larger swing at vt for the same tuning (a higher V to I gain into a quieter diode), a
longer MP11 and smaller R3 and R4 each cut it, and each also moves the tuning lag, so the change
belongs with the tuning path's speed in the oscillator's redraw.
