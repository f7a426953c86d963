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

FIGURES_TABLE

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
