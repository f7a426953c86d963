# Flow: the counter's falling-edge gate left without a clock tree

## What we saw

The first gated version of frequency_counter had two gates, one on ref_clk for the rising-edge
side and one on an inverted ref_clk for the falling-edge count and its synchroniser. In the first
flow run on that RTL (build/me/flow_try, not a sign-off run), the falling gate's GCLK drove all 15
of its registers directly, against the fanout limit of 8, and report_check_types listed it as the
only max_fanout violation.

## Cause

The inverter sat between the clock port and the gate, and the tree builder did not carry the
ref_clk tree through it to the gate's own tree. The gate's output net was left as plain logic,
which repair did not buffer either.

## Fix

The falling-edge side now takes the falling edge of the counter's one gated clock. That clock
rises and falls with ref_clk in each cycle the gate is open, and the gate is open from the start
request to the done pulse, so every falling edge inside a window still reaches the count. The
inverter now follows the gate, as it followed ref_clk before gating, and the second gate is gone.
