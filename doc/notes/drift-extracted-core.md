# Extracted core drifts out of the window over temperature

## What we saw

`make drift` on 7fde9cd with the extracted vco_core in corners/drift.toml fitted the loop at
tt_cold, tt_hot and tt, and benches/drift.py on the two ends printed drift_met = 0. Each code moves
−0.46 to −0.66 % from −40 to 125 °C, against −0.05 to −0.19 % on the schematic of the RF-form core
in the earlier record, and more than the 0.4 % of drift that SR-1 in the design review allows after the
search error.

One of the four crossed runs misses. Calibrated at 125 °C for 200 MHz, the search takes code 0 at
vc = 0.764 V. Run at −40 °C with that code and trim the loop locks, but at vc = 0.866 V, 16 mV
above vc_max. The other three crossed runs and every run against the tt fit keep vc inside the
window.

With fast devices at 1.26 V (`make drift_process`, fits at fast and ff_hot) each code moves −1.34
to −1.61 % over the same range, and all four crossed runs end outside the window, 15 to 198 mV
beyond its edges. The pair of slow devices was not run, since the fit at ss_cold is refused (note on
the extracted core's swing at slow and cold).

## Schematic against extracted

We ran the fit's own tuning decks of codes 0 and 7 at vpre_mid (0.576 V) outside signoff, at
tt_cold and tt_hot, with vco_core swapped for its schematic and, in a third run of code 0, for the
extracted netlist without its wiring capacitors. The frequency is the mean over 6 to 9 ns, so it
differs slightly from the fit's settled figure.

| netlist | code | −40 °C (MHz) | 125 °C (MHz) | change |
|---|---|---|---|---|
| extracted | 0 | 6489.9 | 6438.1 | −0.80 % |
| extracted | 7 | 5942.0 | 5908.0 | −0.57 % |
| extracted without wiring capacitors | 0 | 6855.3 | 6793.5 | −0.90 % |
| schematic | 0 | 6590.5 | 6598.9 | +0.13 % |
| schematic | 7 | 5955.2 | 5964.8 | +0.16 % |

The schematic of the present core drifts as little as the RF-form core did, and with the other
sign. Taking the wiring capacitors out of the extraction does not remove the drift, so it comes with
the devices as extracted. These differ from the schematic's in pre_layout=0, their junction areas
and perimeters, and their split into fingers.

## Cause

Not found. The lead is the kit's model with pre_layout=0 or the extracted junctions, and a run of
the schematic with pre_layout=0 on its transistors would tell the two apart. It was not made here.

## Not fixed

No circuit was changed in this run. SR-1 stays open at typical and fast devices, and the record and
the open items carry the miss. A design that keeps the hot calibration inside the window when cold
needs either a lower drift or a search that leaves more room at the top of the window, and both need
make drift again on the extracted core.
