# Loop model as delivered

`python3 -m model` gives the loop's figures at one corner and one reference without any transistor
run. It reads the loop parameters that one loop_model run fitted, and the block noise that run
measured at both ends of the reference range, from the generated file `model/fitted.json`. It needs
only numpy (matplotlib for `--plot`), and `--fitted FILE` reads another file of the same kind. No
bench reads that file. Every bench still fits its own parameters at its corner, and a test checks
that nothing under benches/ or tests/logic/ refers to it.

## How a figure is made

For a corner and a reference the model does what loop_model does for each of its nine references.

- `model/logic.py` runs the calibration logic from reset release to lock around the loop model, as
  the lock run does with the RTL under cocotb. The bank code, the pump trim code and the vc after
  100 locked cycles come from that run, and so does the lock time, from reset release to the lock
  pin.
- `open_loop` gives the bandwidth and the phase margin at that code, trim and vc.
- The jitter estimate carries the block noise of the nearer end of the range through the sampled
  loop gain at that point, from 10 kHz to 40 MHz, with `model/noise.py`. Below the middle of the
  range that is the bottom end's, from the middle up the top end's. The pump's on fraction (overlap
  times fref) and the edge density are worked out again for the reference.

`model/logic.py` holds the registers of seq, bandsearch, trim, lockdet and frequency_counter, with
the register interface at its reset values, and computes each clock edge from the registers as they
were before it. The counts and timers are read from rtl/, but the state machines are written out
again, so a change to a state machine in rtl/ must be made there too. The harness's timing is kept as
it is, since the lock time depends on it to the picosecond.

- Pin changes land on whole picoseconds, and all changes of one time step reach the logic together.
- The test resumes from its waits only when the driver next gives way to the simulator (see the
  failures below).

| check of model/logic.py | references | result |
|---|---|---|
| the run's own lock runs (lock.json of each lock folder) | 9 at each corner | bank, trim, lock time and final vc equal to the last bit |
| the RTL under cocotb and Icarus, run here from the run's params.json | 5 other references at each corner | equal to the last bit |

One lock run takes 0.4 to 0.7 s of CPU here, and `python3 -m model` takes 0.75 s on one core.

## The fitted file

loop_model estimates the jitter at the bottom and the top reference, and runs each end's noise
decks in a folder of its own in the corner's run folder, `noise_fref_min/` and `noise_fref_max/`.
`python3 -m model.export` writes the file from the run's loop_model corner folders. It reuses the
bench's own readers in benches/noise_blocks.py, so each stored input is what `estimate()` computed.
The file names its generator and the run in its top-level fields `generated_by` and `run`, and its
form in `format`, now 2. For each corner it holds the following.

| entry | content | from the run folder |
|---|---|---|
| params | LoopParams as fitted | params.json |
| fref_min_hz, fref_max_hz | reference range | header.spice |
| noise.fref_min, noise.fref_max | block noise of each end, as below | noise_fref_min/, noise_fref_max/ |
| run_references, run_figures | the nine references and the figures as the run printed them | command.log |

| entry of each end | content | from the end's folder |
|---|---|---|
| oscillator | sensitivity at 64 phases, tank noise near 4 harmonics and near dc at 8 bias points | kicks.txt, tank_noise_*.txt, noise_tank.log |
| pump | white density and 1/f coefficient with UP and DN on | pump_noise.txt |
| edge_sigma_s | edge jitter of refbuf, fbbuf, cml2cmos, PFD and dividers | noise_refbuf.log, noise_cml2cmos.log, edges.txt, kicks.txt |
| tuning | tuning path's noise referred to vc, and its gain | tuning_noise.txt |
| temp_c, measured_at | temperature, and the code, vc, trim and reference of the end's noise decks | header.spice, noise_*.sp |

To regenerate it from a finished run, with one folder for each corner named after it:

```
python3 -m model.export --run "clean-clone CI run of commit HASH, signoff/enklo.toml, bench loop_model, corners tt, slow, fast" \
    RUN/loop_model/tt RUN/loop_model/slow RUN/loop_model/fast
```

The generator refuses a folder that lacks either end's folder, an end whose noise decks did not run
at that reference's lock point, and a run that printed no figures. It takes fewer corners too, for
checks, but the delivered file must hold all three, which a test checks. Run twice on the same
folders it writes the same file.

We take the nearer end's block noise rather than an interpolation between the ends. The two ends
lock on different bank and trim codes, and so do the references between them, so no law in fref
joins the two measurements. The nearer end keeps each input as measured and gives the run's figures
at both ends.

## Agreement with the run

The committed file comes from `signoff sim` runs of loop_model at tt, slow and fast on ee36f55
(build/me/lm3_CORNER), the design and logic that the clean-clone CI run of 94e60de holds. Those
runs keep each end's noise decks in a folder of their own and the kick times of the oscillator's
sensitivity runs in kick_times.txt. `tests/test_model_cli.py` recomputes every figure below from the
file and requires the printed value of the run, at the printed precision, together with every row
of the nine references (bank, trim, vc, lock time, bandwidth and margin), the jitter by source, the
tuning gain and the tuning noise at 1 MHz. All of them agree.

| figure | tt | slow | fast |
|---|---|---|---|
| bw_min_mhz | 3.589 | 3.318 | 3.547 |
| bw_max_mhz | 3.924 | 4.229 | 4.319 |
| pm_min_deg | 63.316 | 59.019 | 63.987 |
| lock_time_us | 16.688 | 16.450 | 16.530 |
| jitter_fref_min_ps (estimate) | 0.632 | 0.625 | 0.591 |
| jitter_fref_max_ps (estimate) | 0.558 | 0.637 | 0.565 |
| pn_1mhz_dbc (estimate) | −102.7 | −102.5 | −104.7 |

The first export of this form read the replanned kick times back from the replanned deck, which
holds six digits, and the phase noise at 1 MHz then came out 0.06 dB off the runs on 0a716a0 at tt
(−102.74 against −102.8). The noise bench now keeps the times at full precision in kick_times.txt, and the
generator reads them there.

## Failures and their fixes

- The first port of the lock run matched every lock time, bank and trim, but the final vc was up to
  2 µV off at 7 of the 27 references. The same harness under cocotb, run here, matched the CI run, so
  the cause was in the port. The cocotb test that waits on the driver's tick resumes only when the
  driver next awaits a timer. When the last edge of a cycle rounds to the same picosecond as the next
  reference edge, the driver reads and runs one more cycle first, and the test reports that cycle's
  vc. The fix runs the test's waits as a generator that resumes at the driver's next real wait.
- `references()` in benches/loop_model.py returns numpy floats for the points it inserts. Passed
  through `repr` to a cocotb environment variable, such a value reads `np.float64(...)` and the
  harness cannot parse it. This came up in a scratch comparison script, since rtl_loop converts with
  `float()` first. The generator stores each reference as a plain float.
- loop_model ran the noise decks of both reference ends under the same names in one folder, so a
  finished run kept only the top end's block noise, and a model fitted from it missed the run's
  jitter at 192 MHz by up to 0.023 ps (c4ca703's run at fast). Each end now has a folder of its own.
- The test that no bench reads the file first looked for the word "fitted" and found it in eight
  bench files, where it names fitted parameters. It now looks for the file's name and for imports of
  `model.fitted`.

## Limits

- A change to the model or to a constant in rtl/, the trim table among them, makes the test fail
  against the committed file. The file is then regenerated from a new loop_model run, not edited.
- A change to a state machine in rtl/ leaves model/logic.py as it was. It shows once the file is
  regenerated from a run of the changed RTL, since the test then holds the port to that run's lock
  results.
- The block noise is measured at the two ends only. A reference between them takes the nearer
  end's, measured at another bank, trim and vc than its own lock point. A reference between the ends
  therefore carries a further approximation on top of the estimate.
- The model reads rtl/enklo_pkg.sv and the modules' own constants at run time, so it runs from a
  clone of the repository, not from a copy of model/ alone.
