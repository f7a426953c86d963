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
benches and closed around that logic, and `python3 -m model` runs it as delivered. The oscillator
core is drawn in Magic (layout/vco_core.tcl), and every bench that holds it simulates its
extraction. The logic goes through the kit's stock OpenROAD flow (flow/run.sh), and the bench
logic_flow judges the routed block. doc/datasheet.md is the datasheet for the integrating team:
pins, register map, start-up and mode changes, results and integration notes.

The loop is designed from the measured oscillator gain (134 to 738 MHz/V in magnitude over the
measured codes, vc and corners of the extracted core), not from the plan's 510 MHz/V. The filter is
R1 = 30 kΩ, C1 = 11.7 pF and 50 fF of C2 drawn (0.37 to 0.40 pF with the load on vc), and trim holds
the pump code times the gain at the lock point (the secant over the window, scaled for where the
lock point lies in it by a table generated from the settled tuning tables of the corners that can
lock there) at the value in the TRIM register, whose reset value of 400 puts the crossover near
3.7 MHz with pump codes 10 to 31 in use (6.1 µA a code at typical). The phase margin counts every
delay of the loop: the divider, the PFD and pump up to the half-value of the current, and the tuning
input's lag.

## Results

All figures below come from the run of `.ci/run` of commit 94e60de on a clean clone, with an empty
HOME, CI=true and a copy of the lock beside it, except the three band rows at slow. That run exited
1: vco_bands at slow ran past the bench's default 30-minute time-out while a second sign-off run
loaded the machine, so signoff/enklo.toml ended SIGNOFF FAIL with no band figures at slow. Every
other row has its figure, 26 rows are met, and output_duty, output_runts and logic_power miss, all
on the list of open items. The band rows at slow come from the clean-clone run of 2b7d293, which
has the same oscillator, extraction and bench and gave the same band figures at tt and fast. That
run exited 0 with SIGNOFF OPEN. signoff/vco_core.toml ended SIGNOFF PASS in both. Commit 5efc744
gives vco_bands 60 minutes, and no CI run has been made on it yet. Every bench that holds vco_core simulates the extracted third cut (the grouped netlist
of `make extract`), with the other blocks as schematics. signoff's row lines say "on the schematic"
for these, because each bench also holds schematic cells. The loop rows come from the model fitted
at each corner to that run's own block simulations, and the jitter and phase noise are estimates
from block noise through the model. Slow is ss, 1.14 V, 125 °C with worst-case passives, and fast is
ff, 1.26 V, −40 °C with best-case passives.

| row | limit | tt | slow | fast | run, source |
|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5913.7 | 5800.7 (2b7d293) | 6052.6 | vco_bands, extracted core, settled ends |
| band_high_end (MHz) | at least 6400 | 6615.2 | 6488.3 (2b7d293) | 6830.5 | vco_bands, extracted core, settled ends |
| band_overlap (% of step) | at least 20 | 78.4 | 31.5 (2b7d293) | 178.6 | vco_bands, extracted core, settled ends |
| secondary_stable (envelope ratio) | at most 0.5 | 0.0108 | 0.0006 | 0.0163 | secondary, extracted core |
| secondary_alone (envelope ratio) | at most 0.5 | 0.0109 | 0.0006 | 0.0185 | vco_secondary, extracted core alone |
| upper_mode, own row (dB) | at most −40 | −88.7 | −90.2 | −87.4 | secondary, extracted core |
| bandwidth_low (MHz) | at least 3 | 3.589 | 3.318 | 3.547 | loop_model, model fitted to the extracted core |
| bandwidth_high (MHz) | at most 5 | 3.924 | 4.229 | 4.319 | loop_model, model fitted to the extracted core |
| phase_margin (°) | at least 55 | 63.32 | 59.02 | 63.99 | loop_model, model fitted to the extracted core |
| lock_time (µs) | at most 20 | 16.69 | 16.45 | 16.53 | loop_model, logic RTL around the model |
| jitter (ps rms) | at most 1.5 | 0.632 | 0.637 | 0.591 | loop_model, estimate with the tuning path |
| phase_noise, stretch (dBc/Hz) | at most −110 | −102.7 | | | loop_model, estimate, unmet |
| reference_spur (dBc) | at most −40 | | −62.1 | | ref_spur, extracted core |
| static_phase_error_corners (ps) | at most 60 | 7.13 | 11.56 | 4.23 | phase_offset, schematic |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.48 to 19.91 | | | phase_offset, schematic |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two-run form, extracted core |
| lock_settling_run | locked | 1 | 1 | 1 | loop_tran settling run, oscillator and divider fitted to the extracted core |
| lock_transistor_count | 32 in ten cycles | 1 | 1 | 1 | loop_tran transistor runs, extracted core |
| lock_transistor_correction | charge within ±30 % of Icp·e | 1 | 1 | 1 | loop_tran transistor runs, extracted core |
| model_agreement (%) | at most 20 | 2.07 | 1.28 | 6.10 | loop_tran settling run against the model |
| model_peak_error, own row (%) | at most 20 | 0.81 | 0.58 | 1.67 | loop_tran settling run against the model |
| preset_ready, own row (µs of margin) | at least 0 | 0.931 | 0.834 | 1.009 | loop_model, schematic |
| power (mW) | at most 35.0 | 28.5 | | | loop_tran transistor runs, /1 mode, extracted core |
| output_swing (mVppd) | at least 400 | 724 | 491 | 798 | out_modes, extracted core |
| output_duty (%) | at most 5 | 1.91 | 50 | 0.99 | out_modes, extracted core, unmet at slow |
| output_runts | 0 | 0 | 75 | 3 | out_modes, extracted core, unmet at slow and fast |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0, 17 | | | logic_sim, RTL around the model's test cases |
| logic_reset (unknown output bits) | 0 | 0 | | | logic_reset, Icarus |
| logic_route (violations) | 0 | 0 | | | logic_flow, the kit's stock flow |
| logic_setup (ns, worst of slow and fast, 5 % derate) | at least 0 | 0.053 | | | logic_flow |
| logic_hold (ns, worst of slow and fast, 5 % derate) | at least 0 | 0.094 | | | logic_flow |
| logic_power (mW in lock, typical Liberty) | at most 1.0 | 1.40, unmet | | | logic_flow |

The logic's flow holds setup at slow by 0.053 ns with the 5 % derate, after trim's wide adds were
split into three cycles of 16, 15 and 15 bits (122 cycles more start-up, the same pump code for
every input). Clock gates on every register group that idles in lock took the logic's power from
5.88 to 1.40 mW, and the lock monitor's windows now open every 4096 cycles. The rest is mostly the
clock network (notes on the logic through the kit's stock flow, on setup at the slow corner and on
the logic's power in lock), and logic_power stays open.

This landing moved three margins. vco_bands read its band ends 0.4 to 1.5 % high on the extracted
core, because its 1.35 ns window fell inside the start-up of the tank's bias, so it now reads every
code's two ends as settled points, as loop_model does (the note on vco_bands from settled band
ends). On those figures C20 and C21 went from 13.0 to 12.3 µm, which leaves 1.4 and 1.5 % at the
binding band ends and 31.5 % of overlap at slow (the note on the band margin on settled ends). C1
grew to 11.7 pF, and trim's table now counts at each position only the corners whose calibration
can lock there, which took the least phase margin from 56.88° at slow in the run of c4ca703 to
59.02° (the note on the loop margin on the extracted core). The four planted faults (a search in
the wrong direction in the logic, a wrong replica bit and a double-width input diode in the pump,
and open drains in the drawn bank) were each caught.

### The drawn core

The third cut of layout/vco_core.tcl draws the plain-device core with the gate-lag resistors R12
and R13, R14 and R15 from the secondary to vss, the fixed capacitors C20 and C21, and every pair's
gate row strapped on Metal3 with a tap every fourth finger (the note on the oscillator core's
layout, which also gives the gate resistance worked by hand). It is DRC-clean in the kit's deck,
matches its schematic in LVS and covers 21269 µm². vco_core's schematic has no estimated wire
loads.

Magic writes 447 fingers. `make extract` writes them as 33 transistors, each finger group once with
m and the mean junction areas, which gives the same waveforms (6965.792 against 6965.797 MHz in a
scratch free-running run of the second cut's extraction, in the note on the oscillator on its
extracted core) for an eighth to a twelfth of the CPU. Merging fingers into one device with ng
would lose about a third of the gate capacitance in the kit's model.

With the hand gate resistance in series with each gate row of MP3, MP4, MN3 and MN4, vco_secondary
at fast read 0.0042 against 0.0179 without it (one `signoff sim` run on a scratch copy of the
extracted netlist of 762a91e, before the re-centring), so the kick still decays.

More figures of the same run, all on the extracted core, for the record:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| oscillator gain mid-band (MHz/V) | −242.1 | −213.3 | −334.8 | vco_bands, short sweep |
| local gain over the window's secant | 0.73 to 1.25 | 0.79 to 1.11 | 0.60 to 1.52 | vco_bands, short sweep |
| short sweep over the settled ends (%) | +0.12 to +0.37 | −0.02 to +0.11 | +0.12 to +0.65 | vco_bands |
| gain A at the window ends | 1.68 to 1.78 | 1.73 to 1.85 | 1.64 to 1.72 | vco_bands |
| secondary's phase at the window ends (°) | −12.2 to −8.5 | −8.8 to −5.2 | −17.9 to −12.2 | vco_bands |
| oscillator core and tuning current (mA) | 6.36 | 5.33 | 7.57 | vco_bands |
| least tank swing (mVppd) | 1012 | 863 | 982 | vco_bands |
| secondary's held common mode over its running level | 1.14 to 1.24 | 1.14 to 1.21 | 1.14 to 1.22 | secondary |
| UP and DN overlap (ps) | 354 | 503 | 253 | phase_offset |
| filter R1, C1, C2 with the vc load, fitted | 30.1 kΩ, 11.72 pF, 0.386 pF | 33.8 kΩ, 12.89 pF, 0.405 pF | 26.8 kΩ, 10.55 pF, 0.370 pF | loop_model |
| feedback divider delay, PFD and pump delay (ps) | 645, 509 | 887, 722 | 478, 366 | loop_model |
| tuning lag, fast and slow time constants (ns) | 1.10, 1.89 | 1.36, 2.10 | 0.79, 1.69 | loop_tran |
| code, pump code, vc at lock (V) | 3, 15, 0.537 | 2, 17, 0.422 | 4, 15, 0.776 | loop_tran |
| first phase error, settling to 2 %, transistors and model (µs) | 184 ps, 0.779, 0.795 | 186 ps, 1.486, 1.467 | 181 ps, 0.799, 0.750 | loop_tran settling run |
| charge into the filter over Icp·e, late and early runs | 0.88 to 1.06, 0.87 to 1.06 | 0.88 to 1.07, 0.90 to 1.13 | 0.82 to 0.94, 0.82 to 0.96 | loop_tran transistor runs |

The closed loop is judged in the specification's two-run form at every corner, since a whole
transistor run from the presets to the lock criterion would take well over 30 minutes a corner. The
settling run has every block but the oscillator and divider as transistors, with those two fitted
at the corner from transistor runs across the window and around the lock point and the divider's
measured delay. It starts from the preset that calibration releases and must acquire frequency and
phase and meet the lock criterion. The transistor runs have every block as transistors for ten
reference cycles from the lock point, once with the feedback edge 50 ps late and once 50 ps early,
and must show ten counts of 32 tank cycles and a charge into the filter within ±30 % of Icp·e in
each judged cycle. The notes on the closed loop's run time, its start and the fitted oscillator
have the details.

The run of 2b7d293 took 2558 s on 8 cores, and its processes summed 232.5 minutes of CPU
(230 min 47 s user and 1 min 44 s system, as `times` printed it). That is over the 150 minutes that
a 2-core machine needs (LR-29), and signoff/pending lists it with its attempts. Against the 189.1
minutes of ad442cd it adds the logic flow (about 20 minutes) and vco_bands' settled ends (550, 890
and 481 s at tt, slow and fast, against 157 s a corner). By the ratio of the earlier 2-core run it
would take about 141 minutes there, over CI's 120 (no 2-core run was made). The run of 94e60de
summed 299.6 minutes in 4666 s, under the extra load of the second run, and is no measure of CI's
cost. All of these runs reused finished ngspice runs, which the benches no longer do, so CI now
costs more by about one loop_model run a corner for the pump fault (note on benches that reused
finished ngspice runs).

![vco_core as drawn, third cut](doc/vco_core_layout.png)

![Tuning curves at the typical corner](doc/tuning_tt.png)

![Lock from a phase error at the typical corner](doc/lock_tt.png)

![Phase noise by source at the typical corner, an estimate](doc/phase_noise_tt.png)

doc/layout.py draws the layout from the GDS built on fda3630, the drawing of f3ea885 with C20 and
C21 at 12.3 µm. The three plots are drawn by doc/plot.py from the CI run of 94e60de: the tuning
curves at tt from vco_bands' short sweep (which reads up to 0.37 % above the settled ends at tt),
the settling run at tt from loop_tran, and the phase noise by source, the tuning path among them,
from loop_model's noise table at tt at the top reference. The phase noise plot is an estimate: block
noise from `.noise` and the impulse sensitivity function of the extracted core, carried through the
fitted model.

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
through `$PYTHON_EXE`. `make extract` has signoff extract it (layout/extract.toml) and writes the
grouped netlist that both configurations simulate, build/extracted/vco_core_grouped.spice. The
runs outside CI simulate it as well, so `make crossing` and the drift targets build it first.

`.ci/run` does both set-ups, runs `make layout`, `make extract` and `make test`, prints the open items
and runs `signoff run` on every configuration in signoff/ (signoff/enklo.toml for the PLL,
signoff/vco_core.toml for the drawn block) on every corner. It needs Icarus Verilog, Verilator,
Magic, OpenROAD (openroad, sta), Yosys and the OpenROAD flow scripts (`$FLOW_HOME`, by default
/opt/orfs/flow) besides the tools above. Every bench and every fault's rerun simulates its own
circuit, and no bench reads another's results or keeps them for a later run.

Three sets of runs stay outside CI, each with its own configuration in corners/ (CI runs every
configuration in signoff/) and a record in doc/:

| command | what runs | record |
|---|---|---|
| `make crossing` | phase_offset, vco_bands and out_modes at four crossing corners (corners/crossing.toml) | doc/crossing.md |
| `make drift` | loop fits at −40, 27 and 125 °C with typical devices, each end's loop on the other end's code and trim (SR-1, corners/drift.toml) | doc/drift.md |
| `make recovery` | the settling run from vc at 0 V and at vdd with ±10 mV on the pump's replica amplifier, at the corners in RECOVERY_CORNERS (tt unless set, recorded at tt, slow and fast) (SR-4) | doc/drift.md |

### Loop model

`python3 -m model --corner tt --fref 200` prints the bank and trim codes that the calibration picks,
the bandwidth, the phase margin, the lock time from reset release and the jitter estimate at one
corner (tt, slow or fast) and reference (192 to 200 MHz), in under a second. `--plot FILE.png` draws
the lock transient (needs matplotlib). The parameters and block noise come from
`model/fitted.json`, generated by `python3 -m model.export` from the loop_model folders of
`signoff sim` runs at tt, slow and fast on ee36f55, whose circuits and logic the CI run above
repeats. The model reproduces those runs' loop figures and the jitter at both ends of the range
(the note on the loop model as delivered).

`python3 -m model.bench` prints the model's wall time for 4000 reference cycles (0.35 to 0.5 s on
a loaded machine here). `python3 doc/plot.py noise RUN/noise_fref_max/noise_table.csv
doc/phase_noise_tt.png --run NAME` draws the phase noise by source from a loop_model run folder, and
the kinds tuning and lock draw the other two plots.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells and their symbols, sizes explained beside the devices |
| spice/ | levels above the leaves, the transformer model, behavioural views for development |
| benches/ | bench scripts that print figures, the block measurements and the noise runs, development decks |
| rtl/ | calibration logic: sequencer, band search, trim, lock detect, registers |
| flow/ | the logic's OpenROAD flow: run script, configuration, constraints, synthesis view of the clock gate |
| layout/ | the oscillator core's Magic script, the configuration that extracts it and the script that groups its fingers |
| model/ | sampled loop model: parameters and their checks, closed loop, open-loop gain, noise transfer, the logic in Python, the delivered fit and its generator |
| tests/ | unit tests, the cocotb bench of the logic (tests/logic/), test cases in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the locked rows, the configuration that CI runs and the open items |
| corners/ | the configurations of the runs outside CI (crossing corners, drift and recovery) |
| doc/ | design review, design notes and failure notes, plots and their generator |
