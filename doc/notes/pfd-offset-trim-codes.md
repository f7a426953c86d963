# Static phase error at both ends of the trim range

The phase_offset bench held the pump at code 21 while the loop ran code 31, so the DAC branches
that the loop switches on were never in the mismatch samples. The bench now runs the least and the
greatest code that trim can choose (`TRIM_CODES`, 12 and 31 today) at vc_min, mid and vc_max, and
error_ps is the worst magnitude over the six points. ref_spur runs the same two codes.

## Why the two ends are enough

Trim sets the code from the oscillator's gain at the lock point, and the lock point moves with the
reference. At 192 MHz and at 200 MHz the loop therefore uses some code inside the trim range, and we
do not know in advance which one at a given corner. The two ends bound it:

- Code 12 gives the least pump current (about 79 uA at tt). A charge error of the switches or of
  the steering skew is divided by the pump current to give a time error, so it reads largest here.
- Code 31 switches on bits 0 to 4, which are all the DAC branches that any code from 12 to 31 uses
  (bit 5 is never set in this range). The mismatch of every branch the loop can use is therefore in
  the samples.

Codes between the ends are not run. We have not shown that the error is monotonic in the code, so a
code in between could still be slightly worse than both ends.

With vc held, the reference period only sets the quiet time between pulses, and the pump's replica
loop settles within a cycle. The bench therefore runs at fref_max, the shortest period. When the
pump's trim range changes, only `TRIM_CODES` in benches/phase_offset.py has to follow.

## Bench changes

Two codes double the work, and phase_offset runs once for each of the 20 mismatch samples. To keep
the CPU time near its old value we changed three settings:

- The first reference edge comes after 1 ns instead of 2 ns.
- The settled zero-skew cycle is now the first cycle, so one cycle less is run per point.
- The largest time step between pulses is 100 ps instead of 40 ps.

The unused bias outputs now end in NMOS diodes (8 um, L = 1.5 um) instead of a 0.6 V source.

We ran the two codes once with the old settings and once with the new ones at tt. The zero-charge
skews agree within 0.5 ps, and the line residuals stay below 0.3 ps in both.

| setting | code | vc_min (ps) | mid (ps) | vc_max (ps) | CPU (s) |
|---|---|---|---|---|---|
| old | 12 | 2.63 | -0.41 | -4.95 | 160.7 |
| old | 31 | 0.67 | -0.11 | -4.41 | |
| new | 12 | 2.12 | -0.42 | -5.01 | 109.3 |
| new | 31 | 0.55 | -0.06 | -4.43 | |

## Results

Run: `signoff sim signoff/enklo.toml phase_offset --corner tt --samples 0` at commit 023ca42, on the
schematics.

| figure | code 21 (before) | codes 12 and 31 |
|---|---|---|
| error_ps | 4.26 | 5.01 |
| worst point | vc_max | code 12, vc_max |
| pump current (uA) | 136.4 | 78.7 and 198.2 |
| UP and DN overlap (ps) | 358.5 | 360.2 |
| CPU (s) | 80 | 109 |

error_ps rose from 4.26 to 5.01 ps because code 12 carries about 58 % of the current of code 21, so
the same charge error at vc_max reads as a longer time. Code 31 gives 4.43 ps there. The change of
the bias loads was made in the same commit, and its share of the difference was not separated.

The same command was run at the slow and fast corners (`--corner slow` and `--corner fast`) after
the merge of branch vco (commit ce57209, which leaves these cells unchanged).

| corner | code 21 (before) | code 12, worst | code 31, worst | error_ps | CPU (s) |
|---|---|---|---|---|---|
| tt | 4.26 | -5.01 at vc_max | -4.43 at vc_max | 5.01 | 109 |
| slow | 8.48 | 7.50 at vc_min | 9.07 at vc_min | 9.07 | 112 |
| fast | 3.01 | -4.33 at vc_max | -2.49 at vc_max | 4.33 | 114 |

At the slow corner code 31 is the worse end, at vc_min.
The 20 mismatch samples were not run with the new codes.
