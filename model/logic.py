"""The calibration logic of rtl/ register by register, closed around the loop model as the lock run does.

Each module keeps its registers, and every clock edge computes the next values from a copy of the
registers before the edge, which is what nonblocking assignments do. The gated clocks of seq,
bandsearch, trim, lockdet and the counter are taken as plain enables, since each enable holds every
register that could change.
The constants come from the RTL sources, so a changed count or timer needs no edit here, but a
changed state machine does, and the regenerated fitted file then shows it (doc/notes/model-as-delivered.md).
"""

import copy
import heapq
import re
from dataclasses import dataclass, field

import numpy as np

from .loop import Loop
from .trim import PACKAGE, package_list, package_value

RTL = PACKAGE.parent

# LOCK RUN OF LOOP_MODEL
# tests/logic/lock_run.py and its harness: reset for 20 cycles, origin 1 ns after the start, up to
# 8000 cycles for lock or cal_fail, then 100 cycles held
RESET_CYCLES = 20
ORIGIN_PS = 1000
WAIT_CYCLES = 8000
HOLD_CYCLES = 100
START_TRIM = 8
FB_HALF_MIN_PS = 100.0

PRESET_NONE, PRESET_LO, PRESET_MID, PRESET_HI = 0, 1, 2, 3
PRESET_NAMES = {PRESET_NONE: None, PRESET_LO: "lo", PRESET_MID: "mid", PRESET_HI: "hi"}


def module_value(module, name):
    """An integer localparam of one module of rtl/."""
    text = (RTL / f"{module}.sv").read_text()
    found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not found:
        raise ValueError(f"rtl/{module}.sv has no integer localparam {name}")
    return int(found.group(1))


class Constants:
    def __init__(self):
        self.bias_cycles = package_value("BIAS_CYCLES")
        self.preset_cycles = package_value("PRESET_CYCLES")
        self.count_max = (1 << package_value("COUNT_WIDTH")) - 1
        self.search_k = package_value("SEARCH_K")
        self.edge_k = package_value("EDGE_K")
        self.trim_k = package_value("TRIM_K")
        self.monitor_k = package_value("MONITOR_K")
        self.monitor_span = package_value("MONITOR_SPAN")
        self.trim_reset = package_value("TRIM_RESET")
        self.pump_code_min = package_value("PUMP_CODE_MIN")
        self.pump_code_max = package_value("PUMP_CODE_MAX")
        self.gain_ratio = package_list("GAIN_RATIO")
        self.extend_num = package_value("WINDOW_EXTEND_NUM")
        self.extend_den = package_value("WINDOW_EXTEND_DEN")
        self.close_cycles = module_value("seq", "CLOSE_CYCLES")
        self.acquire_cycles = module_value("seq", "ACQUIRE_CYCLES")
        self.cal_cycles = module_value("seq", "CAL_CYCLES")
        self.search_settle = module_value("bandsearch", "SETTLE_CYCLES")
        self.trim_settle = module_value("trim", "SETTLE_CYCLES")
        self.divider_width = module_value("trim", "W")
        self.check_width = module_value("trim", "CW")
        self.lock_cycles = module_value("lockdet", "LOCK_CYCLES")
        self.error_span = module_value("lockdet", "ERROR_SPAN")
        self.error_limit = module_value("lockdet", "ERROR_LIMIT")
        self.fb_stall_cycles = module_value("lockdet", "FB_STALL_CYCLES")
        self.ref_stall_cycles = module_value("lockdet", "REF_STALL_CYCLES")
        self.monitor_spacing = module_value("lockdet", "MONITOR_SPACING")


# REGISTERS

@dataclass
class Resets:
    ref_meta: int = 0
    ref: int = 0
    fb_meta: int = 0
    fb: int = 0


@dataclass
class Counter:
    request: int = 0
    k_held: int = 1
    state: str = "idle"
    clear: int = 0
    done: int = 0
    count: int = 0
    settle: int = 0
    rising: int = 0
    gate_meta: int = 0
    gate_pos: int = 0
    gate_neg_meta: int = 0
    gate_neg: int = 0
    clear_neg: int = 0
    falling: int = 0
    request_meta: int = 0
    request_fb: int = 0
    request_seen: int = 0
    armed: int = 0
    prescale: int = 0
    gate: int = 0
    remaining: int = 0


@dataclass
class Sequencer:
    state: str = "idle"
    timer: int = 0
    watchdog: int = 0
    en: int = 0
    bank: int = 0
    trim: int = 0
    loop_en: int = 0
    preset: int = PRESET_MID
    close_preset: int = PRESET_MID
    cal_trim: int = 0
    cal_fail: int = 0
    lock_enable: int = 0
    search_start: int = 0
    trim_start: int = 0
    loss_toggle: int = 0


@dataclass
class BandSearch:
    state: str = "idle"
    done: int = 0
    bank: int = 0
    preset: int = PRESET_MID
    window_start: int = 0
    window_k: int = 0
    code: int = 0
    trial_bit: int = 0
    timer: int = 0
    high_margin: int = 0


@dataclass
class Trim:
    state: str = "idle"
    done: int = 0
    fail: int = 0
    pump_code: int = 0
    close_preset: int = PRESET_MID
    preset: int = PRESET_LO
    window_start: int = 0
    window_k: int = 0
    timer: int = 0
    step: int = 0
    low_count: int = 0
    high_count: int = 0
    target_held: int = 0
    accumulator: int = 0
    multiplicand: int = 0
    divisor: int = 0
    product: int = 0
    multiplier: int = 0
    quotient: int = 0
    position: int = 0
    sixteenth: int = 0
    part: int = 0
    whole: int = 0
    subtract: int = 0
    span_room: int = 0


@dataclass
class LockDetect:
    error_meta: int = 0
    error: int = 0
    clean_cycles: int = 0
    history: int = 0
    lock: int = 0
    loss: int = 0
    fb_prescale: int = 0
    fb_quarter_meta: int = 0
    fb_quarter: int = 0
    fb_quarter_seen: int = 0
    fb_quiet: int = 0
    fb_stalled: int = 0
    ref_prescale: int = 0
    ref_quarter_meta: int = 0
    ref_quarter: int = 0
    ref_quarter_seen: int = 0
    ref_quiet: int = 0
    ref_lost: int = 0
    ref_lost_toggle: int = 0
    ref_lost_meta: int = 0
    ref_lost_ref: int = 0
    ref_lost_seen: int = 0
    ref_gap: int = 0
    lock_meta: int = 0
    lock_fb: int = 0
    lock_mask: int = 0
    monitor_wait: int = 0


# LOGIC

class Logic:
    """enklo_logic with its register interface at reset values: run set, TRIM 400, automatic search."""

    MODULES = ("resets", "counter", "sequencer", "search", "trim", "lockdet")

    def __init__(self, constants=None):
        self.rtl = constants or Constants()
        self.rst_n = 0
        self.ph_err = 0
        self.ref_clk = 0
        self.fb_clk = 0
        self.resets = Resets()
        self.counter = Counter()
        self.sequencer = Sequencer(trim=self.rtl.pump_code_min, cal_trim=self.rtl.trim_reset)
        self.search = BandSearch()
        self.trim = Trim(pump_code=self.rtl.pump_code_min)
        self.lockdet = LockDetect()

    # PINS

    def outputs(self):
        sequencer = self.sequencer
        return {"bank": sequencer.bank, "trim": sequencer.trim, "loop_en": sequencer.loop_en,
                "preset": PRESET_NAMES[sequencer.preset], "lock": int(self.lockdet.lock and not self.lockdet.lock_mask),
                "cal_fail": sequencer.cal_fail, "state": sequencer.state}

    def apply(self, levels):
        """Applies the pin levels written in one time step, then the clock edges they make."""
        ref_rise = levels.get("ref_clk", self.ref_clk) > self.ref_clk
        ref_fall = levels.get("ref_clk", self.ref_clk) < self.ref_clk
        fb_rise = levels.get("fb_clk", self.fb_clk) > self.fb_clk
        for name, value in levels.items():
            setattr(self, name, value)
        if not self.rst_n:
            self.resets = Resets()
        if not (ref_rise or ref_fall or fb_rise):
            return

        old = copy.copy(self)
        for name in self.MODULES:
            setattr(old, name, copy.copy(getattr(self, name)))
        if ref_rise:
            self._ref_rise(old)
        if ref_fall:
            self._ref_fall(old)
        if fb_rise:
            self._fb_rise(old)

    # REF_CLK RISING

    def _ref_rise(self, old):
        if self.rst_n:
            self.resets.ref_meta = 1
            self.resets.ref = old.resets.ref_meta
        if not old.resets.ref:
            return
        self._count_rise(old)
        self._sequence(old)
        self._band_search(old)
        self._trim(old)
        self._lock_rise(old)

    def _window_request(self, old):
        monitor = old.lockdet.lock and old.counter.state == "idle" and old.lockdet.monitor_wait == 0
        start = old.search.window_start or old.trim.window_start or monitor
        k = ((old.search.window_k if old.search.window_start else 0)
             | (old.trim.window_k if old.trim.window_start else 0)
             | (self.rtl.monitor_k if monitor else 0))
        return start and old.counter.state == "idle", k

    def _count_rise(self, old):
        reg, was = self.counter, old.counter
        load, k = self._window_request(old)
        if load:
            reg.request = 1 - was.request
            reg.k_held = k

        reg.gate_meta = was.gate
        reg.gate_pos = was.gate_meta
        if was.clear:
            reg.rising = 0
        elif was.gate_pos and was.rising != self.rtl.count_max:
            reg.rising = was.rising + 1

        reg.done = 0
        reg.clear = 0
        if was.state == "idle":
            if load:
                reg.clear = 1
                reg.state = "wait_open"
        elif was.state == "wait_open":
            if was.gate_pos:
                reg.state = "wait_close"
        elif was.state == "wait_close":
            if not was.gate_pos:
                reg.settle = 0
                reg.state = "settle"
        elif was.state == "settle":
            reg.settle = (was.settle + 1) & 3
            if was.settle == 2:
                total = was.rising + was.falling
                reg.count = self.rtl.count_max if total > self.rtl.count_max else total
                reg.done = 1
                reg.state = "idle"

    def _sequence(self, old):
        reg, was, rtl = self.sequencer, old.sequencer, self.rtl
        reg.search_start = 0
        reg.trim_start = 0
        if was.timer:
            reg.timer = was.timer - 1
        if was.watchdog:
            reg.watchdog = was.watchdog - 1
        window_busy = old.counter.state != "idle"
        fb_stalled = old.lockdet.fb_stalled

        if was.state not in ("idle", "bias") and old.lockdet.ref_gap:
            if was.state == "locked":
                reg.loss_toggle = 1 - was.loss_toggle
            reg.state = "preset"
            reg.timer = rtl.preset_cycles
            reg.loop_en = 0
            reg.lock_enable = 0
            reg.preset = PRESET_MID
        elif was.state == "idle":
            reg.en = 1
            reg.timer = rtl.bias_cycles
            reg.state = "bias"
        elif was.state == "bias":
            if was.timer == 0:
                reg.timer = rtl.preset_cycles
                reg.state = "preset"
        elif was.state == "preset":
            if fb_stalled:
                reg.state = "fail"
            elif was.timer == 0 and not window_busy:
                reg.cal_fail = 0
                reg.cal_trim = rtl.trim_reset
                reg.watchdog = rtl.cal_cycles
                reg.search_start = 1
                reg.state = "search"
        elif was.state == "search":
            reg.bank = old.search.bank
            reg.preset = old.search.preset
            if old.search.done:
                reg.trim_start = 1
                reg.state = "trim"
            elif was.watchdog == 0 or fb_stalled:
                reg.state = "fail"
        elif was.state == "trim":
            reg.preset = old.trim.preset
            if old.trim.done:
                reg.trim = old.trim.pump_code
                reg.close_preset = old.trim.close_preset
                if old.trim.fail:
                    reg.state = "fail"
                else:
                    reg.timer = rtl.close_cycles
                    reg.state = "close"
            elif was.watchdog == 0 or fb_stalled:
                reg.state = "fail"
        elif was.state == "close":
            reg.preset = was.close_preset
            if was.timer == 0:
                reg.preset = PRESET_NONE
                reg.loop_en = 1
                reg.lock_enable = 1
                reg.timer = rtl.acquire_cycles
                reg.state = "acquire"
        elif was.state == "acquire":
            if old.lockdet.lock:
                reg.state = "locked"
            elif was.timer == 0:
                reg.state = "fail"
        elif was.state == "locked":
            if old.lockdet.loss:
                reg.loss_toggle = 1 - was.loss_toggle
                reg.loop_en = 0
                reg.lock_enable = 0
                reg.preset = PRESET_MID
                reg.timer = rtl.preset_cycles
                reg.state = "preset"
        elif was.state == "fail":
            reg.cal_fail = 1
            reg.loop_en = 0
            reg.lock_enable = 0
            reg.preset = PRESET_MID

    def _band_search(self, old):
        reg, was, rtl = self.search, old.search, self.rtl
        done, count = old.counter.done, old.counter.count
        reg.done = 0
        reg.window_start = 0
        if was.timer:
            reg.timer = was.timer - 1

        if was.state == "idle":
            if old.sequencer.search_start:
                reg.code = 0
                reg.trial_bit = 4
                reg.bank = 4
                reg.preset = PRESET_MID
                reg.timer = rtl.search_settle
                reg.state = "sar_settle"
        elif was.state == "sar_settle":
            if was.timer == 0:
                reg.window_start = 1
                reg.window_k = rtl.search_k
                reg.state = "sar_count"
        elif was.state == "sar_count":
            if done:
                # a larger code runs slower, so a trial bit stays while the count is at or below 8K
                keep = count <= 8 * rtl.search_k
                if keep:
                    reg.code = was.bank
                reg.trial_bit = was.trial_bit >> 1
                reg.timer = rtl.search_settle
                kept = was.bank if keep else was.code
                if was.trial_bit == 1:
                    reg.bank = kept
                    reg.preset = PRESET_HI
                    reg.state = "high_settle"
                else:
                    reg.bank = kept | (was.trial_bit >> 1)
                    reg.state = "sar_settle"
        elif was.state == "high_settle":
            if was.timer == 0:
                reg.code = was.bank
                reg.window_start = 1
                reg.window_k = rtl.edge_k
                reg.state = "high_count"
        elif was.state == "high_count":
            if done:
                reg.high_margin = count - 8 * rtl.edge_k
                if was.code == 7:
                    reg.done = 1
                    reg.state = "idle"
                else:
                    reg.bank = was.code + 1
                    reg.preset = PRESET_LO
                    reg.timer = rtl.search_settle
                    reg.state = "low_settle"
        elif was.state == "low_settle":
            if was.timer == 0:
                reg.window_start = 1
                reg.window_k = rtl.edge_k
                reg.state = "low_count"
        elif was.state == "low_count":
            if done:
                reg.state = "idle"
                reg.done = 1
                if 8 * rtl.edge_k - count <= was.high_margin:
                    reg.bank = was.code

    def _trim(self, old):
        reg, was, rtl = self.trim, old.trim, self.rtl
        done, count = old.counter.done, old.counter.count
        mask = (1 << rtl.divider_width) - 1
        target = 8 * rtl.trim_k
        reg.done = 0
        reg.window_start = 0
        if was.timer:
            reg.timer = was.timer - 1

        # counts at both presets
        if was.state == "idle":
            if old.sequencer.trim_start:
                reg.target_held = old.sequencer.cal_trim
                reg.preset = PRESET_LO
                reg.timer = rtl.trim_settle
                reg.state = "low_settle"
        elif was.state in ("low_settle", "high_settle"):
            if was.timer == 0:
                reg.window_start = 1
                reg.window_k = rtl.trim_k
                reg.state = "low_count" if was.state == "low_settle" else "high_count"
        elif was.state == "low_count":
            if done:
                reg.low_count = count
                reg.preset = PRESET_HI
                reg.timer = rtl.trim_settle
                reg.state = "high_settle"
        elif was.state == "high_count":
            if done:
                reg.high_count = count
                reg.accumulator = 0
                reg.multiplicand = was.low_count
                reg.multiplier = count
                reg.step = 0
                reg.state = "multiply_product"

        # wide steps in three cycles
        elif was.state in ("multiply_product", "multiply_ratio", "multiply_target", "position_search",
                           "divide"):
            # The RTL adds in three parts with the carry held between them. Its operands hold over
            # the three cycles, so the whole add is taken in the top part's cycle.
            if was.part == 0:
                reg.part = 1
            elif was.part == 1:
                if was.state == "position_search":
                    span = _signed(was.accumulator, rtl.check_width)
                    reg.span_room = _signed(16 * target * was.high_count - span, rtl.check_width)
                reg.part = 2
            else:
                reg.part = 0
                b = was.multiplicand if (was.whole or was.multiplier & 1) else 0
                if was.subtract:
                    b ^= mask
                whole = was.accumulator + b + was.subtract
                total = whole & mask
                no_borrow = (whole >> rtl.divider_width) & 1
                self._trim_step(reg, was, total, no_borrow)
        elif was.state == "ratio_load":
            spread = was.high_count - was.low_count
            reg.accumulator = 0
            reg.multiplicand = (spread * target * target) & mask
            reg.multiplier = rtl.gain_ratio[was.position]
            reg.state = "multiply_ratio"
        elif was.state == "finish":
            low, high, product = was.low_count, was.high_count, was.product
            spread = high - low
            wide = rtl.extend_den + rtl.extend_num
            below_top = rtl.extend_den * product <= target * (wide * high - rtl.extend_num * low)
            above_bottom = rtl.extend_den * product >= target * (wide * low - rtl.extend_num * high)
            near_low = 3 * target * high + target * low < 4 * product
            near_high = target * high + 3 * target * low > 4 * product
            reg.fail = int(not (spread > 0 and below_top and above_bottom))
            reg.pump_code = min(max(was.quotient, rtl.pump_code_min), rtl.pump_code_max)
            reg.close_preset = PRESET_LO if near_low else PRESET_HI if near_high else PRESET_MID
            reg.done = 1
            reg.state = "idle"

    def _trim_step(self, reg, was, total, no_borrow):
        """The step that the high half of the split adder completes."""
        rtl = self.rtl
        mask = (1 << rtl.divider_width) - 1
        target = 8 * rtl.trim_k
        if was.state in ("multiply_product", "multiply_ratio", "multiply_target"):
            reg.accumulator = total
            reg.multiplicand = (was.multiplicand << 1) & mask
            reg.multiplier = was.multiplier >> 1
            reg.step = was.step + 1
            if was.step == 11:
                reg.step = 0
                if was.state == "multiply_product":
                    reg.product = total & ((1 << 24) - 1)
                    reg.position = 0
                    reg.sixteenth = 0
                    reg.accumulator = 0
                    reg.multiplicand = (target * (was.high_count - was.low_count)) & mask
                    reg.whole = 1
                    reg.state = "position_search"
                elif was.state == "multiply_ratio":
                    reg.divisor = total
                    reg.accumulator = 0
                    reg.multiplicand = was.product
                    reg.multiplier = was.target_held & 0xFFF
                    reg.state = "multiply_target"
                else:
                    reg.accumulator = (total << 6) & mask
                    reg.multiplicand = was.divisor
                    reg.whole = 1
                    reg.state = "divide"
        elif was.state == "position_search":
            if 16 * was.product <= was.span_room:
                reg.position = was.sixteenth + 1
            reg.accumulator = total
            reg.sixteenth = was.sixteenth + 1
            if was.sixteenth == 16:
                reg.whole = 0
                reg.state = "ratio_load"
        else:
            reg.step = was.step + 1
            if was.step == 0:
                reg.accumulator = total
                reg.multiplicand = (was.divisor << 7) & mask
                reg.quotient = 0
                reg.subtract = 1
            else:
                if no_borrow:
                    reg.accumulator = total
                    reg.quotient = was.quotient | (1 << (7 - was.step))
                reg.multiplicand = was.multiplicand >> 1
                if was.step == 7:
                    reg.whole = 0
                    reg.subtract = 0
                    reg.state = "finish"

    def _lock_rise(self, old):
        reg, was, rtl = self.lockdet, old.lockdet, self.rtl
        reg.error_meta = self.ph_err
        reg.error = was.error_meta

        # missing feedback
        reg.fb_quarter_meta = (was.fb_prescale >> 1) & 1
        reg.fb_quarter = was.fb_quarter_meta
        reg.fb_quarter_seen = was.fb_quarter
        if was.fb_quarter != was.fb_quarter_seen:
            reg.fb_quiet = 0
        elif was.fb_quiet != rtl.fb_stall_cycles:
            reg.fb_quiet = was.fb_quiet + 1
        reg.fb_stalled = int(was.fb_quiet == rtl.fb_stall_cycles)

        # missing reference
        reg.ref_prescale = (was.ref_prescale + 1) & 3
        reg.ref_lost_meta = was.ref_lost_toggle
        reg.ref_lost_ref = was.ref_lost_meta
        reg.ref_lost_seen = was.ref_lost_ref
        reg.ref_gap = int(was.ref_lost_ref != was.ref_lost_seen)

        # monitor spacing
        if not was.lock:
            reg.monitor_wait = 0
        elif was.ref_prescale == 3:
            reg.monitor_wait = (was.monitor_wait + 1) & ((1 << rtl.monitor_spacing) - 1)

        # lock
        reg.loss = 0
        if not old.sequencer.lock_enable:
            reg.clean_cycles = 0
            reg.history = 0
            reg.lock = 0
        elif not was.lock:
            if was.error:
                reg.clean_cycles = 0
            elif was.clean_cycles == rtl.lock_cycles - 1:
                reg.lock = 1
            else:
                reg.clean_cycles = was.clean_cycles + 1
            reg.history = 0
        else:
            reg.history = ((was.history << 1) | was.error) & ((1 << rtl.error_span) - 1)
            count = old.counter.count
            target = 8 * rtl.monitor_k
            off = count > target + rtl.monitor_span or count < target - rtl.monitor_span
            if (bin(was.history).count("1") >= rtl.error_limit or (old.counter.done and off)
                    or was.fb_stalled):
                reg.lock = 0
                reg.loss = 1
                reg.clean_cycles = 0

    # REF_CLK FALLING

    def _ref_fall(self, old):
        if not old.resets.ref:
            return
        reg, was = self.counter, old.counter
        reg.gate_neg_meta = was.gate
        reg.gate_neg = was.gate_neg_meta
        reg.clear_neg = was.clear
        if was.clear_neg:
            reg.falling = 0
        elif was.gate_neg and was.falling != self.rtl.count_max:
            reg.falling = was.falling + 1

    # FB_CLK RISING

    def _fb_rise(self, old):
        if self.rst_n:
            self.resets.fb_meta = 1
            self.resets.fb = old.resets.fb_meta
        if not old.resets.fb:
            return

        # count window on fb_clk / 4
        counter, was = self.counter, old.counter
        counter.request_meta = was.request
        counter.request_fb = was.request_meta
        counter.prescale = (was.prescale + 1) & 3
        if was.request_fb != was.request_seen:
            counter.request_seen = was.request_fb
            counter.armed = 1
        if was.prescale == 3:
            if was.armed:
                counter.armed = 0
                counter.gate = 1
                counter.remaining = was.k_held
            elif was.gate:
                if was.remaining == 1:
                    counter.gate = 0
                counter.remaining = (was.remaining - 1) & 0xFF

        # reference watch and lock pin
        lockdet, prior = self.lockdet, old.lockdet
        lockdet.fb_prescale = (prior.fb_prescale + 1) & 3
        lockdet.ref_quarter_meta = (prior.ref_prescale >> 1) & 1
        lockdet.ref_quarter = prior.ref_quarter_meta
        lockdet.ref_quarter_seen = prior.ref_quarter
        if prior.ref_quarter != prior.ref_quarter_seen:
            lockdet.ref_quiet = 0
            lockdet.ref_lost = 0
        elif prior.fb_prescale == 3:
            if prior.ref_quiet != self.rtl.ref_stall_cycles:
                lockdet.ref_quiet = prior.ref_quiet + 1
            elif not prior.ref_lost:
                lockdet.ref_lost = 1
                lockdet.ref_lost_toggle = 1 - prior.ref_lost_toggle
        lockdet.lock_meta = prior.lock
        lockdet.lock_fb = prior.lock_meta
        if prior.ref_lost:
            lockdet.lock_mask = 1
        elif not prior.lock_fb:
            lockdet.lock_mask = 0


# LOCK RUN

@dataclass
class LockRun:
    locked: bool
    cal_fail: bool
    lock_time_us: float
    bank: int
    trim: int
    vc: float
    error_s: float
    t_us: np.ndarray = field(repr=False)        # each reference edge from reset release
    vc_trace: np.ndarray = field(repr=False)
    error_trace: np.ndarray = field(repr=False)  # NaN where no comparison finished
    states: list = field(repr=False)


class LockError(RuntimeError):
    pass


def lock_run(params, fref, wait_cycles=WAIT_CYCLES, hold_cycles=HOLD_CYCLES):
    """Reset, calibration and lock of the logic around the loop model at fref, timed as the lock run.

    Pin changes land on whole picoseconds, and all changes of one time step are applied together
    before any register sees a clock edge, as cocotb's scheduled writes reach the simulator.
    """
    period_ps = 1e12 / fref
    loop = Loop(params, fref, bank=0, trim=START_TRIM, vc=params.vpre[1])
    logic = Logic()
    events = []
    pending = {"rst_n": 0, "ref_clk": 0, "fb_clk": 0, "ph_err": 0}
    run = {"now": 0, "count": 0, "release_ps": None, "lock_ps": None, "values": None, "cycle": None,
           "waiting": False, "result": None}
    trace = {"t_us": [], "vc": [], "error": [], "state": []}

    # The lock run's test waits on a tick that the driver sets after each cycle. It resumes only
    # when the driver next gives way to the simulator, which is a cycle later whenever the last
    # edge of a cycle rounds to the same picosecond as the next reference edge. Its reading of the
    # result is then that of the next cycle, so the test is kept here as the same sequence of waits.
    def test():
        while run["count"] < RESET_CYCLES:
            yield
        pending["rst_n"] = 1
        run["release_ps"] = run["now"]
        for _ in range(wait_cycles):
            if run["lock_ps"] is not None or run["values"]["cal_fail"]:
                break
            yield
        values, cycle = run["values"], run["cycle"]
        if run["lock_ps"] is not None:
            target = run["count"] + hold_cycles
            while run["count"] < target:
                yield
            values, cycle = run["values"], run["cycle"]
            if not values["lock"]:
                raise LockError(f"lock dropped within {hold_cycles} cycles of lock at {fref / 1e6:.4f} MHz")
        elif not values["cal_fail"]:
            raise LockError(f"neither lock nor cal_fail within {wait_cycles} cycles at {fref / 1e6:.4f} MHz")
        run["result"] = values, cycle

    waiter = test()
    next(waiter)

    def until(t_ps):
        target = int(round(t_ps))
        if target - run["now"] <= 0:
            return
        if run["waiting"]:
            run["waiting"] = False
            try:
                next(waiter)
            except StopIteration:
                raise _Finished from None
        logic.apply(pending)
        pending.clear()
        run["now"] = target

    def events_until(t_stop):
        while events and events[0][0] < t_stop:
            t_event, _, name, value = heapq.heappop(events)
            until(t_event)
            pending[name] = value

    fb_last, fb_half_ps = None, period_ps / 2
    lock_seen = False
    try:
        while True:
            t_ref = ORIGIN_PS + run["count"] * period_ps
            t_next = t_ref + period_ps
            events_until(t_ref)
            until(t_ref)

            values = logic.outputs()
            loop.bank = values["bank"]
            loop.trim = values["trim"]
            loop.preset = values["preset"]
            loop.loop_en = bool(values["loop_en"])
            if values["lock"] and not lock_seen and run["release_ps"] is not None and run["lock_ps"] is None:
                run["lock_ps"] = t_ref - period_ps
            lock_seen = bool(values["lock"])
            cycle = loop.cycle()
            run["values"], run["cycle"] = values, cycle

            pending["ref_clk"] = 1
            heapq.heappush(events, (t_ref + period_ps / 2, 0, "ref_clk", 0))
            heapq.heappush(events, (t_ref + 0.5 * period_ps, 1, "ph_err", int(cycle.ph_err)))
            for edge in cycle.fb_edges:
                t_edge = ORIGIN_PS + edge * 1e12
                if fb_last is not None:
                    fb_half_ps = min(max((t_edge - fb_last) / 2, FB_HALF_MIN_PS), period_ps)
                fb_last = t_edge
                heapq.heappush(events, (t_edge, 2, "fb_clk", 1))
                heapq.heappush(events, (t_edge + fb_half_ps, 2, "fb_clk", 0))
            if run["release_ps"] is not None:
                trace["t_us"].append((t_ref - run["release_ps"]) * 1e-6)
                trace["vc"].append(cycle.vc)
                trace["error"].append(np.nan if cycle.error is None else cycle.error)
                trace["state"].append(values["state"])

            events_until(t_next)
            run["count"] += 1
            run["waiting"] = True
    except _Finished:
        pass

    values, cycle = run["result"]
    lock_ps, release_ps = run["lock_ps"], run["release_ps"]
    return LockRun(locked=lock_ps is not None, cal_fail=bool(values["cal_fail"]),
                   lock_time_us=None if lock_ps is None else (lock_ps - release_ps) / 1e6,
                   bank=values["bank"], trim=values["trim"], vc=cycle.vc, error_s=cycle.error,
                   t_us=np.array(trace["t_us"]), vc_trace=np.array(trace["vc"]),
                   error_trace=np.array(trace["error"]), states=trace["state"])


class _Finished(Exception):
    pass


def _signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value
