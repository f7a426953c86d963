# CI CPU: trims that keep every figure

Almost all of CI's CPU goes into transient steps of kit transistors. A step of the oscillator on
its loads costs two to three Newton iterations, each dominated by the device load (70 to 90 % of
the analysis time in ngspice's rusage), and the oscillator runs are held at their 3 ps maximum
step. The whole-PLL runs, the settling run and the table points therefore cost what their
simulated time costs, and the trims below only remove work that no figure reads.

## Where the CPU goes at tt

We ran each bench at tt with `signoff sim` on commit b37e598, ENKLO_JOBS=2, and timed every
ngspice process with a wrapper around `/usr/bin/time`. The machine was shared, so seconds from
runs at different times differ by up to 20 % with no change in the deck.

| bench | deck | CPU (s) | what it is |
|---|---|---|---|
| loop_tran | settle | 291 | 1.19 µs, 170 accepted and 55 rejected steps a reference cycle |
| loop_tran | late, early | 225, 238 | whole PLL, 67 ns each |
| loop_tran | open | 64 | whole PLL, 18 ns |
| loop_tran | guard at code 2, six points | 67, 104 | code 2 chosen |
| loop_model | 31 points | 540 | 9 ns each, 3000 steps, 3 iterations a step |
| loop_model | guard | 59 | 35 ns |
| loop_model | noise decks, both ends | 150 | kicks 68, edges 57 |
| secondary | kicks, modes | 232, 161 | 36 held kicks of 3.9 ns, 4 running cores of 20 ns |
| vco_secondary | two kick decks | 321 | 460 transistors in the extraction, 2.7 iterations a step |

A `reset` after `alterparam` reloads the whole circuit, 0.65 s for the oscillator on its loads
and 0.76 s for the extracted core. The phase_offset operating point took 711 iterations, about
1.2 s, before each of its six runs.

## Trims

- The oscillator benches (vco_bands, secondary, vco_secondary) set the bank levels, vc and the
  held common mode with `alter` on the sources. Only a change of the coil's coupling (a parameter
  of its subcircuit) still needs `alterparam` and `reset`.
- phase_offset runs the first case's operating point once and gives it to every case as
  nodesets, and sets trim and vc with `alter`. loop_model and loop_tran use the same deck for
  the PFD overlap.
- The noise estimate's edge deck reads only the first ref_in and fb_clk edges after 0.5 ns, so it
  stops 0.75 of a reference period after ref's first edge instead of 2.2 periods.
- out_modes and the noise decks save only the vectors that they read.
- loop_tran's first hold at CODE_FIRST sets the common mode only and leaves the 15 ns step off.
  The hold with its step then runs once, at the chosen code. The window rule picked code 2 in the
  tt run, and on loop_model's tables it picks 2 at slow and 4 at fast. With those picks every
  corner ran the hold with its step twice before.

## Results at tt

Before and after were run back to back on the same machine unless the last column says
otherwise. The printed figures were compared line by line.

| bench | before (s) | after (s) | figures |
|---|---|---|---|
| phase_offset, nominal | 45.9 | 36.4 | identical |
| phase_offset, two mismatch samples | 45.0, 43.7 | 32.2, 42.4 | worst error identical, one zero crossing 0.06 ps apart |
| vco_bands | 178.3 | 156.7 | identical, bands.csv identical |
| secondary | 424.5 | 379.1 | identical, every case's envelope ratio identical |
| out_modes | 179 | 146 | identical, waveforms identical (different load; one deck alone: 13.7 to 12.9 s) |
| loop_model | 835 (791 on a quiet machine) | 687 | all 106 identical (different load; edge decks 43 to 15.5 s, the points moved by 10 % with no change) |
| loop_tran | 1298 | 1073 | all 60 identical to a run of b37e598 by another session (different load; first hold 67 to 32 s) |
| vco_secondary | 322.7 | 316.9 | identical, every case's envelope ratio identical |

A three-case copy of the vco_secondary kick deck, run by hand, read 1.5597 against 1.5588 for a
growing case (code 5, vc_max), since a growing ring magnifies the operating point's last digits.
The bench itself printed the same ratios before and after.

Only tt was run. With the same cuts at slow and fast, the mismatch samples and the fault rerun
of phase_offset, the trims save about 13 minutes of CI's summed CPU, which is far from the 69
minutes asked for.

## What is left

Further cuts change what a figure measures, and need a decision:

- The extracted vco_core carries every finger as its own transistor (460), three to four times
  the schematic's device count. Merged fingers would cut vco_secondary by about two thirds, and
  the merge is what the lvs already accepts within 1 %.
- The oscillator runs sit at 54 steps a cycle. 50 steps (3.2 ps) saves 6 % and moves every tank
  frequency by about 0.015 % through trap's phase error.
- loop_model reruns a drifting point from time zero for 22 ns (seven points at slow). ngspice-45
  has `snsave` and `snload`, which could continue the 9 ns run instead. A first try in batch and
  pipe mode did not continue the run, so this was not pursued.
- The settling run rejects a quarter of its steps on the behavioural fb edge, which has no
  breakpoint.
