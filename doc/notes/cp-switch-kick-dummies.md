# Dummy switches against the pump's fixed charge a cycle

## What we saw

In the clean-clone CI run of commit ddf2d45 the charge check of loop_tran failed at slow and fast.
Each transistor cycle put −g·(e − e0) into the filter, with a fixed charge of +0.32, +0.62 and
+1.01 fC a cycle at tt, slow and fast (see the note on the charge check at the corners). The
output switches' kick on the small C2 was the likely source, but its split against sink and
source mismatch over the reset overlap had not been measured.

## Measurement

benches/dev/charge_split.py runs refbuf, pfd, cp and lpf as in the locked loop, with the bias cell,
200 fF on vc for the oscillator's tuning input and the pump's output current through a 0 V source.
vc is held for 30 ns while the pump's amplifiers settle and then left to the filter. Each run is
one ngspice process of 12 reference periods at one phase error, and the charge is the mean of the
last four cycles. The trim code is the one loop_tran chose at each corner (16 at slow, 13 at fast,
17 at tt). Three modes split the charge:

- pfd: the PFD drives the pump, feedback edge 0 or ±20 ps late at the buffers' inputs.
- held: the same with vc held by a source throughout, so the switches' kick cannot move vc.
- direct: UP and DN as equal pulses of one and two overlaps with 150 ps edges, no PFD. The charge
  is then Qs + ΔI·w, which splits it into a part that does not depend on the width and the source
  minus sink current while both sides are on.

Charge a cycle at zero phase error, original pump of commit 529a776 in the deck of commit cf8ff5b,
vc at 0.55 V, on the schematic:

| run | slow | fast | tt |
|---|---|---|---|
| pfd, vc free (fC) | +0.49 | +0.49 | +0.47 |
| held, vc held (fC) | +0.10 | −0.01 | +0.05 |
| slope g from ±20 ps (µA) | 82 | 91 | 102 |
| direct, ΔI while both are on (µA) | 0.65 | 2.3 | 1.35 |
| direct, ΔI over the PFD's overlap (fC) | +0.32 | +0.60 | +0.49 |
| direct, width-independent part Qs (fC) | −0.35 | −1.38 | −0.88 |

## Cause

Holding vc takes 80 to 100 % of the fixed charge away, so it comes from vc moving under the
switches, not from the currents themselves. At slow, vc dips by about 9 mV at the start of a pulse
and comes back at its end. The PMOS switch MSW3 has twice the gate area of the NMOS switch MSW1, so
their gate edges do not cancel on vc. With vc free the switches conduct while vc is displaced, and
the charges of the two edges no longer cancel. We did not split this part further.

Mismatch is not negligible while both sides are on. The direct runs give 0.65 to 2.3 µA, far
above the DC mismatch of under 0.3 % in the pump note, which puts +0.3 to +0.6 fC on vc over the
overlap. It is offset by the switches' own charge with ideal edges (Qs), and with the PFD's edges
the held runs leave 0.1 fC or less. The direct runs do not reproduce the PFD-driven total, since
their edges are symmetric and the PFD's are not, so they bound the mismatch share and no more.

Switches of half width do not help. With MSW1 to MSW4 at 4 and 8 µm (and the replica's MSW5 and
MSW6 with them) the charge was +0.55, +0.42 and +0.46 fC at slow, fast and tt. Half the width
halves the kick but also doubles the drop across each switch, which is the likely reason that the
charge stays about the same. This was not checked further.

## Fix

Dummy switches on vc, each with drain and source on vc and driven by the opposite phase: MDU1
(NMOS, gate upb) against MSW1 and MDU2 (PMOS, gate dn) against MSW3. They take up the charge that
the switches put on vc at every edge. Dummies of half the switches' size cancel best at 0.55 V but
overcorrect at the slow lock point (0.693 V), as loop_tran showed, so they are drawn at a quarter
(2 µm NMOS and 4 µm PMOS). Dummies on the dump side as well, to keep the four PFD outputs equally
loaded, did worse.

Charge a cycle at zero phase error in the development deck (fC):

| pump | slow, 0.55 V | slow, 0.693 V | fast, 0.55 V | fast, 0.70 V | tt, 0.55 V |
|---|---|---|---|---|---|
| original | +0.49 | +0.40 | +0.49 | +0.66 | +0.47 |
| switches at half width | +0.55 | | +0.42 | | +0.46 |
| dummies 4 and 8 µm (half) | −0.07 | −0.46 | −0.07 | | −0.08 |
| dummies on vc and on the dump, 4 and 8 µm | −0.16 | | −0.21 | | −0.26 |
| dummies 1.5 and 3 µm | | 0.00 | +0.16 | +0.24 | |
| dummies 2 and 4 µm (drawn) | | −0.13 | +0.11 | +0.11 | |

The columns at 0.55 V ran on the netlist of commit 529a776 (the original pump) with the switch
widths or the dummies edited into the run's copy. The half-size dummies drawn in commit cf8ff5b
gave the same figures. The columns at 0.693 V and 0.70 V, the
lock points of loop_tran at slow and near it at fast, ran after the first slow loop_tran run on
the netlist of cf8ff5b with the dummies' widths edited or removed (variant du:N:P of
charge_split.py). The drawn pump of commit 7ff97ac is the du:2:4 variant. Run on its own netlist (commit 92695bb),
it gives −0.13 fC at slow and 0.693 V and +0.14 fC at fast and 0.664 V, against +0.40 and +0.65 fC
for the original pump at the same points, so the fixed charge is cut to a third or less at both.

The dummies load upb and dn, so the PFD's overlap shrinks by 10 to 20 ps (487 ps at slow in
loop_tran, 248 ps at fast in the development deck, against 0.25 ns aimed for in the PFD note).

The schematic was redrawn with wires at the same time. A connectivity check of the netlists before
and after the redraw (same devices, parameters and pin groups) found no difference. Internal nets
other than dump, sink, replica, replica_sink, source_gate, sense, bias_n, bias_p, bias_casp,
bias_casn, dump_drive and enb no longer carry names. The two fault patches of the pump were
rewritten against the new schematic with the same edits.

## Results

loop_tran on the schematics, `signoff sim signoff/enklo.toml loop_tran --corner CORNER -j 3`. The
fixed charge and e0 come from benches/dev/charge_fit.py, which fits −g·(e − e0) to the twenty
judged and unjudged cycles of the late and early runs, as was done for the CI run.

| corner, pump | commit | late ratios | early ratios | fixed charge (fC) | e0 (ps) | settling offset (ps) | charge check | cpu_s |
|---|---|---|---|---|---|---|---|---|
| slow, original (CI run) | ddf2d45 | 0.62 to 0.82 | up to 1.38 | +0.62 | 7.5 | 11.5 | missed | |
| slow, dummies 4 and 8 µm | cf8ff5b | 0.92 to 1.28 | 0.56 to 0.84 | −0.51 | −6.6 | −4.4 | missed | 1303 |
| slow, dummies 2 and 4 µm | 7ff97ac | 0.81 to 1.01 | 0.79 to 0.96 | −0.08 | −1.0 | 1.5 | met | 1397 |
| fast, original (CI run) | ddf2d45 | 0.42 to 0.68 | up to 1.43 | +1.01 | 10.2 | 15.0 | missed | |
| fast, dummies 2 and 4 µm | 7ff97ac | 0.72 to 0.85 | 0.81 to 1.03 | +0.25 | 2.9 | 4.2 | met | 2168 |
| tt, original (CI run) | ddf2d45 | | | +0.32 | 3.1 | 3.9 | met | |
| tt, dummies 2 and 4 µm | 7ff97ac | 0.85 to 1.05 | 0.82 to 1.03 | −0.07 | −0.7 | −0.4 | met | 1665 |

The fixed charge falls to an eighth at slow, a quarter at fast and a fifth at tt, and lock_corners,
lock_tt and lock_transistor_correction are met at all three corners. The fast late cycles keep the
least margin (0.723 against 0.70), since the fixed charge is still positive there. Every run
counted 32 tank cycles in each period and locked in its settling run. The PFD overlap that
loop_tran measured was 495.6 ps at slow, 248.8 ps at fast and 348.4 ps at tt. The lock points
were 0.693 V (trim 16), 0.664 V (trim 13) and 0.464 V (trim 17).

phase_offset at tt (`--samples 0`, vc held) gives a worst static phase error of 7.14 ps with the
drawn pump (commit b479e33, same pump as 7ff97ac), 9.33 ps with the half-size dummies (cf8ff5b) and
5.33 ps before, all within the 60 ps limit. With the drawn pump it gives 11.57 ps at slow and
4.23 ps at fast (commit 92695bb, same pump as 7ff97ac); those corners were not run on the original
pump here. ref_spur at tt gives −62.5 dBc (limit −40 dBc, commit 92695bb), also not compared
with the original pump. Holding vc hides the kick, so the dummies' own charge
shows there as a few ps at code 31.

## Running the scripts

The commands below are run from the repository root with PDK_ROOT=/opt/pdk. Both scripts find
the netlists and the benches from their own path, and take FOLDER relative to the current folder.

charge_split.py makes and runs one deck, one ngspice process, from the netlists in build/xschem, so
`make netlist` must come first. The .spiceinit that it copies from the kit reads PDK, so PDK must be
set as well:

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
make netlist
python3 benches/dev/charge_split.py CORNER CODE VC FOLDER VARIANT MODE VALUE
python3 benches/dev/charge_split.py slow 16 0.693 build/dev/split/slow drawn pfd 0
```

MODE is pfd or held with VALUE the feedback edge's delay in ps, or direct with VALUE the pulse
width in PFD overlaps. VARIANT drawn runs the netlist as it is. du:N:P sets the widths of the
NMOS and PMOS dummies in um on the run's copy and removes a dummy given 0, so du:0:0 is the
original pump on today's netlist. half halves the output and replica switches. The run works in FOLDER/VARIANT_MODE_VALUE
and simulates its deck every time. It prints a line with the mean charge of the last four
cycles (`q_fc`), their spread, the UP and DN overlap (`overlap_ps`) and the final vc, then the
charge of every cycle (`cycles_fc`). A run takes about 40 s at tt. One run was made on commit
4b67ce4 at tt, code 17 and 0.464 V (drawn, pfd 0), which gave +0.02 fC and an overlap of 348.4 ps.
The other variants and the tables above were not rerun.

charge_fit.py reads a finished loop_tran corner folder and runs no simulation:

```
signoff sim signoff/enklo.toml loop_tran --corner slow -j 3
python3 benches/dev/charge_fit.py build/signoff/enklo.sim.loop_tran/spec/loop_tran/slow
```

It takes C1, C2 and the pump currents from the run's command.log and the waveforms from open.txt,
late.txt and early.txt. It prints `e_ps`, `q_fc` and the charge ratio of each late and early cycle,
then the fit as `g_ua`, `g_over_icp`, `q0_fc` (the fixed charge), `e0_ps` and `rms_fc`. It was not
rerun on commit 4b67ce4, because no loop_tran run folder was in the tree and a loop_tran run takes
20 to 40 minutes of CPU.

## Not done

- The twenty mismatch samples of phase_offset at tt were started on the half-size dummies and
  stopped, to keep the core budget, and were not run on the drawn pump. Only `--samples 0` runs
  were made.
- benches/dev/cp.sp (DC tables of the pump note) was not rerun with the dummies for this note.
  A later rerun reproduced those tables (see the pump note).
- The development deck puts a capacitor where the oscillator's tuning input is, and its fixed
  charge for the original pump is 0.2 fC (slow) and 0.35 fC (fast) below loop_tran's. The dummies' size
  was set from it at slow and fast only, and fast keeps a positive +0.25 fC in loop_tran.
- The PFD overlap at fast is now 248.8 ps in loop_tran, just under the 0.25 ns that the PFD
  note aimed for. No limit reads it.

## On the extracted core

The dummies were sized on a development deck with a capacitor in place of the oscillator's tuning
input. loop_tran's transistor runs hold the real input, and in the clean-clone CI run of 2b7d293
(extracted core, C1 of 11.7 pF) the charge into the filter over Icp·e was:

| corner | late runs | early runs |
|---|---|---|
| tt | 0.883 to 1.060 | 0.873 to 1.056 |
| slow | 0.882 to 1.068 | 0.902 to 1.128 |
| fast | 0.819 to 0.942 | 0.817 to 0.961 |

The least ratio is 0.817 at fast, against the 0.70 of the check, where the schematic run of 7ff97ac
left 0.723. The margin that the open items asked about is there on the drawn block, so the dummies
stay as drawn and the item is closed.
