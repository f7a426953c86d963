# Schematics drawn with wires

pfd, cmlbuf, div_cml2, bias and outmux now connect their internal signals with wires, as asked in
the design review (Review of the first loop, LR-13). Labels are left on ports, supplies and a few
long runs between blocks. Each estimated wire load (cparasitic) hangs from the net it loads, with a
vss label at its foot, instead of sitting in a separate row joined by labels. Unused flip-flop
outputs in pfd carry a no-connect symbol. Device names, parameters and comments are unchanged. The
empty WIRE LOADS headings were dropped.

| cell | labels before | wires before | labels after | wires after |
|---|---|---|---|---|
| pfd | 63 | 67 | 3 | 96 |
| cmlbuf | 28 | 45 | 0 | 56 |
| div_cml2 | 48 | 128 | 11 | 146 |
| bias | 70 | 179 | 25 | 223 |
| outmux | 176 | 363 | 58 | 497 |

Labels are counted as lab_pin and lab_wire symbols other than vdd and vss.

## What each drawing shows

- pfd. The reset loop runs from both flip-flops through the a21oi, the delay gate and the buffer,
  back to both RESET_B pins and to the gating nands. qu and qd run to the phase-error samplers,
  where each sampler's D is taken from the other side. Only en is still a label.
- cmlbuf. Both stages are drawn as pairs with loads and tails. ap feeds the second stage's left gate
  directly and an runs over the top to the right gate. The tail mirror from the ib diode and the
  gate-bias line from the R1 and R2 divider are wired.
- div_cml2. Master and slave sit side by side. mp goes straight into the slave and mn over the top.
  The vt rail runs from the header across all four loads, and two clock lines run under the latches
  to the four tail switches from the clock input, which now sits between the latches. The slave
  moved right and the start-pulse block down to make room.
- bias. enb runs from the enable inverter to the core pull-down and the two start-up devices, and
  core_n runs into the start-up sense device. The lower blocks moved down 100 units to make room.
- outmux. Inside each retiming chain the latches are wired front to master to slave, the inverted
  enable goes into the front latch, and two clock lines under the chain feed all six clocked
  switches. The slave outputs of EN2 and EN4 are wired into their select inverters, and cmb is one
  line under the four coupling resistors. The in4 buffer, the bias divider and the second select
  inverter of EN2 and EN4 moved right by 100 units, and the two devices of every pair in the
  buffers, the mux and the latches moved 60 units apart so that their parameters no longer overlap.

## Labels kept

- Ports, wherever a port is used away from its pin: en in pfd, div_cml2 and bias, ib in
  div_cml2 and outmux, outp and outn in div_cml2, the bias outputs and vpre_lo into the pump
  reference, and the inputs, enables and outputs of outmux.
- In bias, core_p and core_n reach the two reference amplifiers by label. Wiring them would cross
  the enable, core_n and reference feedback runs several times.
- In div_cml2, enb reaches the three gates inside the start-pulse block by label, and the outputs
  feed back to the master's data gates through the outp and outn port labels.
- In outmux, the buffer outputs (b1n, b1p, a2n, a2p, a4n, a4p) reach the mux pairs and the clock
  lines of their chains by label. The chain outputs (s1p, s1n, g2, k2, g4, k4) reach the mux
  selects and the park stack the same way. Each of these runs between blocks a row or more apart.

Nets that lost their only label now take xschem's automatic names (net1 and so on) in the netlists.
No bench, test or sign-off file refers to an internal node of these five cells.

## Check that the circuits are unchanged

The netlists of all cells were saved before the first edit. After each cell, `make netlist` was run
and the netlisting gave no xschem warning (no open net, undriven node or short). Netgen then
compared the saved netlist with the new one, each with its subcircuit line restored, twice:

- with the kit's setup (ihp-sg13g2_setup.tcl), which merges parallel devices and ignores ng and the
  resistors' b
- with a plain setup that compares every property (W, L, ng, m, C and the resistors' b) with
  parallel and series merging off, and lets only source and drain or the two resistor ends swap

All five cells gave "Circuits match uniquely." with no property errors in both runs. A copy of the
new pfd netlist with one C and one ng changed was reported with property errors by the plain
setup, so that run does see them. A script also compared the partitions of device pins into nets
in the old and new schematics, and the device lines with their attributes, and found them equal.
The other seven netlists are byte for byte the same as before. The unit tests pass (289).

Each schematic was rendered to PNG under Xvfb and looked over for wires across pins, dangling ends
and overlapping parts.

## Left as it was

- Where a net has to pass another, the wires cross without a junction dot. Examples are mn on its
  way into the slave of div_cml2, the run under each outmux latch into the next latch's second
  input and the D inputs of the pfd samplers.
- Three four-way junctions predate this change and were kept: the start-pulse block of div_cml2,
  the gate line of the bias output mirrors and the tail of the outmux mux.
- The long expression texts of the rppd and cap_cmim symbols still run across neighbouring parts
  in cmlbuf, bias and outmux.
