"""Generator of the sequence timing tables of the datasheet (doc/datasheet.md).

Runs the logic's RTL (rtl/) in Icarus around the loop model, as the logic bench does, and prints
in reference cycles how long each step of the start-up takes from reset release, and how long the
logic takes to react to the MODE, CTRL and BANK writes, the phase errors and the stopped reference
of the datasheet's tables. A last run at 180 MHz, below the bands, times cal_fail. The same file is
the cocotb module that Icarus runs.

    python3 doc/sequence_timing.py PARAMS [FREF_MHZ ...]

PARAMS is a loop model's parameter file, such as a loop_model run's params.json. The reference
frequencies default to 192 and 200 MHz.
"""

import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT / "benches", ROOT / "tests" / "logic", Path(__file__).resolve().parent):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

SEQ_STATES = ["IDLE", "BIAS", "PRESET", "SEARCH", "TRIM", "CLOSE", "ACQUIRE", "LOCKED", "FAIL"]
SEARCH_STATES = ["idle", "sar_settle", "sar_count", "high_settle", "high_count", "low_settle",
                 "low_count"]
TRIM_STATES = ["idle", "low_settle", "low_count", "high_settle", "high_count", "multiply_product",
               "position_search", "ratio_load", "multiply_ratio", "multiply_target", "divide",
               "finish"]
WAIT = 6000            # ref_clk cycles allowed for any lock or calibration failure


# TRACE, INSIDE THE SIMULATION
class Trace:
    """Every change of the sequencer, search and trim states and the select outputs, by cycle."""

    def __init__(self, bench):
        self.bench = bench
        self.events = []
        self.last = {}
        self.task = cocotb.start_soon(self._watch())

    def _sample(self):
        dut = self.bench.dut
        values = {"seq": SEQ_STATES[int(dut.u_seq.state.value)],
                  "search": SEARCH_STATES[int(dut.u_bandsearch.state.value)],
                  "trim": TRIM_STATES[int(dut.u_trim.state.value)],
                  "counter": int(dut.window_busy.value)}
        for name in ("lock", "cal_fail", "en", "loop_en", "en1", "en2", "en4", "div2_en",
                     "div4_en"):
            values[name] = int(getattr(dut, name).value)
        return values

    async def _watch(self):
        while True:
            await self.bench.cycles(1)
            values = self._sample()
            for name, value in values.items():
                if self.last.get(name) != value:
                    self.events.append((self.bench.count, name, value))
            self.last = values

    def mark(self):
        return self.bench.count

    def first(self, name, value, after):
        for count, event, level in self.events:
            if count > after and event == name and level == value:
                return count
        return None

    def runs(self, name, after, before):
        """(value, first cycle, cycles) of every state of name between two cycles."""
        changes = [(count, level) for count, event, level in self.events
                   if event == name and after <= count <= before]
        return [(level, count, following - count)
                for (count, level), (following, _) in zip(changes, changes[1:] + [(before, None)])]


async def write(bench, address, data):
    await bench.apb.write(address, data)
    return bench.count


async def until(bench, trace, name, value, after):
    await bench.wait_for(lambda: trace.first(name, value, after) is not None, WAIT)
    found = trace.first(name, value, after)
    assert found is not None, f"{name} never became {value} after cycle {after}"
    return found - after


@cocotb.test()
async def sequence_timing(dut):
    from harness import BANK, BANK_MANUAL, CTRL, CTRL_RECALIBRATE, CTRL_RUN, MODE, LoopBench

    results = []
    for fref in json.loads(os.environ["ENKLO_FREFS"]):
        bench = LoopBench(dut, os.environ["ENKLO_PARAMS"], fref)
        bench.start()
        trace = Trace(bench)
        await bench.reset()
        release = bench.count
        lock_at = release + await until(bench, trace, "lock", 1, release)
        select_at = release + await until(bench, trace, "en1", 1, release)
        row = {"fref_mhz": fref / 1e6, "lock_time_us": bench.lock_time_us(),
               "bank": bench.last["bank"], "trim": bench.last["trim"],
               "seq": trace.runs("seq", release, lock_at),
               "search": trace.runs("search", release, lock_at),
               "trim_steps": trace.runs("trim", release, lock_at),
               "lock_cycles": lock_at - release, "first_select_after_lock": select_at - lock_at}
        await bench.cycles(300)

        # OUTPUT MODES, each from the end of the APB write
        modes = []
        for mode, select, divider in ((1, "en2", "div2_en"), (2, "en4", "div4_en"),
                                      (0, "en1", "div2_en")):
            start = await write(bench, MODE, mode)
            park = await until(bench, trace, {"en2": "en1", "en4": "en2", "en1": "en4"}[select],
                               0, start)
            divider_at = await until(bench, trace, divider, 0 if mode == 0 else 1, start)
            selected = await until(bench, trace, select, 1, start)
            modes.append({"mode": mode, "park": park, "dividers": divider_at, "select": selected})
            await bench.cycles(100)
        row["modes"] = modes
        row["lock_drops_in_modes"] = bench.lock_drops

        # RECALIBRATION BY CTRL
        start = await write(bench, CTRL, CTRL_RUN | CTRL_RECALIBRATE)
        drop = await until(bench, trace, "lock", 0, start)
        relock = await until(bench, trace, "lock", 1, start + drop)
        row["recalibrate"] = {"lock_low": drop, "relock": drop + relock}
        await bench.cycles(300)

        # MANUAL BANK: the searched code, so only the search is left out
        await write(bench, BANK, BANK_MANUAL | bench.last["bank"])
        start = await write(bench, CTRL, CTRL_RUN | CTRL_RECALIBRATE)
        drop = await until(bench, trace, "lock", 0, start)
        relock = await until(bench, trace, "lock", 1, start + drop)
        row["manual_bank"] = {"lock_low": drop, "relock": drop + relock}
        await write(bench, BANK, 0)
        await bench.cycles(300)

        # DISABLE AND ENABLE
        start = await write(bench, CTRL, 0)
        row["disable"] = {"en_low": await until(bench, trace, "en", 0, start)}
        await bench.cycles(100)
        start = await write(bench, CTRL, CTRL_RUN)
        row["enable"] = {"en_high": await until(bench, trace, "en", 1, start),
                         "lock": await until(bench, trace, "lock", 1, start)}
        await bench.cycles(300)

        # FOUR PHASE ERRORS IN SIXTEEN CYCLES
        start = bench.count
        bench.forced_errors = {start + 4 * k for k in range(4)}
        drop = await until(bench, trace, "lock", 0, start)
        bench.forced_errors = set()
        relock = await until(bench, trace, "lock", 1, start + drop)
        row["phase_errors"] = {"lock_low_after_first_error": drop, "relock": drop + relock}
        await bench.cycles(300)

        # REFERENCE STOPPED FOR 200 CYCLES
        start = bench.count
        bench.ref_running = False
        drop = await until(bench, trace, "lock", 0, start)
        await bench.cycles(200 - drop)
        bench.ref_running = True
        back = bench.count
        relock = await until(bench, trace, "lock", 1, back)
        row["reference_loss"] = {"lock_pin_low": drop, "relock_after_return": relock}
        trace.task.cancel()
        bench.stop()
        results.append(row)

    # CALIBRATION FAILURE: no band reaches the target
    fail_ref = float(os.environ["ENKLO_FAIL_FREF"])
    bench = LoopBench(dut, os.environ["ENKLO_PARAMS"], fail_ref)
    bench.start()
    trace = Trace(bench)
    await bench.reset()
    release = bench.count
    failed = await until(bench, trace, "cal_fail", 1, release)
    results.append({"fail_fref_mhz": fail_ref / 1e6, "cal_fail": failed,
                    "seq": trace.runs("seq", release, release + failed)})
    trace.task.cancel()
    bench.stop()
    with open(os.environ["ENKLO_RESULT"], "w") as stream:
        json.dump(results, stream)


# TABLES, OUTSIDE THE SIMULATION
def us(cycles, fref_mhz):
    return f"{cycles / fref_mhz:.3f}"


def print_tables(results):
    rows = [row for row in results if "fref_mhz" in row]
    for row in rows:
        f = row["fref_mhz"]
        print(f"## {f:.3f} MHz: lock after {row['lock_cycles']} cycles "
              f"({row['lock_time_us']:.3f} us by the harness), bank {row['bank']}, pump code {row['trim']}")
        for name in ("seq", "search", "trim_steps"):
            print(f"{name}: " + ", ".join(f"{state} {cycles}" for state, _, cycles in row[name]))
        print(f"first selection {row['first_select_after_lock']} cycles after lock")
        for mode in row["modes"]:
            print(f"MODE {mode['mode']}: park {mode['park']}, dividers {mode['dividers']}, "
                  f"select {mode['select']} cycles after the write ({us(mode['select'], f)} us)")
        print(f"lock drops in the mode changes: {row['lock_drops_in_modes']}")
        for name in ("recalibrate", "manual_bank", "disable", "enable", "phase_errors",
                     "reference_loss"):
            print(f"{name}: " + ", ".join(f"{key} {value} ({us(value, f)} us)"
                                          for key, value in row[name].items()))
    for row in results:
        if "fail_fref_mhz" in row:
            print(f"## {row['fail_fref_mhz']:.3f} MHz: cal_fail {row['cal_fail']} cycles after "
                  f"reset release ({us(row['cal_fail'], row['fail_fref_mhz'])} us); "
                  + ", ".join(f"{state} {cycles}" for state, _, cycles in row["seq"]))


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    import rtl_loop
    params = Path(argv[1]).resolve()
    frefs = [float(value) * 1e6 for value in argv[2:]] or [192e6, 200e6]
    workdir = Path(tempfile.mkdtemp(prefix="sequence_timing_"))
    result = workdir / "timing.json"
    env = {"ENKLO_PARAMS": str(params), "ENKLO_FREFS": json.dumps(frefs),
           "ENKLO_FAIL_FREF": repr(180e6), "ENKLO_RESULT": str(result)}
    outcome = rtl_loop.simulate(workdir, Path(__file__).stem, env=env)
    if not outcome.get("sequence_timing") or not result.is_file():
        sys.exit(f"the timing run failed, see {workdir / 'sim.log'}")
    print_tables(json.loads(result.read_text()))
    shutil.rmtree(workdir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
