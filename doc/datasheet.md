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
pi model (spice/xfmr.spice). Of the analog blocks only the oscillator core is drawn, and every bench
that holds it simulates its extraction. The other analog blocks are schematics. The logic goes
through the kit's stock OpenROAD flow (flow/run.sh) to a routed block, which the logic_flow bench
times and measures.

## Key figures

Unless a section says otherwise, the figures come from the clean-clone CI run of 94e60de. The limits
are the specification's.

| quantity | value | bench, source |
|---|---|---|
| reference | 192 to 200 MHz | specification |
| output frequency | 6144 to 6400 MHz (/1), 3072 to 3200 MHz (/2), 1536 to 1600 MHz (/4) | N = 32 |
| supply, temperature | 1.2 V ±5 %, −40 to 125 °C, except slow devices at 1.14 V and −40 °C | specification, crossing runs |
| band cover, worst of tt, slow and fast | lowest band end 6052.6 MHz (fast), highest 6488.3 MHz (slow, CI run of 2b7d293) | vco_bands, extracted core, settled band ends |
| loop crossover | 3.318 to 4.319 MHz | loop_model, model fitted to the extracted core |
| phase margin | at least 59.02° (slow) | loop_model, model fitted to the extracted core |
| lock time from reset release | at most 16.69 µs | loop_model, logic RTL around the model |
| jitter, 10 kHz to 40 MHz | at most 0.637 ps rms (slow), an estimate | loop_model, estimate |
| phase noise at 1 MHz, tt | −102.7 dBc/Hz, an estimate | loop_model, estimate |
| reference spur, slow | −62.1 dBc | ref_spur, extracted core |
| static phase error | at most 11.56 ps over the corners, at most 19.91 ps over 20 mismatch samples at tt | phase_offset, schematic |
| power, analog, in lock at /1, tt | 28.5 mW | loop_tran transistor runs, extracted core |
| power, logic, in lock, typical Liberty | 1.40 mW, over the 1.0 mW limit | logic_flow, routed logic |
| output swing on 150 fF a side | at least 491 mVppd (slow) | out_modes, extracted core |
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

We measured the cycles with `python3 doc/sequence_timing.py PARAMS 192 200`, where PARAMS is
build/signoff/enklo/spec/loop_model/tt/params.json of the clean-clone CI run of 94e60de (the model
fitted at tt to the extracted core). doc/sequence_timing.py is a generator for the tables of this
section. It runs the RTL in Icarus around the loop model, as the logic bench does, and traces the
states of seq, bandsearch and trim. The numbers after PARAMS are the reference frequencies in MHz,
192 and 200 by default.

| step | what runs | cycles from the constants | at 192 MHz, computed (µs) | at 200 MHz, computed (µs) | measured at 192 MHz, cycles (µs) | measured at 200 MHz, cycles (µs) |
|---|---|---|---|---|---|---|
| reset release | two-flop reset synchroniser, then IDLE sets en | 3 | 0.016 | 0.015 | 3 (0.016) | 3 (0.015) |
| BIAS | bias and oscillator start with vc at vpre_mid, BIAS_CYCLES = 200 | 201 | 1.047 | 1.005 | 201 (1.047) | 201 (1.005) |
| PRESET | vpre_mid again, PRESET_CYCLES = 60, then the counter must be idle | 61 | 0.318 | 0.305 | 61 (0.318) | 61 (0.305) |
| SEARCH | three SAR windows at vpre_mid (40 settle, SEARCH_K = 32), the code at vpre_hi and the next code at vpre_lo (40 settle, EDGE_K = 64) | 3·(41 + 128 + 12) + 2·(41 + 256 + 12) + 2 = 1163 | 6.057 | 5.815 | 1163 (6.057) | 1168 (5.840) |
| TRIM | counts at vpre_lo and vpre_hi (60 settle, TRIM_K = 160), then 185 cycles of multiply, position search and divide at three cycles a step | 2·(61 + 640 + 12) + 185 + 2 = 1613 | 8.401 | 8.065 | 1619 (8.432) | 1604 (8.020) |
| CLOSE | the preset nearest the lock point, CLOSE_CYCLES = 40 | 41 | 0.214 | 0.205 | 41 (0.214) | 41 (0.205) |
| ACQUIRE | loop closed, lock after 64 cycles with ph_err low | 64 plus about 4 of synchroniser and hand-off, at least 68, plus the loop's settling | 0.354 | 0.340 | 103 (0.536) | 90 (0.450) |
| total | reset release to lock | at least 3150 | 16.406 | 15.750 | 3191 (16.620) | 3168 (15.840) |

The measured totals are the computed ones plus the loop's phase settling in ACQUIRE and a few
cycles of window length. The harness of the same run reports 16.616 µs at 192 MHz and 15.837 µs at
200 MHz from reset release, the same as loop_model's lock times at those two references in the
CI run (ref0_lock_us and ref8_lock_us in its tt log, model). The lock_time row is the worst of nine
references at each corner, 16.69, 16.45 and 16.53 µs at tt, slow and fast, against at most 20 µs.
Over the 27 references the lock times run from 15.78 to 16.69 µs. `python3 benches/logic_sim.py`
on this branch passed its 17 cases with lock times of 15.96 to 16.61 µs on its own test cases.

The band search keeps a SAR trial bit while the count is at or below 8K, since a larger code lowers
the frequency, and then keeps the code whose window from vpre_hi to vpre_lo holds the target with
more margin. When the SAR ends on code 7, the second edge window is skipped. Trim sets the pump code
to 32·TRIM / (d·ratio), rounded and held between 10 and 31, where d is the secant gain from the two
counts and ratio the local over secant gain at the lock point's position (GAIN_RATIO in
rtl/enklo_pkg.sv). Each entry of GAIN_RATIO counts only the corners whose calibration can lock at
that position.

Trim makes its products with one shift-add multiplier and a restoring divider on a split adder of
16, 15 and 15 bits, so every wide step takes three cycles. The 185 cycles are 36 for the product
of the two counts (12 bits), 51 for the position search over 17 sixteenths, 1 to load the ratio,
36 each for the ratio and target products, 24 for the eight quotient steps and 1 to finish.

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
idle before the search starts. A monitor window lasts about 268 cycles (K = 64), and in lock one
opens as lock is declared and then every 4096 cycles (MONITOR_SPACING in rtl/lockdet.sv). While the
logic is not in LOCKED, the output is parked and the dividers keep their last setting.

| event | what the logic does | measured at 192 MHz, cycles (µs) | measured at 200 MHz, cycles (µs) |
|---|---|---|---|
| CTRL.run written 0 | en, loop_en and the selects low, pre_mid selected, lock low, STATUS.loss not set | en low 8 after the write (0.042) | 8 (0.040) |
| CTRL.run written 1 | full start-up from BIAS | en high 9, lock 3185 after the write (16.589) | 8, 3160 (15.800) |
| CTRL written 0x3 | recalibration from PRESET, ignored in IDLE and BIAS | lock low 10, lock again 2979 after the write (15.516) | 9, 2969 (14.845) |
| BANK written 0x100 plus code, then CTRL 0x3 | recalibration from PRESET straight to trim on the given code | lock low 9, lock again 1834 after the write (9.552) | 9, 1801 (9.005) |
| four cycles with ph_err in the last 16 (forced 4 cycles apart) | loss of lock, STATUS.loss set, recalibration from PRESET | lock low 17 after the first error (0.089), lock again 2989 after it (15.568) | 17 (0.085), 2973 (14.865) |
| reference stopped for 200 cycles | after 8 cycles of fb_clk/4 with no ref_clk edge the lock pin and STATUS.lock fall and STATUS.loss is set, and the ref_clk domain recalibrates from PRESET once edges return | lock pin low 36 periods after the stop (0.188), lock 2973 after the return (15.484) | 36 (0.180), 2961 (14.805) |

These reactions were computed from the constants and not measured:

| event | what the logic does | cycles from the constants | at 192 MHz (µs) | at 200 MHz (µs) |
|---|---|---|---|---|
| monitor count outside 512 ± 16 (3.1 % in frequency) | loss of lock at the end of the window, recalibration | by the end of the next monitor window, within about 4096 + 268, or 4370 | 22.76 | 21.85 |
| fb_clk stopped while locked | no change of fb_clk/4 for 8 ref_clk cycles drops lock, and PRESET then goes to FAIL | about 12 to lock low, about 15 to cal_fail | 0.063, 0.078 | 0.060, 0.075 |
| no lock in ACQUIRE | FAIL after ACQUIRE_CYCLES = 4000 | 4001 after the loop closes | 20.839 | 20.005 |
| search or trim not finished | FAIL on the watchdog, CAL_CYCLES = 6000 from the end of PRESET | 6000 | 31.250 | 30.000 |

Trim fails, and the logic goes to FAIL, when the target lies outside the chosen code's band
extrapolated to vc_min and vc_max or when the count at vpre_hi is not above the count at vpre_lo.
With the run's tt model at 180 MHz, below every band, cal_fail rose 2663 cycles (14.794 µs) after
reset release (doc/sequence_timing.py, same command). In FAIL the loop is open with vc at vpre_mid,
en stays high and the output is parked. The logic leaves FAIL on CTRL bit 1, on CTRL.run going
through 0, on a return of the reference after a loss, or on reset.

The trim rule sets the pump code, and with it the loop's crossover, in proportion to TRIM
(rtl/enklo_pkg.sv) while the code stays between 10 and 31. At the reset value of 400 the CI run's
pump codes at lock over the nine references were 13 to 19 at tt, 19 to 29 at slow and 10 to 13 at
fast (loop_model, model), so the code reaches 10 at fast and stays two codes under 31 at slow.

## Results

The figures come from the clean-clone CI run of 94e60de (`.ci/run` on a clean clone, empty HOME,
CI=true), except the three band rows at slow. In that run vco_bands at slow ran past the bench's
30-minute time-out on a loaded machine, so signoff/enklo.toml ended SIGNOFF FAIL with no band
figures at slow, 26 rows met and output_duty, output_runts and logic_power missed. The band rows at
slow come from the clean-clone CI run of 2b7d293, with the same oscillator, extraction and bench,
which gave the same band figures at tt and fast and ended SIGNOFF OPEN. signoff/vco_core.toml ended
SIGNOFF PASS in both. Every bench that holds vco_core simulates its extraction with the other blocks
as schematics. The loop rows come from the model fitted at each corner to the run's own block
simulations. Jitter and phase noise are estimates from block noise through the model. Slow is ss,
1.14 V, 125 °C with worst-case passives, and fast is ff, 1.26 V, −40 °C with best-case passives.

| row | limit | tt | slow | fast | bench | source |
|---|---|---|---|---|---|---|
| band_low_end (MHz) | at most 6144 | 5913.7 | 5800.7 (2b7d293) | 6052.6 | vco_bands, settled band ends | extracted core |
| band_high_end (MHz) | at least 6400 | 6615.2 | 6488.3 (2b7d293) | 6830.5 | vco_bands, settled band ends | extracted core |
| band_overlap (% of step) | at least 20 | 78.4 | 31.5 (2b7d293) | 178.6 | vco_bands, settled band ends | extracted core |
| secondary_stable (envelope ratio) | at most 0.5 | 0.0108 | 0.0006 | 0.0163 | secondary | extracted core |
| secondary_alone (envelope ratio) | at most 0.5 | 0.0109 | 0.0006 | 0.0185 | vco_secondary | extracted core alone |
| upper_mode (dB) | at most −40 | −88.7 | −90.2 | −87.4 | secondary | extracted core |
| bandwidth_low (MHz) | at least 3 | 3.589 | 3.318 | 3.547 | loop_model | model fitted to the extracted core |
| bandwidth_high (MHz) | at most 5 | 3.924 | 4.229 | 4.319 | loop_model | model fitted to the extracted core |
| phase_margin (°) | at least 55 | 63.32 | 59.02 | 63.99 | loop_model | model fitted to the extracted core |
| lock_time (µs) | at most 20 | 16.69 | 16.45 | 16.53 | loop_model | logic RTL around the model |
| jitter (ps rms) | at most 1.5 | 0.632 | 0.637 | 0.591 | loop_model | estimate, with the tuning path |
| phase_noise at 1 MHz, stretch (dBc/Hz) | at most −110 | −102.7 | | | loop_model | estimate, unmet |
| reference_spur (dBc) | at most −40 | | −62.1 | | ref_spur | extracted core |
| static_phase_error_corners (ps) | at most 60 | 7.13 | 11.56 | 4.23 | phase_offset | schematic |
| static_phase_error, 20 mismatch samples (ps) | at most 60 | 3.48 to 19.91 | | | phase_offset | schematic |
| lock_tt, lock_corners | locked | 1 | 1 | 1 | loop_tran, two-run form | extracted core |
| lock_settling_run | locked | 1 | 1 | 1 | loop_tran settling run | oscillator and divider fitted to the extracted core |
| lock_transistor_count | 32 in ten cycles | 1 | 1 | 1 | loop_tran transistor runs | extracted core |
| lock_transistor_correction | charge within ±30 % of Icp·e | 1 | 1 | 1 | loop_tran transistor runs | extracted core |
| model_agreement (%) | at most 20 | 2.07 | 1.28 | 6.10 | loop_tran settling run against the model | extracted core and model |
| model_peak_error (%) | at most 20 | 0.81 | 0.58 | 1.67 | loop_tran settling run against the model | extracted core and model |
| preset_ready (µs of margin) | at least 0 | 0.931 | 0.834 | 1.009 | loop_model | schematic |
| power (mW) | at most 35.0 | 28.5 | | | loop_tran transistor runs, /1 | extracted core |
| output_swing (mVppd) | at least 400 | 724 | 491 | 798 | out_modes | extracted core |
| output_duty (%) | at most 5 | 1.91 | 50 | 0.99 | out_modes | extracted core, unmet at slow |
| output_runts | 0 | 0 | 75 | 3 | out_modes | extracted core, unmet at slow and fast |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0, 17 | | | logic_sim | RTL around the model's test cases |
| logic_reset (unknown output bits) | 0 | 0 | | | logic_reset | RTL in Icarus |

The logic flow's rows are timed at the kit's own Liberty corners, ss at 1.08 V and 125 °C and ff
at 1.32 V and −40 °C, with a 5 % derate, and its power is taken at the typical Liberty. They do not
fall on the PLL's corners, so they have a table of their own.

| row | limit | figure | where | bench | source |
|---|---|---|---|---|---|
| logic_route (violations) | 0 | 0 | detailed route | logic_flow | routed logic |
| logic_setup (ns) | at least 0 | 0.0532 | worst, at the slow Liberty (1.803 at the fast) | logic_flow | routed logic, OpenSTA |
| logic_hold (ns) | at least 0 | 0.0938 | worst, at the fast Liberty | logic_flow | routed logic, OpenSTA |
| logic_power (mW) | at most 1.0 | 1.3986 | typical Liberty, in lock | logic_flow | routed logic, OpenSTA, unmet |

upper_mode, model_peak_error and preset_ready are rows of the project's own. The phase-noise row
is a stretch row, and the run's report carries its figure but no check. The band rows come from
settled band ends, where each code's two window ends are run from the tank's settled common mode,
as loop_model's table is. These rows are unmet in this run:

- output_duty at slow, where the second output divide-by-2 does not divide
- output_runts at slow and fast
- logic_power, 1.40 mW in lock against 1.0 mW
- the phase-noise stretch row

## Power

No bench prints a breakdown by block. The run measures the whole analog macro, two blocks alone
and the logic.

| figure | tt | slow | fast | bench, source |
|---|---|---|---|---|
| analog macro in lock, /1, from vdd (mW) | 28.533 | 23.457 | 35.593 | loop_tran transistor runs, extracted core |
| oscillator core and tuning current, codes 3 and 4 at mid vc (mA) | 6.364 | 5.325 | 7.565 | vco_bands, extracted core |
| output path in /1 with the spine load, without the bias cell (mA) | 14.53 | 12.94 | 16.25 | out_modes, extracted core |
| rest of the macro by difference (mA) | 2.88 | 2.31 | 4.43 | computed from the three rows above |
| logic in lock (mW) | 1.40 | | | logic_flow, routed logic at the typical Liberty |

The power row is judged at tt only. loop_tran prints the slow and fast powers, which are not
judged, and the fast figure of 35.6 mW lies above the row's 35.0 mW. We computed the rest of
the macro as its power over the corner's vdd minus the other two currents. It holds the bias cell,
the buffers, the PFD, the pump, the filter and the feedback divider, and it is only a rough
figure, since the three benches run at different codes and vc.

The logic's figure is OpenSTA's power of the routed block in the locked state, with ref_clk and
fb_clk running, pclk running with the APB idle and ph_err at an activity of 0.1 transitions a
ref_clk cycle. Each clock gate's output carries the share of cycles it was open in a locked RTL
run of the logic. The figure misses the specification's 1.0 mW (open items).

These are not measured by any run:

- the current of each block inside the rest of the macro
- the output path in /2 and /4, where the output dividers also run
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
  125 °C. The presets and the pump reference follow vdd by design. Slow devices at 1.14 V and
  −40 °C are the exception. There the oscillator does not run at the bottom of the control window,
  so no code reaches 6400 MHz and trim's count at vpre_lo finds the oscillator stopped. The PLL is
  not specified at that corner (open items).
- Transformer. The transformer stays outside the drawn block, because the kit has no inductor
  model. spice/xfmr.spice models it as two coupled pi models with k = 0.6, and every bench that
  holds the oscillator uses it. The primary (p, n) is 0.69 nH with 1.1 Ω a side and 25 fF with
  400 Ω to vss at each terminal. The secondary (sp, sn) is 4.0 nH with 5.0 Ω a side and 20 fF with
  1500 Ω at each terminal. At 6.4 GHz the primary's Q is 11.7 alone and 10.4 coupled, the secondary's
  10.4 and 10.2. The drawn coil must match this model, with its substrate returned to vss.
- Loop filter. R1 = 30 kΩ in series with C1 = 11.7 pF, and C2 = 50 fF, are on chip. C1 is one
  cmim of 72 by 108 µm, which puts the zero at 0.45 MHz. loop_model's fit gives R1 = 30.1, 33.8
  and 26.8 kΩ and C1 = 11.72, 12.89 and 10.55 pF at tt, slow and fast. With the load of the pump,
  the oscillator and the preset gates, vc carries 0.386, 0.405 and 0.370 pF at the three corners. vc has no pin.
- Logic clocks. The logic has three clock domains. ref_clk runs the sequencer, the search, trim,
  lock detection and the register crossings. fb_clk runs the count-window gate and the reference
  watchdog, and pclk the APB registers. fb_clk runs only while the oscillator runs, and the fb_clk
  domain leaves reset only after en has risen. The logic bench runs pclk at 50 MHz, and the
  register words cross under full handshakes. The flow times ref_clk at 5 ns (200 MHz), fb_clk/4
  at 20 ns and pclk at 20 ns, so pclk must not run above 50 MHz.
- Crossings. These signals cross between domains:
  - register words from pclk to ref_clk and the STATUS and COUNT word back, each under a toggle
    handshake with two-flop synchronisers (rtl/word_cross.sv), where the word itself is held
    stable and sampled without a synchroniser
  - the window request to fb_clk and the window gate back to both edges of ref_clk, with the
    window length read in fb_clk without a synchroniser while it is held (rtl/frequency_counter.sv)
  - fb_clk/4 into ref_clk for the feedback watchdog, ref_clk/4 into fb_clk for the reference
    watchdog, and the loss of reference back to ref_clk and to pclk
  - lock into fb_clk for the lock pin's mask, and ph_err from the PFD into ref_clk

  The held words and the window length are sampled without a synchroniser. flow/enklo_logic.sdc
  bounds every path between two clocks to 5 ns, one ref_clk period, with
  `set_max_delay -ignore_clock_latency` and no hold check, so the bits of a held word arrive
  within a cycle of each other. ph_err and rst_n reach only synchronisers and keep the same bound.
  The SDC also gives two cycles to four groups of paths inside ref_clk, from the counter's edge
  counts into its result, from trim's two counts, from trim's product into its final checks, and
  from accumulator into span_room in the position search. They hold only because of the sequence
  in the RTL, so a change to the RTL around these registers must be checked against the SDC.
- Logic outputs and the bus. The SDC times the controls to the macro (en, bank, trim, loop_en,
  the presets, the selects and dividers) and lock and cal_fail with 2 ns of output delay against
  ref_clk, so they settle within 3 ns of the clock edge at the logic's registers. lock's mask path
  from fb_clk keeps the 5 ns crossing bound less the same delay. The APB inputs and outputs have
  0 to 6 ns of delay against pclk. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF.
- Lock pin. lock is a ref_clk register masked by an fb_clk register. It is asynchronous to the
  integrating team's clocks and must be synchronised by the receiver.
- Clock gates. Every register group that idles in lock is clocked through a latch-based gate
  (rtl/clock_gate.sv). The eight gates are u_search_gate and u_trim_gate, open only during
  calibration, u_seq_gate, u_lockdet.u_lock_gate, u_lockdet.u_monitor_gate,
  u_counter.u_count_gate, u_regs.u_crossing_gate and u_regs.u_apb_gate. For synthesis
  flow/clock_gate.v maps each of them to the kit's gating cell sg13g2_lgcp_1, which the kit's
  Liberty marks dont_use, so it stays out of mapping and sizing but not out of a netlist that
  instantiates it. The counter's falling-edge count runs on the falling edge of its gated clock.
  The registers that stay on the free clocks in lock are the synchronisers, the feedback stall
  check, the reference prescaler and ref_gap detector, the count window and the reference watchdog.

## Plots

doc/plot.py drew the tuning, lock and phase-noise plots from the clean-clone CI run of 94e60de,
and doc/layout.py drew the layout plot from the GDS of the drawing with C20 and C21 at 12.3 µm. The
tuning curves come from vco_bands' short sweep, which reads up to 0.37 % above the settled band ends
at tt, so the band rows above come from the settled ends, not from this plot.

![Tuning curves at tt, vco_bands on the extracted core](tuning_tt.png)

![Settling run at tt, loop_tran with transistors and the oscillator and divider fitted to the extracted core](lock_tt.png)

![Phase noise by source at tt, the tuning path among them, from loop_model's noise table, an estimate](phase_noise_tt.png)

The phase-noise plot is an estimate from block noise and the impulse sensitivity function of the
extracted core, carried through the fitted model.

![vco_core as drawn, third cut](vco_core_layout.png)

## Open items

These follow signoff/pending:

- The output duty is 1.91, 50 and 0.99 % at tt, slow and fast. At slow the second output
  divide-by-2 does not divide, since div_cml2 needs about 0.9 Vppd at 3.2 GHz at ss. Four attempts
  are recorded in the notes on the output path.
- The output shows 0, 75 and 3 runt pulses at tt, slow and fast. At slow the second divider runs
  free. Earlier runs showed runts at tt too, where the retiming latches park the output 1.65 to
  1.8 periods after en1 falls, later than the bench's 1.5-period window. The counts at tt and fast
  have moved from run to run, and the cause of the changes has not been looked into.
- The logic takes 1.40 mW in lock at the typical Liberty, against 1.0 mW. The RTL now gates every
  register group that idles in lock, which brought the registers to 0.53 mW from 3.37 mW, and the
  clock network is now the larger part. In the sign-off run of logic_flow on 3a67f77 the tree
  buffers took 0.41 mW and 21 latency-balancing delay buffers at the clock roots 0.32 mW. Three
  attempts gave 7.16 mW (stock clock buffers), 5.88 mW (buffers up to sg13g2_buf_8) and 1.40 mW
  (clock gates in the RTL with spaced monitor windows). Leaving out the delay buffers, one
  handshake for the four written words and smaller buffers above the gates have not been run
  (note on the logic's power in lock).
- The crossing corners (make crossing, outside CI) were run on the extracted core on 7fde9cd.
  phase_offset met at all four corners (4.3 to 20.69 ps). vco_bands met at fast_hot,
  slow_fast_passives and fast_slow_passives. At slow_cold (ss, 1.14 V, −40 °C) band_high_end fails,
  because the extracted core does not start at vc = 0.30 V (about 20 mVppd after 12 ns) and holds
  only about 0.1 Vppd at 0.39 V, and no code reaches 6400 MHz where the core runs. There
  band_low_end and band_overlap are not measured, since the bench stops on its settling check at
  code 0 and vc = 0.30 V. Trim's count at vpre_lo (0.33 V at 1.14 V) would also find the core
  stopped (28 mVppd at 0.333 V in the fit at ss_cold of make drift_process on 7fde9cd), and
  loop_model was not run there. out_modes missed output_runts at all four corners (13, 75, 24 and 2)
  and output_duty at fast_hot and slow_fast_passives (50 %), like the open output rows. The cause at
  slow_cold is that the drawn V to I fingers raise vt by about 40 mV and the cold rsil R5 loads the
  secondary, which leaves the tank's net conductance at resonance at +1.02 mS. vco_core's schematic
  now carries the drawn finger counts, so a schematic run reads the same vt. R5 at 90 µm starts the
  core but gives a secondary_stable of 2.12 at fast, and R5 at 75 µm brings the overlap at slow to
  24.1 % and secondary_stable at fast to 0.39 while the slow_cold sweep still fails its settling
  check. A redesign of the secondary's de-damping is left open (Crossing corners, and the note on
  the extracted core's swing at the bottom of the window at slow and cold).
- The temperature drift run (make drift, outside CI) on the extracted core, run on 7fde9cd, misses
  SR-1 at typical devices. The codes move 0.46 to 0.66 % from −40 to 125 °C, over the 0.4 % that
  the review leaves, and calibrated at 125 °C for 200 MHz (code 0, trim 27) the loop model locks at
  −40 °C at vc = 0.866 V, 16 mV over vc_max. The other three crossed runs and the eight against
  27 °C meet (3.16 to 4.30 MHz, at least 59.6°). The schematic of the same core drifts +0.13 to
  +0.16 % and the extraction without its wiring capacitors still −0.90 %, and the cause has not been
  found. make drift_process on the same tree moved fast devices 1.34 to 1.61 %, and all four
  crossed runs of fast and ff_hot lock outside the window, 15 to 198 mV beyond its edges. Slow
  devices were not crossed, since the fit at ss_cold is refused where the core does not start at
  vc = 0.30 V (Temperature drift and rail recovery, and the note on the extracted core's drift).
- LR-29 asks that CI fit a 2-core machine. The clean-clone CI run of 2b7d293 summed 232.5 minutes
  of CPU (2558 s on 8 cores), over the 150 minutes that a 2-core machine needs. By the ratio of the
  2-core run of 4b67ce4 (133 minutes for 219) it would take about 141 minutes there, over CI's
  120 minutes, and no 2-core run was made. Against the runs of ad442cd to c4ca703 (189.1 to
  219.1 minutes) it adds the logic flow, about 20 minutes, and vco_bands' settled band ends, 550,
  890 and 481 s a corner against 157 s. Three attempts are recorded in the note on CI CPU with the
  extracted core. What is left is transistor time, loop_tran 64 and loop_model 52 minutes, and the
  flow's detailed routing takes 14.
- The phase-noise stretch row is unmet (−102.7 against −110 dBc/Hz at tt, an estimate). It is not
  on the list of open items, and the run's report carries no check for it.
