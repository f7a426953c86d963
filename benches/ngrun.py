"""Writing and running ngspice decks for the command benches."""

import os
import re
import subprocess
from pathlib import Path


class SimulationError(Exception):
    pass


def environment():
    """The corner as signoff hands it to a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP", "VC_MIN", "VC_MAX", "FREF_MIN", "FREF_MAX", "C_SPINE")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    corner = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    for name in ("vdd", "temp", "vc_min", "vc_max", "fref_min", "fref_max", "c_spine"):
        corner[name] = float(corner[name])
    corner["root"] = Path.cwd()
    corner["dir"] = Path(corner["dir"])
    return corner


def head(corner, title):
    """Title line, models, corner params and the cells under test."""
    return "\n".join([title, f".include {corner['header']}", f".include {corner['netlist']}", ""])


def run(folder, name, deck):
    """Run one deck in batch mode on one thread; return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"

    # ngspice writes notes to stderr unbuffered, and one could land inside a printed value's line,
    # so the two streams are kept apart and the log holds stdout, then stderr
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    text = (done.stdout.decode(errors="replace") + "\n--- stderr ---\n" + done.stderr.decode(errors="replace"))
    log.write_text(text)
    trouble = re.findall(r"(?m)^\s*(?:(?:Error|ERROR|Fatal)\b(?!\s*=)|error:).*$|^.*(?:simulation\(s\) aborted|[Tt]imestep too small|"
                         r"no such vector|Unable to open|Undefined parameter).*$", text)
    if done.returncode != 0 or trouble:
        reason = trouble[0] if trouble else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: {reason.strip()} (see {log})")
    return text


def values(text, names):
    """Values that the deck printed as 'name = number'."""
    found = {}
    for name in names:
        match = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if not match:
            raise SimulationError(f"the deck printed no value for {name}")
        found[name] = float(match[-1])
    return found


# One thread a run; wrdata files with one time column and named vectors
CONTROL = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def sweep(param, points, analysis, lets, written, name):
    """Control lines that rerun one analysis at each value of a deck parameter, a file each."""
    lines = list(CONTROL)
    for index, value in enumerate(points):
        lines += [f"alterparam {param}={value:.6f}", "reset", analysis, *lets,
                  f"wrdata {name}_{index}.txt {written}", "destroy all"]
    return lines + ["quit", ".endc", ".end"]
