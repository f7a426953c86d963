# Output path

The output path takes the tank (p, n) to the PHY clock spine in /1, /2 or /4. cmlbuf is always on
and is the only output-path load on the tank, so the tank sees the same load in every mode. It drives
the /1 input of outmux and the first of two div_cml2 in series (/2, then /4). outmux selects one of
the three clocks or parks its output low, and outbuf drives the spine (c_spine per side). The level
above the cells is spice/outpath.spice.

## Cells

- cmlbuf couples the tank through 8 um x 8 um cap_cmim capacitors onto a first stage (1.2 mA,
  12 um pair, 790 Ohm) whose gates are biased at 0.85 vdd. A second stage (1.5 mA, 12 um pair,
  455 Ohm), AC coupled onto the same bias, drives the first divider and the in1 buffer of outmux.
  The tank sees about 29 fF a side at 6.4 GHz, 8 fF of wire included, in every mode.
- outmux buffers each input. in1 goes through a 2 mA stage (16 um pair, 330 Ohm). in2 and in4 are
  AC coupled (5 um x 5 um cap_cmim, 5 kOhm to a 0.8 vdd rppd divider) into 0.8 mA stages (6 um
  pair, 690 Ohm), because the divider outputs sit near 0.75 V and cannot drive more than about
  10 fF at the slow corner. The buffers are never switched.
- The mux has a single 2.5 mA tail. Three select transistors (one per input) and a park stack sit
  on it. Each select gate is the output of its own retiming path, so the highest gate takes the
  tail. The park stack is three transistors in series, gated by the complementary outputs of the
  three paths, so it conducts only when every enable is low and then pulls outp low.
- Each enable goes through an inverter, a front latch, a master and a slave, all CML and clocked by
  the buffered input that the enable selects. The front latch and the slave are transparent while
  that clock is low and the master while it is high, so every latch sees its data move only while
  it holds, and the select moves just after a falling edge, when the old path and the park path
  both pull outp low.
- The /1 select and park gates are driven by the CML slave directly, to keep the 78 ps low phase.
  The /2 and /4 select and park gates are driven rail to rail by inverters from full-swing slaves
  (2.1 kOhm loads, low level under 0.35 V). Each inverter has a strong pull-up and a weak
  pull-down, so the device that turns on moves before the one that turns off.
- outbuf is one CML stage (5 mA, 48 um pair, 100 Ohm) whose tail is never switched.

## Ports

| cell | ports |
|---|---|
| cmlbuf | vdd vss inp inn outp outn ib |
| outmux | vdd vss in1p in1n in2p in2n in4p in4n en1 en2 en4 outp outn ib |
| outbuf | vdd vss inp inn outp outn ib |
| outpath | vdd vss inp inn en1 en2 en4 div2_en div4_en outp outn ib_cmlbuf ib_odiv2 ib_odiv4 ib_mux ib_outbuf |

Every ib pin takes 50 uA from the bias cell into a diode-connected 4 um NMOS. en1, en2, en4,
div2_en and div4_en are 1.2 V CMOS levels, active high.

## Mode changes

Exactly one enable bit is high in a running mode, and all three low park the output low. Each change
is made in three steps, each of which changes one bit or one divider enable:

1. The old enable goes low. Its flip-flop moves the tail to the park stack in the next low phase of
   the old clock.
2. The dividers are switched for the new mode (div2_en for /2, div2_en and div4_en for /4, both low
   for /1).
3. The new enable goes high once the new clock runs. Its flip-flop moves the tail from the park
   stack to the new input in a low phase of the new clock.

The old path parks 1 to 1.5 periods of the old clock after step 1, plus the gate delays, so step 2
must wait for that (about 1 ns from /4). The divider must be running before step 3. out_modes waits
1.5 ns before step 2 and 3 ns before step 3.

## Supply current

| block | mA |
|---|---|
| cmlbuf | 2.7 |
| outmux input buffers | 3.6 |
| outmux tail | 2.5 |
| outmux retiming latches | 3.0 |
| outbuf | 5.0 |
| total (design values) | 16.8 |

out_modes measures 14.5 mA at typical in /1 with the dividers off, because the tails of the
crowded stages sit a little below saturation. The plan allows about 9.5 mA. The difference is the
input buffers and the retiming, which must move a select gate of 20 to 30 fF within one 78 ps low
phase (see the note on the select drive).

## Results

This section records the first attempt. The second and third attempts are in the notes "Output
path: second attempt" and "Output path: third attempt", and the cells above are those of the third.

out_modes counts as runts the pulses shorter than 40 % of the period of the mode left or entered,
around each of the three changes, at four enable phases. Two setups were run. The first is the
signed-off bench with the drawn oscillator, bias and dividers. The second replaces the oscillator
by a 6.4 GHz, 1 Vppd source through 50 Ohm and holds both dividers on from the start, so that the
mux can be judged on its own.

| figure | drawn, typical | drawn, slow | drawn, fast | source, typical | source, slow | source, fast | limit |
|---|---|---|---|---|---|---|---|
| swing_min_mvppd | 42.1 | 23.7 | 646 | 425 | 208 | 595 | at least 400 |
| duty_err_max_pct | 24.4 | 34.9 | 4.05 | 20.6 | 13.1 | 4.4 | at most 5 |
| runt_pulses | 59 | 180 | 7 | 53 | 86 | 4 | 0 |
| i_out_ma | 11.0 | 9.8 | 12.3 | 13.1 | 11.8 | 14.1 | |

The source setup draws more current because both dividers are on in /1.

The /1 path works wherever it gets a clock: 567 to 625 mVppd in the source setup (413 at slow),
585 mVppd with the drawn oscillator at typical and 700 at fast, and at most 1.9 % duty error. With
the drawn cells at the fast corner the swing and duty rows are met in every mode. The rest fails,
for these reasons:

- With the drawn cells at typical, /2 and /4 never start, so both modes show only the /1 clock
  leaking through the off select transistor (see the divider note).
- With the drawn cells at slow, the oscillator is still at 30 mVppd at 5 ns, when the bench starts
  measuring, so no figure at slow says anything about the output path yet.
- In the source setup the /4 clock from the second divider is not a clean /4 at typical and slow.
- At the slow corner the /2 path gives 287 mVppd and 7 to 10 % duty error.
- The select moves too late when a mode is entered. The first /1 pulse is 62 to 65 ps against a
  limit of 62.5 to 64 ps at typical, and 28 to 48 ps at slow. The first /2 pulse is 122 to 136 ps
  against 125 ps at typical, and 80 to 113 ps against 128 ps at fast with the drawn cells.
- At the fast corner the change from /1 to park leaves one short pulse (37 and 59 ps) at some
  phases.
