# Transistor cycles that passed a weak pump

## What we saw

The ten transistor cycles started with the feedback edge 50 ps late only. Any fall of C1 counted
as a right correction, and nine counts of 32 passed, so a pump at a fraction of its current, or
one that only sinks, passed lock_transistor_correction (LR-6 in the design review).

## Fix

The cycles now run twice from the same open-loop placement, with the feedback edge 50 ps late and
50 ps early at the PFD pins. The two runs go side by side with the settling run.

Each cycle's charge into the filter is taken between two samples 1 ns before successive reference
edges, while the pump is idle:

    Q = C1·ΔvC1 + C2·Δvc

C1 and C2 come from loop_blocks' fit of the filter's admittance, and C2 includes the load of the
pump and the oscillator on vc. Both terms are needed because R1·C2 is about 10 ns, so C1 alone has
received only about half of a pulse's charge when it is sampled. The ideal charge is −Icp·e, with
e the cycle's own phase error at the PFD pins (fb minus ref) and Icp the sink current measured at
the trim code when e > 0, the source current when e < 0.

A run passes when:

- every feedback period of the ten holds exactly 32 tank cycles (tran_count_ok),
- every cycle with |e| above 15 ps has Q within ±30 % of −Icp·e, at least five cycles are judged,
  and |e| is smaller after the ten cycles than before them (tran_sign_ok).

The floor keeps the charge that does not scale with e (the switches' own charge and the sink and
source mismatch over the reset overlap) small against Icp·e, which is 3.3 fC at 15 ps and 220 µA.
tran_count_ok and tran_sign_ok are 1 only when both runs pass.

## Figures

From `signoff sim signoff/enklo.toml loop_tran --corner tt --samples 0` on the schematics at
commit 1e1f09f (code 3, trim 36, sink 223.6 µA and source 223.7 µA measured at the trim code).

| run | counts of 32 | cycles judged | Q over −Icp·e | first and last error (ps) |
|---|---|---|---|---|
| late | 10 of 10 | 10 | 0.971 to 1.045 | 50.0, 13.8 |
| early | 10 of 10 | 8 | 0.926 to 0.997 | −50.0, −5.0 |
