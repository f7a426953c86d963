import json
import os
from pathlib import Path

import cocotb

from harness import (BANK, BANK_MANUAL, CTRL, CTRL_RECALIBRATE, CTRL_RUN, MODE, STATUS, TRIM,
                     LoopBench, expected_code, expected_pump_code, package_value, reachable, status_fields)

CASES = Path(os.environ["ENKLO_CASES"])
REPORT = os.environ.get("ENKLO_REPORT")
LOCK_LIMIT_US = 20.0
LOCK_WAIT = 4600          # ref_clk cycles, past the 20 us limit at 200 MHz
FAIL_WAIT = 6000
TRIM_DEFAULT = package_value("TRIM_RESET")


def report(name, **figures):
    if REPORT:
        with open(REPORT, "a") as stream:
            stream.write(json.dumps({"case": name, **figures}) + "\n")


def params_path(name):
    return str(CASES / f"{name}.json")


# CHECKS
def check_true_lock(bench):
    cycle = bench.last_cycle
    p = bench.params
    assert cycle.error is not None and abs(cycle.error) < 200e-12, \
        f"lock asserted but the model's phase error is {cycle.error}"
    assert p.vc_min <= cycle.vc <= p.vc_max, f"lock asserted with vc = {cycle.vc:.3f} V"


async def check_status(bench, lock, cal_fail):
    word = await bench.apb.read(STATUS)
    fields = status_fields(word)
    assert fields["lock"] == lock, f"STATUS.lock = {fields['lock']}, expected {lock}"
    assert fields["cal_fail"] == cal_fail, f"STATUS.cal_fail = {fields['cal_fail']}"
    return fields


async def acquire(bench, label):
    """Waits for lock from reset release, then checks the lock time, codes and the model."""
    await bench.wait_for(lambda: bench.lock_ps is not None or bench.last["cal_fail"], LOCK_WAIT)
    lock_us = bench.lock_time_us()
    assert lock_us is not None, f"{label}: no lock (cal_fail = {bench.last['cal_fail']})"
    bench.dut._log.info(f"{label}: lock after {lock_us:.2f} us, bank {bench.last['bank']}, "
                        f"trim {bench.last['trim']}")
    assert lock_us < LOCK_LIMIT_US, f"{label}: lock took {lock_us:.2f} us"
    return lock_us


def check_codes(bench, trim_value=TRIM_DEFAULT, bank=None):
    p, fref = bench.params, bench.fref
    code = bench.last["bank"]
    best, best_margin = expected_code(p, fref)
    if bank is not None:
        assert code == bank, f"bank {code}, expected {bank}"
    else:
        _, margin = expected_code_margin(p, code, fref)
        assert margin >= best_margin - 0.004, \
            f"bank {code} holds the target by {margin:.4f}, code {best} by {best_margin:.4f}"
    expected = expected_pump_code(p, code, fref, trim_value)
    assert abs(bench.last["trim"] - expected) <= 2, \
        f"pump code {bench.last['trim']}, expected {expected} +- 2"


def expected_code_margin(p, code, fref):
    target = p.n * fref
    high = p.frequency(code, p.vpre[0])
    low = p.frequency(code, p.vpre[2])
    return code, min(high - target, target - low) / target


async def hold_lock(bench, cycles):
    drops = bench.lock_drops
    await bench.cycles(cycles)
    assert bench.lock_drops == drops and bench.last["lock"], "lock dropped"
    check_true_lock(bench)


async def lock_case(dut, name, params, fref):
    bench = LoopBench(dut, params_path(params), fref)
    bench.start()
    await bench.reset()
    lock_us = await acquire(bench, name)
    check_codes(bench)
    await hold_lock(bench, 300)
    fields = await check_status(bench, lock=1, cal_fail=0)
    assert (fields["bank"], fields["trim"]) == (bench.last["bank"], bench.last["trim"])
    assert int(dut.search_clock_enable.value) == 0 and int(dut.trim_clock_enable.value) == 0, \
        "calibration clocks still running in lock"

    assert not bench.order.violations, bench.order.violations
    report(name, lock_time_us=round(lock_us, 3), bank=bench.last["bank"],
           trim=bench.last["trim"], vc=round(bench.last_cycle.vc, 4))


# LOCK
@cocotb.test()
async def lock_mid(dut):
    await lock_case(dut, "lock_mid", "loop_typical", 196e6)


@cocotb.test()
async def lock_192(dut):
    await lock_case(dut, "lock_192", "loop_typical", 192e6)


@cocotb.test()
async def lock_200(dut):
    await lock_case(dut, "lock_200", "loop_typical", 200e6)


@cocotb.test()
async def lock_boundary(dut):
    """Target halfway between code 3 at vpre_hi and code 4 at vpre_lo, where both margins tie."""
    from model import LoopParams
    p = LoopParams.load(params_path("loop_typical"))
    target = 0.5 * (p.frequency(3, p.vpre[2]) + p.frequency(4, p.vpre[0]))
    await lock_case(dut, "lock_boundary", "loop_typical", target / p.n)


@cocotb.test()
async def lock_mid_frequency_boundary(dut):
    """Target on code 4 at vpre_mid, where the search's mid-window decision flips."""
    from model import LoopParams
    p = LoopParams.load(params_path("loop_typical"))
    await lock_case(dut, "lock_mid_frequency_boundary", "loop_typical",
                    p.frequency(4, p.vpre[1]) / p.n)


@cocotb.test()
async def lock_high_gain_192(dut):
    await lock_case(dut, "lock_high_gain_192", "logic_high_gain", 192e6)


@cocotb.test()
async def lock_high_gain_200(dut):
    await lock_case(dut, "lock_high_gain_200", "logic_high_gain", 200e6)


@cocotb.test()
async def lock_low_gain_192(dut):
    await lock_case(dut, "lock_low_gain_192", "logic_low_gain", 192e6)


@cocotb.test()
async def lock_low_gain_200(dut):
    await lock_case(dut, "lock_low_gain_200", "logic_low_gain", 200e6)


# CALIBRATION FAILURE
async def fail_case(dut, name, fref):
    bench = LoopBench(dut, params_path("loop_typical"), fref)
    p = bench.params
    assert not any(reachable(p, code, fref) for code in range(8)), \
        f"{fref / 1e6:.1f} MHz is within reach of the bands, so it cannot test a failure"
    bench.start()
    await bench.reset()
    await bench.wait_for(lambda: bench.last is not None and bench.last["cal_fail"], FAIL_WAIT)
    assert bench.last["cal_fail"], f"{name}: cal_fail not set"
    await bench.cycles(500)
    assert bench.lock_ps is None, f"{name}: lock asserted"
    await check_status(bench, lock=0, cal_fail=1)
    fail_us = (bench.count * bench.period_ps - bench.release_ps + bench.origin_ps) / 1e6
    bench.dut._log.info(f"{name}: cal_fail, bank {bench.last['bank']}, never locked")
    report(name, cal_fail=1, bank=bench.last["bank"], checked_us=round(fail_us, 2))


@cocotb.test()
async def fail_low_reference(dut):
    await fail_case(dut, "fail_low_reference", 180e6)


@cocotb.test()
async def fail_high_reference(dut):
    await fail_case(dut, "fail_high_reference", 218e6)


@cocotb.test()
async def no_false_lock_outside_range(dut):
    """185 and 210 MHz: the bands of this case reach them, so lock is allowed only if it is real."""
    outcomes = {}
    for fref in (185e6, 210e6):
        bench = LoopBench(dut, params_path("loop_typical"), fref)
        bench.start()
        await bench.reset()
        await bench.wait_for(lambda: bench.lock_ps is not None or bench.last["cal_fail"],
                             LOCK_WAIT)
        if bench.lock_ps is not None:
            await hold_lock(bench, 200)
        outcome = "locked" if bench.lock_ps is not None else "cal_fail"
        assert bench.lock_ps is not None or bench.last["cal_fail"], "neither lock nor cal_fail"
        bench.dut._log.info(f"{fref / 1e6:.0f} MHz: {outcome}, bank {bench.last['bank']}")
        bench.stop()
        outcomes[f"at_{fref / 1e6:.0f}_mhz"] = f"{outcome} bank {bench.last['bank']}"
    report("no_false_lock_outside_range", **outcomes)


# RESET DURING CALIBRATION
@cocotb.test()
async def reset_mid_calibration(dut):
    bench = LoopBench(dut, params_path("loop_typical"), 196e6)
    bench.start()
    await bench.reset()
    await bench.cycles(1500)
    assert bench.last["en"] and not bench.last["lock"], "expected to be calibrating"
    dut.rst_n.value = 0
    await bench.cycles(2)
    values = bench.read_outputs()
    assert values["en"] == 0 and values["loop_en"] == 0 and values["pre_mid"] == 1, \
        f"outputs not at their reset values: {values}"
    await bench.reset(10)
    lock_us = await acquire(bench, "reset_mid_calibration")
    check_codes(bench)
    await hold_lock(bench, 200)
    report("reset_mid_calibration", lock_time_us=round(lock_us, 3), bank=bench.last["bank"],
           trim=bench.last["trim"])


# REGISTER WRITES
@cocotb.test()
async def register_writes(dut):
    """195 MHz lies where codes 4 and 5 both reach the target, so either can lock."""
    bench = LoopBench(dut, params_path("loop_typical"), 195e6)
    bench.start()
    await bench.reset()
    searched, _ = expected_code(bench.params, bench.fref)
    manual = searched + 1 if reachable(bench.params, searched + 1, bench.fref) else searched - 1
    assert reachable(bench.params, manual, bench.fref)

    # during the band search
    await bench.cycles(400)
    await bench.apb.write(BANK, BANK_MANUAL | manual)
    await bench.apb.write(TRIM, 2 * TRIM_DEFAULT)
    assert await bench.apb.read(TRIM) == 2 * TRIM_DEFAULT
    lock_us = await acquire(bench, "register_writes first calibration")
    check_codes(bench, TRIM_DEFAULT)

    # during lock, then a new calibration picks them up
    await bench.apb.write(MODE, 1)
    await bench.wait_for(lambda: bench.last["en2"], 200)
    await bench.apb.write(CTRL, CTRL_RUN | CTRL_RECALIBRATE)
    await bench.wait_for(lambda: not bench.last["lock"], 100)
    bench.release_ps, bench.lock_ps = bench.count * bench.period_ps + bench.origin_ps, None
    await acquire(bench, "register_writes second calibration")
    check_codes(bench, 2 * TRIM_DEFAULT, bank=manual)
    await hold_lock(bench, 100)
    assert bench.last["en2"] and bench.last["div2_en"], "mode /2 not restored after lock"

    # MODE 01 to 10 must never pass through 00 or 11
    bench.order.selections.clear()
    await bench.apb.write(MODE, 2)
    await bench.wait_for(lambda: bench.last["en4"], 200)
    assert bench.order.selections == [4], f"selections {bench.order.selections}"
    assert not bench.order.violations, bench.order.violations
    report("register_writes", lock_time_us=round(lock_us, 3), manual_bank=manual,
           trim_after=bench.last["trim"])


# MODE CHANGES
@cocotb.test()
async def mode_changes(dut):
    bench = LoopBench(dut, params_path("loop_typical"), 196e6)
    bench.start()
    await bench.reset()
    lock_us = await acquire(bench, "mode_changes")
    await bench.wait_for(lambda: bench.last["en1"], 200)
    drops = bench.lock_drops
    for mode, select in ((1, "en2"), (2, "en4"), (0, "en1")):
        await bench.apb.write(MODE, mode)
        assert await bench.wait_for(lambda: bench.last[select], 300), f"{select} not selected"
        await bench.cycles(20)
        fields = status_fields(await bench.apb.read(STATUS))
        assert fields["mode"] == mode and fields["lock"], f"STATUS {fields}"
    assert bench.lock_drops == drops and bench.last["lock"], "lock dropped in a mode change"
    assert bench.order.selections == [1, 2, 4, 1], f"selections {bench.order.selections}"
    assert not bench.order.violations, bench.order.violations
    check_true_lock(bench)
    report("mode_changes", lock_time_us=round(lock_us, 3), selections=bench.order.selections)


# LOSS OF REFERENCE
@cocotb.test()
async def reference_loss(dut):
    bench = LoopBench(dut, params_path("loop_typical"), 196e6)
    bench.start()
    await bench.reset()
    lock_us = await acquire(bench, "reference_loss")
    await hold_lock(bench, 100)

    drops = bench.lock_drops
    bench.ref_running = False
    await bench.cycles(200)
    assert not bench.last["lock"], "the lock pin is high without reference"
    fields = status_fields(await bench.apb.read(STATUS))
    assert not fields["lock"] and fields["loss"], f"STATUS {fields} without reference"

    # the pin must stay low from the loss until the loop has locked again
    bench.ref_running = True
    bench.release_ps, bench.lock_ps = bench.count * bench.period_ps + bench.origin_ps, None
    relock_us = await acquire(bench, "reference_loss relock")
    assert bench.lock_drops == drops + 1, f"the lock pin fell {bench.lock_drops - drops} times, once expected"
    await bench.cycles(20)
    fields = status_fields(await bench.apb.read(STATUS))
    assert fields["lock"] and fields["loss"], f"STATUS {fields} after relock"
    report("reference_loss", lock_time_us=round(lock_us, 3), relock_us=round(relock_us, 3))


# LOSS OF LOCK ON PHASE ERRORS
@cocotb.test()
async def phase_error_loss(dut):
    """Three phase errors in 16 cycles must keep lock, four must drop it."""
    bench = LoopBench(dut, params_path("loop_typical"), 196e6)
    bench.start()
    await bench.reset()
    lock_us = await acquire(bench, "phase_error_loss")
    await hold_lock(bench, 100)

    bench.forced_errors = {bench.count + 5 * k for k in range(3)}
    await hold_lock(bench, 40)

    bench.forced_errors = {bench.count + 4 * k for k in range(4)}
    assert await bench.wait_for(lambda: not bench.last["lock"], 30), "four errors kept lock"
    await bench.cycles(20)
    fields = status_fields(await bench.apb.read(STATUS))
    assert fields["loss"] and not fields["lock"], f"STATUS {fields} after the errors"

    bench.release_ps, bench.lock_ps = bench.count * bench.period_ps + bench.origin_ps, None
    relock_us = await acquire(bench, "phase_error_loss relock")
    await hold_lock(bench, 50)
    report("phase_error_loss", lock_time_us=round(lock_us, 3), relock_us=round(relock_us, 3))
