# Flow: lock output timed against fb_clk inside the crossing bound

## What we saw

The first run of the logic flow stopped its setup repair at -3.6 ns on the path from lockdet's
lock register (ref_clk) to the lock pin. The pin had output delays of 2 ns against ref_clk and
8 ns against fb_clk, and the ref_clk-to-fb_clk path fell under the 5 ns crossing bound, which
left a required time of 5 − 8 = −3 ns.

## Cause

The pin is lock masked from fb_clk, so we gave it an output delay against each launching
clock. Each cross path (ref_clk register to the fb_clk delay, mask register to the ref_clk
delay) then became a crossing whose bound is shorter than the fb_clk budget.

## Fix

lock keeps only the ref_clk output delay of the other analog controls. The mask's path from
fb_clk keeps the crossing bound less that delay, 3 ns, which it meets by more than 2 ns.
