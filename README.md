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
benches and closed around that logic. The oscillator core is drawn in Magic (layout/vco_core.tcl),
and every bench that holds it simulates its extraction. The logic goes through the kit's stock
OpenROAD flow (flow/run.sh), and the bench logic_flow judges the routed block. The datasheet and
the other parts listed in `signoff/pending` come next.

The loop is designed from the measured oscillator gain (128 to 754 MHz/V in magnitude over the
measured codes, vc and corners of the extracted core), not from the plan's 510 MHz/V. The filter is
R1 = 30 kΩ, C1 = 7.8 pF and 50 fF of C2 drawn (0.37 to 0.41 pF with the load on vc), and trim holds
the pump code times the gain at the lock point (the secant over the window, scaled for where the
lock point lies in it by a table generated from the settled tuning tables of the three corners) at
the value in the TRIM register, whose reset value of 400 puts the crossover near 3.7 MHz with pump
codes 10 to 31 in use (6.1 µA a code at typical). The phase margin counts every delay of the loop:
the divider, the PFD and pump up to the half-value of the current, and the tuning input's lag.

## Results

All figures below come from one run of `.ci/run` of commit ad442cd on a clean clone, with an empty
HOME, CI=true and a copy of the lock beside it. It exited 0. signoff/enklo.toml ended SIGNOFF OPEN
with 26 of 32 rows met, and every miss is on the list of open items. signoff/vco_core.toml ended
SIGNOFF PASS. Every bench that holds vco_core simulates the extracted third cut (the grouped netlist
of `make extract`), with the other blocks as schematics. signoff's row lines say "on the schematic"
for these, because each bench also holds schematic cells. The loop rows come from the model fitted
at each corner to that run's own block simulations, and the jitter and phase noise are estimates
from block noise through the model. Slow is ss, 1.14 V, 125 °C with worst-case passives, and fast is
ff, 1.26 V, −40 °C with best-case passives.

| row | limit | tt | slow | fast | run, source |
|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5924.9 | 5783.1 | 6090.1 | vco_bands, extracted core |
| band_high_end (MHz) | at least 6400 | 6618.8 | 6463.1 | 6864.7 | vco_bands, extracted core |
| band_overlap (% of step) | at least 20 | 57.3 | 23.1 | 146.0 | vco_bands, extracted core |
| secondary_stable (envelope ratio) | at most 0.5 | 0.0114 | 0.0007 | 0.0170 | secondary, extracted core |
| secondary_alone (envelope ratio) | at most 0.5 | 0.0116 | 0.0006 | 0.0194 | vco_secondary, extracted core alone |
| upper_mode, own row (dB) | at most −40 | −89.1 | −91.2 | −89.5 | secondary, extracted core |
| bandwidth_low (MHz) | at least 3 | 3.555 | 3.080 | 3.558 | loop_model, model fitted to the extracted core |
| bandwidth_high (MHz) | at most 5 | 3.943 | 4.216 | 4.489 | loop_model, model fitted to the extracted core |
| phase_margin (°) | at least 55 | 60.28 | 56.88 | 60.30 | loop_model, model fitted to the extracted core |
| lock_time (µs) | at most 20 | 16.19 | 16.04 | 15.98 | loop_model, logic RTL around the model |
| jitter (ps rms) | at most 1.5 | 0.636 | 0.725 | 0.644 | loop_model, estimate with the tuning path |
| phase_noise, stretch (dBc/Hz) | at most −110 | −104.3 | | | loop_model, estimate, unmet |
| reference_spur (dBc) | at most −40 | | −60.3 | | ref_spur, extracted core |
| static_phase_error_corners (ps) | at most 60 | 7.13 | 11.56 | 4.23 | phase_offset, schematic |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.48 to 19.91 | | | phase_offset, schematic |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two-run form, extracted core |
| lock_settling_run | locked | 1 | 1 | 1 | loop_tran settling run, oscillator and divider fitted to the extracted core |
| lock_transistor_count | 32 in ten cycles | 1 | 1 | 1 | loop_tran transistor runs, extracted core |
| lock_transistor_correction | charge within ±30 % of Icp·e | 1 | 1 | 1 | loop_tran transistor runs, extracted core |
| model_agreement (%) | at most 20 | 0.88 | 2.13 | 0.03 | loop_tran settling run against the model |
| model_peak_error, own row (%) | at most 20 | 0.40 | 0.09 | 1.91 | loop_tran settling run against the model |
| preset_ready, own row (µs of margin) | at least 0 | 1.054 | 0.988 | 1.106 | loop_model, schematic |
| power (mW) | at most 35.0 | 29.1 | | | loop_tran transistor runs, /1 mode, extracted core |
| output_swing (mVppd) | at least 400 | 728 | 484 | 802 | out_modes, extracted core |
| output_duty (%) | at most 5 | 1.86 | 50 | 0.94 | out_modes, extracted core, unmet at slow |
| output_runts | 0 | 3 | 76 | 1 | out_modes, extracted core, unmet at every corner |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0, 17 | | | logic_sim, RTL around the model's test cases |
| logic_reset (unknown output bits) | 0 | 0 | | | logic_reset, Icarus |

The logic_flow rows are not part of that run. `signoff sim signoff/enklo.toml logic_flow` on the
commit that adds flow/ gave 0 route violations (logic_route, met), -0.825 ns of setup at the
slow Liberty (logic_setup, unmet), 0.094 ns of hold at the fast one (logic_hold, met) and 5.88 mW
in lock (logic_power, unmet), with the 5 % derate on both slacks, as the note on the logic
through the kit's stock flow records.

The least phase margin is 56.88° at slow (model), 1.9° over the row and less than the 3° of design
margin in the note on the loop margin. It falls at 192.32 MHz on code 2 near vpre_hi, where slow's local gain is 0.87 to 0.99 of the
secant while trim's table, which serves every corner, holds about 0.81, so the crossover lands at
4.2 MHz. The band rows keep 0.9 % at fast (6090 against 6144 MHz) and 1.0 % at slow (6463 against
6400 MHz), and the least overlap is 23.1 % of a step at slow. Both margins are about half of the
schematic design's, and signoff/pending lists them as design gaps. The four planted faults (a
search in the wrong direction in the logic, a wrong replica bit and a double-width input diode in
the pump, and open drains in the drawn bank) were each caught.

### The drawn core

The third cut of layout/vco_core.tcl draws the plain-device core with the gate-lag resistors R12
and R13, R14 and R15 from the secondary to vss, the fixed capacitors C20 and C21, and every pair's
gate row strapped on Metal3 with a tap every fourth finger (the note on the oscillator core's
layout, which also gives the gate resistance worked by hand). It is DRC-clean in the kit's deck,
matches its schematic in LVS, covers 21269 µm² and carries 982 fF of wiring. vco_core's schematic
no longer has estimated wire loads.

Magic writes 447 fingers. `make extract` writes them as 33 transistors, each finger group once with
m and the mean junction areas, which gives the same waveforms (6965.792 against 6965.797 MHz in a
scratch free-running run of the second cut's extraction, in the note on the oscillator on its
extracted core) for an eighth to a twelfth of the CPU. Merging fingers into one device with ng
would lose about a third of the gate capacitance in the kit's model. On the extracted block the
bands moved 0.9 to 2.7 % up from the schematic with estimated loads and the mid-band gain by −9.8
to +10.5 %, which took the fast corner's lowest band over its row. The bank bits were widened, bit 0 a
little more than the others to even out the steps, and C20 and C21 enlarged (the note on the
oscillator on its extracted core). Trim's gain-ratio table was regenerated from the extracted
block's settled tables.

With the hand gate resistance in series with each gate row of MP3, MP4, MN3 and MN4, vco_secondary
at fast read 0.0042 against 0.0179 without it (one `signoff sim` run on a scratch copy of the
extracted netlist of 762a91e, before the re-centring), so the kick still decays.

More figures of the same run, all on the extracted core, for the record:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| oscillator gain mid-band (MHz/V) | −230.8 | −194.9 | −352.2 | vco_bands |
| local gain over the window's secant | 0.69 to 1.34 | 0.74 to 1.16 | 0.55 to 1.63 | vco_bands |
| gain A at the window ends | 1.65 to 1.74 | 1.73 to 1.80 | 1.61 to 1.68 | vco_bands |
| secondary's phase at the window ends (°) | −13.4 to −9.1 | −9.1 to −5.5 | −19.8 to −13.1 | vco_bands |
| oscillator core and tuning current (mA) | 6.41 | 5.33 | 7.61 | vco_bands |
| least tank swing (mVppd) | 1053 | 948 | 1041 | vco_bands |
| secondary's held common mode over its running level | 1.14 to 1.25 | 1.14 to 1.21 | 1.14 to 1.22 | secondary |
| UP and DN overlap (ps) | 354 | 503 | 253 | phase_offset |
| filter R1, C1, C2 with the vc load, fitted | 30.1 kΩ, 7.83 pF, 0.386 pF | 33.8 kΩ, 8.61 pF, 0.405 pF | 26.8 kΩ, 7.05 pF, 0.370 pF | loop_model |
| feedback divider delay, PFD and pump delay (ps) | 645, 509 | 887, 722 | 478, 366 | loop_model |
| tuning lag, fast and slow time constants (ns) | 1.10, 1.89 | 0.99, 2.34 | 1.22, 1.52 | loop_model |
| code, pump code, vc at lock (V) | 2, 19, 0.663 | 1, 22, 0.594 | 4, 12, 0.626 | loop_tran |
| first phase error, settling to 2 %, transistors and model (µs) | 184 ps, 0.760, 0.767 | 187 ps, 0.833, 0.815 | 181 ps, 0.518, 0.518 | loop_tran settling run |
| charge into the filter over Icp·e, late and early runs | 0.87 to 1.03, 0.83 to 0.97 | 0.92 to 1.12, 0.83 to 1.03 | 0.83 to 0.95, 0.86 to 0.99 | loop_tran transistor runs |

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

The whole `.ci/run` took 1999 s (33.3 minutes) on 8 cores, and its processes summed 189.1 minutes
of CPU (188 min 13 s user and 51 s system, as `times` printed it). That is over the 150 minutes
that a 2-core machine needs (LR-29), and signoff/pending lists it with its attempts. loop_tran took
1151, 1493 and 1047 s of CPU at tt, slow and fast, loop_model 994, 1453 and 965 s, secondary 378,
372 and 378 s and vco_bands 158, 157 and 157 s. The pump fault's rerun of loop_model took 180, 127
and 237 s, because it reused every finished run whose circuit the fault does not touch (the note
on CI CPU with the extracted core). A second clean-clone run, of 4f9dc62, which changes only
documents and the open items, gave every figure the same and summed 201.4 minutes in 2194 s. A third, of
c4ca703 (renames and documents), gave the same figures again and summed 219.1 minutes in 2346 s,
so the CPU of one run varies by up to 16 % on this machine. By the ratio of the earlier 2-core run,
these runs would take about 115 to 133 minutes on two cores, which may exceed CI's 120 minutes
there (no 2-core run was made).

![vco_core as drawn, third cut](doc/vco_core_layout.png)

![Tuning curves at the typical corner](doc/tuning_tt.png)

![Lock from a phase error at the typical corner](doc/lock_tt.png)

![Phase noise by source at the typical corner, an estimate](doc/phase_noise_tt.png)

doc/layout.py draws the layout from the GDS built on d733e42. The three plots are drawn by
doc/plot.py from the CI run of ad442cd: the tuning curves at tt from vco_bands, the settling run
at tt from loop_tran, and the phase noise by source, the tuning path among them, from loop_model's
noise table at tt. The phase noise plot is an estimate: block noise from `.noise` and the impulse
sensitivity function of the extracted core, carried through the fitted model.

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
/opt/orfs/flow) besides the tools above. The benches keep every finished ngspice run under
build/ngspice and reuse it for a deck whose circuit is the same, so a second run of a bench in the
same build takes seconds. Remove that folder to run everything again.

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
