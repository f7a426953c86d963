# Calibration logic

The logic in `rtl/` runs on ref_clk, except for the count windows and the reference watchdog on
fb_clk and the APB registers on pclk. After reset it settles the bias, presets vc to vpre_mid,
picks a bank code, trims the pump to the code's measured gain, closes the loop from the preset
nearest the lock point and waits for lock. Every output of the top (enklo_logic) is reset
asynchronously, and each clock domain releases its reset on its own clock.

## Start-up sequence

| step | ref_clk cycles | count windows |
|---|---|---|
| bias settle with vc at vpre_mid | 200 + 60 | |
| SAR over the bank code at vpre_mid | 3 × 40 settle | K = 32 |
| code at vpre_hi, code + 1 at vpre_lo | 2 × 40 settle | K = 64 |
| trim counts at vpre_lo and vpre_hi | 2 × 60 settle | K = 160 |
| pump code and band check | 185 | |
| preset nearest the lock point | 40 | |
| loop closed, lock after 64 cycles without ph_err | | |

A window counts both edges of ref_clk over K cycles of fb_clk/4, so the target is 8K. The SAR
keeps a trial bit while the count is at or below 8K, because a larger code lowers the frequency.
It leaves the target between the vpre_mid frequencies of the code and the next code. We then
measure the code at vpre_hi and the next code at vpre_lo, the ends nearer the target, and keep
the code whose window holds the target with more margin. The far ends need no window, since the
target lies between them and the vpre_mid frequencies. The SAR uses K = 32 because it only has to decide a
sign, and this keeps the search to five windows.

Trim counts the chosen code at vpre_lo (n_lo) and vpre_hi (n_hi) and finds
d = (n_hi − n_lo)(8K)² / (n_lo n_hi), the secant gain in counts scaled to the target frequency. The
tuning curve steepens towards vpre_hi, so the gain at the lock point differs from d. Trim places
the target in sixteenths of the span between the two counted frequencies and looks up the ratio
of local to secant gain there (GAIN_RATIO). The pump code is 32·TRIM / (d·ratio) rounded, held
between PUMP_CODE_MIN and PUMP_CODE_MAX. The same counts give the band check and the lock point,
and all the products are made by one shift-add multiplier and a restoring divider over 185
cycles.

Every wide step of trim (each multiplier bit, each sixteenth of the position search, the rounding
add and each quotient bit) takes three cycles. The adder works on accumulator and multiplicand
only. It adds the low 16 bits, then the middle 15 with the carry held in a register, then the top
15, where the step completes. Registered flags choose a plain add, a skipped multiplier bit or a
subtract, so no state decode sits ahead of the carry chain, and the top part's operand is
registered with the middle part, so the divider's borrow starts from registers alone. The
position search keeps its running total in accumulator, takes the right-hand side of its test in
the middle cycle and compares in the top one. This costs 122 cycles of start-up against the
single-cycle steps. The pump code, band check and preset are the same as before for every pair of
counts and every target.

- Calibration fails (STATUS.cal_fail, lock low, loop open at vpre_mid) when the target lies
  outside the code's band extrapolated linearly in frequency to vc_min and vc_max, when n_hi is
  not above n_lo, when the loop does not lock within 4000 cycles, or when fb_clk stops.
- The loop is closed from vpre_lo, vpre_mid or vpre_hi, whichever is nearest the lock point
  interpolated between the two trim counts.
- bandsearch and trim run on ref_clk through a latch-based clock gate (clock_gate), which is
  open only from their start to their done pulse.

## Clock gates

Every group of registers that can sit still in lock has its own clock_gate, and each enable is
true in every cycle where one of the group's registers could change. The enables below are open
in lock only for the share of cycles given, measured in the locked RTL run of logic_flow.

| gate | registers | open while | open in lock |
|---|---|---|---|
| u_search_gate, u_trim_gate | bandsearch, trim | from start to done | never |
| u_seq_gate | seq, both state machines | not LOCKED, a timer running, run low, recalibrate, ref_gap, loss, or the output not settled on the selected mode | never, once the acquire timer and the watchdog have run out |
| u_lockdet.u_lock_gate | clean_cycles, error_history, lock, loss | not locked, loop open, an error or one in the history, a window done, fb_stalled, loss | window ends and ph_err errors |
| u_lockdet.u_monitor_gate | monitor spacing counter | every fourth cycle in lock | 1 in 4 |
| u_counter.u_count_gate | counter sequence, rising and falling edge counts | a start, a window under way, done | about 1 in 15 |
| u_regs.u_crossing_gate | ref_clk side of the register crossings, the report word, the last count | a word arriving, the report word changed or crossing, a count done | window ends |
| u_regs.u_apb_gate | pclk registers, sources of the written words, report on pclk, sticky loss | a write, a word pending or crossing, a report arriving, a status flag moving | never with the bus idle |

The falling-edge count takes the falling edge of the counter's gated clock, which falls half a
cycle after each open rising edge. The gate is open from the start request to the done pulse, so
every falling edge of a window still reaches the count. What stays on the free clocks in lock is
the reset synchronisers, the ph_err synchroniser, the feedback stall check, the reference
prescaler and the ref_gap detector on ref_clk, the request synchronisers of the four written
words, the count window and the reference watchdog on fb_clk, and the report and ref_lost
synchronisers on pclk.

## Pump trim settings

These live in `rtl/enklo_pkg.sv` and must follow the pump and the filter.

| localparam | value | meaning |
|---|---|---|
| TRIM_RESET | 398 | pump code × local gain in counts for a 4 MHz crossover with R1 = 30 kΩ, 6.19 µA a code, N = 32, vpre_hi − vpre_lo = 0.45 V and 6.27 GHz; it scales as 1 / (R1 · I_lsb) |
| PUMP_CODE_MIN, PUMP_CODE_MAX | 10, 31 | range of the pump code that trim can set |
| GAIN_RATIO | 18 entries, 32nds | local over secant gain for each position of the lock point, see the note on the trim at the lock point |
| WINDOW_EXTEND_NUM / _DEN | 1 / 9 | (vpre_lo − vc_min) / (vpre_hi − vpre_lo), used for the band check |

## Lock detection

Lock is asserted after 64 consecutive ref_clk cycles with ph_err low (ph_err goes through a
two-flop synchroniser). While locked, any of these drops lock, sets the loss toggle and starts a
new calibration:

- 4 ph_err cycles within the last 16
- a monitor count (K = 64) outside 512 ± 16, from a window that opens as lock is declared and
  then every 4096 cycles
- no change of fb_clk/4 for 8 ref_clk cycles
- no ref_clk edge for 8 cycles of fb_clk/4, timed in the fb_clk domain

The monitor windows are spaced out so that the shared counter sleeps between them, and they take
about 270 of every 4096 cycles. A frequency step large enough to move the count out of 512 ± 16 is
caught at the end of the next window, within about 4370 cycles (22.8 µs at 192 MHz), against about
540 with the windows back to back. Such a step also slips phase within a few cycles, so the ph_err
test normally drops lock long before. A recalibration no longer waits for a running monitor
window in PRESET unless one happens to be open.

A lost reference freezes the ref_clk domain, so the fb_clk domain flags it. STATUS.lock reads low
from that flag while the reference is missing, and the ref_clk domain recalibrates once edges
return.

## Registers

Every written word crosses to ref_clk whole, under a toggle handshake with a two-flop
synchroniser. A write made while the previous crossing of the same register is under way is sent
when it finishes, and the last value written wins. seq reads BANK and TRIM once, when calibration
starts. STATUS and COUNT return to pclk as one word held stable under the same handshake.

| offset | name | bits | reset |
|---|---|---|---|
| 0x00 | CTRL | 0 run, 1 recalibrate (write 1, reads 0) | 0x1 |
| 0x04 | MODE | 1:0 output divide, 0 for /1, 1 for /2, 2 or 3 for /4 | 0x0 |
| 0x08 | STATUS | 0 lock, 1 cal_fail, 2 loss of lock (sticky, write 1 to clear), 3 busy, 6:4 bank, 13:8 pump code, 15:14 mode in use | 0x0 |
| 0x0C | BANK | 2:0 code, 8 manual (skip the search and use the code) | 0x0 |
| 0x10 | TRIM | 11:0 pump code × d | 985 |
| 0x14 | COUNT | 11:0 last window count | 0x0 |

An address outside the map returns PSLVERR. PREADY is always high.

## Output modes

The outputs stay parked (en1 = en2 = en4 = 0) until lock. Each mode change, and the first
selection after lock, parks the output for 8 cycles, sets div2_en and div4_en for the new mode,
waits 32 cycles and then selects the new input. Lock is not touched by a mode change.

## Reference range

The logic has no time base of its own, so it cannot tell the reference frequency, only its ratio
to the oscillator. A reference is refused only where no band reaches 32 times it. With the
typical test case (bands from 5.90 to 6.86 GHz) 185 and 210 MHz lock correctly, and 180 and
218 MHz end in cal_fail. The bench checks that every lock it sees is real on the model.

## Bench results

`python3 benches/logic_sim.py` runs 17 cases in one Icarus run around the loop model, in about
15 s on one core. The figures below come from `signoff sim signoff/enklo.toml logic_sim` of commit
8c9fbfa, the first with the trim at the lock point. Lock times are from reset release to lock
asserted, on the model with tests/cases/loop_typical.json and the two logic test cases derived from
it (logic_high_gain.json and logic_low_gain.json scale every tuning curve by 1.3 and 0.8 about
vpre_mid).

| case | outcome | lock time (µs) | bank, pump code |
|---|---|---|---|
| lock_mid (196 MHz) | lock | 15.58 | 4, 14 |
| lock_192 | lock | 15.62 | 5, 14 |
| lock_200 | lock | 14.99 | 3, 16 |
| lock_boundary (198.42 MHz, code 3 at vpre_hi and code 4 at vpre_lo equally far) | lock | 15.44 | 3, 14 |
| lock_mid_frequency_boundary (196.46 MHz, code 4 at vpre_mid) | lock | 15.52 | 4, 16 |
| lock_high_gain_192, _200 | lock | 15.91, 15.30 | 5, 11 and 3, 11 |
| lock_low_gain_192, _200 | lock | 15.81, 15.22 | 5, 18 and 3, 19 |
| fail_low_reference (180 MHz), fail_high_reference (218 MHz) | cal_fail, never locked | | 7 and 0 |
| no_false_lock_outside_range (185 and 210 MHz) | real lock | | 7 and 0 |
| reset_mid_calibration | lock after the second release | 15.33 | 4, 15 |
| register_writes (195 MHz) | BANK and TRIM written during search used only by the next calibration, MODE 1 to 2 with no other selection | 15.63 | 5 and 31 after the writes |
| mode_changes | /1, /2, /4, /1 in park order, lock held | 15.58 | |
| reference_loss | STATUS lock low and loss set, relock | 15.58, relock 14.40 | |
| phase_error_loss | 3 errors in 16 cycles keep lock, 4 drop it, relock | 15.58, relock 14.39 | |

The reset test (`python3 benches/logic_reset.py`) starts the clocks only after reset is asserted,
so that a flop left out of the reset keeps its power-up X. It samples every output bit each
nanosecond for 30 µs and finds none unknown.
