# Band margin on settled ends

With vco_bands reading settled band ends (note on vco_bands from settled band ends), the extracted
core of 7fde9cd covered 5761.7 to 6433.3 MHz at slow and 6015.0 to 6774.0 MHz at fast. The highest
end at slow kept 0.5 % over band_high_end's 6400 MHz, and the lowest end at fast 2.1 % under
band_low_end's 6144 MHz. The least overlap was 30.4 % of a step at slow, against at least 20.

## Attempt 1: fixed capacitance re-centred

The bank stays as it is. C20 and C21 move the whole cover, the slow end by about 1.25 % and the
fast end by about 1.0 % for each micrometre of side (the re-centring table in the note on the
oscillator on its extracted core). Equal margins at both ends then need 0.7 µm less, so C20 and C21
went from 13.0 to 12.3 µm in the schematic and in layout/vco_core.tcl. The drawn core passed
signoff/vco_core.toml again (DRC, LVS, pex, secondary_alone and the layout fault).

`signoff sim` runs of vco_bands on the tree of f3ea885 (extracted core):

| corner | band (MHz) | margin of the binding end | least overlap (% of step) |
|---|---|---|---|
| slow | 5800.7 to 6488.3 | 1.38 % over 6400 MHz | 31.5 |
| fast | 6052.6 to 6830.5 | 1.49 % under 6144 MHz | 178.6 |

Both ends now keep about 1.4 %, and the overlap at slow keeps 11.5 points. The MIM corner of the
fixed capacitors (±10 %) is inside these corners, so the margin is what is left after it. We
judge this enough and take band_margin off the open items. The CI run's figures are in the README.
