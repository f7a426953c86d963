# Filter testbench: .ic ignored with uic on a cap_cmim node

## What we saw

The first preset testbench started vc and the zero node at 1.14 V with `.ic` and `tran ... uic`,
to time the pull down to vpre_mid. The crossing measure failed. vc had started at 0 V, and only
the run from 0 V gave a time.

## Why

cap_cmim is a subcircuit with 55 mOhm in series with the capacitor. With uic, the capacitor's
initial voltage is taken from its own inner node, which has no `.ic` and starts at 0 V, and it
pulls vc down through 55 mOhm at once.

## Fix

Decks that start the filter away from 0 V use `.ic` without uic, so the operating point is solved
with the nodes held and the inner nodes follow. The ref_spur bench starts vc and the zero node at
the lock point this way.
