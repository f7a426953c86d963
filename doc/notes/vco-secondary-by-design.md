# Secondary damped by design on plain devices, attempt 1

On the plain lv devices the coupled kick grew by 1.9 to 2.6 at tt and fast, because the RF form's
lumped gate and body resistance had been the secondary's only damping (the note on the oscillator
on a device form that merges and splits alike). The core is now damped by two drawn elements that
the extraction keeps, and the tuning path, the bank and the tank were resized around them. This is
the first attempt on the new form, and it meets the row at every corner.

## Circuit

| element | value | purpose |
|---|---|---|
| R12, R13, in series with each transconductor gate | rppd 10 x 2.6 um, about 75 ohm (65 to 79 ohm over the corners) | a lag of its own: with the gate capacitance it delays the secondary's current, so the tuning loop adds loss to the primary instead of taking it away |
| R14, R15, sp and sn to vss | rppd 1 x 3.8 um, about 1 kohm | the secondary's own loss, and a DC path that takes part of the transconductor current past the NMOS pair |
| tuning diode MP11 and the V to I | twice the current, transconductors at 8 times the diode | the vt node settles in 0.8 ns instead of 2.9 at tt, and the window's slope rises by about half |
| bank | 0.825 of the old capacitance, switches likewise | a smaller step, so that adjacent bands overlap at slow |
| C20, C21, p and n to vss | cap_cmim 11.6 um squares | centres the band between slow and fast |
| MN3, MN4 | 10 um, unchanged | |

The transconductor current all flowed through the secondary pair before, so its common mode rose
with vc. At slow and vc = vdd the transconductors ran out of drain headroom (0.18 V), their loss
rose with A, and the primary's swing collapsed to 0.05 Vppd. With R14 and R15 the pair carries
less current and the common mode stays lower, so the core holds its swing at slow up to vdd
without the secondary's de-damping. rppd was chosen over rsil for both, since it moves by about
10 % over the corners against rsil's 40 %.

## Phase of the secondary

vco_bands now prints the phase of v(sp, sn) against v(p, n) at the window ends. In the running
oscillator the secondary lags by 7.9 to 11.6 degrees at tt (vco_bands at tt, schematic, commit
b37e598), with A from 1.71 to 1.83.

In the held kick the ring's own phase is what decides. On a scratch deck (vco_core and the
transformer with ideal 50 uA bias and 40 fF a side, core held at vdd through 5 kohm, not kept in
the tree), the held ring at vc = 0.85 V led the primary by 4.6 to 7.6 degrees at tt on the plain
committed core and grew (1.88 to 2.02). On the new core it leads by 2.0 to 2.9 degrees and decays
(0.003 to 0.009 at tt and fast). The RF-form core led by 6.5 to 8.7 degrees and still decayed, so
the phase alone does not decide: its lumped resistance added loss that the plain form lacks.

## Runs on the scratch deck

These set the values. They are relative only (no dividers on the tank, ideal bias), worst held
kick at fast over codes 0, 3 and 7 at vc_max, with the pair at 10 um and 12 um, and the least
swing at slow over codes 0 and 7 from vc = 0 to vdd.

| variant | kick at fast | 12 um pair | tuning at tt, code 3 | least swing at slow |
|---|---|---|---|---|
| plain committed core | 2.62 | | 1.2 % | |
| gate lag 72 ohm | 0.68 | 2.07 | 2.3 % | 0.63 Vppd |
| gate lag 100 ohm, 8 um pair | 0.001 | 0.05 | 2.8 % | core stops at vc_max |
| 1 kohm to vss, gate lag 60 ohm | 0.004 | 0.03 | 2.4 % | 0.67 Vppd |
| the same, V to I at twice the current and 1.5 times the slope, gate lag 75 ohm | 0.009 | 0.30 | 2.4 % | 0.66 Vppd |

A stronger core (1.3 to 1.6 times the width) held the swing at slow only with a larger tail
current, and its larger swing compressed the tuning to 0.9 to 1.7 % at tt, since the secondary
then clips. A smaller secondary inductance in the transformer model (2 and 2.8 nH) gave at most
1.6 % of tuning at tt wherever the core still held at slow.

## Bench results

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| secondary_stable (coupled, alone) | 0.0040 (0.0040, 0.0008) | 0.0003 (0.0003, 0.0003) | 0.0078 (0.0078, 0.0010) | secondary, schematic |
| pair at 12 um (coupled, alone) | | | 0.2464 (0.2464, 0.0011) | secondary on a scratch copy of the netlist |
| upper_mode (dB) | -93.0 | -97.1 | -86.8 | secondary, schematic |
| band ends (MHz) | 5915 to 6632 | 5794 to 6517 | 6045 to 6806 | vco_bands, schematic |
| band overlap (% of step) | 53.4 | 32.0 | 119.2 | vco_bands, schematic |
| least swing (mVppd) | 914 | 744 | 899 | vco_bands, schematic |

Every figure but the 12 um run comes from the clean-clone CI run of 614497b. The 12 um run is a
`signoff sim` run of commit b37e598's netlist at fast (R3 and R4 not yet halved), with MN3 and MN4
edited in a copy of the netlists under build/ and a copy of the configuration pointed at it.

## A tone on the held primary

With the core held, the feedback divider has no input and free-runs. Its latches put a 6.7 mVppd
tone near 7.7 GHz on p and n, which the transconductors carry to the secondary as a 3 to 9 mV
floor that neither grows nor decays. At fast that floor read as an envelope ratio of 1.25 for the
secondary alone, although the kick's own ring fell from 0.3 V to 2 mV within 0.4 ns. With the
divider's enable held low the floor is gone (0.0011). The held decks now keep the divider off and
its input devices on the tank, and the running decks keep it on.
