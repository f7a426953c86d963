# ENKLO

ENKLO is a 6.4 GHz integer-N charge-pump PLL for the IHP SG13G2 lv CMOS process, 1.2 V ±5 % and
−40 to 125 °C. It multiplies a 192 to 200 MHz reference by 32 to clock the PHY of a wide
stacked-memory interface. The oscillator has no varactor. Its tank is the primary of a transformer
whose secondary is driven by a PMOS transconductor and partly de-damped by an NMOS cross-coupled
pair, so the control voltage sets the inductance that the tank sees (Yang and Tsai, "High-Frequency
Low-Noise Voltage-Controlled LC-Tank Oscillators Using a Tunable Inductor Technique", sections 2
and 3). A 3-bit cap_cmim bank centres the band over corners.

```
 ref_in ─► refbuf ─► pfd ═══► cp ──► lpf ──vc──► vco_core ◄══► xfmr (pi model, not drawn)
                      ▲                ▲preset         │ bank[2:0]
                      │                │               ├──► div_cml2 ► cml2cmos ► div_tspc2 ×4 ─┐
                 fbbuf ◄───────────────┼───────────────┼──────────────────────────────────────┘
                                       │               └──► cmlbuf ─► outpath ─► clk_out_p/n
 bias ──► every analog block (currents, vc presets)      (div_cml2 ×2, outmux with park, outbuf)
```

Every analog block is transistors on the kit. Synthesisable SystemVerilog logic (rtl/) starts the
PLL, searches the bank, trims the pump current from the measured oscillator gain, closes the loop
and watches for loss of lock. A sampled loop model (model/) is fitted at each corner from the block
benches and closed around that logic. The vco_core layout, the logic's flow, the datasheet and the
other parts listed in `signoff/pending` come next.

The loop is designed from the measured oscillator gain (135 to 380 MHz/V in magnitude over codes,
vc and corners), not from the plan's 510 MHz/V. The filter is R1 = 30 kΩ, C1 = 7.8 pF (1.5 times
the first rescaled value, for phase margin) and 50 fF of C2 drawn (0.25 to 0.28 pF with the load on
vc), and trim holds the pump code times the gain at the lock point (the secant over the window,
scaled for where the lock point lies in it by a table generated from the settled tuning tables of
the three corners) at the value in the TRIM register, which puts the crossover near 3.5 MHz with
pump codes 10 to 31 (6.1 µA a code at typical). The phase margin counts every delay of the loop:
the divider, and the PFD and pump up to the half-value of the current.

## Results

All figures below come from one run of `.ci/run` (`signoff run signoff/enklo.toml`) of commit
2bd2318 on a clean clone, with an empty HOME and a read-only copy of the lock beside it. It ended
SIGNOFF OPEN: 25 of 32 rows met, and the seven others are on the list of open items. Every analog
figure comes from the schematics with the kit's junction areas and estimated wire loads (no block
is drawn yet, so nothing is extracted). The loop rows come from the model fitted at each corner to
that run's own block simulations, and the jitter and phase noise are estimates from block noise
through the model. Slow is ss, 1.14 V, 125 °C with worst-case passives, and fast is ff, 1.26 V,
−40 °C with best-case passives.

| row | limit | tt | slow | fast | run, source |
|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5854.1 | 5777.5 | 5882.1 | vco_bands, schematic |
| band_high_end (MHz) | at least 6400 | 6642.5 | 6657.4 | 6590.1 | vco_bands, schematic |
| band_overlap (% of step) | at least 20 | 31.8 | 48.2 | 41.8 | vco_bands, schematic |
| secondary_stable (envelope ratio) | at most 0.5 | 0.102 | 0.051 | 0.291 | secondary, schematic |
| upper_mode, own row (dB) | at most −40 | −88.4 | not measured | −84.6 | secondary, schematic, unmet at slow |
| bandwidth_low (MHz) | at least 3 | 3.33 | 3.36 | 3.64 | loop_model, model |
| bandwidth_high (MHz) | at most 5 | 3.74 | 3.68 | 3.92 | loop_model, model |
| phase_margin (°) | at least 55 | 60.69 | 58.41 | 61.25 | loop_model, model |
| lock_time (µs) | at most 20 | 16.28 | 16.38 | 16.14 | loop_model, logic RTL around the model, presets settling |
| jitter (ps rms) | at most 1.5 | 0.99 | 1.40 | 0.67 | loop_model, estimate with the tuning path |
| phase_noise, stretch (dBc/Hz) | at most −110 | −101.0 | | | loop_model, estimate, unmet |
| reference_spur (dBc) | at most −40 | | −56.8 | | ref_spur, schematic |
| static_phase_error_corners (ps) | at most 60 | 7.13 | 11.56 | 4.23 | phase_offset, schematic |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.5 to 19.9 | | | phase_offset, schematic |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two-run form |
| lock_settling_run | locked | 1 | 1 | 1 | loop_tran settling run, fitted oscillator and divider |
| lock_transistor_count | 32 in ten cycles | 1 | 1 | 1 | loop_tran transistor runs |
| lock_transistor_correction | charge within ±30 % of Icp·e | 1 | 1 | 1 | loop_tran transistor runs |
| model_agreement (%) | at most 20 | 4.63 | 0.86 | 1.48 | loop_tran settling run against the model |
| model_peak_error, own row (%) | at most 20 | 0.44 | 0.08 | 5.32 | loop_tran settling run against the model |
| preset_ready, own row (µs of margin) | at least 0 | 1.054 | 0.988 | 1.106 | loop_model, schematic |
| power (mW) | at most 35.0 | 27.1 | | | loop_tran transistor runs, /1 mode |
| output_swing (mVppd) | at least 400 | 714 | 432 | 806 | out_modes, schematic |
| output_duty (%) | at most 5 | 2.34 | 50 | 1.22 | out_modes, schematic, unmet at slow |
| output_runts | 0 | 4 | 72 | 3 | out_modes, schematic, unmet at every corner |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0, 17 | | | logic_sim, RTL around the model's test cases |
| logic_reset (unknown output bits) | 0 | 0 | | | logic_reset, Icarus |

The least phase margin is 58.41° at slow, at 200 MHz on bank code 1 with the loop at 3.68 MHz
(model). It counts the divider's delay and the PFD and pump's (904 and 722 ps at slow) and the
tuning input's lag, and it stands on an oscillator table whose every point is a settled run, which
a 20 ns hold guards within 0.02 % (0.005, 0.008 and 0.002 % at tt, slow and fast). The model holds
each preset with its measured settling through the bias ladder, which now runs at 50 µA so that
trim counts on a settled vc (44 to 76 ns time constants; the note on presets that settle through
the bias ladder), and vc is ready 0.19 to 0.31 µs after enable, against 1.30 µs before the first
search window. Before the loop-margin work the least margin was 54.95°, at slow too (CI run of
0d6cb3a). The loop was resized for it: C1 is 1.5 times larger, trim's gain table is generated
from the three corners' settled tables, and the TRIM register's reset value puts the crossover
near 3.5 MHz (the note on the loop margin).

The jitter estimate now carries the tuning path's own noise (the V to I, the vt node, R3 and R4),
which is its largest part at every corner: 0.86, 1.19 and 0.56 ps of 0.99, 1.40 and 0.67 ps at
tt, slow and fast. The slow corner keeps 6 % below the 1.5 ps limit (the note on the tuning
path's noise). The lock pin is masked while the reference is missing, and the logic bench's
reference_loss case checks the pin.

The two planted faults in the configuration (a search in the wrong direction in the logic, and a
wrong replica bit in the pump) were each caught by their rows. A third, the pump's input diode at
double width, halves every unit current, and one run of loop_model at tt on a patched copy of
90f9433 caught it: bandwidth_low 1.846 MHz (model). It is not in the configuration, since its rerun
at every corner would add loop_model's 53 minutes of CPU to CI's 191 (the note on the planted fault
on the loop model). The logic flow's rows are not built.

The oscillator's secondary no longer oscillates on its own (the note on the third stability
attempt): the secondary load is an rsil resistor, whose value falls at fast and rises at slow far
more than rppd's, and the secondary pair is 10 µm wide, so the secondary's loss follows the pair's
gm over the corners. The mode check of the running core finds nothing near the coupled upper mode
at tt and fast, but at slow the core at code 0 with vc at vdd, above the control window, sinks to
0.19 Vppd in 20 ns, under the check's floor, so that row is not measured there.

At every corner the model locks at nine references from 192 to 200 MHz. Trim sets the pump code from
the gain at the lock point: the secant that it measures between the two presets, scaled by a
table of local over secant gain for where the lock point lies between them. On the settled tables
that gain lies within 0.92 to 1.08 of the secant inside the span, and the crossover stays within
3.33 to 3.92 MHz over the corners. The tuning input's lag, from the secondary's transconductor
gates and the tuning diode's node (time constants of 1.4 to 2.6 and 3.6 to 5.6 ns, a delayed start),
costs 5.4 to 8.0° of margin
(67.1, 66.4 and 66.7° at tt, slow and fast with the tuning taken as static). The logic bench runs
17 cases around typical test figures and passes each. References that no band reaches (180 and
218 MHz) end in cal_fail without lock. References outside 192 to 200 MHz that some band still
reaches (185 and 210 MHz on the typical case) lock for real, because the logic has no time base of
its own to reject them.

The settling run of loop_tran now follows vc through the tuning lag fitted at its own code, takes
its pump code from the logic's trim rule, and its phase error peaks where the model's does (227.7
against 226.7 ps at tt). The charge check of the transistor cycles holds at every corner; fast
keeps the least margin, with late cycles at 0.726 of Icp·e against 0.70 (the note on the dummy
switches).

More figures of the same run, for the record:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| oscillator gain mid-band (MHz/V) | −250.2 | −296.8 | −245.9 | vco_bands |
| gain over codes and the window's secant (MHz/V) | 165 to 312 | 205 to 379 | 135 to 300 | vco_bands |
| local gain over the window's secant | 0.84 to 1.08 | 0.85 to 1.10 | 0.61 to 1.15 | vco_bands |
| gain A at the window ends | 1.70 to 1.84 | 1.74 to 1.99 | 1.66 to 1.81 | vco_bands |
| oscillator core and tuning current (mA) | 5.13 | 4.18 | 6.18 | vco_bands |
| least tank swing (mVppd) | 833 | 553 | 794 | vco_bands |
| UP and DN overlap (ps) | 354 | 503 | 253 | phase_offset |
| filter R1, C1, C2 with the vc load, fitted | 30.1 kΩ, 7.83 pF, 0.288 pF | 33.8 kΩ, 8.61 pF, 0.307 pF | 26.8 kΩ, 7.05 pF, 0.272 pF | loop_model |
| feedback divider delay, PFD and pump delay (ps) | 658, 509 | 904, 722 | 489, 366 | loop_model |
| codes measured at every point, guard hold against the table | 1 to 5, 0.005 % | 1 to 5, 0.008 % | 0 to 5, 0.002 % | loop_model |
| code, pump code, vc at lock (V) | 3, 15, 0.473 | 3, 14, 0.400 | 2, 13, 0.735 | loop_tran |
| pump sink and source at that code (µA) | 92.1, 92.2 | 70.6, 70.7 | 99.6, 99.7 | loop_tran |
| first phase error, settling to 2 %, transistors and model (µs) | 184 ps, 0.711, 0.744 | 186 ps, 0.985, 0.977 | 181 ps, 0.573, 0.581 | loop_tran settling run |
| peak phase error, transistors and model (ps) | 227.7, 226.7 | 186.3, 186.5 | 236.3, 223.7 | loop_tran settling run |
| locked offset of the settling run (ps) | 0.3 | 0.1 | 4.6 | loop_tran settling run |
| charge into the filter over Icp·e, late and early runs | 0.85 to 1.05, 0.82 to 1.03 | 0.84 to 1.06, 0.84 to 1.10 | 0.73 to 0.84, 0.81 to 1.06 | loop_tran transistor runs |

The closed loop is judged in the specification's two-run form at every corner, since a whole
transistor run from the presets to the lock criterion would take well over 30 minutes a corner. The
settling run has every block but the oscillator and divider as transistors, with those two fitted
at the corner from transistor runs across the window and around the lock point and the divider's
measured delay. It starts from the preset that calibration releases, through the filter's own
switch, and must acquire frequency and phase and meet the lock criterion. The transistor runs
have every block as transistors for ten reference cycles from the lock point, once with the
feedback edge 50 ps late and once 50 ps early, and must show ten counts of 32 tank cycles and a
charge into the filter within ±30 % of Icp·e in each judged cycle. The notes on the closed loop's
run time, its start and the fitted oscillator have the details.

The whole `.ci/run` took 1890 s (31.5 minutes) on 8 cores, and its processes summed 191 minutes
of CPU (user and system, as `times` printed it), still over the three hours aimed for (LR-12,
listed as open). loop_tran took 1238, 1206 and 1456 s of CPU at tt, slow and fast, loop_model 839,
1040 and 1313 s, and secondary 530, 512 and 558 s. The run of 751d80c summed 256 minutes in
2603 s, with loop_tran at 1920, 1813 and 2263 s. Its whole-PLL runs now start the tank at the
guard hold's common mode and close the loop at 12 ns instead of 24 (the note on the closed loop's
run time).

The clean-clone CI run of 3540430 added the drawn oscillator core's own configuration
(signoff/vco_core.toml) and took 1972 s and 199 minutes of CPU. The core's layout is DRC-clean and
matches its schematic in `signoff extract`, but it is not yet simulated in the PLL's benches: on the
extracted block the band moves to 6240 to 7059 MHz at tt and the secondary grows on its own
(secondary_alone 1.70, 1.18 and 2.34 at tt, slow and fast in that run, extracted), so it is listed
as open (the note on the oscillator core's layout). doc/layout.py draws its picture from the built
GDS.

![vco_core as drawn, second cut](doc/vco_core_layout.png)

![Tuning curves at the typical corner](doc/tuning_tt.png)

![Lock from a phase error at the typical corner](doc/lock_tt.png)

![Phase noise by source at the typical corner, an estimate](doc/phase_noise_tt.png)

The three plots are drawn by doc/plot.py from the same CI run of 2bd2318: the tuning curves at tt
from vco_bands, the settling run at tt from loop_tran, and the phase noise by source, the tuning
path among them, from loop_model's noise table at tt, at 200 MHz. The phase noise plot is an
estimate: block noise from `.noise` and the impulse sensitivity function of the schematic, carried
through the fitted model.

## Ports that differ from the plan

- lpf takes the three presets (vpre_lo, vpre_mid, vpre_hi) with one-hot selects (pre_lo, pre_mid,
  pre_hi) in place of one vpre and pre_en, so the trim can move vc between presets without another
  analog mux.
- outmux takes one enable per clock input (en1, en2, en4, all low parks it) in place of sel[1:0],
  so each step of a mode change moves one bit (SR-3 in the design review).
- The PLL's top level (spice/pll.spice) has loop_en for the PFD, while the pump's enable follows the
  PLL enable. The pump's replica loop needs tens of nanoseconds to start, and the PFD closes the
  loop only once it has.
- The logic's top (rtl/enklo_logic.sv) has two status outputs besides the analog controls, lock and
  cal_fail, which are also read in STATUS.

## Set-up and commands

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with the
packages of `requirements.txt`, and `signoff`, the project's sign-off tool. `signoff run` ends
with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine, this netlists the cells and runs the closed loop at the typical corner (about 40
minutes; the Makefile says what runs and where its log is):

```
python3 -m pip install -r requirements.txt && make loop
```

This netlists the cells, lints the logic in Verilator and Icarus, and passes the unit tests of the
measurements, the model, the noise transfer and the logic bench's own checks:

```
python3 -m pip install -r requirements.txt && make test
```

`make layout` draws the oscillator core with Magic into build/layout/vco_core.gds (layout/vco_core.tcl)
and adds the EXTBlock layer over its rppd resistors with KLayout's Python module, which it finds
through `$PYTHON_EXE`.

`.ci/run` does both set-ups, runs `make layout` and `make test`, prints the open items and runs
`signoff run` on every configuration in signoff/ (signoff/enklo.toml for the PLL, signoff/vco_core.toml
for the drawn block) on every corner. It needs Icarus Verilog, Verilator and Magic on the PATH besides
the tools above.

Three sets of runs stay outside CI, each with its own configuration in corners/ (CI runs every
configuration in signoff/) and a record in doc/:

| command | what runs | record |
|---|---|---|
| `make crossing` | phase_offset, vco_bands and out_modes at four crossing corners (corners/crossing.toml) | doc/crossing.md |
| `make drift` | loop fits at −40, 27 and 125 °C with typical devices, each end's loop on the other end's code and trim (SR-1, corners/drift.toml) | doc/drift.md |
| `make recovery` | the settling run from vc at 0 V and at vdd with ±10 mV on the pump's replica amplifier, at the corners in RECOVERY_CORNERS (tt unless set, recorded at tt, slow and fast) (SR-4) | doc/drift.md |

`python3 -m model.bench` prints the model's wall time for 4000 reference cycles (0.35 to 0.5 s on
a loaded machine here). `python3 doc/plot.py noise RUN/noise_table.csv doc/phase_noise_tt.png
--run NAME` draws the phase noise by source from a loop_model run folder, and the kinds tuning and
lock draw the other two plots.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells and their symbols, sizes explained beside the devices |
| spice/ | levels above the leaves, the transformer model, behavioural views for development |
| benches/ | bench scripts that print figures, the block measurements and the noise runs, development decks |
| rtl/ | calibration logic: sequencer, band search, trim, lock detect, registers |
| model/ | sampled loop model: parameters and their checks, closed loop, open-loop gain, noise transfer |
| tests/ | unit tests, the cocotb bench of the logic (tests/logic/), test cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked rows, the configuration that CI runs and the open items |
| corners/ | the configurations of the runs outside CI (crossing corners, drift and recovery) |
| doc/ | design review, design notes and failure notes, plots and their generator |
