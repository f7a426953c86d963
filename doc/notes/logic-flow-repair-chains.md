# Flow: setup repair built buffer chains it did not time

## What we saw

After clock tree synthesis on the netlist from ABC's area script, our own OpenSTA run found
-2.14 ns on trim's accumulator, while the flow's repair_timing ended at -0.84 ns. The path ran
through 45 buf_1 cells in series (rebuffer1825 to rebuffer1868), each with a fanout of one.

## Cause

The buffering move of repair_timing inserted the chain during its setup passes, and its
incremental timing did not count the chain's delay. Loading the same database with the flow's
own constraints and both corners gave -2.14 ns too, so the error lay in the repair's view and
not in our scripts.

## Fix

SETUP_MOVE_SEQUENCE in flow/config.mk keeps unbuffer, sizeup, swap, clone and split and leaves
out buffer. The repair then ended at -0.99 ns and our run agreed with it to the picosecond.
Hold repair and repair_design still insert buffers as before.
