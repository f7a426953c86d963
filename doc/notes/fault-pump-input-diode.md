# Planted fault on the loop model: the pump's input diode at double width

The specification asks for one planted circuit slip that moves a row of the loop model. The patch
`tests/faults/cp_input_diode_width.patch` draws the pump's input diode MIB2 in cp at 16 units in
place of 8. Every unit of the sink DAC, and the source that the replica loop matches to it, then
carries about half of its current, while trim still sets the pump code from the measured oscillator
gain as if each unit were whole. The crossover falls with the current, so bandwidth_low should miss.

## The catch run

One run, on a copy of the tree of commit dc2ec07 with the patch applied by `patch -p1` and the
netlists rebuilt by `make netlist`:

    ENKLO_JOBS=6 signoff sim signoff/enklo.toml loop_model --corner tt

It ran alone on the 8-core machine in 298 s wall, and the bench printed cpu_s = 953. Schematic and
model figures, the loop rows being the model's:

| figure | with the fault | clean, CI run of 860261b |
|---|---|---|
| pump current a code at tt (µA) | 3.26 (pump sweep, code 1) | 6.2 |
| icp_max_ua, code 63 | 200.9 | |
| pump codes that trim picks at the nine references | 13 to 18 | 14 to 18 in the CI run of ddf2d45 |
| bandwidth_low (MHz), limit at least 3 | 2.008, missed | 3.51 |
| bandwidth_high (MHz), limit at most 5 | 2.249 | 3.97 |
| phase_margin (°), limit at least 55 | 53.49, missed | 56.3 |
| lock_time (µs) | 16.04 | 15.9 |
| jitter (ps rms, estimate) | 0.601 | 0.49 |

signoff printed `row bandwidth_low, missed on the schematic: 2.008 MHz (at least 3) at tt`. The
fault is caught at tt. It was not run at slow or fast, and not through `signoff run`'s fault check.

## Why it has no [[fault]] entry yet

A [[fault]] reruns its row's bench at every corner. loop_model took 1109, 953 and 1220 s of CPU at
tt, slow and fast in the CI run of 860261b, so the entry would add about 55 minutes to CI's summed
CPU of 218 minutes, against the three hours aimed for. The entry goes into signoff/enklo.toml with
the work on the loop margin, which settles the tuning table and cuts loop_model's CPU. Until then
the fault stays in the open items.

## After the loop-margin work

The loop-margin work settled the tuning table, and loop_model's CPU grew instead of falling: 1090,
1242 and 1730 s at tt, slow and fast in the clean-clone CI run of 751d80c, whose processes summed
256 minutes. The entry would add about an hour more, so it is still not in the configuration. A
release-only entry (`release = true`) was considered and not made, since CI would then never plant
it. `signoff sim signoff/enklo.toml loop_model --corner tt` on a patched copy of 90f9433 (the filter
and trim of this work) printed bandwidth_low 1.846 MHz against at least 3 (3.337 in the CI run of
751d80c), bandwidth 1.846 to 2.104 MHz and a least margin of 60.46° (model), in 1015 s of CPU. The
fault is caught at tt; slow and fast were not run.

## After the tuning-path and preset work

In the clean-clone CI run of 2bd2318 loop_model took 839, 1040 and 1313 s at tt, slow and fast
and CI's processes summed 191 minutes, mostly because loop_tran's whole-PLL runs got shorter. The
entry would bring that to about 244 minutes, so it is still not in the configuration. The patch
was not run again on this commit.
