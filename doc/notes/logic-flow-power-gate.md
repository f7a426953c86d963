# Flow: OpenSTA power crashed on the shut clock gates

## What we saw

The first power script of logic_flow put `set_case_analysis 0` on the GATE pins of the two
sg13g2_lgcp_1 cells. report_power and sta::design_power then stopped with signal 11 in
`Power::findActivity`, called from `evalBddDuty`. Case analysis on the GCLK pins crashed the
same way.

## Cause

With GCLK no longer a clock, OpenSTA evaluates the pin's Liberty function `CLK * int_GATE` for
its activity, and int_GATE is an internal pin of the statetable that the netlist has no pin
for.

## Fix

The bench leaves the clocks alone and annotates both GCLK pins with `set_power_activity -pins
... -activity 0 -duty 0`. OpenSTA carries that through the gated trees, so every register of
bandsearch and trim (316) has a clock activity of zero, which the bench checks before it prints
power_mw.
