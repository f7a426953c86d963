# div_cml2: start without a seed

## What we saw

div_cml2 carried 1 fF more wire load on mn than on mp. It was put there so that a noiseless
simulation would leave the balanced state, which is a simulator's answer and not a circuit's. We
removed it, so both nodes now carry 3 fF.

## Check

The cell is not perfectly symmetric as drawn. The start device M21 hangs on outp only, and in the
feedback path the outputs drive cml2cmos, whose input pair has a mirror load on one side. These are
real devices with their own reasons, and they are enough to move the divider out of the balanced
state under a running clock. We kept them as the start mechanism and added no offset.

We checked the start in the feedback chain as the PLL has it (fbdiv with cml2cmos, the four TSPC
stages and a refbuf load), fed through 50 Ω a side from a differential sine of 0.5 Vppd, which is
under the smallest tank swing of the oscillator testbenches. ib is an ideal 50 µA. The time is from
t = 0 (en static, from the operating point) or from en rising at 1 ns, to the first of an unbroken
run of 3.2 GHz periods within 5 % at the div_cml2 output.

| corner | input | en static | en rising at 1 ns |
|---|---|---|---|
| tt 1.2 V 27 °C | 6.4 GHz | 0.90 ns | 2.31 ns |
| ss 1.14 V 125 °C, wcs passives | 6.7 GHz | 1.32 ns | 2.53 ns |
| ff 1.26 V −40 °C, bcs passives | 5.8 GHz | 0.99 ns | 2.20 ns |

These are hand runs of a scratch deck on the schematic at commit a5af3ed, not a testbench of the
project. Note that a lone div_cml2 with only 20 fF on its outputs free-ran at the slow corner with
0.8 Vppd at 7.2 GHz, with or without the old seed, so that result describes the input sensitivity
and not the start.
