# Secondary stability with the DC hold, first attempt

We narrowed the secondary NMOS pair (MN3, MN4) from 12 um to 8 um (4 fingers). With the core off
and p and n held only at their DC level, the kick on the secondary then decays at every code and
control voltage at tt and fast. The same change stops the oscillator bench at slow, because the
tank swing at code 0 and vc_min no longer settles. The change was committed as 4aaea43 and
reverted in the next commit, so vco_core is back at the 12 um pair and secondary_stable is still
missed.

## Cause

With the core off, the primary tank and the secondary form two coupled modes. At code 3 and
vc_max the kick rings at about 11.4 GHz (87.5 ps), which is the upper mode, above the secondary's
own resonance near 9 GHz. Two things take damping away from that mode:

- The NMOS pair cancels most of the secondary's load (R5, the winding loss and the drain
  conductances), as it is meant to in normal operation.
- The transconductors drive the secondary from the primary voltage, and the coupling returns the
  secondary current to the primary. This lowers the primary's equivalent resistance as the gain A
  grows (Yang and Tsai, section 2.1, equations 4 and 5), so the loop itself adds negative
  resistance once the core's own loss is all that is left.

The primary's own loss is set by the transformer model and the bank, and it is the same at every
vc. The vc dependence comes from the tuning current, because both the transconductors and the pair
(self-biased by the transconductor current) gain gm as vc rises.

At vdd the ring decays faster than at vc_max because MP3 and MP4 enter triode. An operating point
of the held bench at tt, on the 12 um pair, gave:

| vc (V) | MP3 current (mA) | MP3 gm (mS) | MP3 gds (mS) | MP3 drain-source (V) | MP3 vdsat (V) | MN3 gm (mS) |
|---|---|---|---|---|---|---|
| 0.30 | 0.92 | 6.96 | 0.32 | 0.44 | 0.24 | 5.68 |
| 0.85 | 1.76 | 9.05 | 1.32 | 0.33 | 0.31 | 7.82 |
| 1.20 | 1.97 | 9.13 | 1.95 | 0.30 | 0.33 | 8.20 |

From vc_max to vdd the transconductor gm hardly rises while its drain conductance grows by half,
and that conductance loads the secondary.

## Which device sets it

Hand runs of a scratch deck made from the bench's kick deck (netlists of this worktree, p and n
held at vdd through 5 kOhm, k = 0.6, code 3) and scored with the project's envelope_ratio:

| change | tt, vc_max | fast, vc_max | fast, vdd |
|---|---|---|---|
| none (12 um pair) | 0.812 | 1.950 (grows, 163 ps) | 1.899 (grows, 165 ps) |
| C2 and C3 cut to 1 um squares, bias unchanged | 0.020 | 0.020 | 0.029 |
| pair 10 um | 0.137 | 1.741 (grows, 87 ps) | 0.966 |
| pair 8 um | 0.045 | 0.062 | 0.075 |

Note that at fast the 12 um pair lets the lower mode (near 6.1 GHz) grow as well. Either removing
the transconductor loop or narrowing the pair damps the ring, so both take part. We changed the
pair because the transconductors set the tuning, and because the 10 um pair still grows at fast.

## Results of the 8 um pair

On the schematics of commit 4aaea43.

| figure | tt | fast | 12 um pair, tt |
|---|---|---|---|
| envelope_ratio_coupled | 0.081 (code 4, vc_min) | 0.198 (code 6, vc_max) | 0.830 (code 3, vc_max) |
| envelope_ratio_alone | 0.113 (vdd) | 0.059 (vdd) | 0.007 |
| envelope_ratio_max | 0.113 | 0.198 | 0.830 |
| secondary_bias_ratio, min to max | 1.053 to 1.274 | 1.051 to 1.414 | 1.032 to 1.341 |

Run: `signoff sim signoff/enklo.toml secondary --corner C --samples 0`. The slow corner of this
bench was not run. The coupled ratio at tt is 0.037 to 0.081 over every code and vc. The alone
figure at vdd rose from 0.007 to 0.113, which we have not explained. The scratch deck gave 0.1983
at fast, code 6 and vc_max, the same as the bench.

| figure | tt | slow | 12 um pair, tt / slow |
|---|---|---|---|
| f_low_mhz | 5866.3 | no value | 5862.3 / 5781.9 |
| f_high_mhz | 6692.1 | no value | 6645.5 / 6640.2 |
| overlap_min_pct | 51.5 | no value | 25.5 / 31.4 |
| local gain over the secant | 0.779 to 1.111 | no value | 0.878 to 1.075 / 0.852 to 1.091 |
| Kvco mid-band (MHz/V) | -289.7 | no value | -238.5 / -267.2 |
| swing_min_mvppd | 691 | no value | 884 / 538 |

Run: `signoff sim signoff/enklo.toml vco_bands --corner C`, tt on the netlist of 4aaea43 just
before the commit, slow on 4aaea43. At slow the bench stopped at code 0 and vc = 0.3 V with "swing
not settled at 0.5 ns (0.473 against 0.414 V pp)", so every row of that bench has no value there.
The fast corner of this bench was not run.

At tt the band rows are met, but the local gain falls to 0.78 of the secant in the first interval
above vc_min, outside the 0.85 to 1.15 we aimed for, and the least swing fell from 884 to
691 mVppd. The narrower pair cancels less of the secondary's loss, so more loss is reflected into
the primary and the swing drops, most at code 0 at slow where it was already smallest.

## Pair width between 8 and 12 um

Scratch runs at fast with p and n held at 1.26 V:

| pair | code 3, vc_max | code 3, vdd | code 4, vc_max | code 6, vc_max |
|---|---|---|---|---|
| 8 um | 0.062 | 0.075 | not run | 0.198 |
| 8.5 um | 0.275 | not run | not run | 0.385 |
| 9 um | 0.728 | 0.165 | 0.666 | 0.637 |
| 10 um | 1.741 (grows) | 0.966 | not run | not run |

A 9 um pair already misses the row at fast in these hand runs, and an 8 um pair stops the
oscillator bench at slow. An 8.5 um pair stays under 0.5 at the two fast points tried, but neither
bench was run on it.

Two bench runs meant for the 8.5 um pair used the 12 um netlist instead, because `make netlist` was
not run after the edit (the run folders' netlists show 12 um). They are kept here as the 12 um
figures on commit dc3dc76:

- `signoff sim signoff/enklo.toml secondary --corner fast --samples 0` gave
  envelope_ratio_coupled 3.089 (code 7, vc_max), 16 of the 32 coupled points above 0.5 (every code
  at vc_max and vdd), envelope_ratio_alone 0.045 and secondary_bias_ratio 1.043 to 1.444. The
  scratch deck gave 1.951 and 1.900 at code 3, the same as the bench.
- `signoff sim signoff/enklo.toml vco_bands --corner slow` gave f_low 5773.3 MHz, f_high
  6627.9 MHz, overlap 31.5 %, local gain 0.851 to 1.089 of the secant and a least swing of
  538 mVppd.

The window in pair width, if there is one, is at most about 0.5 um wide, which leaves no margin
for mismatch or layout. The next attempt should change a second device as well. The candidates
we see, none of which was tried:

- Lower the top tuning current at fast only, so the transconductors and the self-biased pair lose
  gm at vc_max where the ring is least damped.
- Keep the 12 um pair and damp the upper mode (about 11.4 GHz) more than the 6.4 GHz operating
  mode, for example with a small series RC across the secondary.
- Bring the transconductor drains closer to triode at vc_max, where the operating point above
  shows the drain conductance damping the ring at vdd.
