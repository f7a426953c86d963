# Phase margin without the tuning input's lag

The loop model takes the oscillator's frequency as a static function of vc. The oscillator's tuning
input is not static: after a step of vc the tank frequency settles with a fast time constant of about
2.3 ns and a slow one of about 5 ns, and the slow one carries almost all of the step (see the note
on the slow settling of the tuning input). A pole at 5 ns lies near 32 MHz, and at a 4 MHz crossover
it takes about 7 ° of phase that the model does not see.

## Figures

loop_model prints the model's own figures as the rows, and for the record the same loops with the
measured lag applied to the model's open-loop gain as a continuous-time factor. That factor is an
estimate, which holds while the crossover stays far below fref / 2.

| figure | tt, model | tt, with the lag | slow, model | slow, with the lag |
|---|---|---|---|---|
| least phase margin over nine references (deg) | 61.77 | 54.76 | 61.57 | 53.84 |
| bandwidth, least to largest (MHz) | 3.653 to 4.109 | 3.632 to 4.079 | 3.515 to 4.111 | 3.492 to 4.075 |

The runs are `signoff sim signoff/enklo.toml loop_model --corner tt` of commit b77f473 and
`--corner slow` of commit c715964. Every figure comes from the model fitted to schematic runs at
that corner. With the lag, both corners fall short of the specification's 55 °.

## Fix

Either of these is needed before the phase-margin row can be trusted:

- The model carries the tuning input's step response (two time constants and the fast one's share,
  which loop_blocks already measures) in its loop gain and in its time-domain loop.
- The V to I's output node is made faster in the oscillator's redesign, so that its pole moves well
  above 40 MHz.
