# Flow: setup at the slow corner

## What we see

Setup misses at the slow corner (ss, 1.08 V, 125 C) on trim's single-cycle datapath, by
0.825 ns in the sign-off run with the 5 % derate. The failing paths are the 46-bit
compare and subtract of the restoring divide and the add of the shift-add multiplier, both into
accumulator, and the same add into divisor and product. The fast corner has 1.835 ns to
spare. The kit's slow Liberty is at 1.08 V, below the specification's slow corner of 1.14 V, so
the figure is pessimistic against the specification, by an amount we have not measured.

Each of these paths updates a register from itself every ref_clk cycle, so no exception applies
to them. They need a shallower adder and comparator than synthesis gives: ABC maps the 46-bit
compare into about twenty levels, against the eight or so of a prefix adder, and repair_timing
can size and clone but does not restructure logic.

## Attempts

| attempt | run | worst setup at slow |
|---|---|---|
| 1: ABC speed script, proven multicycle paths in the SDC, repair without the derate | flow run 2, routed | -1.06 ns |
| 2: arithmetic kept as wrapped operators (SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL) | to the clock tree | -1.39 ns |
| 3: ABC speed script with a 3 ns synthesis target | to the clock tree | -0.91 ns, same netlist as at 5 ns |
| 4: ABC area script, the derate in the SDC, setup repair without buffering | flow run 3, routed | -0.775 ns |

- Attempt 2 met the accumulator paths, since the swapped prefix adders are fast, but mapped
  trim's constant products as generic multipliers, so the paths from the counts grew past
  10 ns. The hierarchical database also lost the multicycle paths: OpenSTA matched the cells
  but no longer applied the exceptions from them. The flow warns that it is not for production,
  and we dropped it.
- Attempt 3 changed nothing, since ABC's delay target only drives its final buffering and sizing.
- Attempt 4 is the flow as committed. The area script's netlist is 13 % smaller and its
  comparators shallower before repair. The sign-off run of the same flow, with smaller clock
  buffers, gave -0.825 ns.

## What would close it

A datapath change in trim, such as a registered compare ahead of the subtract or two cycles for
each divide step, would change the RTL's cycle counts, and the logic benches would have to follow.
We made no RTL change here. A slow Liberty at the specification's 1.14 V would also recover part
of the miss.
