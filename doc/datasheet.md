# ENKLO datasheet

ENKLO is a 6.4 GHz integer-N charge-pump PLL on IHP SG13G2 lv CMOS. It multiplies a 192 to
200 MHz reference by 32 and drives the PHY clock spine at /1, /2 or /4. The oscillator has no
varactor. Its tank is the primary of a transformer whose secondary is driven by a PMOS
transconductor, so the control voltage vc sets the inductance that the tank sees, and a 3-bit
cap_cmim bank centres the band over the corners. The IP has two parts:

- the analog macro (subcircuit enklo in spice/pll.spice), which holds the bias, the reference and
  feedback buffers, the PFD, the pump, the loop filter, the oscillator core, the feedback divider
  and the output path
- the calibration logic (module enklo_logic in rtl/enklo_logic.sv), which starts the PLL, picks
  the bank code, trims the pump current from the measured oscillator gain, closes the loop,
  watches for loss of lock and sequences the output mode changes

The loop filter is on chip. The transformer is not part of the drawn block and is represented by a
pi model (spice/xfmr.spice). Only the oscillator core is drawn, and every bench that holds it
simulates its extraction. The other blocks are schematics.

## Key figures

Unless a section says otherwise, the figures come from the clean-clone CI run of c4ca703, whose
figures equal those of the run of ad442cd that the README lists. The limits are the
specification's.

| quantity | value | bench, source |
|---|---|---|
| reference | 192 to 200 MHz | specification |
| output frequency | 6144 to 6400 MHz (/1), 3072 to 3200 MHz (/2), 1536 to 1600 MHz (/4) | N = 32 |
| supply, temperature | 1.2 V ±5 %, −40 to 125 °C | specification |
| band cover, worst corner | lowest band end 6090.1 MHz (fast), highest 6463.1 MHz (slow) | vco_bands, extracted core |
| loop crossover | 3.080 to 4.489 MHz | loop_model, model fitted to the extracted core |
| phase margin | at least 56.88° (slow) | loop_model, model fitted to the extracted core |
| lock time from reset release | at most 16.19 µs | loop_model, logic RTL around the model |
| jitter, 10 kHz to 40 MHz | at most 0.725 ps rms (slow), an estimate | loop_model, estimate |
| phase noise at 1 MHz, tt | −104.3 dBc/Hz, an estimate | loop_model, estimate |
| reference spur, slow | −60.3 dBc | ref_spur, extracted core |
| static phase error | at most 11.56 ps over the corners, at most 19.91 ps over 20 mismatch samples at tt | phase_offset, schematic |
| power, analog, in lock at /1, tt | 29.1 mW | loop_tran transistor runs, extracted core |
| output swing on 150 fF a side | at least 484 mVppd (slow) | out_modes, extracted core |
| oscillator core area | 21269 µm² | signoff/vco_core.toml, Magic layout |

## Block diagram

The analog macro, as in the README, with the two outputs that go to the logic:

```
 ref_in ─► refbuf ─► pfd ═══► cp ──► lpf ──vc──► vco_core ◄══► xfmr (pi model, not drawn)
                      ▲  └─► ph_err    ▲preset         │ bank[2:0]
                      │                │               ├──► div_cml2 ► cml2cmos ► div_tspc2 ×4 ─┬─► fb_clk
                 fbbuf ◄───────────────┼───────────────┼────────────────────────────────────────┘
                                       │               └──► cmlbuf ─► outpath ─► clk_out_p/n
 bias ──► every analog block (currents, vc presets)      (div_cml2 ×2, outmux with park, outbuf)
```

The macro and the logic as the integrating team connects them:

```
                ┌─────────────────────┐ ◄── en, bank[2:0], trim[5:0], loop_en ──── ┌─────────────────────┐
 reference ──┬─►│ ref_in              │ ◄── pre_lo, pre_mid, pre_hi ────────────── │                     │ ◄── rst_n
             │  │ enklo               │ ◄── en1, en2, en4, div2_en, div4_en ────── │ enklo_logic         │ ◄── pclk, APB
             │  │ (spice/pll.spice)   │ ─── fb_clk, ph_err ──────────────────────► │ (rtl/enklo_logic.sv)│ ──► lock, cal_fail
             │  │ clk_out_p/n ────────┼──► PHY clock spine                         │                     │
             │  └─────────────────────┘                                            │                     │
             └─────────────────────────────────────────────────────────── ref_clk ►│                     │
                                                                                   └─────────────────────┘
```

## Pins

### Analog macro (spice/pll.spice, subcircuit enklo)

The control inputs are 1.2 V CMOS levels, active high, driven by registers of the logic on
ref_clk. Pins marked "team" are connected by the integrating team, and pins marked "logic" join the
macro to enklo_logic.

| pin | direction | connects to | domain | meaning |
|---|---|---|---|---|
| vdd, vss | supply | team | | 1.2 V ±5 % and ground, one supply for every block |
| ref_in | in | team | reference | reference clock, 192 to 200 MHz, into refbuf |
| clk_out_p, clk_out_n | out | team | oscillator | differential CML clock to the PHY clock spine, 150 fF a side, parked low while not locked |
| en | in | logic en | ref_clk | enables the bias cell, the pump, the oscillator core and the feedback divider, and with the bias the output path |
| bank2, bank1, bank0 | in | logic bank[2:0] | ref_clk | bank code, a larger code adds capacitance and lowers the frequency (code 0 is the fastest band) |
| trim5 to trim0 | in | logic trim[5:0] | ref_clk | pump code, 6.25 µA a step by design, set by the logic between 10 and 31 |
| loop_en | in | logic loop_en | ref_clk | PFD enable, low holds up and dn low and ph_err high |
| pre_lo, pre_mid, pre_hi | in | logic | ref_clk | one-hot selects that force the filter to vpre_lo, vpre_mid or vpre_hi (fixed fractions of vdd, 0.35, 0.575 and 0.80 V by design at 1.2 V), all low releases vc |
| en1, en2, en4 | in | logic | ref_clk | outmux select of the /1, /2 or /4 clock, retimed inside outmux, all low parks the output |
| div2_en, div4_en | in | logic | ref_clk | enables of the first and second output divide-by-2 |
| fb_clk | out | logic fb_clk | oscillator / 32 | feedback divider output (TSPC), 192 to 200 MHz in lock |
| ph_err | out | logic ph_err | PFD, asynchronous | high for a cycle in which the reference and feedback edges differ by more than the PFD's window |

### Logic (rtl/enklo_logic.sv)

| pin | direction | connects to | domain | meaning |
|---|---|---|---|---|
| ref_clk | in | team | | the reference clock that also drives ref_in |
| rst_n | in | team | asynchronous | active-low reset, asserted at once and released in each clock domain on that domain's clock |
| pclk | in | team | | APB clock |
| psel, penable, pwrite | in | team | pclk | APB control |
| paddr[7:0], pwdata[31:0] | in | team | pclk | APB address and write data |
| prdata[31:0] | out | team | pclk | read data, decoded from paddr alone |
| pready | out | team | pclk | tied high, no wait states |
| pslverr | out | team | pclk | high in the access phase of a read or write to an address outside the map |
| lock | out | team | ref_clk, masked from fb_clk | lock indication, low while the reference is missing |
| cal_fail | out | team | ref_clk | calibration failed, see below |
| fb_clk | in | macro fb_clk | | feedback clock, for the count windows and the reference watchdog |
| ph_err | in | macro ph_err | asynchronous | phase error flag, synchronised by two flops on ref_clk |
| en | out | macro en | ref_clk | PLL enable, reset 0 |
| bank[2:0] | out | macro bank2 to bank0 | ref_clk | bank code, reset 0 |
| trim[5:0] | out | macro trim5 to trim0 | ref_clk | pump code, reset 10 |
| loop_en | out | macro loop_en | ref_clk | loop closed, reset 0 |
| pre_lo, pre_mid, pre_hi | out | macro | ref_clk | filter presets, reset to pre_mid |
| en1, en2, en4 | out | macro | ref_clk | output select, reset 0 (parked) |
| div2_en, div4_en | out | macro | ref_clk | output dividers, reset 0 |

## Register map

The registers sit on a 32-bit APB slave on pclk. Every access completes in its access phase, since
pready is tied high. A read or write to an address other than the six below (the word addresses
0x00 to 0x14) raises pslverr, reads 0 and changes nothing. Each written register crosses to
ref_clk as one word under a toggle handshake. A write made while the previous crossing of the same
register is under way is sent when that crossing ends, and the last value written wins. STATUS and
COUNT return from ref_clk as one word under the same handshake and lag the logic by a few
cycles of each clock.

| address | register | bits | field | width | reset | access | meaning |
|---|---|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | run | 1 | 1 | RW | 1 runs the PLL, 0 turns it off and stops the logic in IDLE |
| 0x00 | CTRL | 1 | recalibrate | 1 | 0 | W, reads 0 | a write with this bit set starts a new calibration once the word reaches ref_clk |
| 0x04 | MODE | 1:0 | mode | 2 | 0 | RW | output divide, 0 for /1, 1 for /2, 2 or 3 for /4 |
| 0x08 | STATUS | 0 | lock | 1 | 0 | RO | loop locked, read low while the reference is missing |
| 0x08 | STATUS | 1 | cal_fail | 1 | 0 | RO | calibration failed, cleared when the next calibration starts |
| 0x08 | STATUS | 2 | loss | 1 | 0 | W1C | sticky, set by a loss of lock while locked or by a missing reference, cleared by writing 1 |
| 0x08 | STATUS | 3 | busy | 1 | 0 | RO | start-up, calibration or lock acquisition under way |
| 0x08 | STATUS | 6:4 | bank | 3 | 0 | RO | bank code driven to the macro |
| 0x08 | STATUS | 13:8 | trim | 6 | 0 | RO | pump code driven to the macro |
| 0x08 | STATUS | 15:14 | mode | 2 | 0 | RO | output mode in use, as written to MODE |
| 0x0C | BANK | 2:0 | code | 3 | 0 | RW | bank code used when manual is set |
| 0x0C | BANK | 8 | manual | 1 | 0 | RW | 1 skips the band search and uses code |
| 0x10 | TRIM | 11:0 | target | 12 | 400 (0x190) | RW | pump code times the gain at the lock point, in counts of the K = 160 window scaled to the target |
| 0x14 | COUNT | 11:0 | count | 12 | 0 | RO | count of the last finished window, saturating at 4095 |

The other bits read 0, and writes to them are ignored. Writes to STATUS change only the loss bit
and writes to COUNT are ignored, without pslverr. Only the run bit reads back from CTRL. A CTRL
write with bit 1 set and bit 0 clear turns the PLL off. A recalibration is requested with 0x3.

STATUS reads 0x0000 in reset. Once the reset is released, the pump code 10 and busy arrive within a
few cycles (0x0A08). STATUS.mode reports 3 when 3 was written, which selects /4.

A window counts both edges of ref_clk during K cycles of fb_clk/4, which gives a count of
8K·f_ref·32/f_osc. It equals 8K when the oscillator is at 32 times the reference and falls when the
oscillator is above it. COUNT shows the last window of the search (K = 32 and 64), of trim
(K = 160) or, while locked, of the lock monitor (K = 64, 512 at lock).

BANK and TRIM are read once, when a calibration starts. A write takes effect at the next
calibration (start-up, CTRL bit 1, loss of lock or a missing reference). MODE takes effect at once
while locked, and otherwise at the first selection after lock.

## Start-up and mode changes

CTRL.run is 1 out of reset, and the PLL starts on its own when rst_n is released.
The sequencer (rtl/seq.sv) goes through BIAS, PRESET, SEARCH, TRIM, CLOSE and ACQUIRE to LOCKED,
and stops in FAIL with cal_fail set when calibration cannot finish.

### Start-up

We computed the cycles of each step from the constants of rtl/enklo_pkg.sv, rtl/seq.sv,
rtl/bandsearch.sv, rtl/trim.sv and rtl/lockdet.sv. A count window of K cycles of fb_clk/4 (48 to
50 MHz) lasts 4K feedback cycles, which is 4K reference cycles when the oscillator is at its target.
The counter's request, gate and result cross between ref_clk and fb_clk, which adds 12 to 15
cycles to each window. During search and trim vc sits at a preset, so the oscillator is off its
target and a window is longer or shorter by the same fraction.

We measured the cycles with `python3 doc/sequence_timing.py PARAMS`, where PARAMS is
build/signoff/enklo/spec/loop_model/tt/params.json of the clean-clone CI run of c4ca703 (the model
fitted at tt to the extracted core). doc/sequence_timing.py is a generator for the tables of this
section. It runs the RTL in Icarus around the loop model, as the logic bench does, and traces the
states of seq, bandsearch and trim.

| step | what runs | cycles from the constants | at 192 MHz, computed (µs) | at 200 MHz, computed (µs) | measured at 192 MHz, cycles (µs) | measured at 200 MHz, cycles (µs) |
|---|---|---|---|---|---|---|
| reset release | two-flop reset synchroniser, then IDLE sets en | 3 | 0.016 | 0.015 | 3 (0.016) | 3 (0.015) |
| BIAS | bias and oscillator start with vc at vpre_mid, BIAS_CYCLES = 200 | 201 | 1.047 | 1.005 | 201 (1.047) | 201 (1.005) |
| PRESET | vpre_mid again, PRESET_CYCLES = 60, then the counter must be idle | 61 | 0.318 | 0.305 | 61 (0.318) | 61 (0.305) |
| SEARCH | three SAR windows at vpre_mid (40 settle, SEARCH_K = 32), the code at vpre_hi and the next code at vpre_lo (40 settle, EDGE_K = 64) | 3·(41 + 128 + 12) + 2·(41 + 256 + 12) + 2 = 1163 | 6.057 | 5.815 | 1169 (6.089) | 1167 (5.835) |
| TRIM | counts at vpre_lo and vpre_hi (60 settle, TRIM_K = 160), then 63 cycles of multiply, position search and divide | 2·(61 + 640 + 12) + 63 + 2 = 1491 | 7.766 | 7.455 | 1491 (7.766) | 1493 (7.465) |
| CLOSE | the preset nearest the lock point, CLOSE_CYCLES = 40 | 41 | 0.214 | 0.205 | 41 (0.214) | 41 (0.205) |
| ACQUIRE | loop closed, lock after 64 cycles with ph_err low | 64 plus about 4 of synchroniser and hand-off, at least 68, plus the loop's settling | 0.354 | 0.340 | 144 (0.750) | 115 (0.575) |
| total | reset release to lock | at least 3028 | 15.771 | 15.140 | 3110 (16.198) | 3081 (15.405) |

The measured totals are the computed ones plus the loop's phase settling in ACQUIRE and a few
cycles of window length. The harness of the same run reports 16.193 µs at 192 MHz and 15.401 µs at
200 MHz from reset release, the same as loop_model's lock times at those two references in the
CI run (ref0_lock_us and ref8_lock_us in its tt log, model). The lock_time row is the
worst of nine references at each corner, 15.20 to 16.19 µs over the three corners, against at most
20 µs. `python3 benches/logic_sim.py` on this branch passed its 17 cases with lock times of 15.21
to 16.04 µs on its own test cases, as in the CI run.

The band search keeps a SAR trial bit while the count is at or below 8K, since a larger code lowers
the frequency, and then keeps the code whose window from vpre_hi to vpre_lo holds the target with
more margin. When the SAR ends on code 7, the second edge window is skipped. Trim sets the pump code
to 32·TRIM / (d·ratio), rounded and held between 10 and 31, where d is the secant gain from the two
counts and ratio the local over secant gain at the lock point's position (GAIN_RATIO in
rtl/enklo_pkg.sv).

### Output modes

The output stays parked (en1, en2 and en4 low, outp pulled low) until lock. Each mode change, and
the first selection after lock, follows three steps so that one control bit moves at a time:

1. The old select falls, and outmux parks the output in a low phase of the old clock.
2. After PARK_CYCLES + 1 = 9 cycles, div2_en and div4_en are set for the new mode.
3. After DIVIDER_CYCLES + 1 = 33 more cycles, the new select rises.

| mode | div2_en | div4_en | select | output |
|---|---|---|---|---|
| /1 (MODE 0) | 0 | 0 | en1 | 6144 to 6400 MHz |
| /2 (MODE 1) | 1 | 0 | en2 | 3072 to 3200 MHz |
| /4 (MODE 2 or 3) | 1 | 1 | en4 | 1536 to 1600 MHz |

The output is parked for 42 cycles (0.219 µs at 192 MHz and 0.210 µs at 200 MHz, computed). The
out_modes bench waits 1.5 ns before step 2 and 3 ns before step 3, well inside these steps. Lock,
the loop and the calibration are not touched, and the measured runs kept lock through /1, /2, /4
and back to /1. A change between MODE 2 and 3 parks and reselects /4 in the same way.

| event | cycles from the constants | measured at 192 MHz, cycles (µs) | measured at 200 MHz, cycles (µs) |
|---|---|---|---|
| MODE write to the old select falling | one pclk period plus 4 to 5 | 8 to 9 (0.042 to 0.047) | 8 (0.040) |
| old select falling to dividers set | 9 | 9 | 9 |
| dividers set to new select | 33 | 33 | 33 |
| MODE write to new select | | 50 to 51 (0.260 to 0.266) | 50 (0.250) |
| lock to the first selection | 43 | 43 (0.224) | 43 (0.215) |

The measured write latencies hold for the bench's pclk of 50 MHz.

### Other changes and loss of lock

Every calibration after the first starts in PRESET and skips the bias timer. PRESET lasts 61
cycles, or longer when a lock monitor window is still running, because the shared counter must be
idle before the search starts. A monitor window lasts about 268 cycles, and in lock one opens as
lock is declared and then every 4096 cycles. While the logic is not in
LOCKED, the output is parked and the dividers keep their last setting.

| event | what the logic does | measured at 192 MHz, cycles (µs) | measured at 200 MHz, cycles (µs) |
|---|---|---|---|
| CTRL.run written 0 | en, loop_en and the selects low, pre_mid selected, lock low, STATUS.loss not set | en low 8 after the write (0.042) | 8 (0.040) |
| CTRL.run written 1 | full start-up from BIAS | en high 8, lock 3038 after the write (15.823) | 9, 3108 (15.540) |
| CTRL written 0x3 | recalibration from PRESET, ignored in IDLE and BIAS | lock low 9, lock again 3025 after the write (15.755) | 9, 3022 (15.110) |
| BANK written 0x100 plus code, then CTRL 0x3 | recalibration from PRESET straight to trim on the given code | lock low 10, lock again 1831 after the write (9.536) | 9, 1852 (9.260) |
| four cycles with ph_err in the last 16 (forced 4 cycles apart) | loss of lock, STATUS.loss set, recalibration from PRESET | lock low 17 after the first error (0.089), lock again 3023 after it (15.745) | 17 (0.085), 3021 (15.105) |
| reference stopped for 200 cycles | after 8 cycles of fb_clk/4 with no ref_clk edge the lock pin and STATUS.lock fall and STATUS.loss is set, and the ref_clk domain recalibrates from PRESET once edges return | lock pin low 37 periods after the stop (0.193), lock 2905 after the return (15.130) | 39 (0.195), 2874 (14.370) |

These reactions were computed from the constants and not measured:

| event | what the logic does | cycles from the constants | at 192 MHz (µs) | at 200 MHz (µs) |
|---|---|---|---|---|
| monitor count outside 512 ± 16 (3.1 % in frequency) | loss of lock at the end of the window, recalibration | by the end of the next monitor window, within about 4370 | 22.76 | 21.85 |
| fb_clk stopped while locked | no change of fb_clk/4 for 8 ref_clk cycles drops lock, and PRESET then goes to FAIL | about 12 to lock low, about 15 to cal_fail | 0.063, 0.078 | 0.060, 0.075 |
| no lock in ACQUIRE | FAIL after ACQUIRE_CYCLES = 4000 | 4001 after the loop closes | 20.839 | 20.005 |
| search or trim not finished | FAIL on the watchdog, CAL_CYCLES = 6000 from the end of PRESET | 6000 | 31.250 | 30.000 |

Trim fails, and the logic goes to FAIL, when the target lies outside the chosen code's band
extrapolated to vc_min and vc_max or when the count at vpre_hi is not above the count at vpre_lo.
With the run's tt model at 180 MHz, below every band, cal_fail rose 2557 cycles (14.206 µs) after
reset release (doc/sequence_timing.py, same command). In FAIL the loop is open with vc at vpre_mid,
en stays high and the output is parked. The logic leaves FAIL on CTRL bit 1, on CTRL.run going
through 0, on a return of the reference after a loss, or on reset.

The trim rule sets the pump code, and with it the loop's crossover, in proportion to TRIM
(rtl/enklo_pkg.sv) while the code stays between 10 and 31. At the reset value of 400 the CI run's
pump codes were 14 to 20 at tt, 17 to 31 at slow and 10 to 13 at fast (loop_model, model), so the
code already reaches 31 at slow and 10 at fast.

## Results

All figures come from the clean-clone CI run of c4ca703 (`.ci/run` on a clean clone, empty HOME,
CI=true). signoff/enklo.toml ended SIGNOFF OPEN with 26 of 32 rows met, and signoff/vco_core.toml
ended SIGNOFF PASS. Every bench that holds vco_core simulates its extraction with the other blocks
as schematics. The loop rows come from the model fitted at each corner to the run's own block
simulations. Jitter and phase noise are estimates from block noise through the model. Slow is ss,
1.14 V, 125 °C with worst-case passives, and fast is ff, 1.26 V, −40 °C with best-case passives.

| row | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5924.9 | 5783.1 | 6090.1 | vco_bands | extracted core |
| band_high_end (MHz) | at least 6400 | 6618.8 | 6463.1 | 6864.7 | vco_bands | extracted core |
| band_overlap (% of step) | at least 20 | 57.3 | 23.1 | 146.0 | vco_bands | extracted core |
| secondary_stable (envelope ratio) | at most 0.5 | 0.0114 | 0.0007 | 0.0170 | secondary | extracted core |
| secondary_alone (envelope ratio) | at most 0.5 | 0.0116 | 0.0006 | 0.0194 | vco_secondary | extracted core alone |
| upper_mode (dB) | at most −40 | −89.1 | −91.2 | −89.5 | secondary | extracted core |
| bandwidth_low (MHz) | at least 3 | 3.555 | 3.080 | 3.558 | loop_model | model fitted to the extracted core |
| bandwidth_high (MHz) | at most 5 | 3.943 | 4.216 | 4.489 | loop_model | model fitted to the extracted core |
| phase_margin (°) | at least 55 | 60.28 | 56.88 | 60.30 | loop_model | model fitted to the extracted core |
| lock_time (µs) | at most 20 | 16.19 | 16.04 | 15.98 | loop_model | logic RTL around the model |
| jitter (ps rms) | at most 1.5 | 0.636 | 0.725 | 0.644 | loop_model | estimate, with the tuning path |
| phase_noise at 1 MHz, stretch (dBc/Hz) | at most −110 | −104.3 | | | loop_model | estimate, unmet |
| reference_spur (dBc) | at most −40 | | −60.3 | | ref_spur | extracted core |
| static_phase_error_corners (ps) | at most 60 | 7.13 | 11.56 | 4.23 | phase_offset | schematic |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.48 to 19.91 | | | phase_offset | schematic |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two-run form | extracted core |
| lock_settling_run | locked | 1 | 1 | 1 | loop_tran settling run | oscillator and divider fitted to the extracted core |
| lock_transistor_count | 32 in ten cycles | 1 | 1 | 1 | loop_tran transistor runs | extracted core |
| lock_transistor_correction | charge within ±30 % of Icp·e | 1 | 1 | 1 | loop_tran transistor runs | extracted core |
| model_agreement (%) | at most 20 | 0.88 | 2.13 | 0.03 | loop_tran settling run against the model | extracted core and model |
| model_peak_error (%) | at most 20 | 0.40 | 0.09 | 1.91 | loop_tran settling run against the model | extracted core and model |
| preset_ready (µs of margin) | at least 0 | 1.054 | 0.988 | 1.106 | loop_model | schematic |
| power (mW) | at most 35.0 | 29.1 | | | loop_tran transistor runs, /1 | extracted core |
| output_swing (mVppd) | at least 400 | 728 | 484 | 802 | out_modes | extracted core |
| output_duty (%) | at most 5 | 1.86 | 50 | 0.94 | out_modes | extracted core, unmet at slow |
| output_runts | 0 | 3 | 76 | 1 | out_modes | extracted core, unmet at every corner |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0, 17 | | | logic_sim | RTL around the model's test cases |
| logic_reset (unknown output bits) | 0 | 0 | | | logic_reset | RTL in Icarus |
| logic_route, logic_setup, logic_hold, logic_power | | | | | **logic flow: see open items** | |

upper_mode, model_peak_error and preset_ready are rows of the project's own. The phase-noise row
is a stretch row, and the run's report carries its figure but no check. Besides the four logic
flow rows, which have no figures yet, three rows are unmet in this run:

- output_duty at slow, where the second output divide-by-2 does not divide
- output_runts at every corner
- the phase-noise stretch row

## Power

No bench prints a breakdown by block. The run measures the whole analog macro and two blocks alone.

| figure | tt | slow | fast | bench, source |
|---|---|---|---|---|
| analog macro in lock, /1, from vdd (mW) | 29.103 | 23.965 | 34.682 | loop_tran transistor runs, extracted core |
| oscillator core and tuning current, codes 3 and 4 at mid vc (mA) | 6.405 | 5.329 | 7.611 | vco_bands, extracted core |
| output path in /1 with the spine load, without the bias cell (mA) | 14.53 | 12.94 | 16.25 | out_modes, extracted core |
| rest of the macro by difference (mA) | 3.32 | 2.75 | 3.66 | computed from the three rows above |

The power row is judged at tt only. loop_tran prints the slow and fast powers, which are not
judged. We computed the last row as the macro's power over the corner's vdd minus the other two
currents. It holds the bias cell, the buffers, the PFD, the pump, the filter and the feedback
divider, and it is only a rough figure, since the three benches run at different codes and vc.

These are not measured by any run:

- the current of each block inside the rest of the macro
- the output path in /2 and /4, where the output dividers also run
- the logic, whose 1.0 mW is held by the logic_power row of the logic flow (open items)
- the current with en low

## Integration notes

- Reference. The reference must lie between 192 and 200 MHz and drive both ref_in and the logic's
  ref_clk. refbuf is two CMOS inverters (2 µm and 4 µm, then 4 µm and 8 µm, L = 0.13 µm) with
  their threshold near mid-rail, and it expects a 1.2 V rail-to-rail square wave. loop_tran and
  phase_offset drive it from a 50 Ω source, loop_tran with 100 ps edges. The PFD uses only rising
  edges, and the count windows count both edges. The reference's duty cycle enters neither. The
  logic cannot tell the reference frequency, only its ratio to the oscillator, and it refuses a
  reference only where no band reaches 32 times it (cal_fail).
- Output. clk_out_p and clk_out_n drive the PHY clock spine, which the specification loads with
  c_spine = 150 fF a side at every corner. The output is parked low from reset until the first
  selection after lock, and again whenever the logic leaves LOCKED.
- Supply and temperature. The macro runs from one 1.2 V supply, 1.14 to 1.26 V, over −40 to
  125 °C. The presets and the pump reference follow vdd by design.
- Transformer. The transformer stays outside the drawn block, because the kit has no inductor
  model. spice/xfmr.spice models it as two coupled pi models with k = 0.6, and every bench that
  holds the oscillator uses it. The primary (p, n) is 0.69 nH with 1.1 Ω a side and 25 fF with
  400 Ω to vss at each terminal. The secondary (sp, sn) is 4.0 nH with 5.0 Ω a side and 20 fF with
  1500 Ω at each terminal. At 6.4 GHz the primary's Q is 11.7 alone and 10.4 coupled, the secondary's
  10.4 and 10.2. The drawn coil must match this model, with its substrate returned to vss.
- Loop filter. R1 = 30 kΩ in series with C1 = 7.8 pF, and C2 = 50 fF, are on chip. With the load
  of the pump, the oscillator and the preset gates, vc carries 0.37 to 0.41 pF (loop_model fit).
  vc has no pin.
- Logic clocks. The logic has three clock domains. ref_clk runs the sequencer, the search, trim,
  lock detection and the register crossings. fb_clk runs the count-window gate and the reference
  watchdog, and pclk the APB registers. fb_clk runs only while the oscillator runs, and the fb_clk
  domain leaves reset only after en has risen. The logic bench runs pclk at 50 MHz, and the
  register words cross under full handshakes.
- Crossings. These signals cross between domains:
  - register words from pclk to ref_clk and the STATUS and COUNT word back, each under a toggle
    handshake with two-flop synchronisers (rtl/word_cross.sv), where the word itself is held
    stable and sampled without a synchroniser
  - the window request to fb_clk and the window gate back to both edges of ref_clk, with the
    window length read in fb_clk without a synchroniser while it is held (rtl/frequency_counter.sv)
  - fb_clk/4 into ref_clk for the feedback watchdog, ref_clk/4 into fb_clk for the reference
    watchdog, and the loss of reference back to ref_clk and to pclk
  - lock into fb_clk for the lock pin's mask, and ph_err from the PFD into ref_clk

  The held words and the window length are sampled without a synchroniser, so their paths must
  arrive within about two periods of the receiving clock. The logic flow, which is not written
  yet, must constrain them.
- Lock pin. lock is a ref_clk register masked by an fb_clk register. It is asynchronous to the
  integrating team's clocks and must be synchronised by the receiver.
- Calibration clock gates. bandsearch and trim are clocked through latch-based gates
  (rtl/clock_gate.sv), which must be mapped onto the kit's clock-gating cell. They are open only
  during calibration.

## Plots

doc/plot.py drew the tuning, lock and phase-noise plots from the CI run of ad442cd, whose figures
the run of c4ca703 repeats. doc/layout.py drew the layout plot from the GDS built on d733e42.

![Tuning curves at tt, vco_bands on the extracted core](tuning_tt.png)

![Settling run at tt, loop_tran with transistors and the oscillator and divider fitted to the extracted core](lock_tt.png)

![Phase noise by source at tt, the tuning path among them, from loop_model's noise table, an estimate](phase_noise_tt.png)

The phase-noise plot is an estimate from block noise and the impulse sensitivity function of the
extracted core, carried through the fitted model.

![vco_core as drawn, third cut](vco_core_layout.png)

## Open items

These follow signoff/pending:

- The output duty is 50 % at slow, because the second output divide-by-2 does not divide there
  (div_cml2 needs about 0.9 Vppd at 3.2 GHz at ss). Four attempts are recorded in the notes on
  the output path.
- The output shows 3, 76 and 1 runt pulses at tt, slow and fast. At tt the retiming latches park
  the output 1.65 to 1.8 periods after en1 falls, later than the bench's 1.5-period window, and at
  slow the second divider runs free.
- The logic flow is not written yet, and logic_route, logic_setup, logic_hold and logic_power have
  no figures. It is to be the kit's stock OpenROAD flow, at the slow and fast corners with 5 %
  derate.
- The crossing corners (make crossing) and the temperature drift run (make drift) were made on an
  earlier form of the oscillator core and have not been repeated on the plain-device core or its
  extraction. The crossing runs missed output_runts at all four corners and output_duty at two.
  The drift run met its checks at typical devices, and slow and fast devices were not crossed.
- The least phase margin is 56.88° at slow, 1.9° over the row and less than the 3° of design
  margin in the note on the loop margin.
- The band rows keep 0.9 % at fast and 1.0 % at slow, and the least overlap is 23.1 % of a step at
  slow, about half of the schematic design's margins.
- The dummy switches against the pump's switch kick were sized on a development deck, and fast
  keeps the least margin of the transistor runs' charge check.
- vco_bands measures each point while the tank's bias settles, so its frequencies read 0.1 to
  0.3 % high. loop_model and loop_tran use settled points instead.
- The three clean-clone CI runs summed 189 to 219 minutes of CPU, over the 150 minutes that a
  2-core machine needs (LR-29). By the ratio of an earlier 2-core run they would take about 115 to
  133 minutes there, which may exceed CI's 120 minutes (no 2-core run was made).
- The phase-noise stretch row is unmet (−104.3 against −110 dBc/Hz, an estimate). It is not on the
  list of open items, and the run's report carries no check for it.
