# The PFD and pump in the loop's delay

The design review of the model landing (LR-17) found that the phase margin delayed the loop by the
divider alone, up to the PFD's fb pin, while the PFD and the pump take a further 0.4 to 0.6 ns to
turn an fb edge into current.

## Measurement

`loop_blocks.pump_delay` runs the chain of the static-offset bench (refbuf, fbbuf, pfd, cp and lpf,
vc held at mid window): one cycle at zero skew, then fb 1.5 ns ahead of ref, so that the DN
current switches on at the fb edge and is flat before UP starts. The delay runs from fb's rising
edge at the PFD pin (vdd/2) to the half-value of the current's step, at trim's least and greatest
pump code (10 and 31), and the larger is kept. Near lock, only the DN pulse's start moves with fb:
when fb is late, the reset moves both pulses' ends together. So this is the delay that the loop
sees.

Hand runs with the netlists of the CI run of 0d6cb3a gave 509 ps at tt, 722 ps at slow and 366 ps
at fast. The current first dips by about 27 µA, the charge of the switches, then overshoots; the
half-value is taken on the rise.

## In the model

`LoopParams.pump_delay` adds to `div_delay` wherever the model delays the loop: the sampled
open-loop gain and the event loop's feedback edges. In the event loop the edges are then those the
pump sees, and their phase error is the pins' error as long as the reference side is delayed as
much.

A unit test checks that the margin falls by 360·fc·delay. It holds for the project's filter and a
5 ns tuning lag (0.748° against 0.758° for 0.5 ns at 4.2 MHz). Without the lag, with a response
that settles well inside the 5.1 ns reference period, the sampled margin fell by only 0.025° for
the same delay, since the samples do not see when inside the period the response finished. On the
fitted parameters of that CI run, the margin fell by 360·fc·delay within 2 % at every corner
(0.64° at tt and 3.5 MHz, 1.24° at slow and 4.7 MHz).
