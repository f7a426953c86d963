# div_cml2: tailed latches did not regenerate at 1.2 V

The first cut of div_cml2 stacked a 600 Ω rppd load, the latch pairs, the clock pair and a mirrored
tail of 650 µA for each latch. At the operating point the tail drain sat at 0.12 V, so the tail was in
triode and each latch carried only about 420 µA. The divider stayed in its balanced state with a
1.2 Vppd input at 6.4 GHz. With the clocks held static, a slave latch lost a 10 mV imbalance within
300 ps, which means the cross pair's gm R was below 1. Raising the clock gate bias from 0.8 V to
0.95 V lifted the tail drain to 0.2 V and did not change the result.

We removed the tail. The clock transistors now go straight to vss and mirror the 50 µA diode through
the AC-coupled gate bias, and the loads went up to about 1.27 kΩ. The stack is one device shorter,
the latches regenerate, and the divider divides from 5.6 to 7.2 GHz at every corner. The cost is that
the latch current rises with the clock swing (class-AB), so the supply current at the fast corner
with 2 Vppd is higher than at typical.

Figures from development runs on the schematic of the first div_cml2 (benches/dev/fbdiv.sp or
scratch decks like it), at tt unless a corner is named. The note "Feedback divider", section
Running the testbench, says how to run the deck.
