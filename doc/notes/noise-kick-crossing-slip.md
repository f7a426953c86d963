# A noise kick on a zero crossing read as a whole cycle

## What we saw

On the core of the third stability attempt, loop_model at slow stopped in the noise estimate with
"kicks of twice the charge depart from the fit by 9758.9% of its peak". The last of the four
double kicks landed 0.02 of a cycle after a rising crossing of the tank and added a crossing pair,
so the cycle count after it moved by one and its shift read -159.6 ps against a 161.2 ps period.
The other double kicks read 1.3 to 1.4 ps.

## Fix

kick_shift in benches/noise_blocks.py takes the shift modulo the period, since a kick of 10 to
20 fC moves the tank by far less than half a period. A unit test puts a short blip after the first
rising crossing past a kick and checks the shift. The rerun at slow gave a jitter estimate of
0.754 ps rms.

Runs: `signoff sim signoff/enklo.toml loop_model --corner slow` on the core of a704de3 before and
after the change, schematic.
