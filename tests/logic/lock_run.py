import json
import os

import cocotb

from harness import LoopBench

WAIT_CYCLES = 8000
HOLD_CYCLES = 100


@cocotb.test()
async def lock_run(dut):
    bench = LoopBench(dut, os.environ["ENKLO_PARAMS"], float(os.environ["ENKLO_FREF"]))
    bench.start()
    await bench.reset()
    await bench.wait_for(lambda: bench.lock_ps is not None or bench.last["cal_fail"],
                         WAIT_CYCLES)
    locked = bench.lock_ps is not None
    if locked:
        await bench.cycles(HOLD_CYCLES)
        assert bench.last["lock"], "lock dropped after it was asserted"
    elif not bench.last["cal_fail"]:
        raise AssertionError(f"neither lock nor cal_fail after {WAIT_CYCLES} cycles")
    assert not bench.errors and not bench.order.violations, bench.errors + bench.order.violations
    result = {"locked": locked, "cal_fail": bool(bench.last["cal_fail"]),
              "lock_time_us": bench.lock_time_us(), "bank": bench.last["bank"],
              "trim": bench.last["trim"], "vc": bench.last_cycle.vc,
              "error_s": bench.last_cycle.error}
    with open(os.environ["ENKLO_RESULT"], "w") as stream:
        json.dump(result, stream)
