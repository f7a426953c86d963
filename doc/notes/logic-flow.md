# Logic through the kit's stock flow

The calibration logic (enklo_logic) goes from RTL to a routed, extracted block through the
OpenROAD flow scripts of the kit's platform, ihp-sg13g2, unchanged. `flow/run.sh RUN_FOLDER`
calls their Makefile with flow/config.mk and keeps every result, report and log under the run
folder. It stops at the final report (6_final.odb, 6_final.spef), since nothing here reads the
GDS. The command bench logic_flow runs the script and judges the result in OpenSTA.

Yosys reads the RTL in the Makefile's order with its built-in slang front end. flow/clock_gate.v
replaces rtl/clock_gate.sv for synthesis only, with the kit's latch-based gating cell
sg13g2_lgcp_1, so the RTL benches keep the behavioural gate. The kit's Liberty marks the cell
dont_use, which keeps it out of mapping and sizing but not out of a netlist that instantiates it.

## Floorplan

| item | value |
|---|---|
| cells after synthesis | 6,786, of which 759 sg13g2_dfrbpq_1 and 8 sg13g2_lgcp_1 |
| cell area after synthesis | 91,300 µm² |
| die | 512.65 µm × 512.65 µm, 17.5 µm core margin for the rings |
| utilisation | 40 % asked, 44 % in the final report (99,545 µm² of cells) |
| placement density | 0.60 |
| routing | Metal2 to Metal5, tracks on the cell grid (0.48 µm in x, 0.42 µm in y), layer adjustment 0.3 |

ABC's area script gives 13 % fewer cells than its speed script and, on this design, shallower
comparators in trim's datapath before repair (-0.29 against -0.45 ns on the accumulator with
ideal clocks), so the flow uses it.

## Clocks and crossings

| clock | period | registers |
|---|---|---|
| ref_clk | 5 ns, the highest reference | 26 always clocked, 609 behind seven gates |
| fb_clk | 20 ns, the feedback clock divided by 4 at up to 50 MHz | 31 |
| pclk | 20 ns | 6 always clocked, 87 behind one gate |

The gated clocks are ref_clk or pclk through sg13g2_lgcp_1 (note on the calibration logic, clock
gates). OpenSTA propagates the clock
through the cell's CLK to GCLK arc and times the enable against the cell's own setup and hold,
so the gates need no generated clocks, and the tree builder treats each gated net as a tree of
its own.

Every crossing ends on a two-flop synchroniser or on a word held still under a toggle handshake
(sync2, word_cross, the count window in frequency_counter). We bound every path between two
clocks to 5 ns, one ref_clk period, with `set_max_delay -ignore_clock_latency`, and drop hold
between them. A clock group would have removed the paths altogether, and then nothing would keep
the bits of a held word arriving within a cycle of each other. ph_err and rst_n reach only
synchronisers and the reset synchronisers, and keep the same bound.

## Ports

| ports | constraint |
|---|---|
| psel, penable, pwrite, paddr, pwdata | input delay 0 to 6 ns against pclk |
| prdata, pready, pslverr | output delay 0 to 6 ns against pclk |
| en, bank, trim, loop_en, pre_lo, pre_mid, pre_hi, en1, en2, en4, div2_en, div4_en, lock, cal_fail | output delay 0 to 2 ns against ref_clk |
| ph_err, rst_n | 5 ns bound, no hold check |

The port delays count from the mean clock arrival at the registers (sign-off's sdc.tcl), so the
SDC is read again once the tree is built (POST_CTS_TCL) and before timing repair. The analog
controls are static while the analog blocks use them. They still have to settle within the
ref_clk cycle that launched them, and lock, masked from fb_clk, keeps the crossing bound less
the same output delay. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF.

## Multicycle paths

Four groups of paths are given two cycles. Each holds because the sequence in the RTL does not
load the end register until the start register has been still for longer.

- frequency_counter loads count four ref_clk cycles after gate_pos falls. The rising-edge count
  stops as gate_pos falls, the falling-edge count at most one and a half cycles later, and the
  half-cycle path from the falling-edge count alone missed by 2.1 ns at slow.
- trim loads low_count and high_count as their windows end. Nothing takes them in before the
  twelve steps of the first product (high_count) or the high preset's 60 settling cycles
  (low_count).
- trim's product is read by the position search on the next cycle, which stays single-cycle, but
  by fail and close_preset only in FINISH, over forty cycles later.
- trim's position search loads span_room from accumulator only in the middle cycle of each
  three-cycle step, while accumulator changes only as a step ends, so it has held for two cycles.

## Flow settings

- CORNERS = slow fast, with the kit's ss (1.08 V, 125 C) and ff (1.32 V, -40 C) Liberty, and
  synthesis on the slow one. The 5 % derate (0.95 early, 1.05 late) is in the SDC, so repair
  works against the figure that is judged. HOLD_SLACK_MARGIN is 0.1 ns.
- CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 60 µm (100 µm left pclk's root buffer with a fanout of
  16) and clock buffers up to sg13g2_buf_8, which cut the clock tree's power from 3.1 to 1.8 mW.
- SKIP_CTS_REPAIR_TIMING = 1, with repair in flow/post_cts.tcl after the SDC is read again.
  Setup repair leaves out buffering (note on the repair's buffer chains).
- Fill with sg13g2_fill_1 and sg13g2_fill_2 only, no decaps.
- The flow's own `make lvs` is not run.

## Figures

logic_flow reads `detailedroute__route__drc_errors` from the route's metrics and checks it against
the violations listed in 5_route_drc.rpt. It then loads 6_final.odb and 6_final.spef in OpenROAD
once for each corner, with that corner's Liberty alone, reads the SDC with the tree built and
the 5 % derate, requires a clean check_setup and takes the worst setup and hold slack over every
path group, recovery and removal included. Power is OpenSTA's at the typical Liberty in the
locked state: ref_clk and fb_clk running, pclk running with the APB idle (psel and penable low,
address and data still), rst_n high, and ph_err toggling 0.1 times a ref_clk cycle, carried
through the registers and logic by OpenSTA. Each gate's output carries its clock's activity times
the share of cycles the gate was open in an RTL run of the logic, locked around the loop model on
the typical case at 196 MHz and measured over 12,288 cycles once the start-up timers have run
out. The bench walks each gated tree to its registers and checks that they carry that activity.

| figure | value | specification's limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns | 0.053 at slow (1.803 at fast) | at least 0 |
| hold_slack_ns | 0.094 at fast (0.298 at slow) | at least 0 |
| power_mw | 1.40 | at most 1.0 |

These come from `signoff sim signoff/enklo.toml logic_flow --out build/me/logic_flow` on the
work tree of commit 3a67f77 (three-part adder in trim and clock gates), which took 13 min 32 s of
wall time and 24.5 CPU-minutes, detailed routing 10 min 8 s of it. Power in lock still misses and
stays open (notes on setup at the slow corner and on the logic's power in lock).

The figures before the RTL change were -0.825 ns, 0.094 ns and 5.88 mW, from the same command on
the work tree of the commit that adds flow/, run under the environment of .ci/run (no FLOW_HOME
set). The run took 11 min 15 s of wall time and 20.1 CPU-minutes (`/usr/bin/time -v`), of which
detailed routing took 7 min 7 s and 13.7 CPU-minutes on its two threads. Our earlier run of the
same flow (run 3, with the stock clock buffers) gave -0.775 ns of setup, 0.065 ns of hold and
7.16 mW. A rerun of the committed files in another folder (build/flow, from synthesis on) gave
the same four figures to the last digit.
