# Oscillator on a device form that merges and splits alike

The kit's RF device form (sg13_lv_rf_nmos and sg13_lv_rf_pmos, rfmode=1) adds a gate resistance
(rgo) and the body resistances (rbulko, rwello) once per instance and not once per finger. The
schematic of vco_core wrote each large device as one multi-finger RF instance, while the extraction
of the drawn core writes every finger as its own instance. A 40-finger instance in the schematic
therefore carried about 40 times the lumped loss of its drawn fingers, and that loss damped the
secondary, cut the tank's swing and halved the tuning gain (LR-25, LR-26 in the design review). The
plain lv devices (rfmode=0) merge and split within about 1 %, so a schematic on them should predict
the drawn block.

We ran the project's own benches at tt on three forms of vco_core to check that the device form
alone explains the extracted block.

## Forms and runs

Every run was made on commit 4b67ce4, each form in its own scratch worktree.

| form | vco_core netlist | what was changed from 4b67ce4 |
|---|---|---|
| committed schematic | build/xschem/vco_core.spice | nothing (RF form, nine estimated wire loads of 2 to 10 fF) |
| new form | build/xschem/vco_core.spice | in xschem/vco_core.sch only: MP1, MP2, MN1, MN2, MP3, MP4, MN3, MN4, MN13, MN16 and MN19 moved to sg13_lv_pmos and sg13_lv_nmos without rfmode=1, same sizes, and the wire loads set to the second cut's extracted values (p and n 60 fF, sp and sn 15 fF, gp and gn 16 fF, vt 89 fF, tail 144 fF, gc kept at 3 fF) |
| extracted second cut | signoff's extraction of build/layout/vco_core.gds (`make layout` of layout/vco_core.tcl) | a scratch copy of signoff/enklo.toml with a `[[cell]]` table giving vco_core its `layout` key |

div_cml2 and cml2cmos stay on the RF form in all three, as committed. The secondary bench and
vco_bands were run with `signoff sim signoff/enklo.toml BENCH --corner tt` on the two schematics and
with the scratch copy on the extracted block. vco_secondary, the kick on the block alone, was run with
signoff/vco_core.toml on the extracted block, and with a scratch copy of it holding `layout = ""` on
the two schematics, so that its kick row compares all three forms on one bench.

## Figures at tt

Every figure is from the named bench at tt. The first two columns simulate the schematic of vco_core,
the third its extracted netlist. Every other block is on its committed schematic.

| figure | bench | committed schematic | new form | extracted second cut |
|---|---|---|---|---|
| envelope_ratio_max | secondary | 0.102 | 2.012 | not measured (below) |
| envelope_ratio_coupled, envelope_ratio_alone | secondary | 0.0867, 0.102 | 2.012, 0.0387 | not measured |
| envelope_ratio_max | vco_secondary | 0.0073 | 1.985 | 1.701 |
| envelope_ratio_coupled, envelope_ratio_alone | vco_secondary | 0.0073, under 0.0001 | 1.985, 0.106 | 1.701, 0.0722 |
| worst coupled kick (code, vc) | vco_secondary | 7, 0.85 V | 3, 0.85 V | 1, 0.85 V |
| f_low_mhz | vco_bands | 5854.1 | 6201.3 | 6239.6 |
| f_high_mhz | vco_bands | 6642.5 | 7108.1 | 7059.3 |
| overlap_min_pct | vco_bands | 31.8 | −45.3 | −45.7 |
| kvco_mid_mhz_per_v | vco_bands | −250.2 | −127.7 | −115.9 |
| swing_min_mvppd | vco_bands | 833 | 1254 | 1292 |
| gain_a_vc_min_min, gain_a_vc_min_max | vco_bands | 1.701, 1.836 | 1.581, 1.714 | 1.589, 1.702 |
| gain_a_vc_max_min, gain_a_vc_max_max | vco_bands | 1.701, 1.840 | 1.599, 1.739 | 1.605, 1.726 |
| i_vco_ma | vco_bands | 5.128 | 5.077 | 5.593 |

The committed schematic's alone kick on vco_secondary prints as 0.0000. The ring falls from 0.6 V
to under 0.1 µV within 2 ns, so it is a measured figure and not a failed one.

| run | cpu_s |
|---|---|
| vco_bands, committed schematic | 270.5 |
| vco_bands, new form | 228.8 |
| vco_bands, extracted | 1188.4 |
| secondary, committed schematic | 626.7 |
| secondary, new form | 542.8 |
| vco_secondary, committed schematic | 40.1 |
| vco_secondary, new form | 29.0 |
| vco_secondary, extracted | 815.0 |

## Reading

The new form reproduces the extracted block. Its band moves up from the committed schematic by 5.9 %
and 7.0 % at the two ends against 6.6 % and 6.3 % for the extracted block, and lands within 0.7 % of
it, with the same negative overlap. Its mid-band gain is 0.51 of the committed schematic's against
0.46, its least swing is within 3 % and A within 0.02 at both window ends. The coupled kick on the
block alone grows from 0.0073 to 1.99 against 1.70 extracted, while the secondary alone stays damped
on every form. The device form therefore explains the extracted block's band shift, gain and kick
growth. What is left (gain and kick 10 to 17 % above the extracted block's, and 9 % less core
current) is not separated by these runs.

## Not run

- Any corner other than tt, and any bench other than vco_bands, secondary and vco_secondary.
- The secondary bench on the extracted block. It stops in its running part, since it reads the
  secondary pair's currents by the schematic's instance names, which the extraction renumbers:
  `running.sp: Error: RHS "@n.xcore.xmp3.nsg13_lv_pmos[ids]" invalid` (and the same for xmn3). The
  extracted kick is therefore taken from vco_secondary only.
- div_cml2 and cml2cmos on the plain form.

## Redesign on the new form

The redesigned core and its figures are in the note on the secondary damped by design.
