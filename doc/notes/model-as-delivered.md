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

The committed file comes from the clean-clone CI run of commit c4ca703 (signoff/enklo.toml, bench
loop_model, corners tt, slow and fast). That run predates the end folders, so the file is of the
first form, without a `format` field, and holds the top end's block noise only. The model reads it
through a compatibility path marked LEGACY FILE in `model/fitted.py`, which gives every reference the
top end's block noise. The model figures below are from `python3 -m model` and from
`tests/test_model_cli.py`, which compares them with the printed ones at the printed precision. The
bottom reference's jitter is the exception, explained in the next section.

| figure | tt, run and model | slow, run and model | fast, run and model |
|---|---|---|---|
| bw_min_mhz | 3.555, 3.555 | 3.080, 3.080 | 3.558, 3.558 |
| bw_max_mhz | 3.943, 3.943 | 4.216, 4.216 | 4.489, 4.489 |
| pm_min_deg | 60.277, 60.277 | 56.878, 56.878 | 60.304, 60.304 |
| lock_time_us | 16.193, 16.193 | 16.037, 16.037 | 15.980, 15.980 |
| jitter_fref_max_ps (estimate) | 0.636, 0.636 | 0.725, 0.725 | 0.644, 0.644 |
| jitter_fref_min_ps (estimate) | 0.572, 0.564 | 0.712, 0.712 | 0.551, 0.528 |
| pn_1mhz_dbc (estimate) | −104.3, −104.3 | −103.5, −103.5 | −104.7, −104.7 |

Every row of the nine references (bank, trim, vc, lock time, bandwidth and margin) agrees too, and
so do the jitter by source, the tuning gain and the tuning noise at 1 MHz at the top reference. At
fast the kicks were replanned, and their times are read back from the replanned deck, which holds
six digits. The figures still agree at the printed precision.

## Both ends' block noise

Before the end folders, `estimate()` wrote its decks and outputs under the same names at both ends,
so a finished run folder kept only the top end's. That is why jitter_fref_min_ps from the committed
file differs from the run at tt and fast, by −0.008 and −0.023 ps. At both corners the bottom end
locks on a higher pump trim than the top end (16 against 14 at tt, 12 against 10 at fast). At slow
both ends lock on trim 17 and the figure agrees. For a file of the first form the test holds the
bottom end to within 0.03 ps of the run, and for a file of the current form it requires the printed
figure at both ends.

On branch model, with the end folders in loop_model, we ran
`signoff sim signoff/enklo.toml loop_model --corner tt` at tt only. The netlists came from
`make netlist`, while the layout, the extracted core and the ngspice cache were copied from another
build of the same circuit. The cache's noise decks were left out, so both ends' noise decks ran in
their own folders. The top end reused the bottom end's refbuf deck, which is the same circuit, and
the fit's decks came from the cache (cpu_s 131, against 1093 in the CI run). Slow and fast were not
run.

| check of the tt run | result |
|---|---|
| printed lines against the c4ca703 run at tt | all equal, cpu_s aside |
| noise_fref_min/ and noise_fref_max/ | both present, each with its own noise decks and noise_table.csv |
| `python3 -m model --fitted FILE --corner tt --fref 192` | 0.572 ps, as jitter_fref_min_ps |
| `python3 -m model --fitted FILE --corner tt --fref 200` | 0.636 ps, as jitter_fref_max_ps |

FILE is the export of that run's tt folder, committed as `tests/cases/fitted_tt_both_ends.json` so
that the tests exercise the current form. In a scratch script, `estimate()` rerun on that run's decks
from the cache and the model from FILE gave the same jitter estimate at both ends to the last bit,
in total (0.5723 and 0.6363 ps) and for each source.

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
  end's, measured at another bank, trim and vc than its own lock point. At tt, 196.97 MHz locks on
  bank 2 and trim 16 and takes the top end's noise, from bank 1 and trim 14.
- The model reads rtl/enklo_pkg.sv and the modules' own constants at run time, so it runs from a
  clone of the repository, not from a copy of model/ alone.
