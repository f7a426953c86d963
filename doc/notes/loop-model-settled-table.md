# The oscillator table from settled holds

The design review of the model landing (LR-16) found that loop_model's tuning table was read from
stepped points held 5.5 ns and fitted with one step response's shape, before the tank's bias had
settled. This note gives what we measured, why the stepped points read wrong, and how every point
of the table is now a settled hold.

## What we saw

We ran hand copies of the tuning deck at tt, code 3, with the netlist of the clean-clone CI run of
0d6cb3a (benches/loop_blocks.py of that commit). Each point ran alone from the operating point for
45 ns, and vpre_mid for 60 ns. Each row below is a free fit from 3 ns to the end of its run,
against the table of that CI run's loop_model at tt.

| point | held (MHz) | stepped table (MHz) | table against held |
|---|---|---|---|
| vc_min 0.300 V | 6315.45 | 6314.73 | −0.011 % |
| vpre_lo 0.351 V | 6304.20 | 6307.08 | +0.046 % |
| vpre_mid 0.576 V | 6243.75 | 6252.75 | +0.144 % |
| vpre_hi 0.801 V | 6182.21 | 6185.99 | +0.061 % |
| vc_max 0.850 V | 6170.39 | 6169.86 | −0.009 % |

The stepped table bent the curve. From vpre_lo to vpre_mid its gain was 54.3 MHz over the span
where the held points give 60.5, and from vpre_mid to vpre_hi 66.8 where they give 61.5. Since the
trim's gain-ratio table was built on those tables, the trimmed bandwidth was off by as much.

## Cause

We saved the core's inner nodes in a 25 ns run from the operating point at the same point. As the
swing grows in the first 2 ns, the tank's common mode rises from 0.683 V (operating point) to about
0.728 V. C2 and C3 carry that step onto the secondary's gates gn and gp, and R3 and R4 pull it into
vt, which rises by about 7 mV and falls back to its operating point with a time constant of about
4 to 5 ns. vt sets the secondary's current, so the frequency starts 0.3 % high and settles with the
same time constants as the tuning input's step response. A stepped point starts on the tail of the
one before and of this start-up, which the one held shape does not describe.

Hand runs with R3 and R4 at a half and a third of their length (scratch copies, not kept) cut the
slower time constant from 4.99 to 3.61 and 3.24 ns, and vt's own relaxation stayed at about 4 ns.
The tuning diode's node is therefore part of the lag too. A faster tuning path is left for the
drawn core (issue 7), since it moves the bands and the secondary's stability.

## Fix

Every point now starts with the tank's common mode where the running tank holds it, so the start-up
no longer kicks the gates. A run with `.ic v(p)=v(n)=0.729` at tt, code 3, vpre_mid was within
0.01 % of the 60 ns hold by 6 ns and 0.002 % by 10 ns, against 0.095 % at 10 ns from the operating
point.

- **Guard.** One run holds GUARD_CODE (3) at vpre_mid for 20 ns from the operating point, then
  steps to vpre_hi for 15 ns (25 and 20 ns in the runs of d88a803). The hold gives the settled frequency and the tank's common mode over
  its last 5 ns; the step gives the tuning input's lag and the divider delay. loop_model refuses a
  table whose point at code 3 and vpre_mid lies more than 0.02 % from the hold.
- **Points.** Every control point is a run of its own for 9 ns, started at that common mode and
  fitted freely from 1 ns. Against the 25 to 60 ns holds at tt these fits are within 0.006 %
  (codes 0, 3 and 7, vc_min to vc_max). Where the fit is refused, or a fit that stops 2 ns earlier moves
  by more than 0.01 %, the point runs again for 22 ns. At fast every vpre_lo point needs this: it
  still drifts by 0.03 to 0.05 % at 9 ns, and at slow the points at vc_max, where the swing sinks.
- **Codes.** Only the codes that the band search can settle on get full rows. The search tries
  code 4 at vpre_mid, then 2 or 6, then the odd codes, and compares code c at vpre_hi with c + 1 at
  vpre_lo. The bench follows that search for every target from 32 times 192 MHz to 32 times 200 MHz,
  measuring each code it compares at vpre_mid and taking both branches where a comparison lies
  within 0.6 % (a count of the 32-cycle window and the table's error). Each result c and c + 1 are
  measured at all five points. A code compared only at vpre_mid keeps its measured point there; a
  code never read runs at vpre_mid where the tank's law puts it (1/f² straight in the code,
  fitted over the measured rows). Either takes the shape of the nearest measured row. loop_model
  fails if a lock lands on a code that is not measured, and the model's file lists the measured
  codes.
- **drift_fit** measures every code at every point, since it prints every band.

## The slow points at fast

A hand run of the fast corner's point at code 3 and vpre_lo, 20 ns with the core's nodes saved
(netlist of the run of d88a803), shows why those points drift. vc = 0.368 V leaves 49 mV across the
V to I's degeneration, so the tuning diode carries little current and vt settles with about 10 ns:
it rises from 0.6408 to 0.6442 V over 20 ns while gc and the tail settle within 4 ns. The tuning
input is therefore slower near vpre_lo at fast than at the guard's point, and the model's lag,
fitted at code 3 and vpre_mid, is short for lock points there. No reference of the nine locks
near vpre_lo at fast in the run of d88a803 (lowest lock point 0.60 V), so this is recorded, not
modelled.

## Runs

| command | commit | corner | codes measured | guard error | cpu_s |
|---|---|---|---|---|---|
| `signoff sim signoff/enklo.toml loop_model --corner tt` | working tree before 5601c9d, 10 ns points, C1 5.2 pF | tt | 1 to 5, and 6 at vpre_mid | +0.0039 % | 1006 |
| `ENKLO_JOBS=2 signoff sim signoff/enklo.toml loop_model --corner tt` | d88a803 | tt | 1 to 5, and 6 at vpre_mid | +0.0042 % | 1124 |
| same | d88a803 | slow | 1 to 5, and 6 at vpre_mid | +0.0075 % | 1345 |
| same | d88a803 | fast | 0 to 5, and 6 at vpre_mid | +0.0018 % | 1777 |

The runs of d88a803 shared the machine's eight cores with nine to eleven other ngspice runs, so
their CPU times are high. Six points at slow (vc_max and one vpre_hi) and six at fast (every
vpre_lo and code 0 at vc_max) ran long. At slow near vc_max a 9 ns run read up to 0.7 % high, and
the 27 ns fit moved by under 0.01 % between 22 and 27 ns, so the long runs are now 22 ns.

The figures of the runs that close this work are in the note on the loop margin.
