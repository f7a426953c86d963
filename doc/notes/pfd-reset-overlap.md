# PFD overlap set by the flip-flop's reset path

## What we saw

The first PFD reset both sg13g2_dfrbp_1 flip-flops from NAND(UP, DN) gated with en through an
and2, and took up and dn from Q through two inverters. With no delay cell at all the UP and DN
overlap was 0.49 ns at tt and 0.68 ns at the slow corner, above the 0.55 ns allowed. Replacing the
nand2 and and2 with a single a21oi (reset = not(Q_up and Q_dn or not en)) took only 8 ps off.

## Why

Most of the overlap is the flip-flop's own RESET_B to Q path. While CLK is high, RESET_B pulls the
master node up, which discharges the slave through the clock pass gate and then two inverters to
Q. That is five stages of minimum-width devices, about 0.35 ns at tt and 0.5 ns slow and hot, and
no gate in front of RESET_B can shorten it.

## Fix

The outputs no longer wait for Q to fall. Each side takes nand2(Q, gate), where gate is the reset
delayed by a dlygate4sd2_1 and a buf_1, so an output falls one delay after the reset is asserted
while the flip-flops still clear on the undelayed reset. The delay sets the overlap, chosen so the
fast corner stays above 0.25 ns:

| corner | overlap (ns) |
|---|---|
| fast | 0.263 |
| tt | 0.361 |
| slow | 0.502 |

The gate rises again one delay after the first Q falls, when the other Q has long fallen too, so
no second pulse can appear.

Figures from hand runs of a PFD testbench that was not kept in the project, on the schematic, at tt
unless a corner is named.
