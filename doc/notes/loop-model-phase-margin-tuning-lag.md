# Phase margin and the tuning input's lag

The loop model first took the oscillator's frequency as a static function of vc. After a step of vc
the tank frequency settles with time constants near 5 ns (see the note on the slow settling of the
tuning input). A pole at 5 ns lies near 32 MHz and takes about 7 ° of phase at a 4 MHz crossover,
so the static model read the phase margin high by about that much.

## Fix

The model now carries the tuning input's step response (`tune_tau`, `tune_tau_fast` and
`tune_fast_share`) in its sampled loop gain and in its event loop, as the model's design note
describes. loop_blocks fits the response to the long hold of bank code 3, the middle band, and
passes it to the model. The rows of loop_model are those of the model with the lag. For the record
the bench also prints the same loops with the tuning input taken as static.

An earlier estimate applied the lag to the model's gain as a continuous-time factor. On the first
cut it gave a least margin of 54.76 ° at tt and 53.84 ° at slow.

## Figures

`signoff sim signoff/enklo.toml loop_model --corner tt` of commit 8418132, on the circuits with the
rescaled filter and the redesigned V to I, printed the figures below. Every figure comes from the
model fitted to schematic runs at tt.

| figure | with the lag | static tuning |
|---|---|---|
| least phase margin over nine references (deg) | 56.37 | 63.25 |
| bandwidth, least to largest (MHz) | 3.629 to 4.207 | 3.653 to 4.245 |

The lag costs 6.9 ° at tt. With it the least margin stays above the specification's 55 °, with
1.4 ° to spare. The fitted response was 4.02 ns carrying 14 % of a step and 4.99 ns carrying the
rest. Only code 3 is held long enough to fit its own response, so the other bands are assumed to
share it.
