# Output path: second attempt

The second attempt on out_modes changed the output divider, the /2 and /4 select drive in outmux,
the cmlbuf currents and the bench. The swing and duty rows are now met at typical and fast, and the
runt row is missed by 2 pulses at typical and 4 at fast. At the slow corner the first divider does
not lock to the cmlbuf output, so /2 and /4 run at the divider's own rate and every row fails.

## What was changed

- div_cml2 keeps its clock bias up while en is low and switches a 60 um PMOS header instead. A
  start pulse of about 0.85 ns pulls outp low after en rises and releases it abruptly. The divider
  now divides 1 to 2 ns after en at every corner with 0.8 Vppd, where it took 5 to 7 ns or never started
  (see the note "div_cml2: late start under a running clock"). Its outputs sit near vss while it is
  off.
- outmux AC-couples in2 and in4 (8 um x 8 um cap_cmim, 5 kOhm to a 0.8 vdd rppd divider), because
  the divider outputs sit near 0.75 V, which starved the /2 and /4 pairs and their retiming
  latches.
- The /2 and /4 select and park gates in outmux are driven rail to rail by inverters from the
  slave outputs. With CML levels the /2 park device stayed on in /2 (its gate at 0.45 V, the tail
  node at 0.15 V) and gave 15 % of duty error. Each inverter has a 6 um pull-up and a 0.5 um
  pull-down, so the select and park devices change make-before-break. With a plain chain (select
  driver, then park driver behind it) the tail had no path for about 20 ps when a mode was left,
  the spine fell to zero difference and two short pulses came out. That cut the runts at typical
  from 9 to 2 in a development run of the bench.
- cmlbuf runs 1.2 mA in its first stage and 2 mA in its second (was 0.7 and 1.5 mA), because at
  the slow corner it gave only 0.35 Vppd from a 0.62 Vppd tank.
- The bench uses the drawn oscillator and the bias cell only (the sine and ideal-current fallbacks
  are gone). The oscillator gets a 1 mA, 50 ps kick across p and n and settles for 15 ns. Decks use
  trap with KLU and `rshunt` of 1 TOhm, because the disabled dividers otherwise leave nodes with no
  DC path and KLU reports a singular matrix. Two decks run at once.
- The bench gives a mode a duty figure of 50 % when its period at the spine is more than 3 % away
  from the mode times the /1 period, since a free-running divider can pass the swing and duty
  rows. The /2 window now starts 1 ns after en2 rises, because the retimed select moves 0.6 to
  0.8 ns after it, and /2 runs 2 ns.

Tried and dropped:

- A series device in the /1 path, held on by a delayed OR of en1, to stop the /1 leak in the other
  modes. It took the /2 duty error at typical only from 4.6 to 4.2 % and shortened the first /1
  pulse to 58 ps.
- A dummy park device on outn to balance the load of the park stack on outp. No effect on duty.
- Wider clock pairs in the /2 and /4 retiming latches (12 um slave, 3 um master). They loaded the
  AC-coupled clocks and made the entry worse.
- Degenerated pull-downs with a keeper in the select drivers. The keeper delayed the select by more
  than 1 ns.
- Larger loads (340 Ohm) in the cmlbuf second stage. The first divider still did not lock at slow,
  and the lower common mode cost the /1 swing.

## Figures

out_modes, signoff schematic runs, four select phases at each corner.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| swing_min_mvppd | 583.7 | 386.0 | 715.7 | at least 400 |
| duty_err_max_pct | 3.91 | 50 | 2.69 | at most 5 |
| runt_pulses | 2 | 70 | 4 | 0 |
| i_out_ma | 11.53 | 10.12 | 12.98 | |
| CPU time, min | 9.4 | 6.3 | 10.1 | about 8 |

The output path draws 11.5 mA at typical in /1 with both dividers off, against about 9.5 mA in the
plan. The extra current is the retiming latches (2.8 mA) and the stronger cmlbuf. The CPU time is
the sum of both ngspice processes, measured while other work shared the machine (a development run
of the same decks at typical took 8.1 minutes).

Before the last change (the make-before-break drivers) the same bench gave 582.4, 4.10, 9 and 11.53
at typical, 384.9, 50, 67 and 10.12 at slow, and 714.4, 2.75, 18 and 12.97 at fast.

## What still fails

- At typical, both runts are at one select phase of four. One is a whole /1 pulse (see the next
  item), the other a 57 ps pulse 0.48 ns after en2 rises. The retiming latches do not
  hold well. In the probes the /2 master moved during its hold phase (its data pair is driven by the
  rail-to-rail enable) and the slave moved during the high phase of its 0.25 V a side clock. The
  select therefore moves about two half periods after the enable edge, at a phase that depends on
  the edge.
- At fast, the four runts (one at each select phase) are whole /1 pulses of 80 ps that start 1.5
  to 1.7 /1 periods after en1 falls. The bench allows 1.5 periods of the mode left and then applies
  40 % of the /2 period, while the /1 retiming path (front latch, master and slave) parks the
  output 2.2 periods after en1. Either the allowance follows that latency or the en1 path must
  become faster.
- At slow, the tank gives about 0.62 Vppd at code 4, cmlbuf about 0.5 Vppd, and the first divider
  runs at about 2.5 GHz in place of 3.1 GHz. Alone, the divider also fails with 0.5 Vppd at ss at
  6.4 and 3.2 GHz and works with 0.8 Vppd. The /1 swing at the spine is 415 mVppd there.
- The /2 duty error is 2.7 to 3.9 %, with the divider output itself within 0.5 %. The offset appears
  in outmux, and its source was not found.
- The CPU time exceeds about 8 minutes at typical and fast.

Next steps: a retiming flip-flop whose master takes a CML-level enable, latch clocks of at least
0.4 V a side, and more clock swing for the first divider at slow (a larger first stage in cmlbuf or
a divider with a lower input threshold).
