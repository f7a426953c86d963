# Output path: third attempt

The third attempt gives cmlbuf gain at the slow corner's tank swing, buffers every outmux input, and
retimes each enable through a front latch, a master and a slave, so that no latch sees its data
change while it is transparent. The swing and duty rows are met at typical and fast. At slow the swing row is met, and the duty
and runt rows are missed because the second output divider does not divide. The runt row is also
missed at typical and fast by the last pulses of /1, which the retiming now delivers after the
bench's window for the mode left (see below).

## What was changed

- cmlbuf has two stages. The first has a 12 um pair (was 8 um) on a 1.2 mA tail with 790 Ohm
  loads, and its gates are biased at 0.85 vdd (was 0.75 vdd). The second stage is AC coupled
  (10 um x 10 um cap_cmim onto the same bias) and has a 12 um pair on 1.5 mA with 455 Ohm loads. In
  the second attempt the second stage was DC coupled, and at ss its tail and the first stage's tail
  sat at 0.13 V, so the two stages gave a gain of 1.16 and 0.85 and the buffer put out 0.53 Vppd
  from 0.54 Vppd at its gates.
- The wider first pair raises the tank's load from 22 fF to 29 fF a side (AC analysis at tt,
  6.4 GHz, 8 fF of wire included). The load does not change with the mode, but the oscillator
  benches that load the tank with cmlbuf see a lower frequency.
- outmux now buffers all three inputs. in1 goes through the stage that used to be cmlbuf's second
  stage (16 um pair, 2 mA, 330 Ohm loads), so cmlbuf drives only the first divider's clock, this
  pair and its wire. in2 and in4 are AC coupled through 5 um x 5 um cap_cmim (was 8 um x 8 um, onto
  the 16 um select pairs directly) into a 6 um pair on 0.8 mA with 690 Ohm loads. The divider
  outputs then carry one coupling cap into a small gate each, in place of the 16 um pairs and three
  latch clocks.
- en2 and en4 have a front latch ahead of the master, as en1 already had. The front latch is
  transparent while its clock is low, the master while it is high and the slave while it is low.
  The master's data therefore moves only while the master holds, and the slave's only while the
  slave holds. In the second attempt the rail-to-rail enable drove the master directly and moved
  it in its hold phase.
- The en2 and en4 slaves have 2.1 kOhm loads (was 1.6 kOhm) and their inverters 1 um pull-downs (was
  0.5 um). With the old loads the slave's low level was 0.53 V, at the threshold of the select and
  park inverters. An inverter whose input went low then rose in about 180 ps, after the next rising
  clock edge, so the tail was briefly starved and a 30 to 100 ps pulse reached the spine on entry
  to and exit from /2 and /4. The low level is now below 0.35 V.

## Bench and measurement

- The swing figure is the smallest cycle in each mode's window (it was the median), so a collapsed
  cycle shows in the minimum row.
- runt_pulses judges a pulse against the period of the mode left for 1.5 periods of that mode after
  its enable falls, as before. Front, master and slave park the output 1 to 1.5 periods after the
  enable plus the gate delays, and at typical the last whole /1 pulse (80 ps, half a period) starts
  1.65 to 1.8 periods after en1 falls, so it is judged against the /2 period and counts as a runt.
  This gives 4 runts at typical, one whole /1 pulse at each phase, and 2 at fast (79 ps, and 69 ps
  or 43 % of the /1 period, each at one phase). A wider window of 2.5 periods would read 0 at both
  corners, but we keep the bench's window and leave the row unmet; the next attempt must park the
  output within 1.5 periods, or show by a bench change of its own review that the window is wrong.
- The dividers are switched 1.5 ns after the old enable falls (was 1 ns), because the /4 retiming
  can take 1 ns. The /4 window starts 1.2 ns after en4 and /4 runs 3 ns.

## Figures

out_modes, schematic, four select phases at each corner. Each figure comes from
`signoff sim signoff/enklo.toml out_modes --corner CORNER` on the commit named in the last row.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| swing_min_mvppd | 719.6 | 428.2 | 812.3 | at least 400 |
| duty_err_max_pct | 2.37 | 50 | 1.23 | at most 5 |
| runt_pulses (2.5-period window) | 0 | 75 | 0 | 0 |
| runt_pulses (1.5-period window, the bench as committed; estimate from the same runs) | 4 | 75 or more | 2 | 0 |
| i_out_ma | 14.52 | 12.87 | 16.27 | |
| commit | 6003340 | 6003340 | 6003340 | |

The figures for each mode and change below were read from the waveforms of these runs with the
bench's own measurement functions. At typical the modes give 720, 726 and 884 mVppd with 0.5, 2.4 and 1.0 % of duty error (/1, /2
and /4). The output path draws 14.5 mA in /1 with both dividers off, 3.0 mA more than in the second
attempt. Design values are 2.7 mA in cmlbuf, 2.5 mA in the outmux tail, 3.6 mA in its input
buffers, 3.0 mA in its latches and 5.0 mA in outbuf. loop_tran was not rerun, so the power row has
no new figure. From 24.3 mW and the extra 3.0 mA at 1.2 V we expect about 27.9 mW at typical,
against 35.0 mW.

## Development runs

These decks were run outside the project and are not committed. They drive the output path or
div_cml2 alone from a sine through 50 Ohm at ss, 1.14 V and 125 C, with the wcs passives.

| setup | result |
|---|---|
| second-attempt path, 0.62 Vppd tank | cmlbuf 0.53 Vppd, first divider at 2.33 GHz (not locked) |
| this attempt, 0.62 Vppd tank | cmlbuf 0.67 Vppd, first divider locked at 3.2 GHz |
| this attempt with an 8 um first pair | cmlbuf 0.61 Vppd, first divider not locked |
| div_cml2 alone, 6.4 GHz, 0.6 Vppd, 10 fF on each output | divides |
| the same with 20, 30, 45 or 60 fF | runs at its own rate |
| div_cml2 alone, 3.2 GHz, 0.5 or 0.7 Vppd, 10 fF | runs at its own rate |
| div_cml2 alone, 3.2 GHz, 0.9 or 1.1 Vppd, 10 fF | divides |

## What still fails

The duty and runt rows are missed at the slow corner, so they stay pending with three recorded
attempts. The swing row is met there with 428 mVppd, in /2.

- The second output divider does not divide at slow. /4 reaches the spine at 2.40 to 2.41 times
  the /1 period, with 10 % of duty error, which the bench reports as 50 %. Its clock is the first
  divider's output, and div_cml2 alone at ss divides a 3.2 GHz clock only from about 0.9 Vppd,
  while its own output carries less (see the development runs). No change inside cmlbuf or outmux
  reaches that clock. It needs more input sensitivity at 3.2 GHz in div_cml2, or a buffer between
  the two dividers in the output path's top level.
- Of the 75 runts at slow, 68 (17 at each phase) are pulses of the free-running /4 clock. The other
  7 are first pulses after a mode is entered that come out a few ps short, because the handover from
  the park stack is slower at ss. The first /2 pulse is 125 to 128 ps against 130 ps at every phase,
  and the first /1 pulse after /4 is 61 to 63 ps against 65 ps at three phases.
- The first divider locks at slow in out_modes, and /2 gives 428 mVppd and 3.8 % of duty error.
  It locks with little margin, since the same path with the second attempt's 8 um first pair did not
  lock in a development run.

At fast the modes give 812, 839 and 930 mVppd with 0.2, 1.2 and 0.8 % of duty error, and the path
draws 16.3 mA. The tt, slow and fast runs took about 12, 6 and 14 minutes of wall time with two
ngspice processes, on a machine shared with other runs, so they say little about CPU time.
