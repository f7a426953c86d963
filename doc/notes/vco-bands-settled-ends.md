# vco_bands from settled band ends

vco_bands read every point of its tuning table in a window from 0.55 to 1.35 ns after the
operating point. On the schematic core that window read 0.1 to 0.3 % above the settled frequency,
and the open items carried it as a known gap of the bench. On the extracted core the error is much
larger, and it had been carried into the band rows.

## What we saw

The clean-clone CI run of c4ca703 measured the same circuit twice at every corner: vco_bands in its
short window, and loop_model's table from settled points (each run started at the tank's settled
common mode and fitted to its end, within 0.02 % of a 20 ns hold). The decks hold the same loads.
vco_bands read higher at every point of every measured code:

| corner | vco_bands over loop_model's settled table |
|---|---|
| tt | +0.73 to +1.08 % |
| slow | +0.37 to +0.54 % |
| fast | +1.06 to +1.52 % |

A hand run of vco_bands' own deck at fast, code 4 and vc_max, for 9 ns from its operating point
read 6299.9 MHz in the bench's window, then 6272.5, 6240.1, 6225.6 and 6219.3 MHz in the windows
1 to 3, 3 to 5, 5 to 7 and 7 to 9 ns, against 6225.8 MHz in loop_model's table.

So the band rows were read up to 1.5 % high, more than their margin. The highest band end at slow
was 6463.1 MHz in the bench and 6433.3 MHz settled, which leaves 0.5 % over the 6400 MHz that
band_high_end asks for, not 1.0 %.

## Cause

The start-up from the operating point kicks the tank's common mode, and the secondary's gates
and the tail recover over 15 to 20 ns (note on the oscillator table from settled holds). The
extracted core's gate straps and wiring make the kick larger and the recovery slower than on the
schematic.

## Fix

vco_bands now runs the same guard hold as loop_model (code 3 at mid-window, 20 ns from the
operating point) for the settled common mode, and then every code's two window ends as loop_model's
table points (`loop_blocks.point_run`): 9 ns from that common mode, fitted freely from 1 ns, and
22 ns where the fit still moves. The band rows (f_low_mhz, f_high_mhz, overlap_min_pct) come from
these 16 points. The seven-point sweep stays for the shape figures (gain over secant, gain A,
secondary's phase, swing and current), now started at the settled common mode, and the bench
prints how far its window ends read above the settled ones (short_over_settled_min_pct and
short_over_settled_max_pct).

`signoff sim` runs of vco_bands on the core of 7fde9cd with the fix:

| corner | band (MHz) | least overlap (% of step) | short window over settled (%) | vco_bands CPU (s) |
|---|---|---|---|---|
| tt | 5875.4 to 6560.7 | 76.0 | +0.12 to +0.36 | 570 |
| slow | 5761.7 to 6433.3 | 30.4 | −0.03 to +0.10 | 1081 |
| fast | 6015.0 to 6774.0 | 177.1 | +0.12 to +0.64 | 420 |

The settled ends agree with loop_model's table of c4ca703 where both have the point (6433.3 MHz at
slow, code 0 at vc_min, 6015.0 MHz at fast, code 7 at vc_max). The overlap reads higher than
before, since the short window read the vc_max end of each code further off than the vc_min end of
the next. The bench costs two to seven times its old 157 s a corner, most of it at slow, where the
points near vc_max need the 22 ns run. The bands were then re-centred on these figures (note on
the band margin on settled ends).
