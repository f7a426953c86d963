# Static phase error from the ripple on the smaller C2

## What we saw

The settling run of loop_tran at tt with the rescaled filter and pump code 14 locked with a mean
offset of 13 ps at the PFD pins. The first cut locked at −0.3 ps with code 31. phase_offset, which
holds vc with a source, gives 5.1 ps or less at the codes run (10, 21 and 31).

## Why

The output switches put their gate charge on vc at every UP and DN edge. The charge is the same as
before, but the capacitance on vc is now 0.24 to 0.28 pF in place of about 0.8 pF, so vc rings by
22 to 28 mV peak to peak in place of 6 to 9 mV. The pump's nodes then meet a vc that differs from
the dump, and the charge shared at each switching edge no longer cancels. The loop settles where
the pump's net charge makes up for it, which at 88 uA takes about 14 ps of skew.

A scratch run confirmed this. It used the chain of benches/phase_offset.py at tt, code 14, with C1's
node held at 0.675 V and vc left free, eight cycles at each skew, and found the skew of zero net
charge:

| filter | vc | ripple (mV) | zero-charge skew (ps) |
|---|---|---|---|
| rescaled | held by a source | 0 | −2.1 |
| rescaled | free behind R1 | 22 to 28 | 12.2 |
| first cut | free behind R1 | 6 to 9 | 2.0 |

## Fix

Not fixed yet. The offset stays well inside the 60 ps limit, and it shrinks at larger codes. The
pump's output switches (8 um n, 16 um p) are sized for code 63, while trim now stops at code 31, so
switches of half the width, or half-size dummies driven by the opposite phase, should cut the kick
by about half. Either changes the pump and must come with its redrawn schematic. A larger C2 is no
fix, because it costs phase margin that the worst corner does not have.

Later measurements showed that switches of half width leave the charge as it was, and the pump
now has dummy switches on vc instead (note on the dummy switches against the pump's fixed charge).

Note that phase_offset cannot see this offset, because it holds vc with a source. Holding C1's node
(xlpf.vz) in its place would show it.

Figures from the loop_tran settling run (`signoff sim signoff/enklo.toml loop_tran --corner tt
--samples 0` with a local, uncommitted edit of its trim rule to the rescaled target, commit 69a9696)
and from the scratch run, both on the schematic.
