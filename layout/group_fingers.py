"""Write Magic's extraction of vco_core with the fingers of each transistor as one device.

Magic writes every finger as a device of its own, about 450 for this block. Fingers on the same
nets with the same length and width are written once with m, which ngspice evaluates once and
multiplies, and with their mean junction areas and perimeters, since the junction model is linear
in both. ngspice then runs the block eight to twelve times faster with the same waveforms. Fingers
are never merged into one device with ng, because the kit's models scale the fringe capacitance
with 1/ng and would lose about a third of the gate capacitance.

    python3 layout/group_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_grouped.spice
"""

import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9, "f": 1e-15}


def number(text):
    found = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    return float(found[1]) * SCALE[found[2].lower()]


def grouped(lines):
    groups = {}
    order = []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 5 and MOS.fullmatch(words[5])):
            order.append(line)
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        if "m" in values:
            sys.exit("%s already has m, which this script does not expect" % words[0])
        drain, gate, source, bulk = words[1:5]

        # Source and drain are exchanged where needed, so mirrored fingers meet in one group
        if source < drain:
            drain, source = source, drain
            values = {SWAPPED.get(key, key): value for key, value in values.items()}
        rest = tuple(sorted((key, value) for key, value in values.items() if key not in JUNCTION))
        key = (drain, gate, source, bulk, words[5], rest)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words[0], values))

    for item in order:
        if isinstance(item, str):
            yield item
            continue
        drain, gate, source, bulk, model, rest = item
        fingers = groups[item]
        count = len(fingers)
        junction = ["%s=%.6g" % (key, sum(number(values[key]) for _, values in fingers) / count)
                    for key in JUNCTION if key in fingers[0][1]]
        times = [] if count == 1 else ["m=%d" % count]
        yield " ".join([fingers[0][0], drain, gate, source, bulk, model] + ["%s=%s" % pair for pair in rest]
                       + junction + times)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as source:
        lines = source.read().split("\n")
    out = list(grouped(lines))
    with open(sys.argv[2], "w") as target:
        target.write("\n".join(out))
    fingers = sum(1 for line in lines if line[:1] in "Xx" and MOS.search(line))
    devices = sum(1 for line in out if line[:1] in "Xx" and MOS.search(line))
    print("%s: %d transistors for %d fingers" % (sys.argv[2], devices, fingers))


if __name__ == "__main__":
    main()
