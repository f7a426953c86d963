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

This is the first cut: every analog block is transistors on the kit, sized by hand calculation
and one bench. The calibration logic, the loop model, the vco_core layout and the other parts
listed in `signoff/pending` come next.

## Results

All figures below come from one `signoff run signoff/enklo.toml` of commit 3709374 on a clean
clone (the run that `.ci/run` makes), on the schematics with the kit's junction areas and estimated
wire loads. No block is drawn yet, so nothing is extracted. The loop model does not exist yet, so no
figure comes from a model. Slow is ss, 1.14 V, 125 °C with worst-case passives, and fast is ff,
1.26 V, −40 °C with best-case passives.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5867 | 5788 | 5867 | vco_bands |
| band_high_end (MHz) | at least 6400 | 6747 | 6747 | 6696 | vco_bands |
| band_overlap (% of step) | at least 20 | 27.4 | 27.4 | 70.6 | vco_bands |
| secondary_stable (envelope ratio) | at most 0.5 | 0.096 | 0.107 | 0.371 | secondary |
| static_phase_error_corners (ps) | at most 60 | 4.3 | 8.5 | 3.0 | phase_offset |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.4 to 15.4 | | | phase_offset |
| reference_spur (dBc) | at most −40 | | −64.6 | | ref_spur |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two runs below |
| power (mW) | at most 35.0 | 24.3 | | | loop_tran, ten transistor cycles |
| output_swing (mVppd) | at least 400 | 584 | 386 | 716 | out_modes, unmet at slow |
| output_duty (%) | at most 5 | 3.9 | 50 | 2.7 | out_modes, unmet at slow |
| output_runts | 0 | 2 | 70 | 4 | out_modes, unmet |

The bandwidth, phase margin, lock time, jitter and model agreement rows of the loop model, and every
row of the logic, are not built yet and stand in `signoff/pending`, with the output rows. Note that
vco_bands measures each point in a short window after start-up, while the bias of the tank is still
settling, so its frequencies read 0.1 to 0.3 % high and its gains about 8 % low (see the note on
the oscillator testbenches). loop_tran measures its own gain after 20 ns, when the drift is over.
The power row is read over the ten transistor cycles, at the lock code and control voltage.

More figures of the same run, for the record:

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| oscillator gain mid-band (MHz/V) | −281 | −319 | −319 | vco_bands |
| gain range over codes and vc (MHz/V) | 161 to 356 | 148 to 401 | 204 to 388 | vco_bands |
| local gain over the window's secant | 0.77 to 1.15 | 0.64 to 1.17 | 0.79 to 1.14 | vco_bands |
| oscillator core and tuning current (mA) | 5.15 | 4.24 | 6.06 | vco_bands |
| UP and DN overlap (ps) | 359 | 509 | 257 | phase_offset |
| lock code and pump trim code | 3, 31 | 3, 31 | 3, 31 | loop_tran |
| oscillator gain at the lock point (MHz/V) | −301 | −323 | −346 | loop_tran |
| pump sink and source current at the trim code (µA) | 193.0, 193.1 | 158.6, 158.7 | 232.8, 232.9 | loop_tran |
| first phase error, settling time to 2 % (µs) | 153 ps, 0.42 | 156 ps, 0.47 | 147 ps, 0.33 | loop_tran settling run |
| locked offset, spread, vc drift over 30 cycles | −0.32 ps, 0.08 ps, 0.16 mV | 1.73 ps, 0.21 ps, 0.13 mV | 1.26 ps, 0.06 ps, 0.10 mV | loop_tran settling run |
| tank cycles per feedback period | 32 to 32 | 32 to 32 | 32 to 32 | loop_tran transistor run |
| phase error over the ten cycles (ps) | 50.0 to 34.0 | 50.0 to 36.8 | 50.0 to 12.0 | loop_tran transistor run |

The closed loop is judged in two runs at every corner, because a whole transistor run from the
phase error to the lock criterion would take about 77 minutes at the typical corner on one thread
(loop_tran's own estimate from the speed of its transistor run, 61 at slow and 92 at fast), against
20 minutes planned. The settling run has every block but the oscillator and the divider as transistors, with those two
fitted at the corner from loop_tran's own oscillator runs. It starts with a phase error of about
150 ps at the PFD pins and must meet the lock criterion. The transistor run has every block as
transistors for ten reference cycles from the lock code and control voltage, with the feedback edge
50 ps late, and must show 32 tank cycles in every feedback period and a pump correction of the
right sign in every cycle. The note on the closed loop's run time has the details.

The whole `.ci/run` took 44 minutes on 8 cores, and loop_tran 29 to 36 minutes of CPU a corner
(tt 1739 s, slow 1432 s, fast 2165 s), of which the ten transistor cycles took 630, 457 and 877 s.

![Tuning curves at the typical corner](doc/tuning_tt.png)

![Lock from a phase error at the typical corner](doc/lock_tt.png)

## Ports that differ from the plan

- lpf takes the three presets (vpre_lo, vpre_mid, vpre_hi) with one-hot selects (pre_lo, pre_mid,
  pre_hi) in place of one vpre and pre_en, so the trim can move vc between presets without another
  analog mux.
- outmux takes one enable per clock input (en1, en2, en4, all low parks it) in place of sel[1:0],
  so each step of a mode change moves one bit (SR-3 in the design review).
- The PLL's top level (spice/pll.spice) has loop_en for the PFD, while the pump's enable follows the
  PLL enable. The pump's replica loop needs tens of nanoseconds to start, and the PFD closes the
  loop only once it has.

## Set-up and commands

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with the
packages of `requirements.txt`, and `signoff`, the project's sign-off tool. `signoff run` ends
with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`.

On a fresh machine, this netlists the cells and runs the whole loop at the typical corner:

```
python3 -m pip install -r requirements.txt && make loop
```

This netlists the cells and passes the unit tests:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does both set-ups, runs `make test`, prints the open items and runs
`signoff run signoff/enklo.toml` on every corner.

## Layout of the repository

| folder | content |
|---|---|
| xschem/ | leaf cells and their symbols, sizes explained beside the devices |
| spice/ | levels above the leaves, the transformer model, behavioural views for development |
| benches/ | bench scripts that print figures, the measurement module, development decks |
| tests/ | unit tests of the measurements, their inputs in tests/cases/ |
| signoff/ | the locked rows, the configuration and the open items |
| doc/ | design review, design notes and failure notes, plots and their generator |
