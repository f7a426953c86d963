#!/usr/bin/env python3
"""Compares two xschem netlists of one cell with Netgen, for a redrawn schematic."""

import pathlib
import re
import subprocess
import sys
import tempfile
from collections import Counter

if len(sys.argv) != 4:
    sys.exit("usage: same_circuit.py OLD.spice NEW.spice CELL")
old, new, cell = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]


# INSTANCES
# Each instance's model gets its sizes appended, so Netgen can only pair devices of equal size.
# The kit's setup file is not used because it drops every cparasitic, which are the wire loads.
def read(path):
    if not path.is_file() or path.stat().st_size == 0:
        sys.exit(f"same_circuit: {path} is missing or empty")
    text = path.read_text()
    ports = re.search(rf"^\*\*\.subckt {re.escape(cell)} (.*)$", text, re.M)
    if not ports:
        sys.exit(f"same_circuit: no subckt line for {cell} in {path}")
    lines, devices = [f".subckt {cell} {ports.group(1)}"], []
    for line in text.splitlines():
        if not line or line[0] in "*.":
            continue
        words = line.split()
        first = next((i for i, word in enumerate(words) if "=" in word), len(words))
        if first < 3 or words[0][0] not in "XxMmRrCc":
            sys.exit(f"same_circuit: cannot read '{line}' in {path}")
        sizes = sorted(words[first:])
        devices.append((words[0], words[first - 1], tuple(sizes)))
        model = "__".join([words[first - 1]] + sizes).replace("=", "_")
        lines.append(" ".join(["X" + words[0], *words[1:first - 1], model]))
    lines += [".ends", ".end"]
    named = [line for line in text.splitlines() if line[:1] in "XxMmRrCc"]
    return ports.group(1).split(), Counter(devices), "\n".join(lines) + "\n", named


old_ports, old_devices, old_text, old_named = read(old)
new_ports, new_devices, new_text, new_named = read(new)
if old_ports != new_ports:
    sys.exit(f"same_circuit: ports differ\n  old {old_ports}\n  new {new_ports}")
if old_devices != new_devices:
    lost, added = old_devices - new_devices, new_devices - old_devices
    sys.exit(f"same_circuit: devices differ\n  only old {sorted(lost)}\n  only new {sorted(added)}")
duplicates = sorted(name for name, count in Counter(d[0] for d in old_devices.elements()).items() if count > 1)

# NETGEN
with tempfile.TemporaryDirectory() as folder:
    folder = pathlib.Path(folder)
    (folder / "old.spice").write_text(old_text)
    (folder / "new.spice").write_text(new_text)
    (folder / "setup.tcl").write_text("# no permutes, no ignored classes\n")
    try:
        run = subprocess.run(["netgen", "-batch", "lvs", f"old.spice {cell}", f"new.spice {cell}", "setup.tcl",
                              "out.txt"], cwd=folder, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"same_circuit: netgen did not run: {error}")
    report = (folder / "out.txt").read_text() if (folder / "out.txt").is_file() else ""

results = re.findall(r"^Final result: (.*)$", report, re.M)
if run.returncode != 0 or not results:
    sys.exit(f"same_circuit: no Netgen result (exit {run.returncode})\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
if results[-1].strip() != "Circuits match uniquely." or "Property errors" in report:
    sys.exit(f"same_circuit: {cell}: {results[-1].strip()}\n{report[-3000:]}")
counts = re.findall(r"^Number of devices: (\d+) +\|Number of devices: (\d+)", report, re.M)
if not counts or counts[-1] != (str(sum(old_devices.values())),) * 2:
    sys.exit(f"same_circuit: {cell}: Netgen counted other devices than the netlist holds")
# a new device order can move the mismatch samples, so the order is reported as well
if old_named == new_named:
    note = ", device lines identical and in the same order"
elif sorted(old_named) == sorted(new_named):
    note = ", net names kept, device order differs"
else:
    note = ", some net names differ"
note += f", duplicate names {' '.join(duplicates)}" if duplicates else ""
print(f"{cell}: Circuits match uniquely, {counts[-1][0]} devices, {len(old_ports)} ports{note}")
