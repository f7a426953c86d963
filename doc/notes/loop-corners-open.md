# Loop rows open at slow and fast

Both findings come from the `.ci/run` of commit ddf2d45 on a clean clone, on the schematics.

## Tuning lag refused at slow

loop_model fits the tuning input's step response at code 3 as two time constants and the faster
one's share. At slow the fit returned a share of −0.38, so the response has a zero as well as two
poles. LoopParams refuses a negative share, and the bench ends with that FitError before any loop
row is printed. At tt the fit gave 4.02 and 4.99 ns with a share of 0.14, and at fast 4.02 and
4.48 ns with 0.78.

- Cause: the two time constants lie close together, so the split between them is poorly
  determined. A negative share is still a physical step response.
- Fix, not yet made: let the model take a share between −1 and 1 and check the lagged gain and the
  event loop against the alias sum for a negative share. The other option is to fit one pole with
  a zero. Then run loop_model at slow.

## Charge check at slow and fast

The ten-cycle transistor runs count 32 tank cycles in every period and the errors fall, but the
late run's charge into the filter (C1·ΔvC1 + C2·Δvc, sampled with the pump idle) is 0.62 to 0.82
of Icp·e at slow and 0.42 to 0.68 at fast, against ±30 %. At tt it is 0.76 to 0.94. The early runs
reach 1.38 and 1.43.

- Cause: a charge of +0.62 fC (slow) and +1.01 fC (fast) in every cycle that does not scale with
  e, most likely the pump's ripple charge on the smaller C2 (its split against sink and source
  mismatch is not measured yet). The pump's gain is 0.93 and 0.88 of Icp, and the
  charge is 7.5 and 10.2 ps of Icp. The note on the charge check at slow and fast gives the fit.
- Fix, not yet made: smaller output switches or dummy switches in the pump, which is a cp change.
  loop_tran is unchanged.
