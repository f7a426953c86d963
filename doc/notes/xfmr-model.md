# Transformer model

The coil is not drawn, because the kit has no inductor model. `spice/xfmr.spice` holds it as two
coupled pi models: series L and R for each winding, and at each terminal an oxide capacitor in
series with a substrate resistor. The substrate resistors return to the `vss` port, so the
subcircuit is now `xfmr p n sp sn vss k=0.6`. Every instance passes its ground there (`spice/vco.spice`
and the secondary testbench).

| winding | L | series R | oxide C, substrate R per terminal |
|---|---|---|---|
| primary (p, n) | 0.69 nH | 1.1 Ω + 1.1 Ω | 25 fF, 400 Ω |
| secondary (sp, sn) | 4.0 nH | 5.0 Ω + 5.0 Ω | 20 fF, 1500 Ω |

## Quality factor

The first model had 1.8 Ω and 0.1 Ω on the primary. Its Q at 6.4 GHz was 13.5 alone, above the 10
to 12 of the specification, and came down to 11.7 only with the secondary's loss coupled in. We
raised the primary to 2.2 Ω, split evenly, and split the secondary's 10 Ω evenly as well.

Each figure comes from a small AC run of the subcircuit alone at the typical corner. An AC current
source drives the two terminals of one winding, the other winding is left open, `vss` is ground,
and Q is Im(Z)/Re(Z) of the differential impedance at 6.4 GHz. "Alone" is k = 1e-6 and "coupled" is
k = 0.6.

| winding | L at 6.4 GHz | Q alone | Q coupled | old model, alone and coupled |
|---|---|---|---|---|
| primary | 0.70 nH | 11.7 | 10.4 | 13.5, 11.7 |
| secondary | 4.09 nH | 10.4 | 10.2 | 10.4, 10.2 |

The lower primary Q costs tank swing. At the slow corner the smallest swing in vco_bands is now
538 mVppd, against 563 mVppd in the first core (see the note on the tuning linearity).

## Gain A

vco_bands now prints the gain A, the secondary's differential swing over the primary's, at both
ends of the control window (`gain_a_vc_min_*`, `gain_a_vc_max_*`, minimum and maximum over the
codes). It is the peak-to-peak ratio of the two differential waveforms over the measurement window.
The passive value k·√(L2/L1) is 1.44. The
measured A stays above it at every code, vc and corner (1.64 to 1.99, see the note on the tuning
linearity), so the secondary adds to the inductance that the primary sees and does not load it.
Note that A as a swing ratio changes by only about 1 % over the window at tt and fast, while the
frequency moves by about 2 %. The phase between the two windings probably carries part of the
tuning. The bench does not measure it.
