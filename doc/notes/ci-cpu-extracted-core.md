# CI CPU with the extracted core and four faults

With the drawn core in every oscillator bench and the pump's input-diode fault entered, the first
clean-clone CI run of this work (1a6470c) summed 189 minutes of CPU, against 146.8 on the schematic
without that fault. loop_model's fast corner stopped early in that run (an operating point that
did not converge), so a complete run would have summed about 218 minutes.

## Where it went

| bench, CPU (s) | tt | slow | fast |
|---|---|---|---|
| loop_model | 816 | 1243 | stopped |
| loop_model under the pump fault | 899 | 1358 | stopped |
| loop_tran | 979 | 1271 | 928 |
| secondary | 340 | 333 | 345 |
| vco_bands | 147 | 155 | 151 |
| vco_secondary on Magic's netlist | 240 | 246 | 253 |

- The fault reruns loop_model at every corner, and most of loop_model is the oscillator's table,
  which the fault does not touch.
- At slow 20 of the 25 table points run again for 22 ns. Their frequency still falls with a time
  constant of about 6 ns at 9 ns, because the tail's gate bias (gc, with C1 and MN5's gate) is
  pushed up by about 7 mV while the swing builds and recovers slowly. The operating point already
  holds gc at its settled value, so starting the points there does not help.

## Changes

- **Grouped extraction.** The PLL's benches and vco_secondary run the extraction with each
  transistor's fingers written once with m (the note on the oscillator on its extracted core).
  vco_secondary fell from 240 to 253 s a corner to 20 s with the same figures (0.0194, 0.0006 and
  0.0116 at fast, slow and tt on both netlists). Magic's netlist is written by `make extract` with
  layout/extract.toml, a configuration that only names the layout and the schematic, because a
  configuration whose cell names the grouped netlist would need that file to extract it.
- **Reused runs.** benches/ngrun.py keeps every finished run under build/ngspice, keyed by a
  digest of the deck with its included files written in place, cut down to the subcircuits it
  instantiates, with the run folder's path masked. A deck with the same key takes the stored
  output files and log, and its log says so. The key leaves out the kit's model libraries and
  ngspice itself, which are the same within a run, but holds PDK_ROOT and the simulator's path and
  size. A deck that includes a file that cannot be read, or writes outside its folder, is never
  reused. The fault copies take build/ with them, so the pump fault's loop_model reruns only the
  decks that hold the pump. Unit tests cover the key and the outputs.
- **Operating point.** vco_bands' nodesets helper tries an operating point that fails once more
  with 500 Newton iterations, which the whole tuning deck needs at fast on the extracted core.

## Result

The clean-clone CI run of ad442cd, with all of the above and the four faults in both
configurations, took 1999 s on 8 cores and summed 189.1 minutes of CPU. Every figure but the CPU
seconds is the same as in the run of 1a6470c where both ran.

| bench, CPU (s) | tt | slow | fast |
|---|---|---|---|
| loop_model | 994 | 1453 | 965 |
| loop_model under the pump fault | 180 | 127 | 237 |
| loop_tran | 1151 | 1493 | 1047 |
| secondary | 378 | 372 | 378 |
| vco_bands | 158 | 157 | 157 |

The same benches read 15 to 20 % more CPU than in the run of 1a6470c with the same decks, which is
the spread between runs that we have seen before on this machine. The pump fault's reruns reused
40 of 52, 54 of 62 and 39 of 53 of their decks at tt, slow and fast. The summed CPU stays over the
150 minutes of LR-29 by about 40 minutes, nearly all of it loop_tran's and loop_model's transistor
time, and signoff/pending lists it.

A second clean-clone run, of 4f9dc62 (documents and the open items only), printed the same figures
and summed 201.4 minutes of CPU in 2194 s, with loop_model at 1013, 1578 and 1013 s and loop_tran
at 1219, 1655 and 1161 s.

A third, of c4ca703 (renames and documents), printed the same figures again and summed 219.1
minutes in 2346 s. The CPU of one run therefore varies by up to 16 % here, and by the ratio of the
2-core run of 4b67ce4 these runs would take about 115 to 133 minutes on two cores.

## Reuse withdrawn

The reused runs have since been taken out, because benches must share no results and each fault's
rerun must simulate its own circuit (note on benches that reused finished ngspice runs). The
figures above that depend on them, the pump fault's loop_model CPU and the 189.1 minutes of ad442cd
among them, no longer describe CI.
