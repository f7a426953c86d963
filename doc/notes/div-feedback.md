# Feedback divider

The feedback divider takes the tank (p, n) and returns the 200 MHz feedback clock. It divides by
exactly 32 in six cells: div_cml2 (CML master-slave ÷2, 6.4 to 3.2 GHz), cml2cmos (CML to
rail-to-rail), and four div_tspc2 in series (3.2 GHz to 200 MHz). The chain is `fbdiv` in the
hand-written SPICE level, and its output drives fbbuf.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % |
| inp, inn | in | tank, about 0.8 to 2 Vppd around vdd/2 |
| out | out | feedback clock, rail to rail |
| ib | in | 50 µA from the bias cell, sunk in div_cml2 |
| en | in | 1.2 V CMOS, low turns div_cml2 off |

## div_cml2

The clock input is AC-coupled (cap_cmim of 7 µm × 7 µm, about 75 fF) and biased through 10 kΩ rppd
resistors from the ib diode. There is no tail device: each latch's two clock transistors (4 µm) go
to vss and mirror the 50 µA diode by 8, so the stack is load, latch pair and clock transistor only.
This leaves enough headroom at 1.14 V for the cross pairs to regenerate (see the note "div_cml2: tailed latches did not regenerate at 1.2 V").
The loads are about 1.27 kΩ of rppd, the data pairs 6 µm and the cross pairs 7 µm.

The latch current rises with the clock swing, because the clock transistors are class AB. Started from an
imbalance with no input, the divider free-runs at 3.2 GHz (tt), 3.4 GHz (ff) and 2.9 GHz (ss), which puts its most
sensitive input frequency inside the 5.8 to 7.2 GHz band. The clock bias stays up while en is low,
and a 60 µm PMOS header between vdd and the loads is switched off instead. The outputs then sit near
vss (about 0.06 V under a running clock) and the cell draws only ib into its diode plus leakage. The
header drops about 40 mV at 1.5 mA.

The wire loads of mp and mn are equal. The divider leaves its balanced state by its own circuit
(see the note "div_cml2: start without a seed"). A start pulse of about 0.85 ns after en rises pulls outp low through a 1 µm
NMOS and releases it abruptly (see the note "div_cml2: late start under a running clock"). Enabled
under a running 6.4 GHz clock of 0.8 Vppd, the divider divides from 1.1 ns (tt) to 1.7 ns (ss) after en. The pulse
logic is static CMOS and draws no current outside the pulse.

## cml2cmos

An NMOS pair at the CML common mode (about 1 V) with a PMOS mirror load makes a single-ended signal
of nearly full swing. Its tail is mirrored from a local 6 kΩ rppd reference, because the cell has no
bias pin. The mirror output is AC-coupled into an inverter held at its own trip point by a 20 kΩ
feedback resistor, which centres the edges at every corner, and a 3 µm/6 µm driver clocks the first
TSPC stage. Simpler converters failed at ss (see the note "cml2cmos: too slow at ss, 1.14 V and 125 °C").

## div_tspc2

Each stage is a nine-transistor TSPC flip-flop with its inverting output fed back as data, and an
output inverter (2 µm/1 µm) that drives the next clock or the fbbuf input. One size serves all four
stages, set by the first at 3.6 GHz. There is no reset. In two chained stages started from all 32
combinations of five internal nodes (a, b, q and two stack nodes) the division was right from the
second output cycle at ss 125 °C and ff −40 °C with a 3.6 GHz clock. At ss the stage still divides
at 4.5 GHz from most start states, which is the margin over 3.6 GHz.

## Results

In the PLL and the oscillator testbenches the tank reaches div_cml2 through an estimated wire of
3 Ω and 20 fF a side (`spice/fbdiv.spice`), and reaches cmlbuf through the same in
`spice/outpath.spice`.

Development testbench `benches/dev/fbdiv.sp`: 50 Ω a side and 20 fF of wire from a differential
sine, ib from a 50 µA source, out loaded with 10 fF and a 2 µm/1 µm inverter. The ratio is checked
period by period over 6 output cycles (pmin and pmax, in input cycles). Current is the fbdiv supply
only.

| corner | fin GHz | Vppd | ratio | pmin to pmax | i_ma | duty % | rise/fall ps | delay ps |
|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 °C | 6.4 | 1.2 | 32.000 | 32.000 to 32.000 | 2.10 | 51.0 | 58 / 54 | 567 |
| ss 1.14 V 125 °C | 7.2 | 0.8 | 32.000 | 32.000 to 32.000 | 1.66 | 51.6 | 81 / 79 | 781 |
| ss 1.14 V 125 °C | 7.2 | 2.0 | 32.000 | 32.000 to 32.000 | 1.79 | 51.6 | 81 / 79 | 759 |
| ss 1.14 V 125 °C | 5.6 | 0.8 | 32.000 | 32.000 to 32.000 | 1.79 | 51.3 | 81 / 79 | 767 |
| ff 1.26 V −40 °C | 5.6 | 0.8 | 32.000 | 32.000 to 32.000 | 2.36 | 50.6 | 41 / 41 | 423 |
| ff 1.26 V −40 °C | 5.6 | 2.0 | 32.000 | 32.000 to 32.000 | 2.57 | 50.6 | 42 / 41 | 422 |

The tt row, the first ss row and the first ff row were rerun after the header and start pulse went
into div_cml2. The other rows and the current split below are from the cell without them.

At tt the current splits into 1.46 mA in div_cml2, 0.53 mA in cml2cmos and 0.20 mA in the four
TSPC stages. At ff with 2 Vppd it is 1.78, 0.61 and 0.19 mA. The delay runs from the tank's zero
crossing to the output's rising edge (at tt, 43 ps in div_cml2, 136 ps in cml2cmos and 384 ps in the
TSPC chain).

The input capacitance is 18.2 fF a side at tt from a small-signal AC run at the operating point, and
16.6 fF from the fundamental of the tank current in the transient (17.6 and 17.3 fF at ss, 18.5 and
16.0 fF at ff, in the rerun rows).

In the short runs used for sizing, the divider still divided at ss and 7.2 GHz with 0.6 Vppd, and at
ff and 5.6 GHz with 0.4 Vppd. At ss and 7.2 GHz with 0.5 Vppd it free-ran, so the margin at the top
of the band is about 0.2 Vppd under the smallest tank swing.

## Running the testbench

benches/dev/fbdiv.sp is a plain ngspice deck at tt, 6.4 GHz and 1.2 Vppd. It includes the
build/xschem netlists and spice/fbdiv.spice by paths relative to itself, so `make netlist` must
come first, and it runs from any scratch folder that holds the kit's .spiceinit:

```
PDK_ROOT=/opt/pdk make netlist
mkdir -p build/dev/fbdiv && cd build/dev/fbdiv
cp /opt/pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b ../../../benches/dev/fbdiv.sp > fbdiv.log
```

The log holds `cin_ff`, then `fin_mhz`, `fout_mhz`, `ratio`, `pmin`, `pmax`, `i_ma`,
`cin_large_ff`, `duty_pct`, `rise_ps`, `fall_ps` and the delays `delay_ps`, `cml_ps`, `conv_ps` and
`tspc_ps`, which are the columns of the table. A run takes about 6 s at tt. The other rows are run
by changing the lines of the CORNER block as its comment says.

The deck's current probe sits at the input of spice/fbdiv.spice, which has held its own 3 Ω and
20 fF wire a side since commit 20a8c07. The runs in the table were made without that wire, so a
run today reads it in `cin_ff` and `cin_large_ff` as well, and the source sees 40 fF of wire a
side. A run at tt on commit 4b67ce4 (with uncommitted edits of div_cml2 and cml2cmos in the
working tree) read 35.4 and 33.8 fF, a delay of 555 ps, and the tt row's ratio, current, duty
cycle and edges to within 1 %.
