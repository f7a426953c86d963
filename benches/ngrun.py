"""Writing and running ngspice decks for the command benches."""

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

# Results of earlier runs of the same circuit, relative to the project's root
CACHE = Path("build") / "ngspice"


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


def _inlined(text, folder, seen=()):
    """The deck with every file it includes written in place, so that paths play no part.

    Returns None where an included file cannot be found, and such a deck is never reused.
    """
    lines = []
    for line in text.split("\n"):
        found = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if not found:
            lines.append(line)
            continue
        path = folder / found[1]
        if not path.is_file() or path in seen:
            return None
        inner = _inlined(path.read_text(errors="replace"), path.parent, (*seen, path))
        if inner is None:
            return None
        lines.append(inner)
    return "\n".join(lines)


def _used(text):
    """The deck's own lines and the text of each subcircuit it instantiates, directly or not."""
    joined = re.sub(r"\n\+", " ", text)
    top, blocks, inside = [], {}, None
    for line in joined.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
            blocks[inside] = [line]
        elif inside:
            blocks[inside].append(line)
            if words and words[0].lower().startswith(".ends"):
                inside = None
        else:
            top.append(line)

    def models(lines):
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if len(words) > 1 and words[0][0] in "Xx":
                yield words[-1].lower()

    wanted, queue = set(), list(models(top))
    while queue:
        model = queue.pop()
        if model in blocks and model not in wanted:
            wanted.add(model)
            queue.extend(models(blocks[model][1:]))
    return "\n".join(top + ["\n".join(blocks[model]) for model in sorted(wanted)])


def _key(folder, deck):
    """Digest of what decides a run's result: the circuit it simulates, the kit and the simulator."""
    whole = _inlined(deck, folder)
    if whole is None:
        return None
    text = _used(whole).replace(str(folder.resolve()), "<run>")
    tool = shutil.which("ngspice") or "ngspice"
    stamp = f"{os.environ.get('PDK_ROOT', '')}|{os.environ.get('PDK', '')}|{tool}|{os.path.getsize(tool) if os.path.exists(tool) else 0}"
    return hashlib.sha256((stamp + "\n" + text).encode()).hexdigest()


def _outputs(folder, deck):
    """Files that the deck's control lines write, or None where one lies outside its folder."""
    names = re.findall(r"(?im)^\s*(?:wrdata|write)\s+(\S+)", deck) + re.findall(r"(?m)>\s*(\S+)\s*$", deck)
    found = []
    for name in names:
        path = (folder / name).resolve()
        if path.parent != folder.resolve():
            return None
        found.append(path.name)
    return found


def run(folder, name, deck):
    """Run one deck in batch mode on one thread; return its log.

    A deck whose circuit, kit and simulator equal an earlier run's takes that run's files and log
    from CACHE. A fault's rerun of a bench repeats every deck whose circuit the fault leaves alone.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    key, outputs = _key(folder, deck), _outputs(folder, deck)
    stored = CACHE / key if key and outputs is not None else None
    listed = stored / "written" if stored else None
    if listed and listed.is_file() and (stored / "log").is_file():
        written = listed.read_text().split()
        if all((stored / output).is_file() for output in written):
            for output in written:
                shutil.copy(stored / output, folder / output)
            text = (stored / "log").read_text()
            log.write_text(text + f"\n--- reused from {stored} ---\n")
            return text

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

    if not stored:
        return text

    # The entry is written under a temporary name and renamed, so a parallel run never reads half
    # of one
    CACHE.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=CACHE))
    written = [output for output in outputs if (folder / output).is_file()]
    for output in written:
        shutil.copy(folder / output, staging / output)
    (staging / "log").write_text(text)
    (staging / "written").write_text("\n".join(written) + "\n")
    try:
        staging.rename(stored)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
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
