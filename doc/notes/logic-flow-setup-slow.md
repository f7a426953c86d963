# Flow: setup at the slow corner

## What we see

Setup missed at the slow corner (ss, 1.08 V, 125 C) on trim's single-cycle datapath, by
0.825 ns in the first sign-off run with the 5 % derate. The failing paths are the 46-bit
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

## RTL change

Every wide step of trim now takes three cycles (note on the calibration logic). The adder works
on accumulator and multiplicand alone and adds a low 16, a middle 15 and a top 15 bits, with the
carry registered between the parts and registered flags in place of the state decode. The pump
code, band check and close preset are unchanged for every input, and start-up is 122 cycles
longer, 0.64 µs at 192 MHz.

We checked the new trim against the old one in Verilator, both instances driven with the same
counts and target, over 300,000 cases: random 12-bit counts and targets, counts of realistic size
with the high count above the low one, equal counts, counts near 4095, multiples of 511 and the
targets 0 and 4095. Pump code, fail and close preset agreed in every case, and each run took
exactly 122 cycles more. The same bench with the carry into the top part forced to 0 flagged 273
of 3,000 cases.

| attempt | run | worst setup at slow |
|---|---|---|
| 5: two 23-bit halves, operands chosen from the state | trial flow run, routed | -1.36 ns |
| 6: two halves on accumulator and multiplicand, registered flags | trial flow run, routed | -0.58 ns |
| 7: three parts of 16, 15 and 15 bits | trial flow run, routed | -0.37 ns |
| 8: three parts, span_room loaded in the middle cycle with a two-cycle exception | sign-off run of 3a67f77 | 0.053 ns |

- Attempt 5 failed because the operand select sat ahead of the carry chain. Decoding the state
  and fanning the select out to 46 bits took 1.3 ns, and the position search's compare, fed from
  the shared adder, lost the constant zero low bits that synthesis had found in span_part.
- Attempt 6 still had 23 bits of ripple in each half. ABC maps these adders as ripple carry at
  about 0.14 ns a bit at slow, and the divider's borrow then fans out to 46 multiplexers.
- Attempt 7 met every adder path and left the position search's right-hand side, a 34-bit
  subtract from accumulator into span_room, at -0.37 ns.
- Attempt 8 loads span_room only in the middle cycle of a step. accumulator changes only as a step
  ends, so the path has two cycles by construction, and the SDC names exactly those registers.

The trial runs used `flow/run.sh` on the uncommitted work tree and logic_flow's own timing
script. The sign-off run's worst paths are into trim's middle part and carry (0.05 to 0.07 ns)
and the top part into accumulator (0.13 ns), so the margin is below the 0.3 ns we aimed for.
The fast corner has 1.803 ns and hold 0.094 ns at fast.
## What would give more margin

An adder structure that ABC keeps, such as carry select within each part, or four parts instead of
three at 61 more cycles of start-up. A slow Liberty at the specification's 1.14 V would also add
margin.
