# Flow: the logic's power in lock

## What we see

logic_flow gives 5.88 mW at the typical Liberty in the locked state, against the
specification's 1.0 mW. The gated search and trim registers draw nothing. The rest splits as
below, from OpenSTA on the sign-off run.

| part | power (mW) |
|---|---|
| registers on ref_clk (246 clocked) | 3.00 |
| registers on pclk (92) | 0.28 |
| registers on fb_clk (31) | 0.09 |
| clock trees | 1.83 |
| logic and leakage | 0.68 |

Clocking the flip-flops is most of it. An sg13g2_dfrbpq_1 takes about 32 fJ on its clock pin
each ref_clk cycle at the typical corner, so the 246 registers that keep running on ref_clk
already take about 1.6 mW on their clock pins alone at 200 MHz, before any data moves.

## Attempts

| attempt | clock tree | power |
|---|---|---|
| 1: stock clock buffers (sg13g2_buf_16 throughout) | flow run 3, routed | 7.16 mW |
| 2: clock buffers up to sg13g2_buf_8 | sign-off run, routed | 5.88 mW, the trees from 3.10 to 1.83 mW |

No setting of the flow brings the registers' own clock power under the limit. Meeting 1.0 mW
needs the RTL to stop the clock to the registers that idle in lock (the sequencer's timers, the
register crossings and the start-up counters) or to run the lock monitor on a slower clock. We
made no RTL change here.
