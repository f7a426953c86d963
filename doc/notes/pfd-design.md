# Phase-frequency detector

The PFD is the usual tristate pair of kit flip-flops (sg13g2_dfrbp_1) with D tied high, clocked by
ref and fb. A single a21oi resets both while both Q are high or en is low. The flip-flop's own
RESET_B to Q path is too slow for the overlap we want, so each output is taken from nand2(Q, gate),
where gate is the reset delayed by a dlygate4sd2_1 and a buf_1. The outputs fall one delay after
the reset, while the flip-flops clear on the undelayed reset.

Each side then splits into a complementary pair for the current-steering pump. One branch is
inv_1 then inv_2 (upb, dnb), the other an always-on pass gate then inv_2 (up, dn). The two sides are
mirror images with equal loads, so ref to up matches fb to dn.

ph_err comes from two more flip-flops. Each samples the other side's Q on its own Q delayed by
about 0.3 ns (dlygate4sd2_1 then dlygate4sd1_1), and ph_err is the NAND of the two samples. It is
low when each edge saw the other within the window, and holds its value for the cycle. en low
clears these flip-flops too, so ph_err is high while the PFD is disabled.

The reference buffer (refbuf) sits in front of both inputs, once as the reference buffer and once
as fbbuf in the feedback path, so both inputs see the same edge and delay.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| ref | in | reference from refbuf |
| fb | in | feedback from fbbuf |
| up, upb | out | ref leads, drives the pump's sink, and its complement |
| dn, dnb | out | fb leads, drives the pump's source, and its complement |
| ph_err | out | high for a cycle in which the rising edges differ by more than the window |
| en | in | low holds both flip-flops reset, with up and dn low |

## Results

Hand-run testbench with both refbuf copies driven from 50 Ohm sources with 100 ps edges at
200 MHz, outputs loaded with 15 fF besides the 20 fF wire estimates. Delays are from the source's
mid-swing crossing to the output's, so they include refbuf.

| corner | UP and DN overlap | ref to up | fb to dn | upb fall to up rise |
|---|---|---|---|---|
| fast | 263 ps | 392.7 ps | 392.8 ps | -6 ps |
| tt | 361 ps | 540.8 ps | 540.8 ps | -14 ps |
| slow | 502 ps | 765.0 ps | 764.9 ps | -30 ps |

The ph_err window, found by stepping the input skew in 50 ps steps, is 150 to 200 ps at fast,
200 to 250 ps at tt and 300 to 400 ps at slow with fb lagging. With fb leading it is the same at
fast and tt, and at slow ph_err was still low at 300 ps, the largest lead that was run. ph_err stays low at zero
skew at every corner. With en low, up and dn stay low, upb and dnb high, and ph_err high.

The phase_offset bench (refbuf, fbbuf, PFD, pump at code 21 with the bias cell, and the filter,
with vc held) gives these zero-charge input skews, measured between the inputs of refbuf and
fbbuf:

| corner | vc_min | mid | vc_max | overlap in the bench |
|---|---|---|---|---|
| tt | 1.79 ps | 0.13 ps | -4.26 ps | 359 ps |
| slow | 8.48 ps | 0.82 ps | -6.43 ps | 509 ps |
| fast | 1.90 ps | 0.77 ps | -3.01 ps | 257 ps |

A positive skew means fb lags ref at lock.
