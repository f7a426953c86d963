# Flow: the logic's power in lock

## What we see

logic_flow gave 5.88 mW at the typical Liberty in the locked state in the first sign-off run,
against the specification's 1.0 mW. The gated search and trim registers draw nothing. The rest splits as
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

No setting of the flow brings the registers' own clock power under the limit, so we changed
the RTL.

## Clock gates in the RTL

Every register group that can sit still in lock now has a clock_gate (note on the calibration
logic, clock gates), monitor windows open every 4096 cycles instead of back to back, and 26
registers on ref_clk and 6 on pclk stay on the free clocks. The bench annotates each gate's
output with the share of cycles it was open in a locked RTL run (note on the logic through the
kit's stock flow, figures), and checks that the registers behind each gate carry that activity.

| gate | open in lock |
|---|---|
| search, trim, seq, APB side of the registers | 0 |
| lock state, ref_clk side of the registers | 3 of 12,288 cycles, the window ends |
| monitor spacing counter | 1 in 4 |
| frequency counter | 0.066 |

The sign-off run of 3a67f77 gave 1.40 mW, split as below from OpenSTA's power of each instance.

| part | power (mW) |
|---|---|
| clock tree buffers | 0.41 |
| delay buffers on the ref_clk and pclk roots (21) | 0.32 |
| registers of lockdet (free synchronisers, fb_quiet, the fb_clk watchdog, the spacing counter) | 0.24 |
| registers of the register block (the four free request synchronisers, pclk synchronisers) | 0.11 |
| registers of the counter | 0.09 |
| other registers and the clock gates | 0.12 |
| logic and leakage | 0.12 |

The registers now take 0.53 mW against 3.37 mW, and the clock network has become the larger
part. The tree builder balances the latency of the gated trees against the free sinks and puts
16 sg13g2_buf_8 in series at the ref_clk root to do so. Those buffers run at 200 MHz whether
or not the gates are open.

| attempt | run | power |
|---|---|---|
| 3: clock gates on seq, lockdet, the counter and the register block, spaced monitor windows | sign-off run of 3a67f77, routed | 1.40 mW |

In a trial run of the first gated RTL, the bench's check on the gated registers failed on every
gate that was open at all. OpenSTA reports a pin's activity as transitions per second, while the
annotation is given in transitions per clock period, so the bench now divides by the clock's
period before it compares.

## What would close it

The latency-balancing delay buffers can be left out with the tree builder's delay buffer derate,
at the cost of more skew between the gated trees and the free sinks, which repair then has to
absorb. The four request synchronisers of the written words could share one handshake, and the
clock tree above the gates serves only about 35 sinks at 200 MHz, so smaller buffers there would
help. None of these was run.
