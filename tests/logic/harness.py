import heapq
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import Loop, LoopParams
from model.trim import lock_position as trim_position, package_list, package_value, pump_code

PCLK_PERIOD_NS = 20
PRESET_NAMES = {(1, 0, 0): "lo", (0, 1, 0): "mid", (0, 0, 1): "hi", (0, 0, 0): None}
OUTPUT_BITS = ("en1", "en2", "en4", "div2_en", "div4_en")
PUMP_CODE_MIN = package_value("PUMP_CODE_MIN")
PUMP_CODE_MAX = package_value("PUMP_CODE_MAX")
GAIN_RATIO = package_list("GAIN_RATIO")

# REGISTER MAP
CTRL, MODE, STATUS, BANK, TRIM, COUNT = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
CTRL_RUN, CTRL_RECALIBRATE = 0x1, 0x2
STATUS_LOCK, STATUS_CAL_FAIL, STATUS_LOSS = 0x1, 0x2, 0x4
BANK_MANUAL = 0x100


def status_fields(word):
    return {"lock": word & 1, "cal_fail": (word >> 1) & 1, "loss": (word >> 2) & 1,
            "busy": (word >> 3) & 1, "bank": (word >> 4) & 7, "trim": (word >> 8) & 63,
            "mode": (word >> 14) & 3}


def now_ps():
    return get_sim_time("ps")


async def until_ps(t_ps):
    delta = int(round(t_ps)) - now_ps()
    if delta > 0:
        await Timer(delta, "ps")


class Apb:
    """APB master on its own free-running clock."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.clock = cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_NS, "ns").start())

    async def _transfer(self, address, data, write):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        value = dut.prdata.value
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if error:
            raise AssertionError(f"APB error at address {address:#x}")
        return int(value)

    async def write(self, address, data):
        await self._transfer(address, data, True)

    async def read(self, address):
        return await self._transfer(address, 0, False)


class OutputOrder:
    """Checks the outmux park order on every change of the select and divider outputs."""

    def __init__(self):
        self.last = None
        self.violations = []
        self.selections = []

    def sample(self, t_ps, values):
        en1, en2, en4, div2, div4 = values
        if self.last is not None and values != self.last:
            old = self.last
            selected_old = old[:3] != (0, 0, 0)
            if (div2, div4) != old[3:] and (selected_old or values[:3] != (0, 0, 0)):
                self.violations.append(f"{t_ps / 1e6:.3f} us: dividers changed while selected")
            if selected_old and values[:3] != (0, 0, 0) and values[:3] != old[:3]:
                self.violations.append(f"{t_ps / 1e6:.3f} us: select changed without park")
        if en1 + en2 + en4 > 1:
            self.violations.append(f"{t_ps / 1e6:.3f} us: more than one input selected")
        expected = {(1, 0, 0): (0, 0), (0, 1, 0): (1, 0), (0, 0, 1): (1, 1)}
        selection = values[:3]
        if selection in expected and expected[selection] != (div2, div4):
            self.violations.append(f"{t_ps / 1e6:.3f} us: input {selection} selected with "
                                   f"dividers {(div2, div4)}")
        ratios = {(1, 0, 0): 1, (0, 1, 0): 2, (0, 0, 1): 4}
        if selection in ratios and (self.last is None or self.last[:3] != selection):
            self.selections.append(ratios[selection])
        self.last = values


class LoopBench:
    """Closes the RTL around the loop model, one model cycle per ref_clk period."""

    def __init__(self, dut, params_path, fref, trim=8):
        self.dut = dut
        self.params = LoopParams.load(params_path)
        self.fref = float(fref)
        self.period_ps = 1e12 / self.fref
        self.loop = Loop(self.params, self.fref, bank=0, trim=trim, vc=self.params.vpre[1])
        self.origin_ps = now_ps() + 1000    # lets the asynchronous reset settle first
        self.count = 0
        self.tick = Event()
        self.ref_running = True
        self.fb_running = True
        self.events = []
        self.fb_last = None
        self.fb_half_ps = self.period_ps / 2
        self.release_ps = None
        self.lock_ps = None
        self.lock_seen = False
        self.lock_drops = 0
        self.last = None
        self.order = OutputOrder()
        self.errors = []
        self.forced_errors = set()        # cycles whose ph_err is forced high
        self.apb = Apb(dut)
        for name in ("ref_clk", "fb_clk", "ph_err"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0

    # RESET
    async def reset(self, cycles=20):
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        self.dut.rst_n.value = 1
        self.release_ps = now_ps()
        self.lock_ps = None

    def start(self):
        self.driver = cocotb.start_soon(self._drive())

    def stop(self):
        self.driver.cancel()
        self.apb.clock.cancel()

    # WAITS
    async def cycles(self, n):
        target = self.count + n
        while self.count < target:
            await self.tick.wait()

    async def wait_for(self, condition, limit):
        for _ in range(limit):
            if condition():
                return True
            await self.tick.wait()
        return condition()

    def lock_time_us(self):
        if self.lock_ps is None or self.release_ps is None:
            return None
        return (self.lock_ps - self.release_ps) / 1e6

    # OUTPUTS
    def read_outputs(self):
        dut = self.dut
        values = {}
        for name in ("en", "bank", "trim", "loop_en", "pre_lo", "pre_mid", "pre_hi", "en1",
                     "en2", "en4", "div2_en", "div4_en", "lock", "cal_fail"):
            handle = getattr(dut, name).value
            if not handle.is_resolvable:
                raise AssertionError(f"output {name} is {handle} at {now_ps() / 1e6:.3f} us")
            values[name] = int(handle)
        return values

    def _apply(self, values, t_ps):
        presets = (values["pre_lo"], values["pre_mid"], values["pre_hi"])
        if presets not in PRESET_NAMES:
            self.errors.append(f"{t_ps / 1e6:.3f} us: presets {presets} at once")
            presets = (0, 1, 0)
        self.loop.bank = values["bank"]
        self.loop.trim = values["trim"]
        self.loop.preset = PRESET_NAMES[presets]
        self.loop.loop_en = bool(values["loop_en"])
        self.order.sample(t_ps, tuple(values[name] for name in OUTPUT_BITS))

        # lock rose at the previous ref_clk edge
        if values["lock"] and not self.lock_seen and self.release_ps is not None:
            if self.lock_ps is None:
                self.lock_ps = t_ps - self.period_ps
        if self.lock_seen and not values["lock"]:
            self.lock_drops += 1
        self.lock_seen = bool(values["lock"])

    # DRIVER
    async def _drive(self):
        dut = self.dut
        while True:
            t_ref = self.origin_ps + self.count * self.period_ps
            t_next = t_ref + self.period_ps
            await self._events_until(t_ref)
            await until_ps(t_ref)

            values = self.read_outputs()
            self._apply(values, t_ref)
            self.last = values
            cycle = self.loop.cycle()
            self.last_cycle = cycle

            if self.ref_running:
                dut.ref_clk.value = 1
                heapq.heappush(self.events, (t_ref + self.period_ps / 2, 0, "ref_clk", 0))
            ph_err = cycle.ph_err or self.count in self.forced_errors
            heapq.heappush(self.events, (t_ref + 0.5 * self.period_ps, 1, "ph_err", int(ph_err)))
            if self.fb_running:
                for edge in cycle.fb_edges:
                    t_edge = self.origin_ps + edge * 1e12
                    if self.fb_last is not None:
                        self.fb_half_ps = min(max((t_edge - self.fb_last) / 2, 100.0),
                                              self.period_ps)
                    self.fb_last = t_edge
                    heapq.heappush(self.events, (t_edge, 2, "fb_clk", 1))
                    heapq.heappush(self.events, (t_edge + self.fb_half_ps, 2, "fb_clk", 0))

            await self._events_until(t_next)
            self.count += 1
            tick, self.tick = self.tick, Event()
            tick.set()

    async def _events_until(self, t_stop):
        while self.events and self.events[0][0] < t_stop:
            t_event, _, name, value = heapq.heappop(self.events)
            await until_ps(t_event)
            getattr(self.dut, name).value = value


def expected_code(params, fref):
    """The code whose window from vpre_hi to vpre_lo holds the target with the most margin."""
    target = params.n * fref
    best, best_margin = None, -math.inf
    for code in range(8):
        high = params.frequency(code, params.vpre[0])
        low = params.frequency(code, params.vpre[2])
        margin = min(high - target, target - low) / target
        if margin > best_margin:
            best, best_margin = code, margin
    return best, best_margin


def reachable(params, code, fref):
    target = params.n * fref
    return (params.frequency(code, params.vc_max) <= target
            <= params.frequency(code, params.vc_min))


def lock_position(params, code, fref):
    """Sixteenths of the span from vpre_lo's frequency to vpre_hi's above the target, as trim counts them."""
    return trim_position(params.frequency(code, params.vpre[0]), params.frequency(code, params.vpre[2]),
                         params.n * fref)


def expected_pump_code(params, code, fref, trim_value, k=160):
    """Pump code that the trim rule picks from exact counts at vpre_lo and vpre_hi."""
    return pump_code(params.frequency(code, params.vpre[0]), params.frequency(code, params.vpre[2]),
                     params.n * fref, trim_value, k)
