#!/usr/bin/env python3
"""Development copy of a loop_tran late or early deck with the pump's output current probed."""

import pathlib
import re
import sys

source, folder, stop = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]).resolve(), float(sys.argv[3])
folder.mkdir(parents=True, exist_ok=True)
spice = pathlib.Path(re.search(r"^\.include (\S*pll\.spice)$", source.read_text(), re.M).group(1))

# pump output through a 0 V source, so its current can be integrated
def replace_once(text, old, new):
    if text.count(old) != 1:
        sys.exit(f"charge_probe: expected one '{old}' in the deck, found {text.count(old)}")
    return text.replace(old, new)


pll = spice.read_text().replace(".include ", f".include {spice.parent}/")
pll = replace_once(pll, "xcp vdd vss up upb dn dnb vc ib_cp", "xcp vdd vss up upb dn dnb vc_cp ib_cp")
pll = replace_once(pll, "* OSCILLATOR AND DIVIDERS", "vicp vc_cp vc 0\n\n* OSCILLATOR AND DIVIDERS")
(folder / "pll.spice").write_text(pll)

saved = "v(xpll.ref) v(xpll.fb) v(xpll.up) v(xpll.dn) v(xpll.vc) v(xpll.xlpf.vz) i(v.xpll.vicp)"
deck = source.read_text().replace(str(spice), str(folder / "pll.spice"))
deck = re.sub(r"^save .*$", f"save {saved}", deck, flags=re.M)
deck = re.sub(r"^tran (\S+) (\S+) ", lambda m: f"tran {m.group(1)} {stop:.6g} ", deck, flags=re.M)
deck = re.sub(r"^wrdata (\S+) .*$", lambda m: f"wrdata probe.txt {saved}", deck, flags=re.M)
(folder / "probe.sp").write_text(deck)
