import json
import os

import cocotb
from cocotb.triggers import RisingEdge

from harness import LoopBench

WAIT_CYCLES = 8000
SETTLE_CYCLES = 6000        # past the acquire timer and the calibration watchdog
MEASURE_CYCLES = 3 * 4096   # three monitor windows


async def count_edges(signal, counts, name):
    while True:
        await RisingEdge(signal)
        counts[name] += 1


@cocotb.test()
async def locked_activity(dut):
    gates = json.loads(os.environ["ENKLO_GATES"])
    bench = LoopBench(dut, os.environ["ENKLO_PARAMS"], float(os.environ["ENKLO_FREF"]))
    bench.start()
    await bench.reset()
    await bench.wait_for(lambda: bench.lock_ps is not None, WAIT_CYCLES)
    assert bench.lock_ps is not None, "no lock"
    await bench.cycles(SETTLE_CYCLES)

    counts = {name: 0 for name in gates}
    for name in gates:
        handle = dut
        for part in name.split("."):
            handle = getattr(handle, part)
        counts[name + ".clk"] = 0
        cocotb.start_soon(count_edges(handle.gated_clk, counts, name))
        cocotb.start_soon(count_edges(handle.clk, counts, name + ".clk"))
    await bench.cycles(MEASURE_CYCLES)

    assert bench.lock_drops == 0 and bench.last["lock"], "lock dropped while measuring"
    assert not bench.errors, bench.errors
    share = {name: counts[name] / counts[name + ".clk"] for name in gates}
    with open(os.environ["ENKLO_RESULT"], "w") as stream:
        json.dump({"cycles": MEASURE_CYCLES, "edges": counts, "enabled": share}, stream)
