# Reference buffer

refbuf is two CMOS inverters, 2 um n and 4 um p, then 4 um n and 8 um p, all at L = 0.13 um. The
PMOS is twice the NMOS so that the threshold sits near mid-rail and the rise and fall delays match.
The same cell is used twice: as the reference buffer in front of the PFD's ref input, and as fbbuf
between the last divider stage and the PFD's fb input. Both PFD inputs then see the same edge and
delay, and the static phase error bench measures the skew at the buffer inputs so that their
mismatch counts.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| in | in | reference clock, or the last divider stage's output |
| out | out | clock into the PFD |

## Results

Hand-run testbench, 50 Ohm source with 100 ps edges, loaded by the PFD's flip-flop clock pin and
the 5 fF wire estimate:

| corner | edge at the PFD, 10 to 90 % | delay |
|---|---|---|
| fast | 18 ps | 59 ps |
| tt | 25 ps | 70 ps |
| slow | 40 ps | 87 ps |

The delay is from the source's mid-swing crossing to the output's.
