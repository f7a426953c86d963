# Loop model

The loop model in `model/` steps the loop one reference period at a time, event by event. Inside a
period the only events are the reference edge, the feedback edge, the PFD reset one `overlap` after
the later of the two, and the vc sample 1 ns before the next reference edge. Between events the pump
current is constant, so the filter has a closed-form solution and nothing is integrated by Euler
steps. The tank phase is integrated from the measured tuning table at the bank code, and every
32nd tank cycle gives a feedback edge `div_delay` later. Since 5601c9d the edge comes
`div_delay + pump_delay` later (`LoopParams.loop_delay`), the second part being the PFD and pump
up to the half-value of the current (note on the PFD and pump in the loop's delay); the edges are
then those the pump sees, in the open-loop gain as in the event loop.

## Filter update

With C1 behind R1 and C2 on vc, the total charge Q = C1·vz + C2·vc ramps with the pump current I,
while the difference vc − vz relaxes with τ = R1·C1·C2/(C1 + C2) towards I·R1·C1/(C1 + C2):

| quantity | after a time t at constant I |
|---|---|
| Q | Q0 + I·t |
| d = vc − vz | d∞ + (d0 − d∞)·exp(−t/τ), with d∞ = I·R1·C1/(C1 + C2) |
| vc | (Q + C1·d)/(C1 + C2) |
| vz | (Q − C2·d)/(C1 + C2) |

The tank phase over a sub-step is the sub-step length times f(code, mean vc), where the mean of vc
is also taken in closed form. The error of that step is second order in the change of vc, and a
segment is cut into sub-steps of at most 5 mV of vc, so a locked cycle needs one or two sub-steps.
The tank edge inside a sub-step is found by Newton iteration on the same expression.

## Open-loop gain

A charge Icp·e put on the filter at a reference edge moves every later feedback edge by
T·|K|/N times the integral of vc, counted up to `div_delay` before that edge. Sampled at the
reference edges, this response is a ramp, a step and one decaying exponential (the C2 pole). We
sum their z-transforms in closed form and evaluate them on the unit circle, which gives the
sampled loop gain exactly, with no half-period approximation. K is the local slope of the table
at the operating point and Icp is the mean of the sink and source current at the trim code. The
unit tests check the closed form against the alias sum of the continuous gain and the event model
against the step response that the same impulse response predicts.

Note that the sampled loop loses less margin than the usual continuous picture with
exp(−s(T/2 + div_delay)). The figures below are from `open_loop` on the test case
`tests/cases/loop_typical.json` (typed in after the first cut's typical corner, not measured) at
200 MHz, code 3, trim 31 and the vc that gives 6.4 GHz.

| loop | crossover (MHz) | phase margin (°) |
|---|---|---|
| sampled, div_delay 1 ns | 3.19 | 63.2 |
| sampled, no delay | 3.20 | 64.1 |
| continuous, no delay | 3.19 | 64.4 |
| continuous with exp(−s(T/2 + 1 ns)) | 3.19 | 60.4 |

A delay shorter than one period only changes which part of the first period the next sample
sees, so at low offsets it acts like a slightly shorter zero time constant rather than a phase
lag. A margin estimated with the continuous picture is therefore about 3° pessimistic for this loop.

## Tuning lag

The oscillator's frequency does not follow vc at once. After a step of vc the tank settles with two
time constants, so the parameters carry the tuning input's step response as `tune_tau` (the slow
part), `tune_tau_fast` and `tune_fast_share` (the part of a step carried by the fast one). All three
default to zero, which is a static tuning input, so older parameter files load unchanged.

We apply the lag to vc, not to the frequency, and the tank runs at f(code, x) where x is the lagged
control voltage. A bank switch is fast in the circuit and stays instantaneous in the model.

- In the event loop each part of the lag is a first-order state. Over a sub-step vc is a ramp plus
  the C2 exponential, so each state and its mean over the sub-step have a closed form. The tank
  phase of a sub-step is its length times f(code, mean x), and the sub-steps are cut so that x also
  moves by at most 5 mV.
- In the sampled gain each part adds its pole to the charge-to-phase response. The response is
  still a ramp, a step and decaying exponentials (one per pole), and the z-transforms are summed in
  closed form as before. Where a part falls on the filter's own pole, the double pole's t·exp(−t/τ)
  term is used instead.

With the lag at zero both give exactly the figures of the static model. The unit tests check the
sampled gain against the alias sum of the continuous gain with the lag, the event loop against a
linear loop whose impulse response is integrated numerically, and the tank phase after a preset
step against its closed form.

## Presets

A preset's gates join vc and the C1 node, and the bias ladder then pulls both to its tap through
its own resistance. When a preset is first selected, vc and the C1 node take their charge-weighted
mean at once. While it is held, both follow `vpre + (v0 - vpre) exp(-t / preset_tau)`, with one
time constant for each preset, measured by loop_model on the filter and the bias cell. The pump
is off. This is the same form as the filter's own exponential, so the lag states and the tank phase
keep their closed forms. A change from one preset to another goes on from wherever vc has got to.
`preset_tau` defaults to zero, which is a preset held at once, so older parameter files load
unchanged.

## Behaviour to be aware of

- ph_err is high in every cycle with loop_en low, as the PFD holds it while disabled, and in
  every cycle in which no comparison finishes.
- An edge that arrives while the reset is pending is lost, as in the flip-flops. This is how a
  cycle slip appears, and it needs no special case.
- The pump stops at 0 V and at `vdd` (1.2 V unless the parameters say otherwise) and vc is
  clipped there. Within the sub-step that reaches a rail, the lag states follow the unclipped vc.
  The real pump loses current gradually near the rails, so runs that reach a rail are only
  qualitative.
- Beyond the measured vc grid the tuning curve is extended along its end slope.
- `Loop(..., fb_offset=e)` places the first feedback edge e after the first reference edge,
  reckoned at the starting vc. Where e exceeds `div_delay`, the pump moves vc before the tank edge,
  so the first error can differ from e by a fraction of a picosecond. Cycle records report the
  actual error.
