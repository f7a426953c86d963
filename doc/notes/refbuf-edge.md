# refbuf edge at the slow corner

## What we saw

The first refbuf had 1 um n and 2 um p in its first stage and 3 um n and 6 um p in its second. Its
output edge at the PFD was 54 ps (10 to 90 %) slow and hot, close to the 60 ps allowed. Widening
only the second stage, to 4 um and 8 um, made it worse (57 ps).

## Why

The output edge follows the edge on the middle node. The wider second stage loaded the small first
stage, so the middle node slowed by more than the output stage gained.

## Fix

The first stage was doubled to 2 um and 4 um, with the second at 4 um and 8 um. The edge is now
40 ps slow and hot. The first stage's gates add about 10 fF to the input, a time constant of about
0.5 ps with the 50 Ohm source.

Figures from hand runs of a PFD testbench that was not kept in the project, on the schematic, at tt
unless a corner is named.
