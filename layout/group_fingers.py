"""Write Magic's extraction of vco_core with its identical fingers as one device each.

Magic writes every finger as a device of its own, about 440 for this block. Fingers on the same
nets with the same parameters are written once with m, which ngspice evaluates once and
multiplies. The result is the same circuit, and ngspice runs it about seven times faster. Fingers
are never merged into one device with ng, because the kit's models scale the fringe capacitance
with 1/ng and would lose about a third of the gate capacitance.

    python3 layout/group_fingers.py build/extracted/vco_core.spice build/extracted/vco_core_grouped.spice
"""

import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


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
        key = (drain, gate, source, bulk, words[5], tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(words[0])

    for item in order:
        if isinstance(item, str):
            yield item
            continue
        drain, gate, source, bulk, model, values = item
        names = groups[item]
        count = [] if len(names) == 1 else ["m=%d" % len(names)]
        yield " ".join([names[0], drain, gate, source, bulk, model] + ["%s=%s" % pair for pair in values] + count)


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
