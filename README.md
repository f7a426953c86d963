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

The loop is designed from the measured oscillator gain (72 to 562 MHz/V in magnitude over the
measured codes, vc and corners), not from the plan's 510 MHz/V. The filter is R1 = 30 kΩ, C1 = 7.8 pF
and 50 fF of C2 drawn (0.34 to 0.38 pF with the load on vc), and trim holds the pump code times the
gain at the lock point (the secant over the window, scaled for where the lock point lies in it by a
table generated from the settled tuning tables of the three corners) at the value in the TRIM
register, whose reset value of 400 puts the crossover near 3.7 MHz with pump codes 11 to 23 in use
(6.1 µA a code at typical). The phase margin counts every delay of the loop: the divider, the PFD
and pump up to the half-value of the current, and the tuning input's lag.

## Results

All figures below come from one run of `.ci/run` of commit 614497b on a clean clone, with an empty
HOME, CI=true and a copy of the lock beside it. It ended SIGNOFF OPEN for both configurations:
26 of 32 rows met in enklo, and every miss is on the list of open items. Every analog figure comes
from the schematics with the kit's junction areas and estimated wire loads, since the drawn
oscillator core is not yet put back into the PLL's benches. The loop rows come from the model
fitted at each corner to that run's own block simulations, and the jitter and phase noise are
estimates from block noise through the model. Slow is ss, 1.14 V, 125 °C with worst-case passives,
and fast is ff, 1.26 V, −40 °C with best-case passives.

| row | limit | tt | slow | fast | run, source |
|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5915.3 | 5794.3 | 6045.2 | vco_bands, schematic |
| band_high_end (MHz) | at least 6400 | 6631.9 | 6517.4 | 6805.9 | vco_bands, schematic |
| band_overlap (% of step) | at least 20 | 53.4 | 32.0 | 119.2 | vco_bands, schematic |
| secondary_stable (envelope ratio) | at most 0.5 | 0.0040 | 0.0003 | 0.0078 | secondary, schematic |
| upper_mode, own row (dB) | at most −40 | −93.0 | −97.1 | −86.8 | secondary, schematic |
| bandwidth_low (MHz) | at least 3 | 3.620 | 3.345 | 3.647 | loop_model, model |
| bandwidth_high (MHz) | at most 5 | 4.155 | 3.829 | 4.145 | loop_model, model |
| phase_margin (°) | at least 55 | 60.63 | 59.49 | 61.64 | loop_model, model |
| lock_time (µs) | at most 20 | 16.18 | 16.28 | 16.04 | loop_model, logic RTL around the model |
| jitter (ps rms) | at most 1.5 | 0.663 | 0.780 | 0.626 | loop_model, estimate with the tuning path |
| phase_noise, stretch (dBc/Hz) | at most −110 | −102.4 | | | loop_model, estimate, unmet |
| reference_spur (dBc) | at most −40 | | −60.7 | | ref_spur, schematic |
| static_phase_error_corners (ps) | at most 60 | 7.13 | 11.56 | 4.23 | phase_offset, schematic |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.48 to 19.91 | | | phase_offset, schematic |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two-run form |
| lock_settling_run | locked | 1 | 1 | 1 | loop_tran settling run, fitted oscillator and divider |
| lock_transistor_count | 32 in ten cycles | 1 | 1 | 1 | loop_tran transistor runs |
| lock_transistor_correction | charge within ±30 % of Icp·e | 1 | 1 | 1 | loop_tran transistor runs |
| model_agreement (%) | at most 20 | 1.16 | 1.53 | 1.47 | loop_tran settling run against the model |
| model_peak_error, own row (%) | at most 20 | 0.97 | 0.27 | 0.91 | loop_tran settling run against the model |
| preset_ready, own row (µs of margin) | at least 0 | 1.054 | 0.988 | 1.106 | loop_model, schematic |
| power (mW) | at most 35.0 | 29.0 | | | loop_tran transistor runs, /1 mode |
| output_swing (mVppd) | at least 400 | 722 | 479 | 801 | out_modes, schematic |
| output_duty (%) | at most 5 | 1.83 | 50 | 0.86 | out_modes, schematic, unmet at slow |
| output_runts | 0 | 3 | 64 | 1 | out_modes, schematic, unmet at every corner |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0, 17 | | | logic_sim, RTL around the model's test cases |
| logic_reset (unknown output bits) | 0 | 0 | | | logic_reset, Icarus |

The least phase margin is 59.49° at slow (model), with the crossover at 3.35 to 3.83 MHz there.
Every band row keeps at least 1 % to spare: the lowest band reaches 6045 MHz at fast (1.6 % under
6144) and the highest 6517 MHz at slow (1.8 % over 6400), and the least overlap is 32 % of a step
at slow. The two planted faults (a search in the wrong direction in the logic, and a wrong replica
bit in the pump) were each caught by their rows.

### The oscillator on plain devices

The kit's RF device form counts gate and body resistance once per instance while the extraction
writes every finger as its own instance, so the old schematic did not predict its layout. Moved to
the plain lv devices with the second cut's extracted wire loads, the old core reproduced the
extracted block at tt (band up 6 to 7 %, gain halved, coupled kick 2.0 against 1.7 extracted; the
note on the device form). vco_core, div_cml2 and cml2cmos now use plain devices, and the core was
redesigned on them (the note on the secondary damped by design):

- A drawn rppd of about 75 Ω in series with each transconductor gate makes the secondary lag the
  primary. vco_bands prints the phase at the window ends: 7.9 to 11.5° of lag at tt, 4.8 to 8.2°
  at slow and 11.5 to 16.8° at fast, with A from 1.67 to 1.92.
- 1 kΩ from sp and sn to vss gives the secondary a loss of its own and keeps the pair's common mode
  down, so the core holds its swing at slow up to vc = vdd (upper_mode is now measured there).
- The V to I runs at twice the current and R3 and R4 are halved, so the tuning lag fell from
  3.6 to 5.6 ns to 1.7 to 2.1 ns and costs 2.6 to 3.8° of margin instead of 5.4 to 8°.
- The bank is 0.825 of its old size, with a fixed cap_cmim on each side of the tank.

The coupled kick decays to 0.0003 to 0.0078 at every corner, and with the secondary pair 20 % wider
it still decays at fast (0.246, a run on a scratch copy of the netlist). The gain did not halve, so
the pump's range and the filter stand. Against the RF-form core (CI run of 2bd2318), the jitter
estimate fell from 0.99, 1.40 and 0.67 ps to 0.66, 0.78 and 0.63 ps at tt, slow and fast, mostly
because the tuning path's noise fell (0.86, 1.19 and 0.56 ps to 0.50, 0.56 and 0.49 ps). The phase
noise estimate at 1 MHz moved from −101.0 to −102.4 dBc/Hz at tt. Trim's gain-ratio table was
regenerated from the new settled tables (the note on the loop on the plain-device core).

More figures of the same run, for the record:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| oscillator gain mid-band (MHz/V) | −253.7 | −231.5 | −340.5 | vco_bands |
| local gain over the window's secant | 0.66 to 1.18 | 0.69 to 1.15 | 0.56 to 1.36 | vco_bands |
| gain A at the window ends | 1.71 to 1.83 | 1.76 to 1.92 | 1.67 to 1.76 | vco_bands |
| secondary's phase at the window ends (°) | −11.5 to −7.9 | −8.2 to −4.8 | −16.8 to −11.5 | vco_bands |
| oscillator core and tuning current (mA) | 6.12 | 5.10 | 7.29 | vco_bands |
| least tank swing (mVppd) | 914 | 744 | 899 | vco_bands |
| UP and DN overlap (ps) | 354 | 503 | 253 | phase_offset |
| filter R1, C1, C2 with the vc load, fitted | 30.1 kΩ, 7.83 pF, 0.361 pF | 33.8 kΩ, 8.61 pF, 0.379 pF | 26.8 kΩ, 7.05 pF, 0.345 pF | loop_model |
| feedback divider delay, PFD and pump delay (ps) | 645, 509 | 887, 722 | 477, 366 | loop_model |
| tuning lag, fast and slow time constants (ns) | 1.10, 1.89 | 1.22, 2.10 | 0.88, 1.69 | loop_model |
| code, pump code, vc at lock (V) | 2, 18, 0.701 | 2, 16, 0.381 | 4, 11, 0.536 | loop_tran |
| first phase error, settling to 2 %, transistors and model (µs) | 185 ps, 0.696, 0.704 | 186 ps, 0.901, 0.887 | 181 ps, 0.544, 0.552 | loop_tran settling run |
| charge into the filter over Icp·e, late and early runs | 0.85 to 1.00, 0.80 to 0.94 | 0.85 to 1.04, 0.88 to 1.11 | 0.88 to 1.01, 0.86 to 1.00 | loop_tran transistor runs |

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

The whole `.ci/run` took 1431 s (23.9 minutes) on 8 cores, and its processes summed 146.8 minutes
of CPU (146 min 14 s user and 33 s system, as `times` printed it), under the 150 minutes that a
2-core machine needs (LR-29; it was 219 minutes in the run of 4b67ce4). loop_tran took 916, 1129
and 913 s of CPU at tt, slow and fast, loop_model 714, 885 and 648 s, secondary 307, 298 and 305 s
and vco_bands 128, 126 and 130 s. The plain devices make every oscillator run about 30 % cheaper,
and the trims in the note on CI CPU removed work that no figure reads. This run was made on a
quiet machine: the same benches ran 10 to 25 % slower in CPU on the loaded machine of the
design work, so the margin under 150 minutes is thin.

The drawn core (signoff/vco_core.toml) is in its third cut, redrawn to the plain-device schematic.
It is DRC-clean and matches the schematic, with 21269 µm² of area and 980 fF of wiring (`signoff
run --only drc,lvs,pex` on 93f85f2 of branch layout-redraw). secondary_alone stays open until
vco_secondary runs on it (2.20, 1.74 and 2.46 at tt, slow and fast on the second cut in the CI run
of 614497b). doc/layout.py draws its picture from the built GDS.

![vco_core as drawn, third cut](doc/vco_core_layout.png)

![Tuning curves at the typical corner](doc/tuning_tt.png)

![Lock from a phase error at the typical corner](doc/lock_tt.png)

![Phase noise by source at the typical corner, an estimate](doc/phase_noise_tt.png)

The three plots are drawn by doc/plot.py from the CI run of 614497b: the tuning curves at tt from
vco_bands, the settling run at tt from loop_tran, and the phase noise by source, the tuning path
among them, from loop_model's noise table at tt. The phase noise plot is an estimate: block noise
from `.noise` and the impulse sensitivity function of the schematic, carried through the fitted
model.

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
