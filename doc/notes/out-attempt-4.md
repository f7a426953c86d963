# Output path: fourth attempt

The fourth attempt moves the two CML blocks, div_cml2 and cml2cmos, from the kit's RF device form
to the plain lv devices. Nothing else in the output path or the benches was changed. The swing and
duty rows are met at typical and fast, and the swing row at slow. The duty row is still missed at
slow, because the second output divider still does not divide there, and the runt row is missed at
every corner.

## What was changed

The RF form (rfmode=1) adds a gate resistance and body resistances once per instance, while the
extraction writes every finger as its own instance. A schematic on that form therefore does not
predict its layout. The plain lv devices merge and split alike, so both blocks now use them with
their sizes unchanged.

| block | devices | size | was |
|---|---|---|---|
| div_cml2 | clock pairs M1, M2, M7, M8 | 4 um, ng=2, l=0.13 um | sg13_lv_rf_nmos, rfmode=1 |
| div_cml2 | data pairs M3, M4, M9, M10 | 6 um, ng=2, l=0.13 um | sg13_lv_rf_nmos, rfmode=1 |
| div_cml2 | cross pairs M5, M6, M11, M12 | 7 um, ng=2, l=0.13 um | sg13_lv_rf_nmos, rfmode=1 |
| cml2cmos | input pair M1, M2 | 4 um, ng=2, l=0.13 um | sg13_lv_rf_nmos, rfmode=1, lvs_model=rfnmos |
| cml2cmos | mirror load M4, M5 | 4 um, ng=2, l=0.13 um | sg13_lv_rf_pmos, rfmode=1, lvs_model=rfpmos |

The plain symbols have their pins where the RF symbols have them, so every wire stays connected.
Both schematics were netlisted before and after the change. The netlists differ only by the
`rfmode=1` on these 16 device lines, and every node, instance and size is the same.

## Figures

out_modes, schematic, four select phases at each corner. Each column comes from
`signoff sim signoff/enklo.toml out_modes --corner CORNER`, run on 4b67ce4 with uncommitted changes
to div_cml2 and cml2cmos. The oscillator core in that tree was still on the RF form, and its move
to the plain devices comes later, so these figures are a record of this state and must be rerun in
CI.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| swing_min_mvppd | 717.1 | 477.1 | 808.0 | at least 400 |
| duty_err_max_pct | 1.83 | 50 | 0.73 | at most 5 |
| runt_pulses | 4 | 72 | 3 | 0 |
| i_out_ma | 14.50 | 12.88 | 16.24 | |
| CPU time, s | 226 | 182 | 235 | |

The CPU time is the user and system time of the signoff process and its two ngspice processes,
since out_modes prints no cpu_s. The runs shared the machine with other work.

The modes give these figures, read from the same runs with the bench's own measurement functions.
They are equal within 0.6 % across the four phases, except the free-running /4 at slow.

| mode | tt | slow | fast |
|---|---|---|---|
| /1 | 717 mVppd, 0.48 % | 501 mVppd, 1.79 % | 808 mVppd, 0.24 % |
| /2 | 747 mVppd, 1.83 % | 477 mVppd, 4.14 % | 850 mVppd, 0.73 % |
| /4 | 888 mVppd, 0.91 % | 488 mVppd, 10.8 to 11.4 %, divides by 2.44 | 931 mVppd, 0.67 % |

The bench's stderr log holds only the figures at tt and fast. At slow it adds
`out_modes: /4 at phase 0.0 divides by 2.45` and the same line with 2.44 at phases 0.29, 0.54 and
0.81. The ngspice logs show the operating point reached by source stepping after both gmin
steppings fail, at every corner and with either device form, and the same holds for the operating
point of vco_bands.

## Comparison with the RF form

To separate the device form from other changes since the third attempt, out_modes was also run as
a development run on the same tree with div_cml2 back on the RF form. The bench ran unchanged on a
copy of the run's cell netlist in which only the 12 div_cml2 lines carry `rfmode=1` again
(cml2cmos is not in out_modes). These runs are not committed.

| figure | tt, RF | tt, plain | slow, RF | slow, plain | fast, RF | fast, plain |
|---|---|---|---|---|---|---|
| swing_min_mvppd | 713.7 | 717.1 | 431.9 | 477.1 | 805.7 | 808.0 |
| duty_err_max_pct | 2.34 | 1.83 | 50 | 50 | 1.22 | 0.73 |
| runt_pulses | 4 | 4 | 72 | 72 | 3 | 3 |
| i_out_ma | 14.50 | 14.50 | 12.87 | 12.88 | 16.23 | 16.24 |
| /4 period at slow, /1 periods | | | 2.41 | 2.44 | | |

No row gets worse with the plain devices. The /2 mode gains 45 mVppd at slow, and its duty error
falls by 0.5 points at tt and fast. The runts are the same pulses in both forms. At slow the first
/2 pulse is shorter with the plain devices (113 to 114 ps against 120 to 121 ps), and it is a runt
in both.

## Feedback divider at slow

vco_bands carries the feedback divider (div_cml2, cml2cmos and the TSPC chain) and the output path
as loads on the tank. `signoff sim signoff/enklo.toml vco_bands --corner slow` on the same tree gave
the figures below, with no message about oscillation or settling in its stderr log. It took 175 s
of CPU (cpu_s). Note that vco_bands does not check that the feedback divider divides, so this run
shows only that the tank and its loads still behave with the plain devices.

| figure | slow | limit |
|---|---|---|
| f_low_mhz | 5781.8 | at most 6144 |
| f_high_mhz | 6662.4 | at least 6400 |
| overlap_min_pct | 47.3 | at least 20 |
| kvco_mid_mhz_per_v | -299.4 | |
| swing_min_mvppd | 552 | |

## What still fails

The second output divide-by-2 still does not divide at slow. /4 reaches the spine at 2.44 times
the /1 period, against 2.41 with the RF form, and the device form alone does not bring div_cml2 to
divide a 3.2 GHz clock at ss. The duty row is missed at slow with 50 %, and is met at tt and fast
with 1.83 and 0.73 %.

The runt row is missed at every corner, with 4, 72 and 3.

- At tt (one at each phase) and fast (at phases 0.29, 0.54 and 0.81), every runt is the last whole
  /1 pulse, 77 to 80 ps (66 ps at fast, phase 0.54), which starts 1.71 to 1.86 /1 periods after en1
  falls. The bench judges it against the /2 period from 1.5 periods on, as in the third attempt.
- At slow each phase gives 18. Of these, 16 are pulses of the free-running /4 clock around the /2
  to /4 and /4 to /1 changes, one is the first /2 pulse (113 to 114 ps against a limit of 129 ps),
  and one is the first /1 pulse after /4 (53 ps against 65 ps).

The duty and runt rows therefore stay pending with four recorded attempts.
