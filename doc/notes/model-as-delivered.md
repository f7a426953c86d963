# Loop model as delivered

`python3 -m model` gives the loop's figures at one corner and one reference without any transistor
run. It reads the loop parameters and the block noise that one loop_model run fitted, from the
generated file `model/fitted.json`, and needs only numpy (matplotlib for `--plot`). No bench reads
that file. Every bench still fits its own parameters at its corner, and a test checks that nothing
under benches/ or tests/logic/ refers to it.

## How a figure is made

For a corner and a reference the model does what loop_model does for each of its nine references.

- `model/logic.py` runs the calibration logic from reset release to lock around the loop model, as
  the lock run does with the RTL under cocotb. The bank code, the pump trim code and the vc after
  100 locked cycles come from that run, and so does the lock time, from reset release to the lock
  pin.
- `open_loop` gives the bandwidth and the phase margin at that code, trim and vc.
- The jitter estimate carries the stored block noise through the sampled loop gain at that point,
  from 10 kHz to 40 MHz, with `model/noise.py`. The pump's on fraction (overlap times fref) and the
  edge density are worked out again for the reference.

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

`python3 -m model.export` writes the file from the run's loop_model corner folders. It reuses the
bench's own readers in benches/noise_blocks.py, so each stored input is what `estimate()` computed.
The file names its generator and the run in its top-level fields `generated_by` and `run`. For each
corner it holds the following.

| entry | content | from the run folder |
|---|---|---|
| params | LoopParams as fitted | params.json |
| fref_min_hz, fref_max_hz | reference range | header.spice |
| noise.oscillator | sensitivity at 64 phases, tank noise near 4 harmonics and near dc at 8 bias points | kicks.txt, tank_noise_*.txt, noise_tank.log |
| noise.pump | white density and 1/f coefficient with UP and DN on | pump_noise.txt |
| noise.edge_sigma_s | edge jitter of refbuf, fbbuf, cml2cmos, PFD and dividers | noise_refbuf.log, noise_cml2cmos.log, edges.txt, kicks.txt |
| noise.tuning | tuning path's noise referred to vc, and its gain | tuning_noise.txt |
| noise.temp_c, noise.measured_at | temperature, and the code, vc, trim and reference of the noise decks | header.spice, noise_*.sp |
| run_references, run_figures | the nine references and the figures as the run printed them | command.log |

To regenerate it from a finished run, with one folder for each corner named after it:

```
python3 -m model.export --run "clean-clone CI run of commit c4ca703, signoff/enklo.toml, bench loop_model, corners tt, slow, fast" \
    RUN/loop_model/tt RUN/loop_model/slow RUN/loop_model/fast
```

The generator refuses a folder whose noise decks did not run at the top reference's lock point, and
a run that printed no figures. Run twice on the same folders it writes the same file.

## Agreement with the run

The committed file comes from the clean-clone CI run of commit c4ca703 (signoff/enklo.toml, bench
loop_model, corners tt, slow and fast). The model figures below are from `python3 -m model` and from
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

## The bottom reference's jitter

The run estimated the jitter at both ends of the range, but `estimate()` writes its decks and their
outputs under the same names for both, so the folder keeps only the top end's. The file therefore
holds block noise from one operating point at each corner, the top reference's lock point. At any
other reference the model applies that block noise at the new lock point. This is why
jitter_fref_min_ps differs at tt and fast, by −0.008 and −0.023 ps.

The difference follows the pump trim. At slow both ends lock on trim 17 and the figure agrees. At
tt the bottom end runs trim 16 against 14, and at fast 12 against 10. We scaled the stored pump
density with the pump current at the bottom end's trim, in a scratch script only. That gives
0.578 and 0.544 ps in proportion to the current and 0.594 and 0.562 ps in proportion to its square,
which brackets the run's 0.572 and 0.551 ps. The model does not scale it, since the bench measures
no such law. A loop_model that kept each end's decks in a folder of its own would let the file hold
both points. The test holds the bottom end to within 0.03 ps of the run.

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
- The block noise is that of one operating point per corner, as above.
- The model reads rtl/enklo_pkg.sv and the modules' own constants at run time, so it runs from a
  clone of the repository, not from a copy of model/ alone.
