import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
TOP = "enklo_logic"
RTL = ["enklo_pkg.sv", "sync2.sv", "reset_sync.sv", "word_cross.sv", "frequency_counter.sv",
       "bandsearch.sv", "trim.sv", "lockdet.sv", "regs.sv", "seq.sv", "enklo_logic.sv"]
SEED = 1


class SimulationError(RuntimeError):
    pass


def rtl_sources():
    paths = [ROOT / "rtl" / name for name in RTL]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"missing RTL: {', '.join(missing)}")
    return paths


def simulate(workdir, test_module, testcase=None, env=None):
    """Builds the top in workdir, runs the cocotb module and returns {test: passed}."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    build_dir = workdir / "sim_build"
    log = workdir / "build.log"
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True, log_file=log)
    results = workdir / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build_dir,
                    test_dir=workdir, testcase=testcase, seed=SEED, results_xml=str(results),
                    extra_env={"ENKLO_CASES": str(CASES), **(env or {})},
                    log_file=workdir / "sim.log")
    except SystemExit as stop:
        raise SimulationError(f"simulator exited with {stop.code}, see {workdir / 'sim.log'}")
    if not results.is_file():
        raise SimulationError(f"no results from the simulator, see {workdir / 'sim.log'}")
    outcome = {}
    for case in ElementTree.parse(results).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed and case.find("skipped") is None
    return outcome


def run_lock(params_path, fref, workdir):
    """Runs the top from reset release around the loop case at fref and returns the outcome.

    Raises SimulationError when the simulation cannot run or its check fails, so a missing
    result is never read as a lock.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    result = workdir / "lock.json"
    if result.exists():
        result.unlink()
    env = {"ENKLO_PARAMS": str(Path(params_path).resolve()), "ENKLO_FREF": repr(float(fref)),
           "ENKLO_RESULT": str(result)}
    outcome = simulate(workdir, "lock_run", testcase="lock_run", env=env)
    if outcome.get("lock_run") is not True:
        raise SimulationError(f"lock run failed at {fref / 1e6:.3f} MHz, see {workdir / 'sim.log'}")
    if not result.is_file():
        raise SimulationError(f"lock run at {fref / 1e6:.3f} MHz wrote no result")
    data = json.loads(result.read_text())
    for key in ("locked", "cal_fail", "lock_time_us", "bank", "trim", "vc"):
        if key not in data:
            raise SimulationError(f"lock run result has no {key}")
    return data


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: rtl_loop.py PARAMS FREF_HZ WORKDIR")
    print(json.dumps(run_lock(sys.argv[1], float(sys.argv[2]), sys.argv[3])))
    sys.exit(os.EX_OK)
